import math
import re

import pytest

from conftest import CASES, ROOT, load_script, run_deck, run_transient


transient = load_script("benches/transient.py")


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


# the stand-in releases each bit the instant its phase crosses 0.6 V, into 100 Ohm and 1.2 pF per
# output, so the differential current follows with tau = 120 ps. The deck's 20 ps time step moves
# a release by up to about 10 ps, which sets the tolerances; a factor of 2 or a swapped edge is
# still far outside them.
TAU = 120e-12


@pytest.fixture(scope="module")
def latched(tmp_path_factory):
    folder = tmp_path_factory.mktemp("latched")
    return {bench: run_transient(ROOT / f"benches/{bench}.sp", CASES / "dac_latched.sp", folder / bench, bench)
            for bench in ("timing", "settle", "glitch", "power")}


def test_timing_delay_and_error_against_hand_calculation(latched):
    # the stand-in releases at PH's 50% crossing, 50% of the output follows tau ln 2 later, and PHB's
    # driver carries another dummy load, so the pins' midpoint lies a few ps from PH's crossing; each
    # error is the delay from that midpoint less the deck's lead
    lead = clock_lead()
    timing = latched["timing"]
    for group in ("msb", "bit2", "lsb"):
        for delay, error in zip(timing[f"{group}_delay_ps"], timing[f"{group}_error_ps"], strict=True):
            assert delay == pytest.approx(TAU * math.log(2) * 1e12, abs=12)
            assert error == pytest.approx(delay - lead, abs=0.01)
    # codes 0 15 0 2 0 1 2 1 0 8 0: the MSB steps four times, bits 1 and 0 eight
    assert [len(timing[f"{group}_error_ps"]) for group in ("msb", "bit2", "lsb")] == [4, 2, 8]
    assert len(timing["msb_clock_error_ps"]) == 4


def test_range_bench_at_the_low_end_against_hand_calculation(tmp_path):
    # with the sources at 0.43 V, 300 uA through 100 Ohm settles an output 30 mV lower, at 0.40 V
    title, body = (ROOT / "benches/timing_range.sp").read_text().split("\n", 1)
    deck = tmp_path / "timing_range.sp"
    deck.write_text(f"{title}\n.param vout=0.43\n{body}")
    found = run_transient(deck, CASES / "dac_latched.sp", tmp_path / "run", "range")
    assert found["outputs_low_v"] == [pytest.approx(0.40, abs=0.002)]
    assert found["outputs_high_v"] == [pytest.approx(0.43, abs=0.002)]
    for group in ("msb", "bit2", "lsb"):
        for delay in found[f"{group}_delay_ps"]:
            assert delay == pytest.approx(TAU * math.log(2) * 1e12, abs=12)


def clock_lead():
    """The lead of benches/clock.sp in ps."""
    return float(re.search(r"\blead=([\d.]+)p", (ROOT / "benches/clock.sp").read_text()).group(1))


def test_settling_against_hand_calculation(latched):
    # 1% at tau ln 100 after the release, which lies tau ln 2 ahead of the 50% point
    errors = latched["timing"]
    # settle steps: msb up and down, bit 2 up and down, then six steps of the lsb group, each reckoned
    # from the sampling clock's target as the settle bench reckons it
    releases = (errors["msb_clock_error_ps"][:2] + errors["bit2_clock_error_ps"]
                + [errors["lsb_clock_error_ps"][0]] * 6)
    settled = latched["settle"]["t1pct_ps"]
    assert len(settled) == 10
    for value, error in zip(settled, releases):
        assert value == pytest.approx(error + TAU * math.log(50) * 1e12, abs=25)


def test_glitch_against_hand_calculation(latched):
    # released early by -release, so the output leads the ideal step by 320 uA * (-release - tau)
    release = latched["timing"]["msb_clock_error_ps"][0] - TAU * math.log(2) * 1e12
    for charge in latched["glitch"]["msb_fc"]:
        assert charge == pytest.approx(-320e-6 * (release * 1e-12 + TAU) * 1e15, rel=0.03)


def test_power_against_hand_calculation(latched):
    # 300 uA into the outputs and 20 uA of IREF, all at 1.2 V
    assert latched["power"]["total_uw"] == [pytest.approx(1.2 * 320, abs=0.1)]


PINS = ("PH1", "PH1B", "PH2", "PH2B", "PH3", "PH3B")


def loaded_power(folder, loads, dummies=True):
    """The power bench on the stand-in with a capacitor of loads[pin] fF on each pin."""
    text = (CASES / "dac_latched.sp").read_text()
    added = "".join(f"c{pin.lower()} {pin} VSS {value}f\n" for pin, value in loads.items())
    loaded = folder / "dac_loaded.sp"
    loaded.write_text(text.replace(".ends bitwise_dac", added + ".ends bitwise_dac"))
    return run_transient(ROOT / "benches/power.sp", loaded, folder / "power", "power", dummies=dummies)


