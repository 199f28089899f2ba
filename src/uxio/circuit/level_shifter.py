"""Level shifter (paper section 3.3, Fig. 6, Table 1): D (0..VDD_int) -> DH (VD..VDDIO).

VDDIO 3.6 V: VD = VDD_int, DH swings VD..VDDIO. VDDIO 1.8 V: VD = 0, DH swings 0..VDDIO.
Only 1.8 V devices; no terminal pair may see more than 1.98 V, statically or while switching.

Why not the paper's stack as drawn (VDDIO - cross pmos - o - pmos cascode (gate VD) - y - nmos
cascode (gate VDD) - x - input nmos), measured on these models: the off side's y sits at VDDIO,
and the nmos cascode only conducts once x has fallen below VDD - Vtn, so it carries about 2.4 V
at the start of every pull-down; when y then collapses the pmos cascode carries VDDIO - y until
the latch has moved o. Transient pairs of 2.4..3.0 V, whatever the sizing.

Here each side's pull-down passes a node y that two source followers confine near VD, whatever
the other nodes do: MNU (nmos, gate GU = VD + Vgs of a bias diode, isolated p-well tied to y)
can raise y only to about VD, MPL (pmos, gate GL = VD - Vsg of a bias diode, own n-well) can
lower it only to about VD. Above y the pull-down meets at most VDDIO - VD, below it at most
VD. Two diode-connected lvt pmos (PD1 between o and MNU, PD2 between MPL and the input MNI) keep
a threshold in hand on each side while y moves from one end of its band to the other. The cross-
coupled pmos MPX pulls the released side up; MNL (cross-coupled nmos to VD, isolated p-well)
completes the low level to VD. The pull-down current is a mirror of the bias current (MNU and MPL
against their bias diodes), so it is defined over PVT.

VDDIO 1.8 V mode (VD = 0): MPB (gate M36 = 0 in this mode) bypasses PD1 and MNU, MNB (gate VDB =
VDD_int in this mode) bypasses MPL and PD2, and the cell is a plain latch-type shifter.
M36 and VDB come from LsBias: both are flags of the mode, derived from VD, VDDIO and VDD_int.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from typing import ClassVar

from uxio.circuit.block import Block, Instance, wire
from uxio.circuit.cells import Inverter
from uxio.kit.devices import CapMimM3, Mosfet, nfet, pfet, require


@dataclass(frozen=True)
class LsBias(Block):
    """Bias of the level shifters, shared by all of them in a buffer.

    GU = VD + Vgs(MDU at the bias current), GL = VD - Vsg(MDL at the bias current): the
    followers MNU/MPL are the same flavours, so y's band tracks VD over PVT. The current comes
    from a long pmos (gate VD) out of VDDIO and goes to a long nmos (gate VDD_int) into ground.
    In the 1.8 V mode (VD = 0) MSW, gated by M36 = high-domain inverter of VDN (VDN = VD in the
    3.6 V mode, VDDIO in the 1.8 V mode, from the VDDIO detector; so M36 = VDDIO, resp. 0), opens
    the diode's path to VD and GU rises to VDDIO: MNU is a plain switch there."""

    src: Mosfet = field(default_factory=lambda: pfet(0.42, 8.0))
    sink: Mosfet = field(default_factory=lambda: nfet(0.42, 8.0))
    mdu: Mosfet = field(default_factory=lambda: nfet(0.5))
    mdl: Mosfet = field(default_factory=lambda: pfet(0.5, 0.35, vt="lvt"))
    decap: CapMimM3 = field(default_factory=lambda: CapMimM3(10.0, 10.0))
    flag: Inverter = field(default_factory=Inverter)

    ports: ClassVar[tuple[str, ...]] = ("gu", "gl", "vddio", "vd", "vdn", "vdd", "vss")

    def __post_init__(self) -> None:
        for f, pol in (("src", "p"), ("sink", "n"), ("mdu", "n"), ("mdl", "p")):
            require(getattr(self, f).polarity == pol, self, f, getattr(self, f).flavour,
                    f"must be an {pol}fet")
        self.instances()

    @property
    def cell_name(self) -> str:
        return "ls_bias"

    def instances(self) -> list[Instance]:
        return [
            wire(self.src, "MSRC", "gu", "vd", "vddio", "vddio"),
            wire(self.mdu, "MDU", "gu", "gu", "su", "vd"),      # isolated p-well on VD
            wire(self.mdu, "MSW", "su", "m36", "vd", "vd"),
            wire(self.mdl, "MDL", "gl", "gl", "vd", "vd"),      # own n-well on VD
            wire(self.sink, "MSNK", "gl", "vdd", "vss", "vss"),
            wire(self.decap, "CGU", "gu", "vd"),
            wire(self.decap, "CGL", "vd", "gl"),
            wire(self.flag, "IM36", "vdn", "m36", "vddio", "vd"),
        ]


