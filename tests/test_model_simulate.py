import dataclasses

import numpy as np
import pytest

from bac.model import cifb
from bac.model.ntf import predicted_sqnr
from bac.model.simulate import BINS, COARSE, Swing, simulate, simulate_stepped, sqnr
from bac.model.study import DAC_DELAYS as DAC
from bac.model.study import PAPER_DELAYS as PAPER


@pytest.fixture(scope="module")
def loops(coefficients):
    return [cifb.eld_free(coefficients), cifb.direct_path(coefficients, 0.8),
            cifb.bitwise(coefficients, *PAPER, "all"), cifb.bitwise(coefficients, *PAPER, "inner"),
            cifb.bitwise(coefficients, *DAC, "all"), cifb.bitwise(coefficients, *DAC, "inner")]


def test_eld_free_sqnr_matches_the_linear_prediction(ntf, coefficients):
    run = simulate(cifb.eld_free(coefficients), 2 ** 14)
    expected = predicted_sqnr(ntf, 10 ** (-2 / 20), 2 / 15)
    assert sqnr(run) == pytest.approx(expected, abs=1.0)


def test_compensated_loops_give_the_eld_free_codes(loops):
    free = simulate(loops[0], 2 ** 12)
    for loop in loops[1:]:
        assert np.array_equal(simulate(loop, 2 ** 12).codes, free.codes), loop.name


@pytest.mark.parametrize("index", [0, 1, 2, 5])
def test_swing_matches_a_stepped_simulation(loops, index):
    loop = loops[index]
    run = simulate(loop, 128)
    codes, trace = simulate_stepped(loop, 128, 100)
    assert np.array_equal(codes, run.codes)
    for integrator, swing in enumerate(run.swing()):
        assert swing.highest == pytest.approx(trace[:-1, integrator].max(), abs=1e-3)
        assert swing.lowest == pytest.approx(trace[:-1, integrator].min(), abs=1e-3)


def test_swing_lies_between_the_grid_and_its_bound(loops):
    run = simulate(loops[1], 256)
    highest, lowest, _ = run.coarse()
    margins = run.slope_bounds(highest, lowest, COARSE) / (2 * COARSE)
    for integrator, swing in enumerate(run.swing()):
        assert highest[:, integrator].max() <= swing.highest <= highest[:, integrator].max() + margins[integrator]
        assert lowest[:, integrator].min() - margins[integrator] <= swing.lowest <= lowest[:, integrator].min()


@pytest.mark.parametrize("lowest, highest", [(-2.0, 1.0), (-1.0, 2.0)])
def test_largest_swing_takes_either_sign(lowest, highest):
    assert Swing(lowest, highest).largest == 2.0


def test_mirrored_input_swaps_highest_and_lowest(loops):
    loop = loops[2]
    mirrored = dataclasses.replace(loop, input_gain=-loop.input_gain)
    for swing, other in zip(simulate(loop, 256).swing(), simulate(mirrored, 256).swing()):
        assert other.highest == pytest.approx(-swing.lowest, abs=1e-12)
        assert other.lowest == pytest.approx(-swing.highest, abs=1e-12)
        assert other.largest == pytest.approx(swing.largest, abs=1e-12)


def test_histograms_count_every_grid_point(loops):
    run = simulate(loops[3], 128)
    counts = run.histograms()
    assert counts.shape == (2, len(BINS) - 1)
    assert np.all(counts.sum(axis=1) == 128 * COARSE)


def test_states_at_frame_starts_are_the_stored_ones(loops):
    run = simulate(loops[4], 128)
    assert np.allclose(run.states(np.arange(128), [0.0])[:, 0, :], run.edge_values()[:-1], atol=1e-12)


@pytest.mark.parametrize("frames, accepted", [(96, False), (128, True), (4095, False), (4096, True)])
def test_frames_just_inside_and_past_the_limits(loops, frames, accepted):
    if accepted:
        assert len(simulate(loops[0], frames).codes) == frames
    else:
        with pytest.raises(ValueError, match="band-edge periods"):
            simulate(loops[0], frames)


@pytest.mark.parametrize("frames, dbfs, words", [
    ("4096", -2.0, "whole number"), (4096.0, -2.0, "whole number"), (0, -2.0, "whole number"),
    (4096, "x", "finite number"), (4096, 0.01, "exceeds full scale"),
])
def test_garbled_run_settings_are_refused(loops, frames, dbfs, words):
    with pytest.raises(ValueError, match=words):
        simulate(loops[0], frames, dbfs=dbfs)


def test_stepped_run_refuses_edges_off_its_steps(loops):
    with pytest.raises(ValueError, match="do not fall on steps"):
        simulate_stepped(loops[5], 128, 30)


def test_direct_path_without_delay_is_refused(loops):
    loop = loops[1]
    with pytest.raises(ValueError, match="no delay"):
        simulate(dataclasses.replace(loop, delays=np.zeros_like(loop.delays)), 128)
