import numpy as np
import pytest

from bac.cli import main
from bac.model import cifb, msa
from bac.model.ntf import synthesize_ntf
from bac.model.simulate import simulate, sqnr


@pytest.fixture(scope="module")
def coefficients():
    return cifb.cifb_coefficients(synthesize_ntf(2, 16, 3.5))


def hump(grid, centre, height, width=1.0):
    return 50.0 + height * np.exp(-((grid - centre) / width) ** 2)


def test_msa_is_the_peak_of_the_averaged_sqnr():
    grid = msa.levels(-10, 0)
    assert msa.find_msa(grid, 70 - (grid + 3) ** 2) == pytest.approx((-3.0, 70 - 0.025 / 5), abs=1e-9)


def test_msa_ignores_a_single_point_spike():
    grid = msa.levels(-10, 0)
    curve = hump(grid, -2.0, 10.0)
    curve[np.isclose(grid, -6.0)] = 90.0
    assert msa.find_msa(grid, curve)[0] == pytest.approx(-2.0)


@pytest.mark.parametrize("reverse", [False, True])
def test_equal_peaks_give_the_lower_level_in_either_order(reverse):
    grid = msa.levels(-10, 0)
    curve = np.maximum(hump(grid, -7.0, 10.0, 0.3), hump(grid, -3.0, 10.0, 0.3))
    if reverse:
        grid, curve = grid[::-1], curve[::-1]
    assert msa.find_msa(grid, curve)[0] == pytest.approx(-7.0)


@pytest.mark.parametrize("heights, expected", [((10.0, 10.5), -3.0), ((10.5, 10.0), -7.0)])
def test_unequal_peaks_give_the_higher_one(heights, expected):
    grid = msa.levels(-10, 0)
    curve = np.maximum(hump(grid, -7.0, heights[0], 0.3), hump(grid, -3.0, heights[1], 0.3))
    assert msa.find_msa(grid, curve)[0] == pytest.approx(expected)
    assert msa.find_msa(grid[::-1], curve[::-1])[0] == pytest.approx(expected)


def test_missing_level_fails():
    grid = msa.levels(-10, 0)
    keep = ~np.isclose(grid, -4.0)
    with pytest.raises(ValueError, match="unbroken grid"):
        msa.find_msa(grid[keep], hump(grid, -3.0, 10.0)[keep])


def test_missing_sqnr_fails():
    grid = msa.levels(-10, 0)
    curve = hump(grid, -3.0, 10.0)
    curve[10] = np.nan
    with pytest.raises(ValueError, match="finite SQNR"):
        msa.find_msa(grid, curve)
    with pytest.raises(ValueError, match="levels for"):
        msa.find_msa(grid, curve[:-1])


@pytest.mark.parametrize("centre", [-10.0, -9.9, 0.0, -0.1])
def test_peak_at_the_end_of_the_sweep_fails(centre):
    grid = msa.levels(-10, 0)
    with pytest.raises(ValueError, match="end of the sweep"):
        msa.find_msa(grid, 70 - (grid - centre) ** 2)


@pytest.mark.parametrize("centre", [-9.85, -0.15])
def test_peak_just_inside_the_sweep_is_found(centre):
    grid = msa.levels(-10, 0)
    assert msa.find_msa(grid, 70 - (grid - centre) ** 2)[0] == pytest.approx(centre)


def test_sweep_of_six_levels_is_too_short():
    with pytest.raises(ValueError, match="too short"):
        msa.find_msa(msa.levels(-0.3, 0)[:6], [1, 2, 3, 4, 3, 2])
    assert msa.find_msa(msa.levels(-0.3, 0), [1, 2, 3, 4, 3, 2, 1])[0] == pytest.approx(-0.15)


@pytest.mark.parametrize("lowest, highest, step", [(-0.25, 0, 0.05), (-1, 0.05, 0.05), (-1, 0, 0.03), (-1, 0, 0), ("a", 0, 0.05)])
def test_bad_grids_fail(lowest, highest, step):
    with pytest.raises(ValueError):
        msa.levels(lowest, highest, step)


@pytest.mark.parametrize("frames, bin", [(8192, 251), (1024, 31), (512, 13), (128, 3)])
def test_tone_is_the_highest_prime_bin_in_band(frames, bin):
    assert msa.tone_bin(frames) == bin


def test_unclipped_sweep_gives_the_codes_of_the_exact_simulation(coefficients):
    for loop in (cifb.eld_free(coefficients), cifb.direct_path(coefficients, 0.8),
                 cifb.bitwise(coefficients, *msa.DAC_DELAYS, "inner"), cifb.bitwise(coefficients, *msa.PAPER_DELAYS, "all")):
        codes = msa.sweep(loop, [-6.0, -2.0], 512, tone=13)
        for row, dbfs in enumerate((-6.0, -2.0)):
            assert np.array_equal(codes[row], simulate(loop, 512, 16, dbfs, 13).codes), loop.name


