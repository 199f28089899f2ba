"""LEF view: the abstract of a laid-out block, read from the same BlockLayout as the GDS.

SIZE is the layout's bounding box (origin at its lower-left corner), each port is a PIN with
its layer and rectangle, and OBS covers the whole cell on every routing layer it draws on
(the cell is routed densely), except a spacing around each pin on its own layer, so that a
router reaches the pins and nothing else.
"""
from __future__ import annotations

from pathlib import Path

import gdstk

from uxio.kit.rules import r
from uxio.views.gds import BlockLayout

# Kit drawing layer -> LEF routing layer name of the sky130 technology LEF.
LEF_LAYER = {"li": "li1", "met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4"}
POWER = {"vdd": "POWER", "vss": "GROUND"}
SPACING = {"li": "li.3", "met1": "m1.2", "met2": "m2.2", "met3": "m3.2", "met4": "m4.2"}


def _n(v: float) -> str:
    return f"{v:.3f}"


def lef(lay: BlockLayout, cls: str = "BLOCK", directions: dict[str, str] | None = None,
        uses: dict[str, str] | None = None) -> str:
    """The macro of lay; each pin INOUT and a SIGNAL (vdd/vss: POWER/GROUND) unless
    directions / uses name it."""
    name = lay.cell.name
    w, h = lay.size_um
    out = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
           f"MACRO {name}", f"  CLASS {cls} ;", "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;",
           f"  SIZE {_n(w)} BY {_n(h)} ;", "  SYMMETRY X Y ;"]
    for net in sorted(lay.pin_nets()):
        use = (uses or POWER).get(net, "SIGNAL")
        direction = (directions or {}).get(net, "INOUT")
        out += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for p in (p for p in lay.pins if p.net == net):
            x0, y0, x1, y1 = p.box
            out += [f"      LAYER {LEF_LAYER[p.layer]} ;",
                    f"        RECT {_n(x0)} {_n(y0)} {_n(x1)} {_n(y1)} ;"]
        out += ["    END", f"  END {net}"]
    out.append("  OBS")
    for layer in lay.obstruct:
        out.append(f"    LAYER {LEF_LAYER[layer]} ;")
        for poly in _obstruction(lay, layer):
            pts = " ".join(f"{_n(x)} {_n(y)}" for x, y in poly.points)
            out.append(f"      POLYGON {pts} ;")
    out += ["  END", f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(out)


def _obstruction(lay: BlockLayout, layer: str) -> list[gdstk.Polygon]:
    w, h = lay.size_um
    s = r(SPACING[layer])
    keep = [gdstk.rectangle((p.box[0] - s, p.box[1] - s), (p.box[2] + s, p.box[3] + s))
            for p in lay.pins if p.layer == layer]
    return gdstk.boolean(gdstk.rectangle((0, 0), (w, h)), keep, "not")


def write_lef(lay: BlockLayout, path: Path, **kw) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(lef(lay, **kw))
    return path
