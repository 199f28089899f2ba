"""SKY130 device primitives used by uxio, each checking its own parameters against the kit.

Geometry is in microns: the kit's model library sets `.option scale=1.0u`, so the SPICE
instance takes w=1.0 for 1 um. Multiplicity is emitted as ngspice's `m=`: the kit subcircuits'
own `mult` parameter was measured to change nothing in the combined library. Limits come from the kit's device documentation
(sky130_fd_pr) and its rule deck.
"""
from __future__ import annotations

import dataclasses
import types
import typing
from dataclasses import dataclass
from typing import Any, ClassVar, Literal, Union, get_args, get_origin

from uxio.kit.rules import MOS_SD_END_UM, MOS_SD_INNER_UM


class ParameterError(ValueError):
    """An out-of-range field of a dataclass: names the class, the field and the limit.
    `owner` is the class whose own field is wrong (None when no field is named)."""

    def __init__(self, message: str, owner: type | None = None) -> None:
        super().__init__(message)
        self.owner = owner


def require(cond: bool, owner: object, field: str, value: object, limit: str) -> None:
    if not cond:
        raise ParameterError(f"{type(owner).__name__}.{field}={value!r}: {limit}", type(owner))


_HINTS: dict[type, dict[str, Any]] = {}


def check_fields(obj: object) -> None:
    """Every field of a dataclass holds its annotated type. A float field takes an int, no
    field takes a bool unless it is annotated bool ('40' for a width, True for nf are refused)."""
    cls = type(obj)
    if cls not in _HINTS:
        _HINTS[cls] = typing.get_type_hints(cls)
    for f in dataclasses.fields(obj):  # type: ignore[arg-type]
        want = _HINTS[cls].get(f.name)
        value = getattr(obj, f.name)
        if want is not None and not _is(value, want):
            raise ParameterError(f"{cls.__name__}.{f.name}={value!r}: must be {_name(want)}, "
                                 f"not {type(value).__name__}", cls)


def _is(v: object, t: Any) -> bool:
    origin, args = get_origin(t), get_args(t)
    if t is Any:
        return True
    if t is float:
        return isinstance(v, (int, float)) and not isinstance(v, bool)
    if t is int:
        return isinstance(v, int) and not isinstance(v, bool)
    if t is type(None):
        return v is None
    if origin in (Union, types.UnionType):
        return any(_is(v, a) for a in args)
    if origin is Literal:
        return v in args
    if origin is tuple:
        if not isinstance(v, tuple):
            return False
        if len(args) == 2 and args[1] is Ellipsis:
            return all(_is(x, args[0]) for x in v)
        return not args or (len(args) == len(v) and all(map(_is, v, args)))
    if origin is not None:  # dict[...], Mapping[...]: the container type only
        return isinstance(v, origin)
    return isinstance(v, t) if isinstance(t, type) else True


def _name(t: Any) -> str:
    if t is type(None):
        return "None"
    if get_origin(t) in (Union, types.UnionType):
        return " or ".join(_name(a) for a in get_args(t))
    return t.__name__ if isinstance(t, type) and not get_args(t) else str(t).replace("typing.", "")


# Minimum drawn L and per-finger W (um) for each 1.8 V MOS flavour we use.
MOS_FLAVOURS: dict[str, tuple[str, float, float]] = {
    # flavour: (polarity, l_min_um, w_min_um)
    "nfet_01v8": ("n", 0.15, 0.42),
    "pfet_01v8": ("p", 0.15, 0.42),
    "nfet_01v8_lvt": ("n", 0.15, 0.42),
    "pfet_01v8_lvt": ("p", 0.35, 0.42),
    "pfet_01v8_hvt": ("p", 0.15, 0.42),
}
MOS_W_MAX_UM = 100.0  # per finger
MOS_L_MAX_UM = 20.0  # the kit models bin to L = 20 um; longer devices fail in ngspice


