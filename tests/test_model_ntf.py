import math

import numpy as np
import pytest

from bac.model.ntf import Ntf, predicted_sqnr, synthesize_ntf


def test_paper_case_matches_hand_calculation():
    # D(z) = z^2 + a1 z + a2. Maximally flat at z = -1: |D|^2 has no term in (1 - cos w), so
    # a1 = -4 a2 / (1 + a2). |NTF(-1)| = 4 / (1 - a1 + a2) = 3.5 then gives
    # b^2 + 20/7 b - 4 = 0 with b = 1 + a2.
    b = (-10 + 2 * math.sqrt(74)) / 7
    a2 = b - 1
    a1 = -4 * a2 / b
    ntf = synthesize_ntf(2, 16, 3.5)
    assert ntf.denominator == pytest.approx([1.0, a1, a2], abs=1e-13)
    assert ntf.numerator == pytest.approx([1.0, -2.0, 1.0], abs=1e-15)


def test_paper_case_properties():
    ntf = synthesize_ntf(2, 16, 3.5)
    assert np.allclose(ntf.zeros, 1.0)
    assert ntf(-1.0) == pytest.approx(3.5, abs=1e-12)
    assert ntf(1e9) == pytest.approx(1.0, abs=1e-8)
    assert np.all(np.abs(ntf.poles) < 1)
    circle = np.abs(ntf(np.exp(1j * np.linspace(0, np.pi, 20001))))
    assert circle.max() == pytest.approx(3.5, abs=1e-12)
    assert circle.argmax() == len(circle) - 1


@pytest.mark.parametrize("order, h_inf", [(1, 1.5), (3, 1.5), (4, 1.5), (4, 12.0)])
def test_other_orders_reach_h_inf(order, h_inf):
    ntf = synthesize_ntf(order, 16, h_inf)
    assert abs(ntf(-1.0)) == pytest.approx(h_inf, rel=1e-12)
    assert np.all(np.abs(ntf.poles) < 1)
    assert len(ntf.zeros) == order


@pytest.mark.parametrize("order", [0, 5, 2.5, True, "2", None])
def test_unsupported_order_is_refused(order):
    with pytest.raises(ValueError, match="order"):
        synthesize_ntf(order, 16, 1.5)


@pytest.mark.parametrize("h_inf, accepted", [(1.0, False), (1.000001, True), (3.999999, True), (4.0, False)])
def test_h_inf_just_inside_and_past_the_limits(h_inf, accepted):
    if accepted:
        assert synthesize_ntf(2, 16, h_inf)(-1.0) == pytest.approx(h_inf, rel=1e-9)
    else:
        with pytest.raises(ValueError, match="h_inf"):
            synthesize_ntf(2, 16, h_inf)


@pytest.mark.parametrize("osr, accepted", [(1.0, False), (1.001, True)])
def test_osr_just_inside_and_past_the_limit(osr, accepted):
    if accepted:
        assert synthesize_ntf(2, osr, 3.5).osr == osr
    else:
        with pytest.raises(ValueError, match="osr"):
            synthesize_ntf(2, osr, 3.5)


@pytest.mark.parametrize("osr, h_inf", [("16", 3.5), (16, "3.5"), (16, float("nan")), (None, 3.5), (16, float("inf"))])
def test_garbled_numbers_are_refused(osr, h_inf):
    with pytest.raises(ValueError, match="finite number"):
        synthesize_ntf(2, osr, h_inf)


def test_in_band_gain_of_a_pure_differentiator():
    # |1 - e^-jw|^4 = 6 - 8 cos w + 2 cos 2w, integrated over 0 .. pi / 16
    ntf = Ntf(2, 16, 4.0, np.ones(2, dtype=complex), np.zeros(2, dtype=complex))
    edge = math.pi / 16
    assert ntf.in_band_gain() == pytest.approx((6 * edge - 8 * math.sin(edge) + math.sin(2 * edge)) / math.pi, rel=1e-9)
    assert ntf.loop_filter(6) == pytest.approx([0, 2, 3, 4, 5, 6], abs=1e-12)


def test_predicted_sqnr_follows_the_step():
    ntf = synthesize_ntf(2, 16, 3.5)
    coarse = predicted_sqnr(ntf, 0.5, 2 / 15)
    assert predicted_sqnr(ntf, 0.5, 1 / 15) - coarse == pytest.approx(20 * math.log10(2), abs=1e-9)


@pytest.mark.parametrize("amplitude, step", [(0.0, 0.1), (0.5, -0.1), ("0.5", 0.1)])
def test_predicted_sqnr_refuses_bad_input(amplitude, step):
    with pytest.raises(ValueError):
        predicted_sqnr(synthesize_ntf(2, 16, 3.5), amplitude, step)
