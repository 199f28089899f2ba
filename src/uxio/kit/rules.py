"""SKY130 layers and the design rules our layout generator draws to, as data.

Values (um) are the kit's: sky130A_mr.drc (KLayout) and sky130A.tech (Magic, drc(full)); each
entry carries the rule name of the kit's deck so that a failing check points back here. Every
geometric constant of the layout code comes from this module.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

GRID_UM = 0.005  # x.1b: every vertex on the 5 nm manufacturing grid

# GDS (layer, datatype) for each drawing layer we use.
LAYERS: dict[str, tuple[int, int]] = {
    "nwell": (64, 20),
    "dnwell": (64, 18),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "poly_res": (66, 13),  # res_xhigh_po body marker (poly.res)
    "licon": (66, 44),
    "li": (67, 20),
    "li_label": (67, 5),
    "li_pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via1": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
    "met4_pin": (71, 16),
    "capm": (89, 44),
    "urpm": (79, 20),  # 2 kohm/sq (xhigh) poly resistor implant
    "lvtn": (125, 44),
    "hvtp": (78, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "pnp_id": (82, 44),  # pnp device marker (areaid)
    "prbndry": (235, 4),
}


@dataclass(frozen=True)
class Rule:
    name: str  # rule name as written in the kit's decks
    value_um: float
    what: str


def _rules(*rs: Rule) -> dict[str, Rule]:
    return {r.name: r for r in rs}


RULES: dict[str, Rule] = _rules(
    Rule("nwell.1", 0.84, "nwell width"),
    Rule("nwell.2a", 1.27, "nwell spacing"),
    Rule("difftap.1", 0.15, "diff/tap width"),
    Rule("difftap.3", 0.27, "diff/tap spacing"),
    Rule("difftap.8", 0.18, "nwell enclosure of p+ diff"),
    Rule("difftap.9", 0.34, "n+ diff spacing to nwell"),
    Rule("difftap.10", 0.18, "nwell enclosure of n+ tap"),
    Rule("difftap.11", 0.13, "p+ tap spacing to nwell"),
    Rule("poly.1a", 0.15, "poly width"),
    Rule("poly.2", 0.21, "poly spacing"),
    Rule("poly.4", 0.075, "poly spacing to diff"),
    Rule("poly.7", 0.25, "diff extension beyond gate"),
    Rule("poly.8", 0.13, "poly extension beyond diff (endcap)"),
    Rule("poly.9", 0.48, "poly resistor spacing to n+ tap"),
    Rule("rpm.7+rpm.3", 0.40, "precision resistor spacing to unrelated poly"),
    Rule("licon.1", 0.17, "licon size (diff, tap, poly)"),
    Rule("licon.1b", 0.19, "licon width on a precision poly resistor"),
    Rule("licon.1c", 2.00, "licon length on a precision poly resistor"),
    Rule("licon.2", 0.17, "licon spacing"),
    Rule("licon.5a", 0.04, "diff enclosure of licon"),
    Rule("licon.5c", 0.06, "diff enclosure of licon, one direction"),
    Rule("licon.7", 0.12, "tap enclosure of licon, one direction"),
    Rule("licon.8", 0.05, "poly enclosure of licon"),
    Rule("licon.8a", 0.08, "poly enclosure of licon, one direction"),
    Rule("licon.11", 0.055, "diff licon spacing to gate"),
    Rule("licon.14", 0.19, "poly licon spacing to diff"),
    Rule("npc.licon", 0.10, "npc enclosure of poly licon (Magic's pc generation)"),
    Rule("npc.1", 0.27, "npc width"),
    Rule("li.1", 0.17, "li width"),
    Rule("li.3", 0.17, "li spacing"),
    Rule("li.5", 0.08, "li enclosure of licon, one direction"),
    Rule("li.6", 0.0561, "li minimum area (um^2)"),
    Rule("ct.1", 0.17, "mcon size"),
    Rule("ct.2", 0.19, "mcon spacing"),
    Rule("m1.1", 0.14, "met1 width"),
    Rule("m1.2", 0.14, "met1 spacing"),
    Rule("m1.4", 0.03, "met1 enclosure of mcon"),
    Rule("m1.5", 0.06, "met1 enclosure of mcon, one direction"),
    Rule("m1.6", 0.083, "met1 minimum area (um^2)"),
    Rule("via.1a", 0.15, "via1 size"),
    Rule("via.2", 0.17, "via1 spacing"),
    Rule("via.4a", 0.055, "met1 enclosure of via1"),
    Rule("via.5a", 0.085, "met1 enclosure of via1, one direction"),
    Rule("m2.1", 0.14, "met2 width"),
    Rule("m2.2", 0.14, "met2 spacing"),
    Rule("m2.4", 0.055, "met2 enclosure of via1"),
    Rule("m2.5", 0.085, "met2 enclosure of via1, one direction"),
    Rule("m2.6", 0.0676, "met2 minimum area (um^2)"),
    Rule("via2.1a", 0.20, "via2 size"),
    Rule("via2.2", 0.20, "via2 spacing"),
    Rule("via2.4", 0.04, "met2 enclosure of via2"),
    Rule("via2.5", 0.085, "met2 enclosure of via2, one direction"),
    Rule("m3.1", 0.30, "met3 width"),
    Rule("m3.2", 0.30, "met3 spacing"),
    Rule("m3.4", 0.065, "met3 enclosure of via2"),
    Rule("m3.6", 0.24, "met3 minimum area (um^2)"),
    Rule("via3.1", 0.20, "via3 size"),
    Rule("via3.2", 0.20, "via3 spacing"),
    Rule("via3.4", 0.06, "met3 enclosure of via3"),
    Rule("via3.5", 0.09, "met3 enclosure of via3, one direction"),
    Rule("m4.1", 0.30, "met4 width"),
    Rule("m4.2", 0.30, "met4 spacing"),
    Rule("m4.3", 0.065, "met4 enclosure of via3"),
    Rule("capm.1", 1.0, "capm width"),
    Rule("capm.3", 0.14, "met3 enclosure of capm"),
    Rule("capm.4", 0.14, "capm enclosure of via3"),
    Rule("capm.11", 0.5, "capm spacing to unrelated met3"),
    Rule("nsd.5a", 0.125, "implant (nsdm/psdm) enclosure of diff/tap"),
    Rule("nsd.1", 0.38, "implant (nsdm/psdm) width and spacing"),
    Rule("hvtp.3", 0.18, "hvtp/lvtn enclosure of gate"),
    Rule("hvtp.1", 0.38, "hvtp/lvtn width"),
    Rule("rpm.1a", 1.27, "urpm width"),
    Rule("rpm.3", 0.20, "urpm enclosure of resistor poly"),
    Rule("xpc.npc", 0.095, "npc enclosure of resistor poly (as the kit's device generator draws it)"),
    Rule("capm.2a", 0.84, "capm spacing"),
    Rule("capm.2b", 1.2, "spacing between met3 bottom plates"),
    Rule("pnp.tap", 0.13, "implant enclosure of the pnp taps (kit generator geometry)"),
)

# The vertical pnp_05v5 at its fixed sizes, drawn around the emitter with the kit generator's
# offsets (um): emitter to base ring, base ring width, base ring to nwell edge, nwell to
# collector ring, collector ring width (same for both emitter sizes).
PNP_GEOMETRY: dict[str, float] = {
    "emitter_to_base": 0.345,
    "base_ring": 0.36,
    "nwell_over_base": 0.18,   # difftap.10
    "nwell_to_collector": 0.13,  # difftap.11
    "collector_ring": 0.505,
}
PNP_EMITTER_UM = {"W0p68L0p68": 0.68, "W3p40L3p40": 3.40}


def r(name: str) -> float:
    """The value (um) of a named rule."""
    return RULES[name].value_um


def snap(x_um: float) -> float:
    """Round to the manufacturing grid."""
    return round(round(x_um / GRID_UM) * GRID_UM, 4)


def snap_up(x_um: float) -> float:
    """Round up to the manufacturing grid (a minimum stays a minimum)."""
    return round(math.ceil(x_um / GRID_UM - 1e-6) * GRID_UM, 4)


# Source/drain diffusion of a finger device, along the channel: a strip between two gates holds
# one licon column with its gate spacing on both sides; an end strip also holds the diff
# enclosure of the licon (or the diffusion extension past the gate, if larger). Both the layout
# primitive and the schematic's ad/as/pd/ps are drawn from these.
MOS_SD_INNER_UM = snap_up(r("licon.1") + 2 * r("licon.11"))
MOS_SD_END_UM = snap_up(max(r("poly.7"), r("licon.11") + r("licon.1") + r("licon.5c")))
