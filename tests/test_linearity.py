import re

import pytest

from conftest import load_script


linearity = load_script("benches/linearity.py")


def printed(weights, unit=20.0):
    """What a linearity deck prints for bits of weights (MSB first) times unit uA each."""
    bits = list(reversed(weights))
    total = sum(bits) * unit
    lines = []
    for code in range(16):
        on = sum(bits[b] * unit for b in range(4) if code >> b & 1)
        lines += [f"ip_{code} = {on!r}", f"in_{code} = {total - on!r}"]
    return "\n".join(lines) + "\n"


def figures(weights):
    return linearity.linearity(linearity.currents(printed(weights)))


def test_ideal_dac():
    result = figures([8, 4, 2, 1])
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-12)
    assert result["dnl_lsb"] == pytest.approx(0, abs=1e-12)
    assert result["unit_ua"] == pytest.approx(20)


def test_msb_one_percent_high_against_hand_calculation():
    # differential step 603.2 uA over 15 codes, so 1 LSB = 40.2133 uA; codes 7 and 8 sit 1.4933 uA off the line
    result = figures([8.08, 4, 2, 1])
    assert result["inl_lsb"] == pytest.approx(1.4933 / 40.2133, rel=1e-3)
    assert result["dnl_lsb"] == pytest.approx(43.2 / 40.2133 - 1, rel=1e-3)
    assert result["unit_ua"] == pytest.approx(20)


def table(steps):
    """Per-code currents whose differential output rises by steps[k] LSB of 40 uA into code k + 1."""
    diff = [-300.0]
    for step in steps:
        diff.append(diff[-1] + 40 * step)
    return {code: ((300 + d) / 2, (300 - d) / 2) for code, d in enumerate(diff)}


@pytest.mark.parametrize("first, second", [(1.3, 0.8), (0.8, 1.3)])
def test_worst_step_is_picked_in_either_order(first, second):
    # one step 0.3 LSB long and one 0.2 LSB short, the rest ideal, so the end points still span 15 LSB
    steps = [1.0] * 15
    steps[3], steps[11] = first, second
    scale = 15 / sum(steps)
    result = linearity.linearity(table(steps))
    assert result["dnl_lsb"] == pytest.approx(max(abs(s * scale - 1) for s in steps), rel=1e-9)
    assert result["dnl_lsb"] == pytest.approx(1.3 * 15 / 15.1 - 1, rel=1e-9)


def test_missing_code_fails():
    text = printed([8, 4, 2, 1]).replace("ip_9 =", "ix_9 =")
    with pytest.raises(linearity.Unreadable, match="ip_9"):
        linearity.currents(text)


def test_garbled_value_fails():
    text = printed([8, 4, 2, 1]).replace("in_3 = ", "in_3 = nan?")
    with pytest.raises(linearity.Unreadable):
        linearity.currents(text)


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_value_that_is_not_finite_fails(value):
    text = re.sub(r"in_3 = \S+", f"in_3 = {value}", printed([8, 4, 2, 1]))
    with pytest.raises(linearity.Unreadable, match="in_3"):
        linearity.currents(text)


def test_printed_twice_fails():
    with pytest.raises(linearity.Unreadable, match="twice"):
        linearity.currents(printed([8, 4, 2, 1]) + "ip_4 = 80.0\n")


def test_reversed_outputs_fail():
    table = linearity.currents(printed([8, 4, 2, 1]))
    swapped = {code: (n, p) for code, (p, n) in table.items()}
    with pytest.raises(linearity.Unreadable):
        linearity.linearity(swapped)


def test_missing_log_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert linearity.main() == 1


def test_deck_against_stand_in_array(deck_runner, tmp_path, monkeypatch):
    # an array of ideal 20 uA units: the deck's codes drive the right gates
    log = deck_runner("benches/array_linearity.sp", "array_ideal.sp")
    assert log["ip_0"] == pytest.approx(0, abs=1e-6) and log["ip_15"] == pytest.approx(300, rel=1e-6)
    assert log["ip_5"] == pytest.approx(100, rel=1e-6) and log["in_5"] == pytest.approx(200, rel=1e-6)