@pytest.mark.parametrize("dummies, tolerance", [(False, 0.05), (True, 0.07)], ids=["unloaded", "dummies"])
def test_phase_pin_power_against_hand_calculation(tmp_path, dummies, tolerance):
    # the stand-in with 100 fF on each phase and complement pin: each of the six pins takes 100 fF x
    # 1.2 V from its driver's supply at every rise, C V^2 f = 345.6 uW in all. On unloaded drivers the
    # bench reads 358.6 uW and 103.5 fF to 104.0 fF a pin, 4 % more, because 50 ps before each edge
    # the driver's input already moves and kicks the pin a few tens of mV past both rails, so each
    # window sees a swing of about 1.25 V. The dummy loads sit ahead of the 0 V sources, so with them
    # in place each pin must still read its own 100 fF, not 152 fF to 230 fF.
    # With the dummy loads 5 % is too tight, because the slower edges put each window further into the
    # kick. 50 ps before their edges the pins sit 18 mV to 25 mV below 0 V and 40 mV to 43 mV above
    # 1.2 V, 4.9 % to 5.7 % high, and the bench reads 5.0 % to 5.8 % high. The kick's peaks of about
    # -33 mV and +49 mV bound the reading at (1.2 + 0.033 + 0.049) / 1.2, 6.8 % high (7.3 % with PH1's
    # -34 mV and +54 mV), so that case takes 7 %
    figures = loaded_power(tmp_path, {pin: 100 for pin in PINS}, dummies)
    assert figures["phase_pins_uw"] == [pytest.approx(6 * 100e-15 * 1.2 ** 2 / 2.5e-9 * 1e6, rel=tolerance)]
    for pin in PINS:
        assert figures[f"{pin.lower()}_load_ff"] == [pytest.approx(100, rel=tolerance)], pin
    assert figures["heaviest_pin_ff"] == [pytest.approx(100, rel=tolerance)]
    assert figures["total_uw"] == [pytest.approx(1.2 * 320, abs=0.1)]


@pytest.mark.parametrize("heavy", ["PH1B", "PH3"])
def test_heaviest_pin_is_the_one_with_the_most_load(tmp_path, heavy):
    # 100 fF on one pin and 50 fF on the others, on unloaded drivers; the heavy pin is reported second
    # in one case and fifth in the other, so neither the first nor the last figure passes for the greatest
    loads = {pin: 100 if pin == heavy else 50 for pin in PINS}
    figures = loaded_power(tmp_path, loads, dummies=False)
    for pin, value in loads.items():
        assert figures[f"{pin.lower()}_load_ff"] == [pytest.approx(value, rel=0.05)], pin
    assert figures["heaviest_pin_ff"] == figures[f"{heavy.lower()}_load_ff"]
    assert figures["heaviest_pin_ff"] == [pytest.approx(100, rel=0.05)]


def test_phase_pins_of_the_bare_stand_in_draw_nothing(latched):
    # the bare stand-in's phase pins carry no capacitance, and the dummy loads ahead of the 0 V sources
    # are not counted
    assert latched["power"]["phase_pins_uw"] == [pytest.approx(0, abs=0.5)]
    assert latched["power"]["heaviest_pin_ff"] == [pytest.approx(0, abs=0.5)]


def test_common_source_probe_reaches_the_unit(latched):
    # the held bit undershoots by a few mV as the MSB falls
    assert latched["settle"]["cs_min_v"] == [pytest.approx(0.2, abs=0.01)]


# the set-up bench: dac_setup.sp gives bit 3 to its latch as the lesser of D3 and D3 delayed, so a
# rise must lead PH1 by the delay to be released on PH1's edge; with max in place of min a fall must.
# The kit's driver lets D3 fall about 6 ps later than it rises, and PH1 always rises, so a fall
# reaches the block 6 ps closer to PH1 than its offset. The set-up runs leave out the phase drivers'
# dummy loads, so PH1's driver carries no more than D3's and a rise keeps its offset at the pins
FALL_LAG = 6
SETUP_CASES = {"latched": ("dac_latched.sp", None, 0), "rise_200": ("dac_setup.sp", "rise", 200),
               "fall_212": ("dac_setup.sp", "fall", 212), "fall_172": ("dac_setup.sp", "fall", 172)}


