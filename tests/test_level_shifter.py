"""Level shifter: right at DC from the wrong latch state, and its delay, in both VDDIO modes."""
import pytest

from uxio.circuit.level_shifter import LevelShifter, LsBias
from uxio.sim.ngspice import model_lib_line, render, run_deck
from uxio.views.spice import SubcktNames, emit_subckts

# (corner, temp, VDD_int, VDDIO): the pfet is weakest cold, the stack's followers leak most hot
POINTS = [("tt", 27.0, 1.8, 3.6), ("ss", -40.0, 1.62, 3.24), ("ff", 125.0, 1.98, 3.96),
          ("tt", 27.0, 1.8, 1.8), ("ss", -40.0, 1.62, 1.62)]


def supplies(vdd: float, vddio: float) -> dict:
    hi = vddio > 2.5  # 3.6 V mode: VD = VDDIO/2 (pad side's detector), VDN = VD
    vd = vddio / 2 if hi else 0.0
    return dict(vdd_v=vdd, vddio_v=vddio, vd_v=vd, vdn_v=vd if hi else vddio)


@pytest.fixture(scope="module")
def nets(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ls")
    ls, bias, names = LevelShifter(), LsBias(), SubcktNames()  # one namer: no name clashes
    net = folder / "dut.spice"
    net.write_text(emit_subckts(ls, names) + emit_subckts(bias, names))
    return net.resolve(), names(ls), names(bias)


@pytest.mark.parametrize("pt", POINTS, ids=lambda p: f"{p[0]}{p[1]:g}C{p[3]:g}V")
def test_dc_right_from_wrong_state(nets, pt):
    net, sub, bias = nets
    corner, temp, vdd, vddio = pt
    s = supplies(vdd, vddio)
    recs = run_deck(render("level_shifter_dc.cir", models=model_lib_line(corner), netlist=net,
                           subckt=sub, bias=bias, temp_c=temp, **s), "ls dc", 2)
    for r in recs:
        want_hi = r["din"] == 1
        assert r["dh"] == pytest.approx(vddio if want_hi else s["vd_v"], abs=0.05), r
        assert r["dhb"] == pytest.approx(s["vd_v"] if want_hi else vddio, abs=0.05), r


@pytest.mark.parametrize("pt", POINTS[:2] + POINTS[3:4], ids=lambda p: f"{p[0]}{p[1]:g}C{p[3]:g}V")
def test_delay(nets, pt):
    net, sub, bias = nets
    corner, temp, vdd, vddio = pt
    (r,) = run_deck(render("level_shifter_tran.cir", models=model_lib_line(corner), netlist=net,
                           subckt=sub, bias=bias, temp_c=temp, **supplies(vdd, vddio)),
                    "ls tran", 1)
    assert 50e-12 < r["tr"] < 600e-12 and 50e-12 < r["tf"] < 600e-12, r
