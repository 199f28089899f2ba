"""Logic control: the paper's tables as data, the Verilog solved from transistors, and the
exhaustive three-way agreement (Icarus, ngspice at tt and two extremes, reference table)."""
from __future__ import annotations

import dataclasses
import json
import re

import pytest

from uxio.agree import logic
from uxio.circuit.block import wire
from uxio.circuit.cells import Nand2
from uxio.circuit.logic_control import LogicControl, LogicControlP, Nand3
from uxio.configs import get_config
from uxio.kit.devices import ParameterError
from uxio.sim.ngspice import REPO
from uxio.views.verilog import gate_table, verilog

PAPER = REPO.parent / "shared" / "reference" / "wang2023_2xvdd_finfet_output_buffer.txt"
BUILD = REPO / "build" / "test_logic_control"


def test_table_data_is_the_papers_text():
    assert PAPER.is_file(), f"{PAPER} is missing: ../shared must be beside the checkout"
    lines = PAPER.read_text().splitlines()
    for half in json.loads(logic.TABLE.read_text())["tables"].values():
        first, last = half["lines"]
        printed = [l.split() for l in lines[first - 1:last] if re.match(r"^[01]\t", l)]
        assert printed == half["rows"]


def test_reference_expands_every_combination_once():
    ins, outs, ref = logic.reference()
    assert len(ref) == 256 and len(ins) == 8 and len(outs) == 6
    # Spot the rules: OEH=0 turns all P legs off (1); OE=1, NS=NF=1, D2=1 turns all N legs on.
    assert all(v[:3] == (1, 1, 1) for k, v in ref.items() if k[0] == 0)
    assert all(v[3:] == (1, 1, 1) for k, v in ref.items() if k[4:] == (1, 1, 1, 1))


def test_gate_function_is_solved_from_transistors():
    assert [v for _, v in gate_table(Nand3())] == [1] * 7 + [0]
    assert [v for _, v in gate_table(Nand2())] == [1, 1, 1, 0]


@dataclasses.dataclass(frozen=True)
class _NandNoPullup(Nand2):
    def instances(self):
        return [i for i in super().instances() if i.name != "MPB"]


def test_a_gate_that_floats_is_refused():
    with pytest.raises(ParameterError, match="floats"):
        gate_table(_NandNoPullup())


def test_committed_verilog_view_is_current():
    assert (REPO / "views" / "default" / "logic_control.v").read_text() == verilog(LogicControl())


def test_exhaustive_agreement_at_three_corners():
    res = logic.check(get_config("default"), BUILD)
    assert res.ok, res.summary()
    assert res.compared == 256 * 4  # reference vs Icarus and three ngspice points
    assert res.max_error["level_err_frac_vdd"] < logic.LEVEL_MARGIN


@dataclasses.dataclass(frozen=True)
class _LegCOnS(LogicControlP):
    """A planted logic fault: leg c enabled by PS alone (the invalid code 10 now turns it on)."""

    def instances(self):
        nand3 = Nand3(1.26 * self.scale, 0.84 * self.scale)
        return [i for i in super().instances() if i.name != "IG3"] + [
            wire(nand3, "IG3", "oeh", "ps", "d1b", "vgp3", "vdd", "vss")]


def test_a_logic_fault_breaks_agreement():
    res = logic.check(get_config("default"), BUILD / "fault", LogicControl(p=_LegCOnS()),
                      points=logic.extreme_points(get_config("default"))[:1])
    assert not res.ok
    # Exactly the rows OEH=1 PS=1 PF=0 D1=0 (leg c pulled on) (x 16 N-side combinations) x (Icarus + one corner).
    assert len(res.failures) == 16 * 2
    assert all("oeh=1 ps=1 pf=0 d1=0" in f for f in res.failures)
