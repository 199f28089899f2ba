"""Verilog-A views of the comparators, emitted from the block's ports and a parameter dataclass
whose values come from the block's characterized figures.

ngspice's OSDI runs neither absdelay() (crashes) nor @(cross)/@(timer) (no effect), so every
delay and every memory here is an internal state node with ddt(): a node n with
I(n) <+ ddt(tau*V(n)) - f; settles to f's zero with time constant tau and holds its value when
f is zero. Outputs are driven from vss up to (vdd - vss) times a 0..1 state, times a supply
gate that is 0 when the supply is below vdd_min_v: an unpowered model drives its outputs low.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from uxio.circuit.ctcomp import CtComparator
from uxio.circuit.strongarm import StrongArm
from uxio.kit.devices import require

# Width of the smooth steps (tanh) that stand in for comparisons: small next to any signal
# swing, large enough for Newton to converge.
_EDGE = 0.01
_LEAK = 1e-9


@dataclass(frozen=True)
class StrongArmModel:
    """Regenerative latch: normalized differential state s, while the clock is high
    ds/dt = (s + u)*(1 - s^2)/tau_s with u = gain*(vod + v_floor*sign(vod)) (times neg_ratio when
    vod < 0), vod = vin - vos; while the clock is low s resets in t_reset_s. outn (outp) falls as
    s goes to +1 (-1); the delay from the clock edge to s = 0.5 is decision_delay_s()."""

    vos_v: float = 0.0
    tau_s: float = 50e-12
    gain_per_v: float = 1.0
    v_floor_v: float = 1e-3  # input-referred kick that limits the delay near zero overdrive
    neg_ratio: float = 1.0  # gain of a negative decision relative to a positive one
    t_clk_s: float = 20e-12
    t_reset_s: float = 50e-12
    t_out_s: float = 10e-12  # SR latch and flip-flop settling
    vdd_min_v: float = 0.9  # below this the model is off and drives low

    def __post_init__(self) -> None:
        require(abs(self.vos_v) < 0.2, self, "vos_v", self.vos_v, "must be within +-200 mV")
        for f in ("tau_s", "t_clk_s", "t_reset_s", "t_out_s"):
            require(0 < getattr(self, f) < 1e-6, self, f, getattr(self, f), "must be in (0, 1 us)")
        require(0 < self.v_floor_v <= 0.1, self, "v_floor_v", self.v_floor_v, "must be in (0, 0.1 V]")
        require(0.2 <= self.neg_ratio <= 5, self, "neg_ratio", self.neg_ratio, "must be in 0.2..5")
        require(0 < self.gain_per_v <= 1e6, self, "gain_per_v", self.gain_per_v, "must be in (0, 1e6]")
        require(0.1 <= self.vdd_min_v <= 1.8, self, "vdd_min_v", self.vdd_min_v, "must be in 0.1..1.8 V")

    def decision_delay_s(self, vod_v: float) -> float:
        """Clock edge to s = 0.5 for overdrive vod_v: the closed form of the model's ODE (the
        clock state node is first order and crosses 0.5 at t_clk_s)."""
        k = self.gain_per_v * (1.0 if vod_v > 0 else self.neg_ratio)
        return self.t_clk_s + self.tau_s * self.regen_integral(k * (abs(vod_v) + self.v_floor_v))

    @staticmethod
    def regen_integral(u: float) -> float:
        """Integral of ds/((s+u)(1-s)(1+s)) from 0 to 0.5, u > 0 (time to s = 0.5 over tau)."""
        if abs(u - 1) < 1e-6:  # the partial fractions are singular there; the integral is not
            u = 1 + 1e-6
        f = lambda s: (math.log(s + u) / (1 - u * u) - math.log(1 - s) / (2 * (1 + u))  # noqa: E731
                       + math.log(1 + s) / (2 * (u - 1)))
        return f(0.5) - f(0.0)


@dataclass(frozen=True)
class CtCompModel:
    """Comparator with hysteresis. The threshold is vos + vhys/2 while the output is low and
    vos - vhys/2 while high. A decision state h1 moves toward the side the input is on at a rate
    r = ((x + v_knee)/v_knee)^p_exp / tau, x the input's distance from the threshold (an
    overdrive-dependent slew); the output state follows h1 in t_out. tau and t_out differ for a
    rising and a falling output. So a step of overdrive x reaches 50% in decision_delay_s(x).
    Supply current iq_lo_a / iq_hi_a with the output low / high."""

    vos_v: float = 0.0
    vhys_v: float = 0.02
    tau_rise_s: float = 300e-9
    tau_fall_s: float = 300e-9
    v_knee_v: float = 0.01
    p_exp: float = 1.0
    t_out_rise_s: float = 50e-9
    t_out_fall_s: float = 50e-9
    iq_lo_a: float = 2e-6
    iq_hi_a: float = 2e-6
    vdd_min_v: float = 0.9

    def __post_init__(self) -> None:
        require(abs(self.vos_v) < 0.2, self, "vos_v", self.vos_v, "must be within +-200 mV")
        require(0 <= self.vhys_v < 0.3, self, "vhys_v", self.vhys_v, "must be in 0..300 mV")
        for f in ("tau_rise_s", "tau_fall_s", "t_out_rise_s", "t_out_fall_s"):
            require(0 < getattr(self, f) < 1e-3, self, f, getattr(self, f), "must be in (0, 1 ms)")
        require(0 < self.v_knee_v <= 1, self, "v_knee_v", self.v_knee_v, "must be in (0, 1 V]")
        require(0 < self.p_exp <= 5, self, "p_exp", self.p_exp, "must be in (0, 5]")
        for f in ("iq_lo_a", "iq_hi_a"):
            require(0 <= getattr(self, f) < 1e-3, self, f, getattr(self, f), "must be in 0..1 mA")
        require(0.1 <= self.vdd_min_v <= 1.8, self, "vdd_min_v", self.vdd_min_v, "must be in 0.1..1.8 V")

    def decision_delay_s(self, x_v: float, rising: bool = True) -> float:
        """Input step to 50% output for an overdrive x_v past the threshold."""
        tau, t_out = ((self.tau_rise_s, self.t_out_rise_s) if rising
                      else (self.tau_fall_s, self.t_out_fall_s))
        return math.log(2) * (tau * (self.v_knee_v / (abs(x_v) + self.v_knee_v)) ** self.p_exp + t_out)


def _params(model: object, names: dict[str, str]) -> str:
    return "\n".join(f"  parameter real {va} = {getattr(model, py):.9g};" for py, va in names.items())


SA_PARAMS = {"vos_v": "vos", "tau_s": "tau", "gain_per_v": "gain", "v_floor_v": "vfloor",
             "neg_ratio": "kneg", "t_clk_s": "tclk", "t_reset_s": "trst", "t_out_s": "tout", "vdd_min_v": "vddmin"}
CT_PARAMS = {"vos_v": "vos", "vhys_v": "vhys", "tau_rise_s": "taur", "tau_fall_s": "tauf",
             "v_knee_v": "vk", "p_exp": "pexp", "t_out_rise_s": "toutr", "t_out_fall_s": "toutf",
             "iq_lo_a": "iqlo", "iq_hi_a": "iqhi", "vdd_min_v": "vddmin"}


def strongarm_va(block: StrongArm, model: StrongArmModel) -> str:
    ports = block.ports
    require(ports == ("clk", "inp", "inn", "outp", "outn", "sr_q", "q", "vdd", "vss"), block,
            "ports", ports, "the Verilog-A StrongARM is written for these ports")
    return f"""// {block.cell_name}: Verilog-A view generated by uxio from its dataclass and figures; do not edit
