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


def test_timing_delay_against_hand_calculation(latched):
    # 50% at tau ln 2 after the phase pin crosses
    for group in ("msb", "bit2", "lsb"):
        for delay in latched["timing"][f"{group}_delay_ps"]:
            assert delay == pytest.approx(TAU * math.log(2) * 1e12, abs=10)


def test_settling_against_hand_calculation(latched):
    # 1% at tau ln 100 after the release, which lies tau ln 2 ahead of the 50% point
    errors = latched["timing"]
    # settle steps: msb up and down, bit 2 up and down, then six steps of the lsb group
    releases = errors["msb_error_ps"] + errors["bit2_error_ps"] + [errors["lsb_error_ps"][0]] * 6
    settled = latched["settle"]["t1pct_ps"]
    assert len(settled) == 10
    for value, error in zip(settled, releases):
        assert value == pytest.approx(error + TAU * math.log(50) * 1e12, abs=25)


def test_glitch_against_hand_calculation(latched):
    # released early by -release, so the output leads the ideal step by 320 uA * (-release - tau)
    release = latched["timing"]["msb_error_ps"][0] - TAU * math.log(2) * 1e12
    for charge in latched["glitch"]["msb_fc"]:
        assert charge == pytest.approx(-320e-6 * (release * 1e-12 + TAU) * 1e15, rel=0.03)


def test_power_against_hand_calculation(latched):
    # 300 uA into the outputs and 20 uA of IREF, all at 1.2 V
    assert latched["power"]["total_uw"] == [pytest.approx(1.2 * 320, abs=0.1)]


PINS = ("PH1", "PH1B", "PH2", "PH2B", "PH3", "PH3B")


def loaded_power(folder, loads):
    """The power bench on the stand-in with a capacitor of loads[pin] fF on each pin."""
    text = (CASES / "dac_latched.sp").read_text()
    added = "".join(f"c{pin.lower()} {pin} VSS {value}f\n" for pin, value in loads.items())
    loaded = folder / "dac_loaded.sp"
    loaded.write_text(text.replace(".ends bitwise_dac", added + ".ends bitwise_dac"))
    return run_transient(ROOT / "benches/power.sp", loaded, folder / "power", "power")


def test_phase_pin_power_against_hand_calculation(tmp_path):
    # the stand-in with 100 fF on each phase and complement pin: each of the six pins takes 100 fF x
    # 1.2 V from its driver's supply at every rise, C V^2 f = 345.6 uW in all. The bench reads 358.6 uW
    # and 103.5 fF to 104.0 fF a pin, 4 % more, because 50 ps before each edge the driver's input
    # already moves and kicks the pin a few tens of mV past both rails, so each window sees a swing
    # of about 1.25 V
    figures = loaded_power(tmp_path, {pin: 100 for pin in PINS})
    assert figures["phase_pins_uw"] == [pytest.approx(6 * 100e-15 * 1.2 ** 2 / 2.5e-9 * 1e6, rel=0.05)]
    for pin in PINS:
        assert figures[f"{pin.lower()}_load_ff"] == [pytest.approx(100, rel=0.05)], pin
    assert figures["heaviest_pin_ff"] == [pytest.approx(100, rel=0.05)]
    assert figures["total_uw"] == [pytest.approx(1.2 * 320, abs=0.1)]


@pytest.mark.parametrize("heavy", ["PH1B", "PH3"])
def test_heaviest_pin_is_the_one_with_the_most_load(tmp_path, heavy):
    # 100 fF on one pin and 50 fF on the others; the heavy pin is reported second in one case and
    # fifth in the other, so neither the first nor the last figure passes for the greatest
    loads = {pin: 100 if pin == heavy else 50 for pin in PINS}
    figures = loaded_power(tmp_path, loads)
    for pin, value in loads.items():
        assert figures[f"{pin.lower()}_load_ff"] == [pytest.approx(value, rel=0.05)], pin
    assert figures["heaviest_pin_ff"] == figures[f"{heavy.lower()}_load_ff"]
    assert figures["heaviest_pin_ff"] == [pytest.approx(100, rel=0.05)]


def test_phase_pins_of_the_bare_stand_in_draw_nothing(latched):
    # the bare stand-in's phase pins carry no capacitance
    assert latched["power"]["phase_pins_uw"] == [pytest.approx(0, abs=0.5)]
    assert latched["power"]["heaviest_pin_ff"] == [pytest.approx(0, abs=0.5)]


