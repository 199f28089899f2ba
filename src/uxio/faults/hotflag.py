"""The hot flag's references without their start-up, derived from the block's dataclasses.

`without_startup(hot_flag)` returns the same HotFlag whose two beta-multiplier references
(its own and the comparator's) lose the start-up devices (MS1A..C, MS2, MS3): a subclass of
BetaRef, so every typed field that holds it still accepts it. Their zero-current state is then a
DC solution: the loop cut of benches/hotflag_startup.cir finds no push out of it and a supply
ramp leaves them off. The on-state's figures (trip temperature) are those without the start-up's
leakage: the healthy block's trip is compared with it."""
from __future__ import annotations

import dataclasses

from uxio.circuit.block import Instance
from uxio.circuit.ctcomp import BetaRef
from uxio.circuit.hotflag import HotFlag

STARTUP_DEVICES = ("MS1A", "MS1B", "MS1C", "MS2", "MS3_")


class BetaRefNoStartup(BetaRef):
    @property
    def cell_name(self) -> str:
        return "betaref_nostartup"

    def instances(self) -> list[Instance]:
        return [i for i in BetaRef.instances(self) if not i.name.startswith(STARTUP_DEVICES)]


def _strip(ref: BetaRef) -> BetaRef:
    return BetaRefNoStartup(**{f.name: getattr(ref, f.name) for f in dataclasses.fields(ref)})


def without_startup(h: HotFlag) -> HotFlag:
    return dataclasses.replace(h, ref=_strip(h.ref),
                               comp=dataclasses.replace(h.comp, bias=_strip(h.comp.bias)))
