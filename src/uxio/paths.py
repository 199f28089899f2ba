"""Where this checkout is. Each checkout runs from its own .venv (make install), so the package's
own location is the checkout; `check_checkout` refuses to run from another checkout's folder."""
from __future__ import annotations

from pathlib import Path

REPO = Path(__file__).resolve().parents[2]


def _checkout_of(folder: Path) -> Path | None:
    for d in (folder, *folder.parents):
        py = d / "pyproject.toml"
        if py.is_file() and 'name = "uxio"' in py.read_text():
            return d
    return None


def check_checkout(cwd: Path | None = None) -> None:
    """Raise when the working folder is a different uxio checkout than the one installed."""
    here = _checkout_of((cwd or Path.cwd()).resolve())
    if here is not None and here != REPO:
        raise RuntimeError(f"this is the checkout {here}, but uxio runs from {REPO}: "
                           f"run `make install` here and use {here}/.venv/bin/uxio")
