"""Hand analysis of the StrongARM: kit values read, formulas behave as the physics says."""
import math

import pytest

from uxio.circuit.strongarm import StrongArm
from uxio.kit.devices import nfet, pfet
from uxio.kit.models import pelgrom_avt_mv_um, vth_mismatch_sigma_v
from uxio.hand.strongarm import delay_ns, offset_sigma_mv, offset_terms_mv


def test_kit_mismatch_text_is_read():
    # the coefficients are in the kit's models_global.spice, in mV um
    assert 1.0 < pelgrom_avt_mv_um("nfet_01v8") < 20.0
    assert 1.0 < pelgrom_avt_mv_um("pfet_01v8") < 20.0


def test_size_factor_applied_to_nfet_not_pfet():
    # nfet_01v8 multiplies its Pelgrom term by a size factor (large for small devices);
    # pfet_01v8 does not. So nfet sigma * sqrt(WL) / Avt > 1.5 at W=2 L=0.15, pfet = 1.
    n, p = nfet(2.0, 0.15), pfet(2.0, 0.15)
    kn = vth_mismatch_sigma_v(n) * 1e3 * math.sqrt(2.0 * 0.15) / pelgrom_avt_mv_um("nfet_01v8")
    kp = vth_mismatch_sigma_v(p) * 1e3 * math.sqrt(2.0 * 0.15) / pelgrom_avt_mv_um("pfet_01v8")
    assert kn > 1.5
    assert kp == pytest.approx(1.0, rel=1e-6)


def test_offset_scales_with_input_area():
    base = StrongArm()
    big = StrongArm(w_in_um=2 * base.w_in_um, nf_in=2 * base.nf_in)
    t0, t1 = offset_terms_mv(base), offset_terms_mv(big)
    assert t1["input"] == pytest.approx(t0["input"] / math.sqrt(2), rel=0.02)
    assert offset_sigma_mv(big) < offset_sigma_mv(base)


def test_delay_grows_as_log_of_overdrive():
    sa = StrongArm()
    d10, d1, d01 = (delay_ns(sa, od) for od in (0.01, 0.001, 0.0001))
    assert d1 > d10
    # regeneration is logarithmic: equal steps per decade
    assert (d01 - d1) == pytest.approx(d1 - d10, rel=0.05)


def test_slow_corner_is_slower():
    sa = StrongArm()
    assert delay_ns(sa, 0.01, 1.62, "ss", 125.0) > delay_ns(sa, 0.01, 1.98, "ff", -40.0)
