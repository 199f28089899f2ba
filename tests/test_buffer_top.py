"""The whole buffer laid out hierarchically: its LEF is read by OpenROAD without a warning, with
the pins' directions and uses, signal pins on the sky130_fd_sc_hd met2 track grid and the
supplies and pad as met4 straps; the area report holds every unit inside the top."""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

import pytest

from uxio.layout.buffer import (DIRECTIONS, M1_PITCH_UM, M2_OFFSET_UM, M2_PITCH_UM, USES,
                                area_report, layout_buffer)
from uxio.sim.ngspice import pdk_root
from uxio.views.lef import write_lef

BUILD = Path(__file__).resolve().parents[1] / "build" / "test_buffer_top"
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def top():
    return layout_buffer()


@pytest.fixture(scope="module")
def lef_path(top) -> Path:
    return write_lef(top.lay, BUILD / "buffer.lef", directions=DIRECTIONS, uses=USES)


def _pins(text: str) -> dict[str, list[tuple[str, tuple[float, ...]]]]:
    out: dict[str, list[tuple[str, tuple[float, ...]]]] = {}
    for name, body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", text, re.MULTILINE | re.DOTALL):
        for layer, rects in re.findall(r"LAYER (\S+) ;\n((?:\s+RECT .*\n)+)", body):
            for rc in re.findall(r"RECT (.*) ;", rects):
                out.setdefault(name, []).append((layer, tuple(map(float, rc.split()))))
    return out


def test_openroad_reads_the_lef_without_warning(top, lef_path: Path) -> None:
    tech = pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
    env = {**os.environ, "TECH_LEF": str(tech), "MACRO_LEF": str(lef_path), "MACRO": "buffer"}
    proc = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit",
                           str(CASES / "openroad_read_lef.tcl")],
                          capture_output=True, text=True, env=env, timeout=120)
    log = proc.stdout + proc.stderr
    assert proc.returncode == 0, log
    assert "[WARNING" not in log and "[ERROR" not in log, log
    assert "created 1 library cells" in log
    pins = {m[0]: (m[1], m[2]) for m in re.findall(r"^@@pin (\S+) (\S+) (\S+)$", log, re.MULTILINE)}
    assert pins == {n: (d, USES.get(n, "SIGNAL")) for n, d in DIRECTIONS.items()}
    w, h = map(float, re.search(r"^@@size (\S+) (\S+)$", log, re.MULTILINE).groups())
    assert (w, h) == pytest.approx(top.lay.size_um)


def test_pins_on_the_standard_cell_grid(top, lef_path: Path) -> None:
    w, h = top.lay.size_um
    assert round(w / M2_PITCH_UM, 6) % 1 == 0 and round(h / M1_PITCH_UM, 6) % 1 == 0
    for net, shapes in _pins(lef_path.read_text()).items():
        assert len(shapes) == 1, net
        layer, (x0, y0, x1, y1) = shapes[0]
        if net in USES or net == "pad":  # a strap over the full height on met4
            assert layer == "met4" and (y0, y1) == (0.0, h) and x1 - x0 >= 2.0, net
        else:  # on a vertical met2 track, at the bottom edge
            k = ((x0 + x1) / 2 - M2_OFFSET_UM) / M2_PITCH_UM
            assert layer == "met2" and y0 == 0.0 and abs(k - round(k)) < 1e-6, (net, x0, x1)


def test_area_report(top) -> None:
    rep = area_report(top)
    w, h = top.lay.size_um
    assert rep["top_area_mm2"] == pytest.approx(w * h / 1e6, abs=1e-5)
    assert [u["cell"] for u in rep["units"]] == ["pvt_detector", "vddio_detector", "core_driver",
                                                 "output_stage"]
    for u in rep["units"]:
        assert 0 < u["w_um"] < w and 0 < u["h_um"] < h
        assert u["area_mm2"] >= u["mim_plates_mm2"]  # the plates are inside their unit
    assert rep["units_sum_mm2"] <= rep["top_area_mm2"]
