"""Floorplan of a whole block: flattens it into its devices and puts them into columns of two rows.

The p row (one merged n-well per run of equal body nets) sits above a routing channel, the n
row (nfets, then resistors and any other device outside an n-well) below it; column k holds
the k-th device of each row. Matched pairs are found in the
block tree (two identical MOSFETs of one block that share a source, or are cross-coupled) and
drawn as a common-centroid quad A B B A: each device is split into two parallel halves (nf/2
fingers) placed in one row, so both devices share one
centroid. A pair of an odd finger count is drawn as adjacent columns (A B).
"""
from __future__ import annotations

from dataclasses import dataclass

from uxio.circuit.block import Block
from uxio.kit.devices import Device, Mosfet
from uxio.layout.arrays import Style


@dataclass(frozen=True)
class FlatDevice:
    """One leaf device of the flattened block: hierarchical name, device, pin -> flat net."""

    name: str
    dev: Device
    nets: tuple[tuple[str, str], ...]
    style: Style = Style()  # rings of a MOSFET (layout.arrays)

    def net(self, pin: str) -> str:
        return dict(self.nets)[pin]


def flatten(block: Block) -> list[FlatDevice]:
    """All devices of block with flat nets: ports keep their names, inner nets get the
    instance path (a/b/net)."""
    out: list[FlatDevice] = []

    def visit(b: Block, prefix: str, netmap: dict[str, str]) -> None:
        def flat(net: str) -> str:
            return netmap.get(net, f"{prefix}{net}")

        for inst in b.instances():
            if isinstance(inst.cell, Block):
                sub = {p: flat(n) for p, n in inst.conns.items()}
                visit(inst.cell, f"{prefix}{inst.name}/", sub)
            else:
                out.append(FlatDevice(f"{prefix}{inst.name}", inst.cell,
                                      tuple((p, flat(n)) for p, n in inst.conns.items())))

    visit(block, "", {p: p for p in block.ports})
    return out


def is_matched(a: FlatDevice, b: FlatDevice) -> bool:
    """Two identical MOSFETs of one parent with a common source and different gates, or
    cross-coupled (each gate on the other's drain)."""
    if not (isinstance(a.dev, Mosfet) and a.dev == b.dev):
        return False
    if a.name.rsplit("/", 1)[:-1] != b.name.rsplit("/", 1)[:-1]:
        return False
    common_source = a.net("s") == b.net("s") and a.net("g") != b.net("g")
    cross = a.net("d") != b.net("d") and a.net("g") == b.net("d") and b.net("g") == a.net("d")
    return common_source or cross


def half(d: Mosfet) -> Mosfet | None:
    """A device of half the width that, twice in parallel, is d: nf/2 fingers of the same
    width. None for an odd nf: halving the finger width would draw another device (the
    models pick their bin by finger width), which the finger check of LVS rejects."""
    if d.nf % 2 == 0:
        return Mosfet(d.flavour, round(d.w_um / 2, 4), d.l_um, d.nf // 2, d.mult, d.sd_um)
    return None


@dataclass(frozen=True)
class Column:
    """One column: at most one pfet (top row) and one other device (bottom row)."""

    p: FlatDevice | None
    n: FlatDevice | None
    quads: tuple[int, ...] = ()  # the matched quads this column is part of (equal widths)


Slot = tuple[FlatDevice, int | None]  # a device and the quad it belongs to


def rows(devs: list[FlatDevice]) -> tuple[list[Slot], list[Slot], list[str]]:
    """Each row in order, matched pairs turned into A B B A quads. Returns (p row, n row,
    how each matched pair was drawn)."""
    row: dict[str, list[Slot]] = {"p": [], "n": []}
    notes: list[str] = []
    used: set[str] = set()
    for i, a in enumerate(devs):
        if a.name in used:
            continue
        mate = next((b for b in devs[i + 1:] if b.name not in used and is_matched(a, b)), None)
        # Resistors, capacitors and bipolars sit outside any n-well: in the bottom row.
        r = row["p" if isinstance(a.dev, Mosfet) and a.dev.polarity == "p" else "n"]
        if mate is None:
            r.append((a, None))
            used.add(a.name)
            continue
        used.update((a.name, mate.name))
        assert isinstance(a.dev, Mosfet)
        h = half(a.dev)
        if h is not None:
            q = len(notes)
            r += [(FlatDevice(a.name + "a", h, a.nets, a.style), q),
                  (FlatDevice(mate.name + "a", h, mate.nets, mate.style), q),
                  (FlatDevice(mate.name + "b", h, mate.nets, mate.style), q),
                  (FlatDevice(a.name + "b", h, a.nets, a.style), q)]
            notes.append(f"{a.name}/{mate.name}: common-centroid ABBA, halves of "
                         f"W={h.w_um:g} nf={h.nf}")
        else:
            r += [(a, None), (mate, None)]
            notes.append(f"{a.name}/{mate.name}: adjacent AB (nf={a.dev.nf} is odd)")
    return row["p"], row["n"], notes


def columns(devs: list[FlatDevice]) -> tuple[list[Column], list[str]]:
    p, n, notes = rows(devs)
    out = []
    for i in range(max(len(p), len(n))):
        slots = [row[i] for row in (p, n) if i < len(row)]
        out.append(Column(p[i][0] if i < len(p) else None, n[i][0] if i < len(n) else None,
                          tuple(q for _, q in slots if q is not None)))
    return out, notes