def test_clip_just_above_the_peak_changes_nothing(coefficients):
    loop = cifb.direct_path(coefficients, 0.8)
    peaks = np.array([swing.largest for swing in simulate(loop, 512, 16, -2.0).swing()])
    free = msa.sweep(loop, [-2.0], 512)
    assert np.array_equal(msa.sweep(loop, [-2.0], 512, peaks * 1.001), free)
    assert not np.array_equal(msa.sweep(loop, [-2.0], 512, peaks * 0.5), free)
    for integrator in range(2):
        lower = peaks * 1.001
        lower[integrator] = peaks[integrator] * 0.9
        assert not np.array_equal(msa.sweep(loop, [-2.0], 512, lower), free), integrator


def test_sweep_sqnr_at_the_band_edge_equals_sqnr(coefficients):
    run = simulate(cifb.eld_free(coefficients), 1024)
    assert msa.sweep_sqnr(run.codes[None], 32)[0] == pytest.approx(sqnr(run), rel=1e-9)


@pytest.mark.parametrize("arguments", [
    dict(dbfs=[0.01]), dict(dbfs=[np.nan]), dict(clip=[1.0]), dict(clip=[1.0, 0.0]), dict(clip=[1.0, np.inf]),
    dict(substeps=0), dict(frames=1000)])
def test_sweep_refuses_bad_input(coefficients, arguments):
    values = dict(loop=cifb.eld_free(coefficients), dbfs=[-2.0], frames=512) | arguments
    with pytest.raises(ValueError):
        msa.sweep(**values)


@pytest.mark.parametrize("tone", [2, 33])
def test_sweep_sqnr_refuses_a_tone_out_of_band(tone):
    with pytest.raises(ValueError, match="tone bin"):
        msa.sweep_sqnr(np.zeros((1, 1024), dtype=int), tone)


def test_eld_free_msa_lies_at_the_quantizer_overload(coefficients):
    # second method: first level at which the quantizer input leaves its range, by bisection
    loop = cifb.eld_free(coefficients)
    found, _, _ = msa.loop_msa(loop, msa.levels(-8, 0), 1024, None)
    assert abs(found - msa.overload_level(loop, 1024, -8, 0)) < 1.0


def test_overload_outside_the_bracket_fails(coefficients):
    with pytest.raises(ValueError, match="does not start inside"):
        msa.overload_level(cifb.eld_free(coefficients), 512, -20, -10)


def test_reduced_second_order_cells(coefficients):
    free_msa, clip, cells = msa.order_study(2, msa.levels(-14, 0), 1024, chosen={"ELD-free", "direct path 0.8 Ts"})
    free, direct = cells
    assert clip.shape == (2,) and np.all(clip > 0.9) and np.all(clip < 2.0)
    assert abs(free.msa - free_msa) <= 0.5
    assert direct.msa < free.msa - 4


def test_paper_table_fixture_holds_every_case():
    table = msa.paper_table()
    assert len(table) == 18
    assert table["direct", 4] == ("Direct Path (e.g. SAR CDAC)", -13.0)
    assert table["inner", 2][1] == -5.0


def test_msa_command_prints_the_table_beside_the_paper(capsys):
    assert main(["model", "msa", "--orders", "2", "--frames", "512", "--lowest", "-14"]) == 0
    printed = capsys.readouterr().out
    for text in ("ELD-free", "direct path 0.8 Ts", "bitwise III-B 0.25/0.5/0.75 Ts", "Digital Differentiator",
                 "not modelled", "-9.45", "-5.05", "Table I"):
        assert text in printed
    assert "-13" not in printed


@pytest.mark.parametrize("arguments", [["--orders", "5"], ["--lowest", "0.5"], ["--frames", "1000"]])
def test_msa_command_refuses_bad_arguments(capsys, arguments):
    assert main(["model", "msa", *arguments]) == 2
    assert capsys.readouterr().err.startswith("bac model:")


def test_delays_are_read_from_the_case_name():
    assert msa.parse_delays("bitwise III-A 0.2/0.4/0.6/0.8 Ts") == (0.2, 0.4, 0.6, 0.8)
    assert msa.parse_delays("direct path 0.8 Ts") == (0.8,)
    assert msa.parse_delays("ELD-free") == ()


@pytest.mark.parametrize("tone", [0, 33, True, 2.0])
def test_simulate_refuses_a_tone_out_of_band(coefficients, tone):
    with pytest.raises(ValueError, match="tone bin"):
        simulate(cifb.eld_free(coefficients), 1024, 16, -2.0, tone)


def test_simulate_at_the_band_edge_bin_is_the_default(coefficients):
    loop = cifb.eld_free(coefficients)
    assert np.array_equal(simulate(loop, 512, 16, -2.0, 16).codes, simulate(loop, 512).codes)
    assert not np.array_equal(simulate(loop, 512, 16, -2.0, 13).codes, simulate(loop, 512).codes)
