"""Model values read from the kit for the hand analysis: one ngspice process per PVT point.

benches/hand_kit.cir measures, per micron of width, the output-stage stacks' drive current
against pad voltage, off currents of every flavour, the stage's static node voltages and
receive leakage, MP2's gate charge, the MiM capacitance and a pull-up's triode resistance.
Junction breakdowns are read from the kit's diode models (text), not assumed.
"""
from __future__ import annotations

import functools
import re
from dataclasses import dataclass

from uxio.kit.devices import require
from uxio.sim.ngspice import Job, model_lib_line, pdk_root, render, run_jobs
from uxio.sim.pvt import Pvt

N_STEPS = 40  # pad-voltage steps per drive sweep
SWEEPS = {1: "pu36_a", 2: "pu36_leg", 3: "pu18_a", 4: "pu18_leg", 5: "pd"}
FLAVOURS = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt", "pfet_01v8_hvt")

# The points the hand analysis reads. VDDIO is held at its nominal 3.6 / 1.8 V (the overstress row
# is stated at VDDIO 3.6 V, and 2 x 1.98 V leaves no room for VDDIO +10%); VDD_int (= VD) moves
# +-10%. In 3.6 V mode a HIGH VD weakens the pull-up (VGS = VDDIO - VD) and a low VDD_int weakens
# the pull-down, and pfet drive falls in the cold (TOOLCHAIN.md): so ss and ff are read at both
# supply and both temperature ends.
POINTS: dict[str, Pvt] = {
    "tt": Pvt("tt", 1.0, 27.0),
    **{f"{c}_{v}_{t}": Pvt(c, s, tc) for c in ("ss", "ff") for v, s in (("lo", 0.9), ("hi", 1.1))
       for t, tc in (("cold", -40.0), ("hot", 125.0))},
    "fs": Pvt("fs", 1.0, 27.0),
    "sf": Pvt("sf", 1.0, 27.0),
}
HOT = tuple(n for n in POINTS if n.endswith("hot"))


@dataclass(frozen=True)
class StageDevices:
    """Flavours and lengths of the output stage. Paper: lvt always-on stack, hvt legs. MP1a is
    hvt as well: with the pad held low in receive, VDDIO reaches VD or the pad through the off
    MP1a, and pfet_01v8 leaks three orders of magnitude more than hvt at ff/125 C (see the hand report)."""

    p1: str = "pfet_01v8_hvt"
    p1_l: float = 0.15
    p2: str = "pfet_01v8_lvt"
    p2_l: float = 0.35
    pleg: str = "pfet_01v8_hvt"
    pleg_l: float = 0.15
    n1: str = "nfet_01v8"
    n1_l: float = 0.15
    n2: str = "nfet_01v8_lvt"
    n2_l: float = 0.15
    w_um: float = 5.0  # per-finger width of the per-micron probes

    def __post_init__(self) -> None:
        for f in ("p1", "p2", "pleg", "n1", "n2"):
            require(getattr(self, f) in FLAVOURS, self, f, getattr(self, f),
                    f"must be one of {FLAVOURS}")
        require(0.42 <= self.w_um <= 100, self, "w_um", self.w_um, "must be in 0.42..100 um")


@dataclass(frozen=True)
class KitPoint:
    """Kit reads at one PVT point. Currents per micron of width (A/um), voltages in V."""

    name: str
    pvt: Pvt
    vdd_v: float
    vio36_v: float
    vio18_v: float
    nodes_v: dict          # static node voltages of the 3.6 V-mode stage (h, l, r0, r1 states)
    qg_mp2_c_per_um: tuple[float, float]  # MP2 gate charge driving high, driving low
    leak_a_per_um: dict    # receive at pad = vleak: 'pd', 'pu', 'pu_leg'; 'r0' pad at 0 V
    ioff_a_per_um: dict    # flavour -> off current at |VDS| = vdd_v, VGS = 0
    r_pullup_ohm_um: float  # pfet_01v8 L=0.15 triode resistance times width
    vth_v: dict            # constant-current (100 nA W/L) |Vt| of nfet_01v8 / pfet_01v8, L = 0.15
    c_mim_f: tuple[float, float]  # 10x10 and 30x30 um cap_mim_m3_1
    sweeps: dict           # name -> (pad voltages, drive current per um), current >= 0
    mids: dict             # name -> the stack's mid-node voltage at each pad voltage

    @property
    def mim_f_per_um2_um(self) -> tuple[float, float]:
        """Area (F/um^2) and perimeter (F/um) coefficients solved from the two sizes."""
        (a1, p1), (a2, p2) = (100.0, 40.0), (900.0, 120.0)
        c1, c2 = self.c_mim_f
        ca = (c2 * p1 - c1 * p2) / (a2 * p1 - a1 * p2)
        return ca, (c1 - ca * a1) / p1


