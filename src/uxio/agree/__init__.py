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

    @property
    def ok(self) -> bool:
        return self.compared > 0 and not self.failures

    def summary(self) -> str:
        errs = ", ".join(f"{k} {v:.4g}" for k, v in self.max_error.items())
        state = "agree" if self.ok else f"DISAGREE ({len(self.failures)})"
        head = f"{self.what}: {state}, {self.compared} compared; max error {errs or '-'}"
        return "\n".join([head] + [f"  {f}" for f in self.failures[:20]])
