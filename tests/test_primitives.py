"""Own SKY130 device primitives: DRC clean in Magic drc(full) and the kit's KLayout deck, and
each device extracted by Magic matches its schematic line in netgen (sizes included)."""
from __future__ import annotations

from pathlib import Path

import gdstk
import pytest

from uxio.kit.devices import CapMimM3, Pnp05v5, ResXhighPo, nfet, pfet
from uxio.kit.rules import LAYERS, RULES
from uxio.layout import write_gds
from uxio.layout.place import top_with_labels
from uxio.layout.primitives import mosfet, primitive
from uxio.signoff import klayout_drc, lvs, magic_drc
from uxio.views.spice import device_line

BUILD = Path(__file__).resolve().parents[1] / "build" / "test_primitives"

# (device, guard ring): a few sizes, nf 1 and > 1, every flavour, mult > 1.
MOS = [
    (nfet(0.42), False),
    (nfet(5.0, nf=4), True),
    (nfet(10.0, nf=2, mult=2), False),
    (nfet(0.5, 1.0, lvt=True), True),
    (pfet(0.84), True),
    (pfet(1.0, 0.35, vt="lvt"), False),
    (pfet(6.0, 0.5, nf=3, vt="hvt"), True),
]
OTHERS = [ResXhighPo(0.35, 2.0), ResXhighPo(1.41, 5.0, mult=2), ResXhighPo(5.73, 1.0),
          CapMimM3(4.0, 4.0), CapMimM3(2.0, 3.0, mult=2), Pnp05v5("W0p68L0p68"), Pnp05v5()]


@pytest.fixture(scope="module")
def all_primitives_gds() -> Path:
    """Every primitive side by side in one top cell (one run per DRC tool)."""
    top = gdstk.Cell("all_primitives")
    x = 0.0
    prims = [mosfet(d, guard_ring=g) for d, g in MOS] + [primitive(d) for d in OTHERS]
    for p in prims:
        x0, _, x1, _ = p.bbox
        top.add(gdstk.Reference(p.cell, (x - x0, 0.0)))
        x += x1 - x0 + 3.0  # clear of every well and plate spacing rule
    return write_gds(top, BUILD / "all_primitives.gds")


def test_primitives_magic_drc_clean(all_primitives_gds: Path) -> None:
    res = magic_drc(all_primitives_gds, "all_primitives", BUILD)
    assert res.errors == 0, res.by_rule


def test_primitives_klayout_drc_clean(all_primitives_gds: Path) -> None:
    res = klayout_drc(all_primitives_gds, "all_primitives", BUILD)
    assert res.errors == 0, res.by_rule


LVS_CASES = [nfet(0.42), nfet(3.0, nf=3), nfet(2.0, mult=2), pfet(2.0, 0.35, nf=2, vt="lvt"),
             pfet(1.0, vt="hvt"), ResXhighPo(1.41, 5.0, mult=2), CapMimM3(2.0, 3.0, mult=2),
             Pnp05v5("W0p68L0p68")]


def _lvs_one(dev, name: str, drawn=None):
    p = drawn or primitive(dev)
    gds = write_gds(top_with_labels(p, name), BUILD / f"{name}.gds")
    sch = BUILD / f"{name}_sch.spice"
    sch.write_text(f".subckt {name} {' '.join(dev.pins)}\n"
                   f"{device_line('X0', dev, list(dev.pins))}\n.ends {name}\n")
    return lvs(gds, name, sch, BUILD)


@pytest.mark.parametrize("dev", LVS_CASES, ids=lambda d: type(d).__name__ + str(LVS_CASES.index(d)))
def test_primitive_lvs_matches(dev) -> None:
    res = _lvs_one(dev, f"lvs_{LVS_CASES.index(dev)}")
    assert res.clean, res


def test_guard_ring_lvs_and_pins() -> None:
    dev = nfet(4.0, 0.5, nf=2)
    p = mosfet(dev, guard_ring=True)
    assert {q.net for q in p.pins} == set(dev.pins)
    assert _lvs_one(dev, "lvs_guard", p).clean


def test_lvs_sees_a_wrong_width() -> None:
    """The checker reads the report: a W mismatch is a property error, not a pass."""
    dev = nfet(2.0, nf=2)
    res = _lvs_one(dev.scaled(0.5), "lvs_wrong_w", mosfet(dev))
    assert res.match_unique and res.property_errors and not res.clean


def test_rules_and_layers_are_named_data() -> None:
    assert all(r.value_um > 0 for r in RULES.values())
    assert len(set(LAYERS.values())) == len(LAYERS)
