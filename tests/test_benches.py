from pathlib import Path

import pytest

from conftest import CASES, DeckFailed


def inverted(folder, cells):
    """The stand-in cells, steering into OUTP on a high data line instead of a low one."""
    path = folder / f'{Path(cells).stem}_inverted.sp'
    path.write_text(f'* {cells} with the data sense inverted\n.include {CASES / cells}\n.param steer_high=1\n')
    return path


# the stand-ins sink 20 uA plus or minus 1 uA/V, so over 0.4 V the span is 0.4 uA
def test_span_matches_hand_calculation_for_rising_current(deck_runner):
    figures = deck_runner('benches/unit_compliance.sp', 'unit_rising.sp')
    assert figures['span_pct'] == pytest.approx(0.4 / 20.6 * 100, rel=1e-3)


def test_span_matches_hand_calculation_for_falling_current(deck_runner):
    figures = deck_runner('benches/unit_compliance.sp', 'unit_falling.sp')
    assert figures['span_pct'] == pytest.approx(0.4 / 19.4 * 100, rel=1e-3)


def test_unit_current_is_the_current_sunk_from_outp(deck_runner):
    assert deck_runner('benches/unit_mismatch.sp', 'unit_rising.sp')['unit_ua'] == pytest.approx(20.6, rel=1e-4)
    assert deck_runner('benches/unit_mismatch.sp', 'unit_falling.sp')['unit_ua'] == pytest.approx(19.4, rel=1e-4)


def test_release_unit_span_matches_hand_calculation(deck_runner):
    figures = deck_runner('benches/release_unit_compliance.sp', 'release_unit_rising.sp')
    assert figures['span_pct'] == pytest.approx(0.4 / 20.6 * 100, rel=1e-3)


def test_release_unit_current_is_the_current_sunk_from_outp(deck_runner):
    figures = deck_runner('benches/release_unit_mismatch.sp', 'release_unit_rising.sp')
    assert figures['unit_ua'] == pytest.approx(20.6, rel=1e-4)


# a unit that steers the other way sinks nothing from OUTP, so the span has no reference to divide by
def test_release_unit_span_with_inverted_data_fails(deck_runner, tmp_path):
    with pytest.raises(DeckFailed, match=r'iref06\s+=\s+0\.0+e\+00'):
        deck_runner('benches/release_unit_compliance.sp', inverted(tmp_path, 'release_unit_rising.sp'))


def test_release_unit_current_with_inverted_data_differs(deck_runner, tmp_path):
    figures = deck_runner('benches/release_unit_mismatch.sp', inverted(tmp_path, 'release_unit_rising.sp'))
    assert figures['unit_ua'] != pytest.approx(20.6, rel=1e-2)


def test_garbled_deck_fails(tmp_path):
    from conftest import CASES, run_deck
    with pytest.raises(DeckFailed):
        run_deck(CASES / 'garbled_bench.sp', CASES / 'unit_rising.sp', tmp_path)


def test_missing_cell_fails(tmp_path):
    from conftest import ROOT, run_deck
    empty = tmp_path / 'empty.sp'
    empty.write_text('* no cells\n')
    with pytest.raises(DeckFailed):
        run_deck(ROOT / 'benches/unit_compliance.sp', empty, tmp_path / 'run')
