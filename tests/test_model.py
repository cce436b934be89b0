"""The hand model obeys the limits physics puts on it."""
import math

import pytest

from ceripple import model as m


def test_solar_mpp_spans_required_range():
    assert m.solar_mpp(1e-6)[0] == pytest.approx(0.25, abs=0.01)
    assert m.solar_mpp(40e-6)[0] == pytest.approx(0.45, abs=0.01)


@pytest.mark.parametrize("iph", [2e-6, 10e-6, 40e-6])
def test_efficiency_below_ratio_bound(iph):
    op = m.best_setting(iph)
    assert 0 < op.eff_conv <= 1.2 / (4 * op.vin) + 1e-9
    assert op.eff_e2e <= op.eff_conv * op.p_in / op.p_mpp + 1e-9
    assert op.p_in <= op.p_mpp * (1 + 1e-6)


def test_nothing_delivered_below_ratio_threshold():
    # 1:4 into 1.2 V needs more than 0.30 V; a source whose Voc is below cannot deliver
    iph = m.SOLAR_IS * math.expm1(0.29 / (m.SOLAR_N * m.vt()))
    op = m.converter(iph, 1e5, 3)
    assert op.iout == 0


def test_rssl_scales_inverse_cf():
    assert m.r_ssl(128e-12, 1e6) == pytest.approx(70.3e3, rel=0.01)
    assert m.r_ssl(128e-12, 2e6) == pytest.approx(m.r_ssl(128e-12, 1e6) / 2)


def test_ktc_scales_as_sqrt_kt_over_c():
    d1 = m.Design(div_log2=8)
    d4 = m.Design(div_log2=8, c_sample=4 * d1.c_sample, c_int=4 * d1.c_int)
    op = m.best_setting(10e-6, d1)
    assert m.ktc_out(op, d4) == pytest.approx(m.ktc_out(op, d1) / 2, rel=1e-6)


def test_ripple_proportional_to_charge():
    d = m.Design()
    a = m.converter(10e-6, 5e5, 3, d)
    b = m.converter(20e-6, 5e5, 3, d)
    assert a.ripple / (a.iout / a.f) == pytest.approx(b.ripple / (b.iout / b.f))
    assert a.ripple == pytest.approx(a.iout / a.f / d.c_fly)


def test_decision_error_grows_with_smaller_difference():
    op = m.best_setting(10e-6)
    e3, _, _ = m.decision_error(10e-6, op=op, delta=0.03)
    e1, _, _ = m.decision_error(10e-6, op=op, delta=0.01)
    assert e1 == pytest.approx(3 * e3)


def test_cds_residual_less_than_raw_offset():
    d = m.Design()
    assert m.cds_residual(d) < d.ota_vos_sigma / 10


def test_monitor_power_grows_with_f():
    lo, hi = m.best_setting(1e-6), m.best_setting(40e-6)
    assert m.monitor_power(hi) > m.monitor_power(lo) > 0


def test_area_counts_flying_caps():
    assert m.area() > 128e-12 / m.MIM_CA * 1e-6