@pytest.fixture(scope="module")
def setup_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("setup")
    runs = {}
    for name, (cells, direction, needs) in SETUP_CASES.items():
        text = (CASES / cells).read_text()
        if direction:
            assert "td=200p" in text and "min(v(D3)" in text
            text = text.replace("td=200p", f"td={needs}p")
            if direction == "fall":
                text = text.replace("min(v(D3)", "max(v(D3)")
        (folder / f"{name}.sp").write_text(text)
        figures = run_transient(ROOT / "benches/setup.sp", folder / f"{name}.sp", folder / name, "setup", dummies=False)
        runs[name] = figures, transient.read(folder / name / "transient.dat")
    return runs


def pin_offsets(waves):
    """[(ps from D3's 50% crossing to PH1's, direction)] in each frame of the sweep."""
    frames = transient.Frames(waves)
    found = []
    for frame in range(1, len(transient.SETUP_PS) + 1):
        phase = frames.phase_edge("ph1", frame)
        rising = frame % 2 == 1
        bit = transient.crossings(frames.time, waves["d3"], frames.threshold, rising=rising)
        bit = bit[(bit > frames.edges[frame - 1]) & (bit < phase)][-1]
        found.append(((phase - bit) * 1e12, "rise" if rising else "fall"))
    return found


def sweep(waves):
    return transient.setup_time(transient.Frames(waves), waves)


def test_setup_bit_crosses_each_offset_ahead_of_ph1(setup_runs):
    # the bench's own drivers between the sources and the pins: a rise keeps its offset, a fall loses
    # FALL_LAG, and the set-up sweep keys each step by the offset at the pins
    waves = setup_runs["latched"][1]
    offsets = pin_offsets(waves)
    for (offset, direction), ahead in zip(offsets, transient.SETUP_PS):
        assert offset == pytest.approx(ahead - (FALL_LAG if direction == "fall" else 0), abs=1), (ahead, direction)
    keys = list(sweep(waves)[1])
    assert [direction for _, direction in keys] == [direction for _, direction in offsets]
    assert [offset for offset, _ in keys] == pytest.approx([offset for offset, _ in offsets], abs=0.01)


def test_setup_of_the_latched_stand_in_is_the_latest_offset(setup_runs):
    # every bit settles at least 94 ps ahead of PH1, so the hold node takes it through 0.1 ps at PH1's
    # crossing and the output is at 50% tau ln 2 later in every frame; nothing moves, so the bench gives
    # its bound, the later of the last rise (120 ps at the pins) and the last fall (94 ps)
    figures, waves = setup_runs["latched"]
    _, delays = sweep(waves)
    for key, delay in delays.items():
        assert delay * 1e12 == pytest.approx(TAU * math.log(2) * 1e12, abs=5), key
    assert figures["setup_ps"] == [pytest.approx(max(offset for offset, _ in pin_offsets(waves)[-2:]), abs=0.01)]


def late(name, offset, direction):
    """Hand value of how late in ps the bit reaches the latch of a stand-in after PH1's crossing."""
    _, limited, needs = SETUP_CASES[name]
    return max(0, needs - offset) if direction == limited else 0


@pytest.mark.parametrize("name", ["rise_200", "fall_212", "fall_172"])
def test_setup_delays_against_hand_calculation(setup_runs, name):
    # released on PH1 the output is at 50% tau ln 2 after the pin; a bit that comes later releases itself
    waves = setup_runs[name][1]
    _, delays = sweep(waves)
    for (offset, direction), delay in zip(pin_offsets(waves), delays.values()):
        expected = TAU * math.log(2) * 1e12 + late(name, offset, direction)
        assert delay * 1e12 == pytest.approx(expected, abs=5), (offset, direction)


@pytest.mark.parametrize("name, met, missed", [("rise_200", 200, 160), ("fall_212", 220, 180), ("fall_172", 180, 140)])
def test_setup_against_hand_calculation(setup_runs, name, met, missed):
    # the offsets of the frames set met and missed ps ahead, as the pins see them: rise_200's rises
    # keep theirs, 200 ps on time and 160 ps 40 ps late, and the falls reach the pins FALL_LAG closer,
    # so fall_212's 214 ps is on time and 174 ps 38 ps late, and fall_172 is the same a frame pair
    # later. 5 ps of lateness lies between the two, and the direction that never moves bounds the
    # set-up at 120 ps or 94 ps, less in each case
    figures, waves = setup_runs[name]
    offsets = dict(zip(transient.SETUP_PS, pin_offsets(waves)))
    (before, direction), (after, _) = offsets[met], offsets[missed]
    assert direction == SETUP_CASES[name][1]
    old, new = late(name, before, direction), late(name, after, direction)
    assert old < transient.SETUP_SHIFT * 1e12 < new
    expected = before + (after - before) * (transient.SETUP_SHIFT * 1e12 - old) / (new - old)
    assert figures["setup_ps"] == [pytest.approx(expected, abs=3)]
