"""Agreement proofs: each behavioural view against the transistor netlist it was drawn from."""
from __future__ import annotations

from dataclasses import dataclass, field


@dataclass
class Agreement:
    """The outcome of one agreement check: what was compared, the worst disagreements, failures."""

    what: str
    compared: int = 0
    max_error: dict[str, float] = field(default_factory=dict)
    failures: list[str] = field(default_factory=list)
    models: dict[str, object] = field(default_factory=dict)  # behavioural parameters used, per point

    @property
    def ok(self) -> bool:
        return self.compared > 0 and not self.failures

    def summary(self) -> str:
        errs = ", ".join(f"{k} {v:.4g}" for k, v in self.max_error.items())
        state = "agree" if self.ok else f"DISAGREE ({len(self.failures)})"
        head = f"{self.what}: {state}, {self.compared} compared; max error {errs or '-'}"
        return "\n".join([head] + [f"  {f}" for f in self.failures[:20]])


def run_all(cfg, build, form: str = "short", views_dir=None,
            write_views: bool = False) -> list[Agreement]:
    """Every agreement check of a configuration (what `uxio agree` runs). Writes the measured
    disagreements and the fitted behavioural parameters to build/<config>/agree.json. With
    views_dir, the committed views there are checked against the fresh ones (or, with
    write_views, rewritten: the Verilog-A ones carry the parameters fitted at tt)."""
    import dataclasses
    import json
    from pathlib import Path

    from uxio.agree import buffer_sr, comparators, logic
    from uxio.circuit.ctcomp import CtComparator
    from uxio.circuit.logic_control import LogicControl
    from uxio.circuit.strongarm import StrongArm
    from uxio.views.veriloga import ctcomp_va, strongarm_va
    from uxio.views.verilog import verilog

    build = Path(build)
    results = [logic.check(cfg, build),
               comparators.check_strongarm(comparators.strongarm_transistor(cfg, build, form=form)),
               comparators.check_ctcomp(cfg, build)]
    tt = [next(iter(r.models.values())) for r in results[1:]]
    fresh = {"logic_control.v": verilog(LogicControl()),
             "strongarm.va": strongarm_va(StrongArm(), tt[0]),
             "ctcomp.va": ctcomp_va(CtComparator(), tt[1])}
    if views_dir is not None:
        views_dir = Path(views_dir)
        if write_views:
            views_dir.mkdir(parents=True, exist_ok=True)
            for name, text in fresh.items():
                (views_dir / name).write_text(text)
        results.append(committed_views(views_dir, fresh))
        # the buffer's slew views: its dataset and fit are views of their own (`uxio views`)
        results += buffer_sr.check(cfg, build, form, views_dir.parent)
    out = build / cfg.name / "agree.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps([{"what": r.what, "ok": r.ok, "compared": r.compared,
                                "max_error": r.max_error, "failures": r.failures,
                                "models": {k: dataclasses.asdict(m) for k, m in r.models.items()}}
                               for r in results], indent=1))
    return results


# A fitted parameter of the committed Verilog-A view may differ from a fresh fit by simulator
# noise, not by a resize: 5% relative, or 0.5 mV on voltages (the trip tolerance of the proof;
# the emitters name every voltage parameter v*).
VA_REL_TOL, VA_ABS_TOL_V = 0.05, 0.5e-3


def committed_views(views_dir, fresh: dict[str, str]) -> Agreement:
    """The committed behavioural views against the ones the current netlist gives: the Verilog
    must be identical, each Verilog-A parameter within tolerance. This is what catches a model
    left behind when the transistors were resized."""
    import re

    params = re.compile(r"parameter real (\w+) = ([-+0-9.eE]+);")
    res = Agreement("committed views vs fresh fit")
    for name, text in fresh.items():
        path = views_dir / name
        res.compared += 1
        if not path.is_file():
            res.failures.append(f"{name}: not committed (run `uxio agree --write-views`)")
            continue
        old = path.read_text()
        if name.endswith(".v"):
            if old != text:
                res.failures.append(f"{name}: differs from the generator")
            continue
        new_p, old_p = dict(params.findall(text)), dict(params.findall(old))
        if set(new_p) != set(old_p):
            res.failures.append(f"{name}: parameters {sorted(set(new_p) ^ set(old_p))} differ")
            continue
        for key in new_p:
            a, b = float(new_p[key]), float(old_p[key])
            err = abs(a - b) / max(abs(a), 1e-30)
            res.max_error[f"{name}:{key}"] = err
            near = key.startswith("v") and abs(a - b) <= VA_ABS_TOL_V
            if err > VA_REL_TOL and not near:
                res.failures.append(f"{name}: {key} committed {b:.4g}, fresh fit {a:.4g}")
    return res
