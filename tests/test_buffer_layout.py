"""The buffer's layout from its dataclasses: the output stage signs off as a sub-block (Magic and
KLayout DRC 0, netgen LVS unique with W, L and nf/m), its devices drawn as an I/O designer
draws them (arrays in guard rings, pad-side devices double-ringed, n-type devices off ground
in isolated p-wells), and CVD's cap_mim_m3_1 plates as a grid that extracts to the same
capacitor."""
from __future__ import annotations

from pathlib import Path

import gdstk
import pytest

from uxio.circuit.output_stage import OutputStage
from uxio.circuit.vddio_detector import VddioDetector
from uxio.kit.devices import CapMimM3, Mosfet
from uxio.kit.rules import LAYERS
from uxio.layout import write_gds
from uxio.layout.floorplan import flatten
from uxio.layout.place import top_with_labels
from uxio.layout.primitives import primitive
from uxio.signoff import klayout_drc, lvs, magic_drc
from uxio.views.gds import layout, style_of
from uxio.views.spice import device_line, netlist

BUILD = Path(__file__).resolve().parents[1] / "build" / "test_buffer_layout"


@pytest.fixture(scope="module")
def stage() -> tuple[OutputStage, Path, Path]:
    blk = OutputStage()
    work = BUILD / "output_stage"
    gds = layout(blk).write(work / "output_stage.gds")
    sch = work / "output_stage_schematic.spice"
    sch.write_text(netlist(blk))
    return blk, gds, sch


def test_output_stage_drc_clean_on_both_decks(stage) -> None:
    blk, gds, _ = stage
    for check in (magic_drc, klayout_drc):
        res = check(gds, blk.cell_name, gds.parent)
        assert res.errors == 0, (res.tool, res.by_rule)


def test_output_stage_lvs_unique_with_sizes_and_fingers(stage) -> None:
    blk, gds, sch = stage
    res = lvs(gds, blk.cell_name, sch, gds.parent)
    assert res.clean, res
    # every finger of every MOSFET was compared (MP2 alone is 240 of them)
    fingers = sum(d.nf * d.mult for _, d in blk.walk() if isinstance(d, Mosfet))
    assert res.fingers == fingers > 800


def test_output_stage_rings_and_wells(stage) -> None:
    blk, gds, _ = stage
    styles = {fd.name: style_of(fd, blk.ports) for fd in flatten(blk)}
    assert styles["MN3"].iso and styles["MN3"].outer          # pad-side, body m2n
    assert styles["MP3"].outer and not styles["MP3"].iso      # pad-side, floating n-well
    assert styles["XNW/MP17"].outer and styles["XNW/MP18"].outer
    for name in ("MN1a", "MN2", "MP1a", "MP2"):
        assert styles[name].ring and not styles[name].outer, name
    iso = [n for n, s in styles.items() if s.iso]
    assert set(iso) == {"MN3", "MTNH", "MTPH"}  # the n-type devices whose body is not vss
    cell = next(c for c in gdstk.read_gds(str(gds)).cells if c.name == blk.cell_name)
    dnw = gdstk.boolean(cell.get_polygons(layer=LAYERS["dnwell"][0], datatype=LAYERS["dnwell"][1]),
                        [], "or")
    assert len(dnw) == len(iso)  # one deep n-well each, none merged with another


def test_cvd_plate_grid_drc_and_lvs() -> None:
    """CVD as it is in the VDDIO detector: square plates in a grid, one capacitor in LVS."""
    cvd = next(d for n, d in VddioDetector().walk() if n == "CVD")
    assert isinstance(cvd, CapMimM3) and cvd.mult >= 16
    p = primitive(cvd)
    x0, y0, x1, y1 = p.bbox
    assert (x1 - x0) / (y1 - y0) < 1.5  # a grid, not a row
    gds = write_gds(top_with_labels(p, "cvd"), BUILD / "cvd.gds")
    for check in (magic_drc, klayout_drc):
        res = check(gds, "cvd", BUILD)
        assert res.errors == 0, (res.tool, res.by_rule)
    sch = BUILD / "cvd_sch.spice"
    sch.write_text(f".subckt cvd c0 c1\n{device_line('CVD', cvd, ['c0', 'c1'])}\n.ends cvd\n")
    assert lvs(gds, "cvd", sch, BUILD).clean


def test_output_stage_plates_lie_over_its_devices(stage) -> None:
    """The MiM plates (capm, read back from the GDS) are as large as the dataclass asks and sit
    over the block's other devices, not beside them."""
    blk, gds, _ = stage
    cell = next(c for c in gdstk.read_gds(str(gds)).cells if c.name == blk.cell_name)
    capm = cell.get_polygons(layer=LAYERS["capm"][0], datatype=LAYERS["capm"][1])
    want = sum(d.w_um * d.l_um * d.mult for _, d in blk.walk() if isinstance(d, CapMimM3))
    assert sum(p.area() for p in capm) == pytest.approx(want, rel=1e-6)
    caps = {n for n, d in blk.walk() if isinstance(d, CapMimM3)}
    devs = gdstk.boolean([gdstk.rectangle(b[:2], b[2:]) for n, b in layout(blk).devices
                          if n not in caps], [], "or")
    # plates beside the devices would cover none of them (the rest lies over channels)
    over = gdstk.boolean(capm, devs, "and")
    assert sum(p.area() for p in over) >= 0.1 * want