def test_common_source_probe_reaches_the_unit(latched):
    # the held bit undershoots by a few mV as the MSB falls
    assert latched["settle"]["cs_min_v"] == [pytest.approx(0.2, abs=0.01)]


# the set-up bench: dac_setup.sp gives bit 3 to its latch as the lesser of D3 and D3 delayed, so a
# rise must lead PH1 by the delay to be released on PH1's edge; with max in place of min a fall must.
# The kit's driver lets D3 fall about 6 ps later than it rises, and PH1 always rises, so a fall
# reaches the block 6 ps closer to PH1 than its offset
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
        figures = run_transient(ROOT / "benches/setup.sp", folder / f"{name}.sp", folder / name, "setup")
        runs[name] = figures, transient.read(folder / name / "transient.dat")
    return runs


def test_setup_bit_crosses_each_offset_ahead_of_ph1(setup_runs):
    # the bench's own drivers between the sources and the pins: a rise keeps its offset, a fall loses FALL_LAG
    frames = transient.Frames(setup_runs["latched"][1])
    d3 = setup_runs["latched"][1]["d3"]
    for frame, ahead in enumerate(transient.SETUP_PS, start=1):
        phase = frames.phase_edge("ph1", frame)
        bit = transient.crossings(frames.time, d3, frames.threshold, rising=frame % 2 == 1)
        bit = bit[(bit > frames.edges[frame - 1]) & (bit < phase)][-1]
        assert (phase - bit) * 1e12 == pytest.approx(ahead - (0 if frame % 2 else FALL_LAG), abs=1), f"frame {frame}"


def test_setup_of_the_latched_stand_in_is_the_latest_offset(setup_runs):
    # every bit settles at least 94 ps ahead of PH1, so the hold node takes it through 0.1 ps at PH1's
    # crossing and the output is at 50% tau ln 2 later in every frame; nothing moves, so the bench gives
    # its bound, the later of the last rise (120 ps) and the last fall (100 ps)
    figures, waves = setup_runs["latched"]
    _, delays = transient.setup_time(transient.Frames(waves))
    for key, delay in delays.items():
        assert delay * 1e12 == pytest.approx(TAU * math.log(2) * 1e12, abs=5), key
    assert figures["setup_ps"] == [pytest.approx(120, abs=0.01)]


def late(name, ahead, direction):
    """Hand value of how late in ps the bit reaches the latch of a stand-in after PH1's crossing."""
    _, limited, needs = SETUP_CASES[name]
    lag = FALL_LAG if direction == "fall" else 0
    return max(0, needs - (ahead - lag)) if direction == limited else 0


@pytest.mark.parametrize("name", ["rise_200", "fall_212", "fall_172"])
def test_setup_delays_against_hand_calculation(setup_runs, name):
    # released on PH1 the output is at 50% tau ln 2 after the pin; a bit that comes later releases itself
    _, delays = transient.setup_time(transient.Frames(setup_runs[name][1]))
    for (ahead, direction), delay in delays.items():
        expected = TAU * math.log(2) * 1e12 + late(name, ahead, direction)
        assert delay * 1e12 == pytest.approx(expected, abs=5), (ahead, direction)


# listed miss (tests:setup_stand_in in signoff/pending): on the stand-in's ideal switch the deck's 10 ps
# step moves the release by up to 6 ps from frame to frame, which reads as a set-up 10 ps early
MISS = pytest.mark.xfail(reason="tests:setup_stand_in, the setup deck's 10 ps step on the stand-in", strict=False)


@pytest.mark.parametrize("name, expected", [pytest.param("rise_200", 200 - 40 * 5 / 40, marks=MISS),
                                            ("fall_212", 220 - 40 * 5 / (212 - 174)),
                                            ("fall_172", 180 - 40 * 5 / (172 - 134))])
def test_setup_against_hand_calculation(setup_runs, name, expected):
    # rise_200: on time at 200 ps and 40 ps late at 160 ps, so 5 ps lies an eighth of the way between;
    # fall_212: the falls set 220 ps and 180 ps ahead reach the block 214 ps and 174 ps ahead, on time and
    # 38 ps late; fall_172 is the same a frame pair later, below the 180 ps offset where fall_212 is above
    # it. The direction that never moves bounds the set-up at 120 ps or 100 ps, less in each case
    assert setup_runs[name][0]["setup_ps"] == [pytest.approx(expected, abs=3)]
