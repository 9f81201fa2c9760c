import re

import pytest

from conftest import CASES, ROOT, run_deck


def test_fullscale_is_the_current_sunk_from_outp(deck_runner):
    assert deck_runner("benches/fullscale.sp", "dac_ideal.sp")["ifs_ua"] == pytest.approx(300, rel=1e-6)


def test_compliance_prints_each_group_and_bit_0(tmp_path):
    run_deck(ROOT / "benches/compliance.sp", CASES / "dac_ideal.sp", tmp_path / "run")
    spans = [float(v) for v in re.findall(r"^span_pct = (\S+)$", (tmp_path / "run" / "deck.log").read_text(), re.M)]
    # bits 3 and 2 rise by 5 %/V, so 2 % over 0.4 V; bit 0 alone by 2.5 %/V, so 1 %; bits 1 and 0
    # together span 0.8 uA + 0.2 uA of their 60 uA, so 1.667 %
    assert spans == pytest.approx([2.0, 2.0, 100 / 60, 1.0], rel=1e-4)


def test_block_linearity_codes_drive_d_inputs(deck_runner):
    log = deck_runner("benches/linearity.sp", "dac_ideal.sp")
    assert log["ip_0"] == pytest.approx(0, abs=1e-6) and log["ip_15"] == pytest.approx(300, rel=1e-6)
    assert log["ip_6"] == pytest.approx(120, rel=1e-6) and log["in_6"] == pytest.approx(180, rel=1e-6)
