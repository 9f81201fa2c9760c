import pytest

from conftest import DeckFailed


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
