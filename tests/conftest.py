import json
import os
from pathlib import Path

import pytest

from uxio import char
from uxio.configs import get_config
from uxio.spec.results import Results
from uxio.views.spice import netlist

REPO = Path(__file__).resolve().parents[1]
MAIN_JOB = REPO / "build"


@pytest.fixture(autouse=True, scope="session")
def _pdk():
    if not os.environ.get("PDK_ROOT"):
        pytest.exit("PDK_ROOT is not set: the tests simulate with the SKY130 kit", returncode=2)


def _newest_source() -> float:
    files = [*(REPO / "src").rglob("*.py"), *(REPO / "benches").iterdir()]
    return max(f.stat().st_mtime for f in files)


@pytest.fixture(scope="session")
def short_results(tmp_path_factory):
    """short_results(block): the block's short-form schematic results in the default
    configuration. The main job's (`make datasheet`, build/default/<block>/results.json) are
    reused when they were measured on today's netlist of the block and are newer than every
    source and bench (so in CI, where the main job runs first, the tests do not simulate the
    same decks again); otherwise the block is characterized afresh."""
    cfg = get_config("default")

    def get(name: str) -> Results:
        mod = char.get(name)
        out = MAIN_JOB / cfg.name / name
        res, dut = out / "results.json", out / "dut.spice"
        if (res.is_file() and dut.is_file() and dut.read_text() == netlist(mod.block(cfg))
                and res.stat().st_mtime > _newest_source()):
            data = json.loads(res.read_text())
            if data["form"] == "short" and data["config"] == cfg.name:
                return Results.from_json(data)
        return mod.characterize(cfg, "short", tmp_path_factory.mktemp(name))

    return get
