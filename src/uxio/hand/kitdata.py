"""Model values read from the kit for the hand analysis: one ngspice process per PVT point.

benches/hand_kit.cir measures, per micron of width, the output-stage stacks' drive current
against pad voltage, off currents of every flavour, the stage's static node voltages and
receive leakage, MP2's gate charge, the MiM capacitance and a pull-up's triode resistance.
Junction breakdowns are read from the kit's diode models (text), not assumed.
"""
from __future__ import annotations

import functools
import os
import re
from dataclasses import dataclass

from uxio.kit.devices import require
from uxio.sim.ngspice import Job, model_lib_line, pdk_root, render, run_jobs
from uxio.sim.pvt import Pvt

N_STEPS = 60  # pad-voltage steps per drive sweep
SWEEPS = {1: "pu36_a", 2: "pu36_leg", 3: "pu18_a", 4: "pu18_leg", 5: "pd"}
FLAVOURS = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt", "pfet_01v8_hvt")

# The points the hand analysis reads. Slow pull-up may be cold (TOOLCHAIN.md), so ss is read at
# both temperature ends; ff at both ends for peak current and for leakage (125 C).
POINTS: dict[str, Pvt] = {
    "tt": Pvt("tt", 1.0, 27.0),
    "ss_cold": Pvt("ss", 0.9, -40.0),
    "ss_hot": Pvt("ss", 0.9, 125.0),
    "ff_cold": Pvt("ff", 1.1, -40.0),
    "ff_hot": Pvt("ff", 1.1, 125.0),
    "fs": Pvt("fs", 1.0, 27.0),
    "sf": Pvt("sf", 1.0, 27.0),
}
SLOW, FAST = ("ss_cold", "ss_hot"), ("ff_cold", "ff_hot")


@dataclass(frozen=True)
class StageDevices:
    """Flavours and lengths of the output stage (paper: lvt always-on stack, hvt legs)."""

    p1: str = "pfet_01v8"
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
    c_mim_f: tuple[float, float]  # 10x10 and 30x30 um cap_mim_m3_1
    sweeps: dict           # name -> (pad voltages, drive current per um), current >= 0

    @property
    def mim_f_per_um2_um(self) -> tuple[float, float]:
        """Area (F/um^2) and perimeter (F/um) coefficients solved from the two sizes."""
        (a1, p1), (a2, p2) = (100.0, 40.0), (900.0, 120.0)
        c1, c2 = self.c_mim_f
        ca = (c2 * p1 - c1 * p2) / (a2 * p1 - a1 * p2)
        return ca, (c1 - ca * a1) / p1


VLEAK_V = 3.6  # the leakage row's pad voltage


def _deck(p: Pvt, dev: StageDevices) -> str:
    vdd, v36, v18 = 1.8 * p.vdd_scale, 3.6 * p.vdd_scale, 1.8 * p.vdd_scale
    return render("hand_kit.cir", models=model_lib_line(p.corner), temp_c=p.temp_c,
                  vdd_v=vdd, vio36_v=v36, vio18_v=v18, vleak_v=VLEAK_V,
                  step36_v=v36 / N_STEPS, step18_v=v18 / N_STEPS,
                  **{k: getattr(dev, k) for k in ("w_um", "p1", "p1_l", "p2", "p2_l", "pleg",
                                                 "pleg_l", "n1", "n1_l", "n2", "n2_l")})


def _parse(name: str, p: Pvt, dev: StageDevices, recs: list[dict]) -> KitPoint:
    w = dev.w_um
    nodes, q, off, cap = recs[0], recs[1], recs[2], recs[3]
    sweeps: dict[str, tuple[list[float], list[float]]] = {}
    for r in recs[4:]:
        v, i = sweeps.setdefault(SWEEPS[int(r["sweep"])], ([], []))
        v.append(r["v"])
        i.append(max(r["i"], 0.0) / w)
    return KitPoint(
        name, p, 1.8 * p.vdd_scale, 3.6 * p.vdd_scale, 1.8 * p.vdd_scale,
        nodes_v=dict(nodes),
        qg_mp2_c_per_um=(q["qg_mp2_high"] / w, q["qg_mp2_low"] / w),
        leak_a_per_um={"pd": q["i_pd_r1"] / w, "pu": q["i_pu_r1"] / w,
                       "pu_leg": q["i_pb_r1"] / w, "r0": q["i_r0"] / w},
        ioff_a_per_um={f: off[f"ioff_{f}"] / w for f in FLAVOURS},
        r_pullup_ohm_um=0.05 / off["i_rb"] * w,
        c_mim_f=(cap["c_mim_10x10"], cap["c_mim_30x30"]),
        sweeps={k: (tuple(v), tuple(i)) for k, (v, i) in sweeps.items()})


@functools.lru_cache(maxsize=4)
def read(dev: StageDevices = StageDevices()) -> dict[str, KitPoint]:
    """Every point of POINTS, run in parallel (one ngspice process per point)."""
    expect = 4 + len(SWEEPS) * (N_STEPS + 1)
    names = list(POINTS)
    jobs = [Job(n, _deck(POINTS[n], dev), expect) for n in names]
    recs = run_jobs(jobs, "hand kit reads")
    return {n: _parse(n, POINTS[n], dev, r) for n, r in zip(names, recs)}


_DIODES = "sky130A/libs.tech/combined/continuous/models_diodes.spice"
_BV = re.compile(r"\.subckt\s+(\S+)[^\n]*\n(?:(?!\.subckt)[\s\S])*?\+\s*bv\s*=\s*\{?\s*([0-9.]+)")


@functools.lru_cache(maxsize=1)
def junction_breakdown_v() -> dict[str, float]:
    """Nominal breakdown voltage of each junction diode model, read from the kit's model text."""
    text = (pdk_root() / _DIODES).read_text()
    return {m.group(1).removeprefix("sky130_fd_pr__"): float(m.group(2))
            for m in _BV.finditer(text)}


def pdk_label() -> str:
    return os.path.join("$PDK_ROOT", _DIODES)