VLEAK_V = 3.6  # the leakage row's pad voltage
VIO36_V, VIO18_V = 3.6, 1.8


def _deck(corner: str, pvts: list[Pvt], dev: StageDevices) -> str:
    return render("hand_kit.cir", models=model_lib_line(corner), vio36_v=VIO36_V,
                  vio18_v=VIO18_V, vleak_v=VLEAK_V, step36_v=VIO36_V / N_STEPS,
                  step18_v=VIO18_V / N_STEPS,
                  vdd_list=" ".join(f"({1.8 * p.vdd_scale:.6g})" for p in pvts) + " 0",
                  temp_list=" ".join(f"({p.temp_c:g})" for p in pvts) + " 0",
                  **{k: getattr(dev, k) for k in ("w_um", "p1", "p1_l", "p2", "p2_l", "pleg",
                                                 "pleg_l", "n1", "n1_l", "n2", "n2_l")})


def _parse(name: str, p: Pvt, dev: StageDevices, recs: list[dict]) -> KitPoint:
    w = dev.w_um
    head, nodes, q, off, cap = recs[:5]
    require(abs(head["vdd"] - 1.8 * p.vdd_scale) < 1e-6 and head["temp"] == p.temp_c, p,
            "label", head, "bench records out of order")
    sweeps: dict[str, tuple[list[float], list[float], list[float]]] = {}
    for r in recs[5:]:
        v, i, m = sweeps.setdefault(SWEEPS[int(r["sweep"])], ([], [], []))
        v.append(r["v"])
        i.append(max(r["i"], 0.0) / w)
        m.append(r["m"])
    return KitPoint(
        name, p, 1.8 * p.vdd_scale, VIO36_V, VIO18_V,
        nodes_v=dict(nodes),
        qg_mp2_c_per_um=(q["qg_mp2_high"] / w, q["qg_mp2_low"] / w),
        leak_a_per_um={"pd": q["i_pd_r1"] / w, "pu": q["i_pu_r1"] / w,
                       "pu_leg": q["i_pb_r1"] / w, "r0": q["i_r0"] / w},
        ioff_a_per_um={f: off[f"ioff_{f}"] / w for f in FLAVOURS},
        r_pullup_ohm_um=abs(0.05 / off["i_rb"]) * w,
        vth_v={"nfet_01v8": off["vth_n"], "pfet_01v8": abs(off["vth_p"])},
        c_mim_f=(cap["c_mim_10x10"], cap["c_mim_30x30"]),
        sweeps={k: (tuple(v), tuple(i)) for k, (v, i, _) in sweeps.items()},
        mids={k: tuple(m) for k, (_, _, m) in sweeps.items()})


@functools.lru_cache(maxsize=4)
def read(dev: StageDevices) -> dict[str, KitPoint]:
    """Every point of POINTS: one ngspice process per corner (the library loads once), the
    corners spread over the cores."""
    per_point = 5 + len(SWEEPS) * (N_STEPS + 1)
    groups: dict[str, list[str]] = {}
    for n, p in POINTS.items():
        groups.setdefault(p.corner, []).append(n)
    jobs = [Job(c, _deck(c, [POINTS[n] for n in names], dev), per_point * len(names))
            for c, names in groups.items()]
    out = {}
    for names, recs in zip(groups.values(), run_jobs(jobs, "hand kit reads")):
        for k, n in enumerate(names):
            out[n] = _parse(n, POINTS[n], dev, recs[k * per_point:(k + 1) * per_point])
    return {n: out[n] for n in POINTS}


_DIODES = "sky130A/libs.tech/combined/continuous/models_diodes.spice"
_BV = re.compile(r"\.subckt\s+(\S+)[^\n]*\n(?:(?!\.subckt)[\s\S])*?\+\s*bv\s*=\s*\{?\s*([0-9.]+)")


@functools.lru_cache(maxsize=1)
def junction_breakdown_v() -> dict[str, float]:
    """Nominal breakdown voltage of each junction diode model, read from the kit's model text."""
    text = (pdk_root() / _DIODES).read_text()
    return {m.group(1).removeprefix("sky130_fd_pr__"): float(m.group(2))
            for m in _BV.finditer(text)}