class Device:
    """A kit primitive: a leaf of the block tree."""

    pins: ClassVar[tuple[str, ...]]

    @property
    def model(self) -> str:
        raise NotImplementedError

    def spice_params(self) -> dict[str, object]:
        raise NotImplementedError


@dataclass(frozen=True)
class Mosfet(Device):
    """A 1.8 V core MOSFET. w_um is the total width over all nf fingers."""

    flavour: str
    w_um: float
    l_um: float
    nf: int = 1
    mult: int = 1
    # Source/drain strip length along the channel (um) when the layout draws longer strips
    # than our primitive's minimum ones (0: the primitive's, kit.rules.MOS_SD_*_UM).
    sd_um: float = 0.0

    pins: ClassVar[tuple[str, ...]] = ("d", "g", "s", "b")

    def __post_init__(self) -> None:
        check_fields(self)
        require(self.flavour in MOS_FLAVOURS, self, "flavour", self.flavour,
                f"must be one of {sorted(MOS_FLAVOURS)}")
        _, l_min, w_min = MOS_FLAVOURS[self.flavour]
        require(isinstance(self.nf, int) and 1 <= self.nf <= 64, self, "nf", self.nf,
                "must be an integer in 1..64")
        require(isinstance(self.mult, int) and 1 <= self.mult <= 1000, self, "mult", self.mult,
                "must be an integer in 1..1000")
        require(l_min <= self.l_um <= MOS_L_MAX_UM, self, "l_um", self.l_um,
                f"{self.flavour} needs {l_min} <= L <= {MOS_L_MAX_UM} um")
        require(w_min * self.nf <= self.w_um <= MOS_W_MAX_UM * self.nf, self, "w_um", self.w_um,
                f"{self.flavour} needs {w_min} <= W/nf <= {MOS_W_MAX_UM} um (nf={self.nf})")
        # The layout grid is 5 nm: a finger width off grid cannot be drawn.
        require(abs(round(self.w_um / self.nf / 0.005) * 0.005 - self.w_um / self.nf) < 1e-9,
                self, "w_um", self.w_um, "W/nf must be on the 0.005 um grid")
        require(abs(round(self.l_um / 0.005) * 0.005 - self.l_um) < 1e-9, self, "l_um",
                self.l_um, "L must be on the 0.005 um grid")
        require(self.sd_um == 0.0 or 0.29 <= self.sd_um <= 5.0, self, "sd_um", self.sd_um,
                "a contacted S/D strip is 0.29..5 um (0 = our primitive's strips)")

    @property
    def polarity(self) -> str:
        return MOS_FLAVOURS[self.flavour][0]

    @property
    def model(self) -> str:
        return f"sky130_fd_pr__{self.flavour}"

    def spice_params(self) -> dict[str, object]:
        return {"w": self.w_um, "l": self.l_um, "nf": self.nf, "m": self.mult, **self.diffusion()}

    def diffusion(self) -> dict[str, float]:
        """ad/as (um^2) and pd/ps (um) of one of the m copies, as our layout primitive draws
        the device: nf*mult fingers in one strip, sources at the even strips, drains at the
        odd ones. Perimeters include the gate edge (the kit's models use perMod=1), as Magic
        extracts them; without these the models have no junction capacitance at all."""
        n = self.nf * self.mult
        wf = self.w_um / self.nf
        strips = [self.sd_um or (MOS_SD_END_UM if k in (0, n) else MOS_SD_INNER_UM)
                  for k in range(n + 1)]
        src, drn = strips[0::2], strips[1::2]

        def area(xs: list[float]) -> float:
            return round(sum(x * wf for x in xs) / self.mult, 6)

        def perim(xs: list[float]) -> float:
            return round(sum(2 * (x + wf) for x in xs) / self.mult, 6)

        return {"ad": area(drn), "as": area(src), "pd": perim(drn), "ps": perim(src)}

    def scaled(self, w_factor: float) -> "Mosfet":
        """The same device with its width scaled, snapped to the grid (used for planted faults)."""
        w = round(self.w_um * w_factor / self.nf / 0.005) * 0.005 * self.nf
        return Mosfet(self.flavour, round(w, 4), self.l_um, self.nf, self.mult, self.sd_um)


