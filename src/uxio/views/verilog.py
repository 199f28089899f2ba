"""Verilog view: walks a block tree of static CMOS gates into Verilog.

Nothing here knows what a gate does. Each leaf gate (a block made only of MOSFETs) is turned into
a Verilog UDP whose truth table is solved from its transistors (switch level: an nfet conducts
when its gate is 1, a pfet when 0; the output must reach exactly one supply). Blocks above the
gates become modules that instance their children with the same nets as the SPICE view. So the
.v and the transistor netlist come from one description; the agreement check still simulates both.
Supplies are dropped: the Verilog is a logic view.
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass

from uxio.circuit.block import Block
from uxio.kit.devices import Mosfet, ParameterError
from uxio.views.spice import SubcktNames


@dataclass(frozen=True)
class PortDirs:
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    supplies: tuple[str, ...]


def _is_leaf(block: Block) -> bool:
    return all(isinstance(i.cell, Mosfet) for i in block.instances())


def port_dirs(block: Block) -> PortDirs:
    """Supplies: ports on a MOS body (or a child's supply). Outputs: ports on a drain/source that
    no gate reads (or a child's output). Inputs: the rest."""
    sup: set[str] = set()
    out: set[str] = set()
    for inst in block.instances():
        if isinstance(inst.cell, Mosfet):
            sup.add(inst.conns["b"])
        else:
            d = port_dirs(inst.cell)
            sup |= {inst.conns[p] for p in d.supplies}
            out |= {inst.conns[p] for p in d.outputs}
    if _is_leaf(block):
        gates = {i.conns["g"] for i in block.instances()}
        chan = {i.conns[p] for i in block.instances() for p in ("d", "s")}
        out = chan - gates - sup
    ports = block.ports
    outs = tuple(p for p in ports if p in out and p not in sup)
    sups = tuple(p for p in ports if p in sup)
    ins = tuple(p for p in ports if p not in out and p not in sup)
    return PortDirs(ins, outs, sups)


def _reach(edges: list[tuple[str, str]], start: str) -> set[str]:
    seen, todo = {start}, [start]
    while todo:
        n = todo.pop()
        for a, b in edges:
            for x, y in ((a, b), (b, a)):
                if x == n and y not in seen:
                    seen.add(y)
                    todo.append(y)
    return seen


def gate_table(block: Block) -> list[tuple[tuple[int, ...], int]]:
    """The truth table of a one-output static CMOS gate, solved from its transistors."""
    d = port_dirs(block)
    if len(d.outputs) != 1 or len(d.supplies) != 2:
        raise ParameterError(f"{block.cell_name}: not a one-output static CMOS gate ({d})")
    (y,) = d.outputs
    mos = [i for i in block.instances() if isinstance(i.cell, Mosfet)]
    vdd = next(i.conns["b"] for i in mos if i.cell.polarity == "p")
    vss = next(i.conns["b"] for i in mos if i.cell.polarity == "n")
    rows = []
    for bits in itertools.product((0, 1), repeat=len(d.inputs)):
        level = dict(zip(d.inputs, bits))
        on = [(i.conns["d"], i.conns["s"]) for i in mos
              if level[i.conns["g"]] == (1 if i.cell.polarity == "n" else 0)]
        up, down = y in _reach(on, vdd), y in _reach(on, vss)
        if up == down:
            raise ParameterError(f"{block.cell_name}: output {'fights' if up else 'floats'} at {level}")
        rows.append((bits, int(up)))
    return rows


def _udp(name: str, block: Block) -> str:
    d = port_dirs(block)
    rows = "\n".join(f"    {' '.join(map(str, bits))} : {v};" for bits, v in gate_table(block))
    return (f"primitive {name} ({', '.join(d.outputs + d.inputs)});\n"
            f"  output {d.outputs[0]};\n  input {', '.join(d.inputs)};\n"
            f"  table\n{rows}\n  endtable\nendprimitive\n")


def _module(name: str, block: Block, names: SubcktNames) -> str:
    d = port_dirs(block)
    lines = [f"module {name} ({', '.join(d.inputs + d.outputs)});"]
    lines += [f"  input {p};" for p in d.inputs] + [f"  output {p};" for p in d.outputs]
    ports = set(block.ports)
    wires = sorted({n for i in block.instances() for n in i.conns.values()} - ports)
    lines += [f"  wire {w};" for w in wires]
    for inst in block.instances():
        cd = port_dirs(inst.cell)
        if _is_leaf(inst.cell):  # UDP: positional, output first
            nets = ", ".join(inst.conns[p] for p in cd.outputs + cd.inputs)
        else:
            nets = ", ".join(f".{p}({inst.conns[p]})" for p in cd.inputs + cd.outputs)
        lines.append(f"  {names(inst.cell)} {inst.name.lower()} ({nets});")
    lines.append("endmodule\n")
    return "\n".join(lines)


def verilog(top: Block) -> str:
    """The Verilog view of top: one UDP per distinct gate, one module per block above."""
    if _is_leaf(top):
        raise ParameterError(f"{top.cell_name}: give a block of gates, not a single gate")
    names, done, out = SubcktNames(top), set(), []

    def visit(block: Block) -> None:
        name = names(block)
        if name in done:
            return
        done.add(name)
        if _is_leaf(block):
            out.append(_udp(name, block))
            return
        for inst in block.instances():
            visit(inst.cell)
        out.append(_module(name, block, names))

    visit(top)
    head = f"// {top.cell_name}: generated by uxio from its dataclass; do not edit\n"
    return head + "`timescale 1ns/1ps\n\n" + "\n".join(out)
