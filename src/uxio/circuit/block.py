"""The block layer: every circuit is a frozen dataclass with ports and child instances.

A block subclass declares `ports` (ClassVar) and implements `instances()`, which returns its
children built from its own fields. The view emitters walk this tree; nothing else describes
connectivity.

Every block is validated the same way (`Block.__init_subclass__` wraps each block's own
`__post_init__`): first each field against its annotated type, then the block's own limits and
children. A child's error is reported against the field the user set on the block they built
(`StrongArm.w_in_um=0.1: ... Mosfet.w_um=0.1: ...`), not only the leaf's field.
"""
from __future__ import annotations

import dataclasses
import functools
from dataclasses import dataclass, field
from typing import Callable, ClassVar, Iterator, Mapping, Union

from uxio.kit.devices import Device, ParameterError, check_fields

Cell = Union["Block", Device]


@dataclass(frozen=True)
class Instance:
    """One child of a block: a named cell with its pins tied to nets of the parent."""

    name: str
    cell: Cell
    conns: Mapping[str, str] = field(default_factory=dict)

    def __post_init__(self) -> None:
        pins = cell_pins(self.cell)
        if set(self.conns) != set(pins):
            missing = sorted(set(pins) - set(self.conns))
            extra = sorted(set(self.conns) - set(pins))
            raise ParameterError(
                f"Instance {self.name} of {cell_name(self.cell)}: pins missing {missing}, unknown {extra}")

    def nets(self) -> list[str]:
        return [self.conns[p] for p in cell_pins(self.cell)]


class Block:
    """Base of all block dataclasses."""

    ports: ClassVar[tuple[str, ...]]

    def __init_subclass__(cls, **kw: object) -> None:
        super().__init_subclass__(**kw)
        own = cls.__dict__.get("__post_init__")
        if own is not None:
            cls.__post_init__ = _validated(own)  # type: ignore[method-assign]

    def __post_init__(self) -> None:
        check_fields(self)
        self.instances()  # builds the children once, so their checks run now

    @property
    def cell_name(self) -> str:
        return type(self).__name__.lower()

    def instances(self) -> list[Instance]:
        raise NotImplementedError

    def params(self) -> dict[str, object]:
        return {f.name: getattr(self, f.name) for f in dataclasses.fields(self)}  # type: ignore[arg-type]

    def replace(self, **changes: object) -> "Block":
        return dataclasses.replace(self, **changes)  # type: ignore[type-var]

    def walk(self) -> Iterator[tuple[str, Cell]]:
        """Every cell below this block with its hierarchical path, depth first."""
        for inst in self.instances():
            yield inst.name, inst.cell
            if isinstance(inst.cell, Block):
                for path, c in inst.cell.walk():
                    yield f"{inst.name}.{path}", c


def _validated(own: Callable[[Block], None]) -> Callable[[Block], None]:
    @functools.wraps(own)
    def post_init(self: Block) -> None:
        check_fields(self)
        try:
            own(self)
        except ParameterError as exc:
            if exc.owner is type(self):
                raise  # the block's own limit: already names its field
            raise _attributed(self, exc) from None
    return post_init


def _attributed(block: Block, exc: ParameterError) -> ParameterError:
    """The error of a child, named by the fields of `block` that differ from their defaults
    (the ones the user set); the leaf's own message follows."""
    leaf = getattr(exc, "leaf", str(exc))
    set_by_user = []
    for f in dataclasses.fields(block):  # type: ignore[arg-type]
        default = (f.default_factory() if f.default_factory is not dataclasses.MISSING
                   else f.default)
        value = getattr(block, f.name)
        if default is dataclasses.MISSING or value != default:
            set_by_user.append(f"{type(block).__name__}.{f.name}={value!r}")
    head = ", ".join(set_by_user) or f"{type(block).__name__} with its defaults"
    out = ParameterError(f"{head}: {leaf}", type(block))
    out.leaf = leaf  # type: ignore[attr-defined]
    return out


def cell_pins(cell: Cell) -> tuple[str, ...]:
    return cell.ports if isinstance(cell, Block) else cell.pins


def cell_name(cell: Cell) -> str:
    return cell.cell_name if isinstance(cell, Block) else cell.model


def wire(cell: Cell, name: str, *nets: str, **by_pin: str) -> Instance:
    """An instance with nets given in pin order, or by pin name."""
    pins = cell_pins(cell)
    if nets and by_pin:
        raise ParameterError(f"Instance {name}: give nets by order or by pin, not both")
    if nets:
        if len(nets) != len(pins):
            raise ParameterError(
                f"Instance {name} of {cell_name(cell)}: {len(nets)} nets for pins {pins}")
        return Instance(name, cell, dict(zip(pins, nets)))
    return Instance(name, cell, dict(by_pin))
