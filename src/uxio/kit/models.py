"""Model values read from the kit, for the hand analyses.

Two sources, each said where used:
- TEXT: mismatch (Pelgrom) coefficients and the per-device size factor are read from the
  combined library's model files (`models_global.spice`, the device subckt's `delvto` line in
  `models_fet.spice`) and evaluated with the mismatch switch on and AGAUSS = 1, so the sigma
  is exactly what the `*_mm` corners draw; the res_xhigh_po sheet resistance and head
  resistance come from `parameters_res_*.spice` and `models_resistors.spice`; tox from
  `models_global.spice`.
- OP: Vth, gm, Id, gds and the gate capacitance cgg at a bias point come from a small ngspice
  `.op` run (reading BSIM4 bins from text is unreliable), one process for many devices.
"""
from __future__ import annotations

import functools
import math
import re
from dataclasses import dataclass
from pathlib import Path

from uxio.kit.devices import Mosfet, ParameterError
from uxio.sim.ngspice import model_lib_line, pdk_root, run_deck

EPS_OX_F_M = 3.9 * 8.854e-12


def _continuous() -> Path:
    return pdk_root() / "sky130A/libs.tech/combined/continuous"


@functools.lru_cache(maxsize=None)
def _global_params() -> dict[str, str]:
    """name -> expression text of every `+ name = value` in models_global.spice."""
    text = (_continuous() / "models_global.spice").read_text()
    return {m.group(1): m.group(2).strip() for m in
            re.finditer(r"^\+\s*(\w+)\s*=\s*(\{[^}]*\}|[-+0-9.eE]+)", text, re.MULTILINE)}


def _num(expr: str, names: dict[str, float]) -> float:
    """Evaluate a kit expression ({..}, sqrt, AGAUSS, max) with the names given."""
    e = expr.strip().strip("'").strip("{}")
    ns = {"sqrt": math.sqrt, "max": max, "min": min, "log": math.log, "abs": abs,
          "AGAUSS": lambda *a: 1.0, "GAUSS": lambda *a: 0.0, **names}
    return float(eval(e, {"__builtins__": {}}, ns))  # kit text only, names closed


def global_value(name: str) -> float:
    gp = _global_params()
    if name not in gp:
        raise ParameterError(f"kit models_global.spice has no parameter {name}")
    expr = gp[name]
    deps = {n: global_value(n) for n in re.findall(r"[A-Za-z_]\w*", expr)
            if n in gp and n != name}
    return _num(expr, deps)


@functools.lru_cache(maxsize=None)
def _subckt_text(model: str) -> str:
    text = (_continuous() / "models_fet.spice").read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(model)}\s.*?(?=^\.model|^\.ends)", text,
                  re.MULTILINE | re.DOTALL)
    if not m:
        raise ParameterError(f"kit models_fet.spice has no subckt {model}")
    return m.group(0)


def vth_mismatch_sigma_v(dev: Mosfet) -> float:
    """1-sigma Vth shift of one device from the kit's mismatch model (TEXT).

    The subckt's delvto is evaluated with every process term zero, MC_MM_SWITCH = 1 and
    AGAUSS = 1; it therefore includes the size factor that multiplies the Pelgrom term for some
    flavours (nfet_01v8) and not for others (pfet_01v8).
    """
    text = _subckt_text(dev.model)
    zero = {n: 0.0 for n in re.findall(r"sw_vth0_\w+", text)}
    names: dict[str, float] = {**zero, "mismatch_factor": 1.0, "MC_MM_SWITCH": 1.0,
                               # the netlist gives multiplicity as ngspice's m=, so the kit's
                               # own mult (in the sqrt) stays 1: one draw for all m copies
                               "l": dev.l_um, "w": dev.w_um, "mult": 1.0,
                               "nf": float(dev.nf)}
    for n in re.findall(r"sw_mm_\w+", text):
        names[n] = global_value(n)
    m = re.search(r"swx_vth\s*=\s*(\{[^}]*\})", text)
    if m:
        names["swx_vth"] = _num(m.group(1), names)
    d = re.search(r"^\+\s*delvto\s*=\s*(\{[^}]*\}|'[^']*')", text, re.MULTILINE)
    if not d:
        raise ParameterError(f"no delvto line in {dev.model}")
    return abs(_num(d.group(1), names))


def pelgrom_avt_mv_um(flavour: str) -> float:
    """The kit's bare Pelgrom coefficient (mV um) for a flavour (TEXT), size factor excluded."""
    return 1e3 * global_value(f"sw_mm_vth0_sky130_fd_pr__{flavour}")


def tox_m() -> float:
    """Nominal 1.8 V gate oxide thickness (TEXT)."""
    return global_value("sw_tox_lv_nom")