`include "disciplines.vams"
module {block.cell_name}_va({", ".join(ports)});
  inout {", ".join(ports)};
  electrical {", ".join(ports)};
  electrical en, s, m, ma, sl;
{_params(model, SA_PARAMS)}
  real vs, pwr, c, vd, sg, u, e, sp, sn;
  analog begin
    vs = max(V(vdd, vss), 1e-3);
    pwr = 0.5 * (1 + tanh((V(vdd, vss) - vddmin) / {_EDGE}));
    c = 0.5 * (1 + tanh((V(clk, vss) / vs - 0.5) / {_EDGE}));
    // clock state: first order, crosses 0.5 tclk after the clock does
    I(en) <+ ddt(tclk / ln(2) * V(en)) - (c - V(en));
    e = 0.5 * (1 + tanh((V(en) - 0.5) / {_EDGE}));
    // regeneration while evaluating, reset while precharging
    vd = V(inp, inn) - vos;
    sg = tanh(vd / 1e-6);
    u = gain * (vd + vfloor * sg) * (1 + (kneg - 1) * 0.5 * (1 - sg));
    I(s) <+ ddt(tau * V(s)) - (e * (V(s) + u) * (1 - V(s) * V(s))
                               - (1 - e) * V(s) * tau / trst);
    sp = 0.5 * (1 + tanh((V(s) - 0.5) / {_EDGE}));
    sn = 0.5 * (1 + tanh((-V(s) - 0.5) / {_EDGE}));
    // SR latch: set by s > 0.5, reset by s < -0.5, else holds. Holding nodes leak to 0 with
    // a time constant of tout/{_LEAK} (milliseconds) so that they have a DC solution.
    I(m) <+ ddt(tout * V(m)) - (sp * (1 - V(m)) - sn * V(m)) + {_LEAK} * V(m);
    // falling-edge flip-flop: master follows m while clk is high, slave the master while low
    I(ma) <+ ddt(tout * V(ma)) - c * (V(m) - V(ma)) + {_LEAK} * V(ma);
    I(sl) <+ ddt(tout * V(sl)) - (1 - c) * (V(ma) - V(sl)) + {_LEAK} * V(sl);
    V(outn, vss) <+ pwr * vs * (1 - min(max(V(s), 0), 1));
    V(outp, vss) <+ pwr * vs * (1 - min(max(-V(s), 0), 1));
    V(sr_q, vss) <+ pwr * vs * V(m);
    V(q, vss) <+ pwr * vs * V(sl);
    I(clk, vss) <+ 0; I(inp, vss) <+ 0; I(inn, vss) <+ 0;
  end
endmodule
"""


def ctcomp_va(block: CtComparator, model: CtCompModel) -> str:
    ports = block.ports
    require(ports == ("inp", "inn", "out", "pb", "vdd", "vss"), block, "ports", ports,
            "the Verilog-A comparator is written for these ports")
    return f"""// {block.cell_name}: Verilog-A view generated by uxio from its dataclass and figures; do not edit
`include "disciplines.vams"
module {block.cell_name}_va({", ".join(ports)});
  inout {", ".join(ports)};
  electrical {", ".join(ports)};
  electrical h1, h2;
{_params(model, CT_PARAMS)}
  real vs, pwr, th, x, tgt, r, t2;
  analog begin
    vs = max(V(vdd, vss), 1e-3);
    pwr = 0.5 * (1 + tanh((V(vdd, vss) - vddmin) / {_EDGE}));
    // the threshold moves down by vhys as the output goes high: the hysteresis
    th = vos + vhys * (0.5 - min(max(V(h2), 0), 1));
    x = V(inp, inn) - th;
    tgt = 0.5 * (1 + tanh(x / 1e-4));
    r = pow((abs(x) + vk) / vk, pexp) / (tgt * taur + (1 - tgt) * tauf);
    I(h1) <+ ddt(V(h1)) - r * (tgt - V(h1));
    t2 = 0.5 * (1 + tanh((V(h1) - 0.5) / {_EDGE}));
    I(h2) <+ ddt(V(h2)) - (t2 - V(h2)) / (t2 * toutr + (1 - t2) * toutf);
    V(out, vss) <+ pwr * vs * V(h2);
    I(vdd, vss) <+ pwr * (iqlo + (iqhi - iqlo) * min(max(V(h2), 0), 1));
    I(inp, vss) <+ 0; I(inn, vss) <+ 0; I(pb, vss) <+ 0;
  end
endmodule
"""
