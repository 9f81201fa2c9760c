import numpy as np
import pytest

from bac.model import cifb
from bac.model.ntf import Ntf, synthesize_ntf
from bac.model.study import DAC_DELAYS as DAC
from bac.model.study import PAPER_DELAYS as PAPER


def test_paper_coefficients_match_hand_calculation(ntf, coefficients):
    # sampled NRZ responses: k2 (n - 1/2) + k1 = l[n], so k2 = D(1) and k1 = (3 + a1 - a2) / 2
    _, a1, a2 = ntf.denominator
    assert coefficients == pytest.approx((0.0, (3 + a1 - a2) / 2, 1 + a1 + a2), abs=1e-13)
    assert coefficients[1] == pytest.approx(10 / 7, abs=1e-13)


def test_differentiator_gives_the_textbook_coefficients():
    ntf = Ntf(2, 16, 4.0, np.ones(2, dtype=complex), np.zeros(2, dtype=complex))
    assert cifb.cifb_coefficients(ntf) == pytest.approx((0.0, 1.5, 1.0), abs=1e-13)


def test_eld_free_pulse_response_is_the_loop_filter(ntf, coefficients):
    response = cifb.pulse_response(cifb.eld_free(coefficients), 0, 40)
    assert np.abs(response - ntf.loop_filter(40)).max() < 1e-12


def cases(coefficients):
    yield cifb.direct_path(coefficients, 0.8)
    yield cifb.direct_path(coefficients, 0.75)
    for groups, delays in (PAPER, DAC, ([[3, 2], [1, 0]], [0.13, 0.91]), ([[3], [2, 1, 0]], [1e-9, 1 - 1e-9])):
        for paths in ("all", "inner"):
            yield cifb.bitwise(coefficients, groups, delays, paths)


@pytest.mark.parametrize("order, h_inf", [(2, 3.5), (1, 1.5), (3, 1.5)])
def test_every_compensated_case_restores_the_sampled_response(order, h_inf):
    ntf = synthesize_ntf(order, 16, h_inf)
    coefficients = cifb.cifb_coefficients(ntf)
    expected = cifb.pulse_response(cifb.eld_free(coefficients), 0, 40)
    for loop in cases(coefficients):
        for group in range(len(loop.groups)):
            response = cifb.pulse_response(loop, group, 40)
            assert np.abs(response - expected).max() < 1e-11 * np.abs(expected).max(), (loop.name, group)


def test_uncompensated_delay_changes_the_sampled_response(coefficients):
    loop = cifb.eld_free(coefficients)
    late = cifb.Loop("late", loop.groups, loop.coefficients, np.full_like(loop.delays, 0.5), loop.input_gain)
    assert np.abs(cifb.pulse_response(late, 0, 10) - cifb.pulse_response(loop, 0, 10)).max() > 0.1


def test_inner_paths_share_the_outer_coefficients(coefficients):
    loop = cifb.bitwise(coefficients, *DAC, paths="inner")
    assert np.ptp(loop.coefficients[1]) == 0 and np.ptp(loop.coefficients[2]) == 0
    assert np.all(loop.delays[2] == 0.75)
    assert list(loop.delays[1]) == [0.25, 0.5, 0.75]


@pytest.mark.parametrize("delays", [
    [0.0, 0.4, 0.6, 0.8], [-1e-12, 0.4, 0.6, 0.8], [0.2, 0.4, 0.6, 1.0], [0.2, 0.4, 0.6, 1 + 1e-12],
])
def test_delay_past_the_limits_is_refused(coefficients, delays):
    with pytest.raises(ValueError, match="outside"):
        cifb.bitwise(coefficients, PAPER[0], delays)


@pytest.mark.parametrize("delays", [[0.2, 0.4, 0.4, 0.8], [0.4, 0.2, 0.6, 0.8], [0.2, 0.4, 0.8, 0.6]])
def test_delays_not_increasing_are_refused(coefficients, delays):
    with pytest.raises(ValueError, match="increase"):
        cifb.bitwise(coefficients, PAPER[0], delays)


@pytest.mark.parametrize("delays, words", [
    ([0.2, 0.4, 0.6], "3 delays for 4 groups"),
    ("0.2 0.4 0.6 0.8", "list of numbers"),
    (None, "list of numbers"),
    ([0.2, None, 0.6, 0.8], "finite numbers"),
    ([0.2, float("nan"), 0.6, 0.8], "finite numbers"),
])
def test_garbled_delays_are_refused(coefficients, delays, words):
    with pytest.raises(ValueError, match=words):
        cifb.bitwise(coefficients, PAPER[0], delays)


@pytest.mark.parametrize("delay", [0.0, 1.0])
def test_direct_path_delay_past_the_limits_is_refused(coefficients, delay):
    with pytest.raises(ValueError, match="outside"):
        cifb.direct_path(coefficients, delay)


@pytest.mark.parametrize("groups, words", [
    ([[3], [2], [1]], "miss bit 0"),
    ([[3], [2], [1, 0, 0]], "bit 0 twice"),
    ([[3], [3, 2], [1, 0]], "bit 3 twice"),
    ([[3], [2], [1, 4]], "bit 4 is not a bit"),
    ([[2], [3], [1, 0]], "from the MSB to the LSB"),
    ([[3, 1], [2, 0]], "from the MSB to the LSB"),
    ([[3, 2, 1, 0], []], "non-empty"),
    ([], "non-empty"),
    ("3210", "lists of bit numbers"),
    ([3, 2, 1, 0], "lists of bit numbers"),
    ([[3], [2], ["1"], [0]], "lists of bit numbers"),
    ([[3], [2], [1.0], [0]], "lists of bit numbers"),
])
def test_bad_groups_are_refused(coefficients, groups, words):
    delays = list(np.linspace(0.2, 0.8, max(len(groups), 1)))
    with pytest.raises(ValueError, match=words):
        cifb.bitwise(coefficients, groups, delays)


def test_bits_inside_a_group_may_come_in_any_order(coefficients):
    assert cifb.bitwise(coefficients, [[3], [2], [0, 1]], DAC[1]).groups == ((3,), (2,), (1, 0))


@pytest.mark.parametrize("values", [("a", 1.0, 1.0), (0.5, 1.4, 0.9), (0.0, 1.4, 0.0), (0.0,), None])
def test_bad_coefficients_are_refused(values):
    with pytest.raises(ValueError, match="coefficient"):
        cifb.eld_free(values)


def test_unknown_paths_are_refused(coefficients):
    with pytest.raises(ValueError, match="'all' or 'inner'"):
        cifb.bitwise(coefficients, *PAPER, paths="outer")
