"""Hand analysis of the res_xhigh_po reference ladder: tap voltages and current per corner and
temperature, from the ladder's own segments and the kit's resistor formula (kit/models.py).

Each segment is R = rsh (L - 0.0592)/weff + 2 rhead/(weff + 1.41) with the body and head
temperature coefficients of models_resistors.spice (tnom 25 C). The five FET corners all load
parameters_res_nom.spice (ll/hh/hl/lh move the resistor), so in tt..sf the taps move only by
temperature through the body/head mix, and the current by rsh(T). The voltage coefficients
(a few 0.1% at these fields) are left out, which is why a test holds the taps to 1%.
"""
from __future__ import annotations

from uxio.circuit.ladder import RefLadder, xhigh_po_weff_um
from uxio.kit.models import xhigh_po

HEAD_TC1, HEAD_TC2 = -4.3e-4, -1.3e-5  # models_resistors.spice, .model reshead
BODY_TC2 = 2.7e-6
TNOM_C = 25.0
RES_CORNER = {"tt": "nom", "ff": "nom", "ss": "nom", "fs": "nom", "sf": "nom",
              "ll": "low", "hh": "high", "hl": "high", "lh": "low"}


def segment_ohm(w_um: float, l_um: float, temp_c: float = 27.0, corner: str = "tt") -> float:
    v = xhigh_po(RES_CORNER[corner.removesuffix("_mm")])
    weff = xhigh_po_weff_um(w_um)
    dt = temp_c - TNOM_C
    body = v.rsh_ohm_sq * (l_um - 0.0592) / weff * (1 + v.tc1 * dt + BODY_TC2 * dt * dt)
    head = 2 * v.rhead_ohm / (weff + 1.41) * (1 + HEAD_TC1 * dt + HEAD_TC2 * dt * dt)
    return body + head


def taps_v(lad: RefLadder, vdd_v: float = 1.8, temp_c: float = 27.0,
           corner: str = "tt") -> dict[str, float]:
    """Tap voltages (V) and the ladder current `i_ua` (uA)."""
    segs = lad.segments()
    rs = [segment_ohm(r.w_um, r.l_um, temp_c, corner) for _, _, r in segs]
    total = sum(rs)
    out: dict[str, float] = {"i_ua": 1e6 * vdd_v / total}
    below = total
    for (top, bot, _), r in zip(segs, rs):
        below -= r
        if bot != "vss":
            out[bot] = vdd_v * below / total
    return out