@dataclass(frozen=True)
class LevelShifter(Block):
    # DC path: weak, its current a mirror of the bias (MNU, MPL against LsBias' diodes)
    mni: Mosfet = field(default_factory=lambda: nfet(1.0))                 # input, gate D / DB
    mnc: Mosfet = field(default_factory=lambda: nfet(4.0))                 # gate VDD_int
    mpl: Mosfet = field(default_factory=lambda: pfet(2.0, 0.35, vt="lvt"))  # follower, gate GL
    mnu: Mosfet = field(default_factory=lambda: nfet(2.0))                 # follower, gate GU
    mpc: Mosfet = field(default_factory=lambda: pfet(2.0, 0.35, vt="lvt"))  # gate VD: o >= VD
    mpx: Mosfet = field(default_factory=lambda: pfet(0.42, 2.0))           # latch, pull-up
    mnl: Mosfet = field(default_factory=lambda: nfet(0.42, 2.0))           # latch, o -> VD
    # edges: MiM kick from the low domain into o (o1 pulled by D's rise, o2 lifted)
    kick: CapMimM3 = field(default_factory=lambda: CapMimM3(8.0, 8.0))
    inv_in: Inverter = field(default_factory=lambda: Inverter(0.84, 1.68))
    inv_kick: Inverter = field(default_factory=lambda: Inverter(1.0, 2.0))
    inv_h: Inverter = field(default_factory=lambda: Inverter(0.42, 1.68))  # trips high
    inv_out: Inverter = field(default_factory=lambda: Inverter(0.84, 1.68))

    ports: ClassVar[tuple[str, ...]] = ("d", "dh", "dhb", "gu", "gl", "vddio", "vd", "vdd",
                                        "vss")

    def __post_init__(self) -> None:
        for f, pol in (("mni", "n"), ("mnc", "n"), ("mpl", "p"), ("mnu", "n"), ("mpc", "p"),
                       ("mpx", "p"), ("mnl", "n")):
            dev = getattr(self, f)
            require(dev.polarity == pol, self, f, dev.flavour, f"must be an {pol}fet")
        self.instances()

    @property
    def cell_name(self) -> str:
        return "level_shifter"

    def instances(self) -> list[Instance]:
        lo, hi = ("vdd", "vss"), ("vddio", "vd")
        out = [wire(self.inv_in, "IIN", "d", "db", *lo),
               wire(self.inv_kick, "IK1", "d", "k1", *lo),     # falls with D: pulls o1
               wire(self.inv_kick, "IK2", "db", "k2", *lo),    # rises with D: lifts o2
               wire(self.kick, "CK1", "k1", "o1"),
               wire(self.kick, "CK2", "k2", "o2")]
        # side 1 is pulled down by D (o1 low when D high), side 2 by DB
        for k, g, fb in (("1", "d", "dh"), ("2", "db", "dhb")):
            o, u, y, x, w = (f"{n}{k}" for n in ("o", "u", "y", "x", "w"))
            out += [
                # latch driven by the other side's buffered o (full swing)
                wire(self.mpx, f"MPX{k}", o, fb, "vddio", "vddio"),
                wire(self.mnl, f"MNL{k}", o, fb, "vd", "vd"),             # isolated p-well
                wire(self.mpc, f"MPC{k}", u, "vd", o, o),                 # own n-well
                wire(self.mnu, f"MNU{k}", u, "gu", y, y),                 # isolated p-well
                wire(self.mpl, f"MPL{k}", x, "gl", y, y),                 # own n-well
                wire(self.mnc, f"MNC{k}", x, "vdd", w, "vss"),
                wire(self.mni, f"MNI{k}", w, g, "vss", "vss"),
                wire(self.inv_h, f"IH{k}", o, f"h{k}", *hi),
            ]
        # dh = o2 buffered (high with D), dhb = o1 buffered
        out += [wire(self.inv_out, "IDH", "h2", "dh", *hi),
                wire(self.inv_out, "IDHB", "h1", "dhb", *hi)]
        return out