def nfet(w_um: float, l_um: float = 0.15, nf: int = 1, mult: int = 1, lvt: bool = False) -> Mosfet:
    return Mosfet("nfet_01v8_lvt" if lvt else "nfet_01v8", w_um, l_um, nf, mult)


def pfet(w_um: float, l_um: float = 0.15, nf: int = 1, mult: int = 1, vt: str = "") -> Mosfet:
    return Mosfet(f"pfet_01v8_{vt}" if vt else "pfet_01v8", w_um, l_um, nf, mult)


# res_xhigh_po comes in fixed widths, each a separate kit model name.
XHIGH_PO_WIDTHS_UM = (0.35, 0.69, 1.41, 2.85, 5.73)
XHIGH_PO_L_MIN_UM = 0.50


@dataclass(frozen=True)
class ResXhighPo(Device):
    """P+ poly resistor, about 2 kohm/sq, with its fixed-width model variants."""

    w_um: float
    l_um: float
    mult: int = 1

    pins: ClassVar[tuple[str, ...]] = ("r0", "r1", "b")

    def __post_init__(self) -> None:
        check_fields(self)
        require(self.w_um in XHIGH_PO_WIDTHS_UM, self, "w_um", self.w_um,
                f"must be one of the kit's fixed widths {XHIGH_PO_WIDTHS_UM}")
        require(XHIGH_PO_L_MIN_UM <= self.l_um <= 2000, self, "l_um", self.l_um,
                f"needs {XHIGH_PO_L_MIN_UM} <= L <= 2000 um")
        require(isinstance(self.mult, int) and self.mult >= 1, self, "mult", self.mult, ">= 1")

    @property
    def model(self) -> str:
        return "sky130_fd_pr__res_xhigh_po_" + f"{self.w_um:.2f}".replace(".", "p")

    def spice_params(self) -> dict[str, object]:
        return {"l": self.l_um, "m": self.mult}


MIM_SIDE_MIN_UM, MIM_SIDE_MAX_UM = 2.0, 30.0


@dataclass(frozen=True)
class CapMimM3(Device):
    """MiM capacitor between met3 and capm (about 2 fF/um^2)."""

    w_um: float
    l_um: float
    mult: int = 1

    pins: ClassVar[tuple[str, ...]] = ("c0", "c1")

    def __post_init__(self) -> None:
        check_fields(self)
        for f in ("w_um", "l_um"):
            v = getattr(self, f)
            require(MIM_SIDE_MIN_UM <= v <= MIM_SIDE_MAX_UM, self, f, v,
                    f"needs {MIM_SIDE_MIN_UM} <= side <= {MIM_SIDE_MAX_UM} um")
        require(isinstance(self.mult, int) and self.mult >= 1, self, "mult", self.mult, ">= 1")

    @property
    def model(self) -> str:
        return "sky130_fd_pr__cap_mim_m3_1"

    def spice_params(self) -> dict[str, object]:
        return {"w": self.w_um, "l": self.l_um, "m": self.mult}


PNP_SIZES = ("W0p68L0p68", "W3p40L3p40")


@dataclass(frozen=True)
class Pnp05v5(Device):
    """Vertical PNP at one of the kit's fixed emitter sizes (collector is the substrate)."""

    size: str = "W3p40L3p40"
    mult: int = 1

    pins: ClassVar[tuple[str, ...]] = ("c", "b", "e")

    def __post_init__(self) -> None:
        check_fields(self)
        require(self.size in PNP_SIZES, self, "size", self.size, f"must be one of {PNP_SIZES}")
        require(isinstance(self.mult, int) and self.mult >= 1, self, "mult", self.mult, ">= 1")

    @property
    def model(self) -> str:
        return f"sky130_fd_pr__pnp_05v5_{self.size}"

    def spice_params(self) -> dict[str, object]:
        return {"m": self.mult}