def cox_f_per_um2() -> float:
    return EPS_OX_F_M / tox_m() * 1e-12


@dataclass(frozen=True)
class XhighPoValues:
    rsh_ohm_sq: float  # body sheet resistance at this corner's resistor file
    rhead_ohm: float  # each end
    tc1: float


def xhigh_po(res_corner: str = "nom") -> XhighPoValues:
    """res_xhigh_po body sheet resistance and head (TEXT). res_corner: nom, high or low."""
    ptxt = (_continuous() / f"parameters_res_{res_corner}.spice").read_text()
    m = re.search(r"sw_sky130_fd_pr__res_xhigh_po_rs\s*=\s*\{([^}]*)\}", ptxt)
    if not m:
        raise ParameterError(f"parameters_res_{res_corner}.spice has no xhigh_po sheet resistance")
    rsh = _num(m.group(1), {"corner_factor": 1.0})
    mtxt = (_continuous() / "models_resistors.spice").read_text()
    h = re.search(r"rhead0\s*=\s*\{([\d.]+)/", mtxt)
    t = re.search(r"\.model resbody r tc1 = \{([^}]*)\}", mtxt)
    if not h or not t:
        raise ParameterError("models_resistors.spice: res_xhigh_po head or tc1 not found")
    tc1 = _num(t.group(1), {"sw_sky130_fd_pr__res_xhigh_po_rs": rsh})
    return XhighPoValues(rsh, float(h.group(1)), tc1)


def xhigh_po_ohm(w_um: float, l_um: float, res_corner: str = "nom") -> float:
    """Resistance of one res_xhigh_po by the kit's own formula (body plus two heads)."""
    v = xhigh_po(res_corner)
    weff = w_um - 0.056 - 0.0672 * max(0.69 - w_um, 0.0)
    return v.rsh_ohm_sq * (l_um - 0.0592) / weff + 2 * v.rhead_ohm / (weff + 1.41)


@dataclass(frozen=True)
class OpPoint:
    vth_v: float
    id_a: float
    gm_s: float
    gds_s: float
    cgg_f: float

    @property
    def gm_over_id(self) -> float:
        return self.gm_s / abs(self.id_a)


@functools.lru_cache(maxsize=None)
def op_points(devs: tuple[tuple[Mosfet, float, float], ...], corner: str = "tt",
              temp_c: float = 27.0) -> tuple[OpPoint, ...]:
    """OP: operating points of devices at (|Vgs|, |Vds|), source and body at the rail,
    all in one ngspice run."""
    lines = [f"* uxio kit op extraction", model_lib_line(corner), f".temp {temp_c}"]
    ctl = []
    for k, (dev, vgs, vds) in enumerate(devs):
        s = 1 if dev.polarity == "n" else -1
        p = " ".join(f"{a}={b}" for a, b in dev.spice_params().items())
        lines += [f"Vg{k} g{k} 0 {s * vgs}", f"Vd{k} d{k} 0 {s * vds}",
                  f"X{k} d{k} g{k} 0 0 {dev.model} {p}"]
        m = f"@m.x{k}.m{dev.model}"
        ctl.append(f'echo "@@ vth $&{m}[vth] id $&{m}[id] gm $&{m}[gm] gds $&{m}[gds] '
                   f'cgg $&{m}[cgg]"')
    deck = "\n".join(lines + [".control", "op", *ctl, ".endc", ".end"]) + "\n"
    recs = run_deck(deck, f"kit op {corner}", len(devs))
    return tuple(OpPoint(abs(r["vth"]), abs(r["id"]), r["gm"], r["gds"], abs(r["cgg"]))
                 for r in recs)


def op_point(dev: Mosfet, vgs_v: float, vds_v: float, corner: str = "tt",
             temp_c: float = 27.0) -> OpPoint:
    return op_points(((dev, vgs_v, vds_v),), corner, temp_c)[0]


def mim_f(w_um: float, l_um: float, cap_corner: str = "nom") -> float:
    """One cap_mim_m3_1's capacitance by the kit's formula (TEXT): ca (w + dw)(l + dw)."""
    text = (_continuous() / f"parameters_cap_{cap_corner}.spice").read_text()
    ca = re.search(r"sw_cap_mim_ca\s*=\s*\{([^}]*)\}", text)
    dw = re.search(r"sw_cap_mim_dw\s*=\s*\{([^}]*)\}", text)
    if not ca or not dw:
        raise ParameterError(f"parameters_cap_{cap_corner}.spice: no MiM area capacitance")
    ca_f = _num(ca.group(1), {"corner_factor": 1.0})
    dw_um = _num(dw.group(1), {"corner_factor": 1.0}) * 1e6
    return ca_f * (w_um + dw_um) * (l_um + dw_um)
