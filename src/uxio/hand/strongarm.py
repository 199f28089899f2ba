"""Hand analysis of the StrongARM comparator, from its dataclass and from kit model values.

Offset (Pelgrom, Nuzzo-style): the input pair's Vth mismatch appears directly; the latch
devices' mismatch is divided by the gain the input pair has built when regeneration starts,
A = (gm/Id)_in * (Vth_n + |Vth_p|): the latch nmos are cascodes (their mismatch is degenerated)
until xn/xp have fallen by Vth_n, and the loop only closes once the outputs have fallen a further
|Vth_p| and the pmos conduct; both latch pairs act from then on.

    sigma_os = sqrt(2) * sqrt(s_in^2 + (s_n^2 + s_p^2) / A^2)

Delay at overdrive Vod (clock 50% to SR-latch output 50%):
    t1 = C_x |Vthn| / (I_T/2)          nodes xn/xp fall until the latch nmos conduct
    t2 = C_o |Vthp| / (I_T/2)          outputs fall until the latch pmos conduct
    dV0 = |Vthp| (gm/Id)_in Vod        differential output when regeneration starts
    t3 = tau ln((VDD/2) / dV0),  tau = C_o / (gm_n + gm_p)   regeneration of the latch
    t4 = two buffer inverters and a NAND by logical effort, each stage (g h + p) C_in VDD/2 / I_on
         with fanout h = 2 (the chain is tapered 2x), g = 1 and p = 1 for an inverter, g = 4/3
         and p = 2 for the NAND; C_in and I_on of buf1 (the stages scale together)
Kickback on an input node of capacitance C_src: the input device's drain swings a full VDD
at each clock edge; with its gate-drain charge taken as half its cgg at Vgs = 0 (overlap and
fringe), the node steps by 0.5 cgg0 VDD / (C_src + cgg0).
Sigma values come from the kit's mismatch text (kit/models.py, TEXT); Vth, gm, Id, cgg from an
ngspice operating point (OP).
"""
from __future__ import annotations

import math

from uxio.circuit.strongarm import StrongArm
from uxio.kit.devices import nfet, pfet
from uxio.kit.models import op_points, vth_mismatch_sigma_v


def _ops(sa: StrongArm, vdd_v: float, corner: str, temp_c: float, vcm_frac: float = 0.5):
    vcm = vcm_frac * vdd_v
    latn, latp = sa.latch_devices()
    tail = nfet(sa.w_tail_um, nf=sa.nf_tail)
    buf = {i.name: i.cell for i in sa.buf1.instances()}
    inv_n, inv_p = buf["MN"], buf["MP"]
    pre = pfet(sa.w_pre_um)
    return op_points((
        (sa.input_device("p"), vcm, vdd_v / 2),   # integration: source near ground
        (latn, vdd_v / 2, vdd_v / 2),            # regeneration at mid-rail
        (latp, vdd_v / 2, vdd_v / 2),
        (tail, vdd_v, 0.1),
        (inv_n, vdd_v, vdd_v / 2),
        (inv_p, vdd_v, vdd_v / 2),
        (pre, vdd_v, 0.05),
    ), corner, temp_c)


def gains(sa: StrongArm, vdd_v: float = 1.8, corner: str = "tt", temp_c: float = 27.0):
    o_in, o_n, o_p, *_ = _ops(sa, vdd_v, corner, temp_c)
    a = o_in.gm_over_id * (o_n.vth_v + o_p.vth_v)
    return a, a


def offset_terms_mv(sa: StrongArm) -> dict[str, float]:
    """The 1-sigma contribution of each device pair, input referred (mV)."""
    a_n, a_p = gains(sa)
    s_in = vth_mismatch_sigma_v(sa.input_device("p"))
    latn, latp = sa.latch_devices()
    s_n = vth_mismatch_sigma_v(latn)
    s_p = vth_mismatch_sigma_v(latp)
    r2 = math.sqrt(2)
    return {"input": 1e3 * r2 * s_in, "latch_n": 1e3 * r2 * s_n / a_n,
            "latch_p": 1e3 * r2 * s_p / a_p}


def offset_sigma_mv(sa: StrongArm) -> float:
    """Input-referred offset sigma (mV) at tt, 27 C, 1.8 V, input common mode VDD/2."""
    return math.sqrt(sum(v * v for v in offset_terms_mv(sa).values()))


def delay_parts_ns(sa: StrongArm, overdrive_v: float, vdd_v: float = 1.8, corner: str = "tt",
                   temp_c: float = 27.0, vcm_frac: float = 0.5) -> dict[str, float]:
    o_in, o_n, o_p, o_t, o_in_n, o_in_p, o_pre = _ops(sa, vdd_v, corner, temp_c, vcm_frac)
    i_half = min(o_in.id_a, o_t.id_a / 2)
    # Node capacitances: drains and gates that hang on each node (gate-drain and junction
    # charge taken as half a device's cgg).
    c_x = 0.5 * o_in.cgg_f + 0.5 * o_n.cgg_f + 0.5 * o_pre.cgg_f
    c_o = (o_n.cgg_f + o_p.cgg_f + 0.5 * (o_n.cgg_f + o_p.cgg_f) + 0.5 * o_pre.cgg_f
           + o_in_n.cgg_f + o_in_p.cgg_f)
    t1 = c_x * o_n.vth_v / i_half
    t2 = c_o * o_p.vth_v / i_half
    dv0 = o_p.vth_v * o_in.gm_over_id * abs(overdrive_v)
    tau = c_o / (o_n.gm_s + o_p.gm_s)
    t3 = tau * math.log(max(vdd_v / 2 / dv0, 1.0))
    c_in = o_in_n.cgg_f + o_in_p.cgg_f
    t_unit = c_in * vdd_v / 2 / min(o_in_n.id_a, o_in_p.id_a)
    efforts = (2 + 1) + (2 + 1) + (4 / 3 * 2 + 2)  # inverter, inverter, NAND
    return {"t_x": t1 * 1e9, "t_out": t2 * 1e9, "t_regen": t3 * 1e9,
            "t_logic": efforts * t_unit * 1e9}


def delay_ns(sa: StrongArm, overdrive_v: float, vdd_v: float = 1.8, corner: str = "tt",
             temp_c: float = 27.0, vcm_frac: float = 0.5) -> float:
    """Clock 50% to SR-latch output 50% at the given overdrive and input common mode (ns)."""
    return sum(delay_parts_ns(sa, overdrive_v, vdd_v, corner, temp_c, vcm_frac).values())


def kickback_mv(sa: StrongArm, c_source_f: float, vdd_v: float = 1.8, corner: str = "tt",
                temp_c: float = 27.0) -> float:
    """Step (mV) on an input node of capacitance c_source_f at a clock edge."""
    cgg0 = op_points(((sa.input_device("p"), 0.0, vdd_v / 2),), corner, temp_c)[0].cgg_f
    return 1e3 * 0.5 * cgg0 * vdd_v / (c_source_f + cgg0)
