"""The core side of the buffer: from DIN, OE and the PVT code to the six leg gates.

DIN -> D = not DIN -> level shifter -> DH (VD..VDDIO) -> high timing shifter -> D1 -+
                   -> replica shifter -> DL (0..VDD_int) -> low timing shifter -> D2 -+
OE, PS, PF -> level shifters -> OEH, PS_h, PF_h (VD..VDDIO)                          |
logic control (Tables 2, 3): P half between VD and VDDIO, N half in the core domain <-+
-> pre-driver 1 (VD..VDDIO) -> gp_a/b/c (off = VDDIO, on = VD)
-> pre-driver 2 (0..VDD_int) -> gn_a/b/c (off = 0, on = VDD_int)

DL comes from a replica of the level shifter run between 0 and VDD_int with its own bias (its
"VD" is ground, so it behaves as in the 1.8 V mode): DH and DL leave at matching delays over PVT,
as the paper's level shifter gives both at once (Table 1). The static signals OE, PS and PF
cross with the same level shifter (it is right at DC, see LevelShifter); all shifters share one
LsBias.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from typing import ClassVar

from uxio.circuit.block import Block, Instance, wire
from uxio.circuit.cells import Inverter, InverterChain
from uxio.circuit.level_shifter import LevelShifter, LsBias
from uxio.circuit.logic_control import LogicControl
from uxio.circuit.predriver import PreDriver
from uxio.circuit.timing_shifter import TimingShifter


@dataclass(frozen=True)
class CoreDriver(Block):
    ls: LevelShifter = field(default_factory=LevelShifter)
    bias: LsBias = field(default_factory=LsBias)
    ts_high: TimingShifter = field(default_factory=lambda: TimingShifter("or"))
    ts_low: TimingShifter = field(default_factory=lambda: TimingShifter("and"))
    logic: LogicControl = field(default_factory=LogicControl)
    pd_p: PreDriver = field(default_factory=lambda: PreDriver(
        InverterChain(4, 0.84, 2.0, 3.5), InverterChain(4, 0.84, 2.0, 3.0),
        InverterChain(4, 0.84, 2.0, 3.0), "p"))
    pd_n: PreDriver = field(default_factory=lambda: PreDriver(
        InverterChain(4, 0.84, 2.0, 2.2), InverterChain(4, 0.84, 2.0, 1.6),
        InverterChain(4, 0.84, 2.0, 1.6), "n"))
    inv_in: Inverter = field(default_factory=Inverter)

    ports: ClassVar[tuple[str, ...]] = ("din", "oe", "ps", "pf", "ns", "nf",
                                        "gp_a", "gp_b", "gp_c", "gn_a", "gn_b", "gn_c",
                                        "vddio", "vd", "vdn", "vdd", "vss")

    def __post_init__(self) -> None:
        self.instances()

    @property
    def cell_name(self) -> str:
        return "core_driver"

    def instances(self) -> list[Instance]:
        hi, lo = ("vddio", "vd"), ("vdd", "vss")
        ls_hi = ("gu", "gl", "vddio", "vd", "vdd", "vss")
        return [
            wire(self.inv_in, "IIN", "din", "d", *lo),
            wire(self.bias, "XB", "gu", "gl", "vddio", "vd", "vdn", "vdd", "vss"),
            wire(self.ls, "XLSD", "d", "dh", "dhb", *ls_hi),
            wire(self.ls, "XLSO", "oe", "oeh", "oehb", *ls_hi),
            wire(self.ls, "XLSP", "ps", "psh", "pshb", *ls_hi),
            wire(self.ls, "XLSF", "pf", "pfh", "pfhb", *ls_hi),
            # the replica: VDDIO -> VDD_int, VD -> 0, its own bias
            wire(self.bias, "XBR", "gur", "glr", "vdd", "vss", "vdd", "vdd", "vss"),
            wire(self.ls, "XLSR", "d", "dl", "dlb", "gur", "glr", "vdd", "vss", "vdd", "vss"),
            wire(self.ts_high, "XTSH", "dh", "d1", *hi),
            wire(self.ts_low, "XTSL", "dl", "d2", *lo),
            wire(self.logic, "XLC", "oeh", "psh", "pfh", "d1", "oe", "ns", "nf", "d2",
                 "vgp1", "vgp2", "vgp3", "vgn1", "vgn2", "vgn3", "vddio", "vd", "vdd", "vss"),
            wire(self.pd_p, "XPD1", "vgp1", "vgp2", "vgp3", "gp_a", "gp_b", "gp_c", *hi),
            wire(self.pd_n, "XPD2", "vgn1", "vgn2", "vgn3", "gn_a", "gn_b", "gn_c", *lo),
        ]
