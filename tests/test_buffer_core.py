"""Core side of the buffer in the whole buffer: the non-overlap gap at the leg gates and the
planted fault (a timing-shifter device shorted) that must close it and drive current through
both stacks at once."""
import pytest

from uxio.char import buffer as cb
from uxio.char._common import write_netlist
from uxio.configs import get_config
from uxio.faults import timing_shifter as fault
from uxio.sim.ngspice import run_deck, run_jobs
from uxio.sim.pvt import Pvt
from uxio.spec.table import row

TT = Pvt("tt", 1.0, 27.0)
BITS = [1, 0] * 2


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    cfg = get_config("default")
    folder = tmp_path_factory.mktemp("bufcore")
    vth = {}
    for r in run_deck(cb.vth_jobs(cfg, cb.block(cfg))[0].deck, "vth", 6):
        vth[("n" if r["n"] else "p", r["temp"])] = r["vth"]
    out, jobs = {}, []
    for name, buf in (("healthy", cb.block(cfg)), ("fault", fault.in_buffer(cb.block(cfg)))):
        net, sub = write_netlist(buf.out, folder / name)
        wave = (folder / f"{name}.txt").resolve()
        jobs.append(cb.tran_job(cfg, buf, net, sub, TT, "3.6", [(cb.TYPICAL, BITS, wave)], name))
        out[name] = wave
    run_jobs(jobs, "buffer core test")
    return {k: cb.analyse(cb.read_wave(w), BITS, 3.6, vth[("p", 27.0)], vth[("n", 27.0)],
                          cb.TYPICAL) for k, w in out.items()}


def test_gap_healthy(runs):
    a = runs["healthy"]
    assert row("nonoverlap_gap").passes(a["gap_s"] * 1e12), a["gaps_s"]
    assert a["crowbar_a"] < 1e-3, a["crowbar_a"]


def test_shorted_timing_shifter_fails_gap_and_shoots_through(runs):
    a, h = runs["fault"], runs["healthy"]
    assert not row("nonoverlap_gap").passes(a["gap_s"] * 1e12), a["gaps_s"]
    # the fault's crowbar: a real current (mA) where the healthy stage has leakage only
    assert a["crowbar_a"] > 0.5e-3 and a["crowbar_a"] > 1e3 * h["crowbar_a"], (
        a["crowbar_a"], h["crowbar_a"])
