import math
import re

import pytest

from conftest import CASES, ROOT, command_environment, load_script, run_command


array_kick = load_script("benches/array_kick.py")
STAND_IN = CASES / "array_kick_rc.spice"
EDGES = [time for time, *_ in array_kick.edges()]
WINDOWS = [end - time for time, *_, end in array_kick.edges()]
RELEASES = {code: release for code, _, release in array_kick.segments()}
STOP = array_kick.stop()
NAMES = {"kick_peak_ua", "kick_tail_ps", "kick_charge_fc", "kick_drift_ua"}
NOTE = re.compile(r"^code (\d+) PH(\d) (rise|fall) at (\S+) ns: kick (\S+) uA, charge ([+-]\S+) fC, "
                  r"outside 0\.4 uA for (\d+) ps( or more \(still outside at the next edge\))?$", re.M)
OUTP, OUTN = 0.58, 0.59  # 200 uA sunk from OUTP and 100 uA from OUTN, so 100 uA held
VOLT_PER_UA = 100e-6
VDD = 1.2
COUPLING = 2e-15  # ckick of the stand-in, from PH1 to OUTP


# synthetic wrdata

def quiet(time):
    return 0.0


def exponential(volts, tau, at=EDGES):
    return lambda time: sum(volts * math.exp(-(time - edge) / tau) for edge in at if time >= edge)


def rectangle(volts, width, at=EDGES):
    return lambda time: sum(volts for edge in at if edge <= time < edge + width)


def uniform(first=0.5e-12, last=STOP + 0.5e-12, step=1e-12):
    """A 1 ps grid, offset by half a step so that no sample sits on an edge."""
    return [first + index * step for index in range(round((last - first) / step) + 1)]


def graded(finest=0.1e-12, coarsest=10e-12, growth=1.5):
    """A grid as ngspice's own: a sample on every edge, and steps that grow from finest to coarsest after it."""
    marks = sorted({0.0, STOP, *EDGES})
    times = []
    for start, end in zip(marks, marks[1:]):
        time, step = start, finest
        while time < end - 1e-18:
            times.append(time)
            time, step = time + step, min(step * growth, coarsest)
    return times + [STOP]


def wrdata(outp=quiet, outn=quiet, times=None):
    rows = []
    for time in uniform() if times is None else times:
        rows.append(f" {time:.12e}  {OUTP + outp(time):.12e}  {time:.12e}  {OUTN + outn(time):.12e} ")
    return "\n".join(rows) + "\n"


def notes(lines):
    return [(int(code), int(group), sense, float(kick), float(charge), float(tail), bool(bound))
            for code, group, sense, _, kick, charge, tail, bound in NOTE.findall("\n".join(lines))]


def measured(text, index):
    """(peak in uA, tail in s, lower bound, charge in fC) of one edge, at full precision."""
    points = array_kick.waveform(text)
    time, code, _, _, end = array_kick.edges()[index]
    return array_kick.kick(points, array_kick.held(points, RELEASES[code]), time, end)


def deviations(text, index):
    """Differences from the held level in uA over the window of one edge."""
    points = array_kick.waveform(text)
    time, code, _, _, end = array_kick.edges()[index]
    level = array_kick.held(points, RELEASES[code])
    return [value - level for at, value in points if time <= at < end]


# codes and timeline

def test_codes_are_those_of_the_settle_bench():
    title = (ROOT / "benches" / "settle.sp").read_text().splitlines()[0]
    codes = [int(word) for word in re.search(r"codes ([\d ]+)$", title).group(1).split()]
    assert array_kick.CODES == tuple(dict.fromkeys(codes))


def test_timeline():
    assert (array_kick.LOAD, array_kick.QUIET, array_kick.PULSE, array_kick.GAP) == (0.5e-9, 3.0e-9, 0.5e-9, 0.7e-9)
    assert array_kick.segments() == [(code, pytest.approx(index * 7.1e-9, abs=1e-18),
                                      pytest.approx(index * 7.1e-9 + 3.5e-9, abs=1e-18))
                                     for index, code in enumerate((0, 8, 4, 3, 2, 1))]
    assert STOP == pytest.approx(42.6e-9, abs=1e-18)
    first = [3.5, 4.0, 4.7, 5.2, 5.9, 6.4]
    assert EDGES == pytest.approx([index * 7.1e-9 + time * 1e-9 for index in range(6) for time in first], abs=1e-18)
    assert WINDOWS == pytest.approx([0.5e-9, 0.7e-9] * 18, abs=1e-18)
    assert [edge[1:4] for edge in array_kick.edges()[:6]] == [
        (0, 1, "rise"), (0, 1, "fall"), (0, 2, "rise"), (0, 2, "fall"), (0, 3, "rise"), (0, 3, "fall")]
    assert [edge[1] for edge in array_kick.edges()] == [code for code in array_kick.CODES for _ in range(6)]

    # the last window of a code closes where the next code starts
    for (code, start, _), (_, following, _) in zip(array_kick.segments(), array_kick.segments()[1:]):
        assert [end for _, which, *_, end in array_kick.edges() if which == code][-1] == following
    assert array_kick.edges()[-1][-1] == STOP


# sign and held level

def test_current_sunk_from_outp_counts_positive():
    points = array_kick.waveform("0 0.58 0 0.59\n1e-12 0.595 1e-12 0.57\n")
    assert [time for time, _ in points] == [0, 1e-12]
    assert [value for _, value in points] == pytest.approx([100, -250], abs=1e-9)


@pytest.mark.parametrize("code", [0, 3, 1])
def test_held_level_is_the_mean_before_the_first_release_of_its_code(code):
    # OUTP 1 mV higher for the second half of the 100 ps makes the mean 5 uA lower; before and after count for nothing
    release = RELEASES[code]

    def outp(time):
        if time < release - array_kick.EDGE_BEFORE:
            return -3e-3
        if time >= release:
            return 2e-3
        return 1e-3 if time >= release - array_kick.EDGE_BEFORE / 2 else 0.0

    points = array_kick.waveform(wrdata(outp=outp))
    assert array_kick.held(points, release) == pytest.approx(100 - 5, abs=1e-6)


def test_held_level_is_taken_per_code():
    # the level moves to 100 uA - 3, + 6, - 9 ... uA for the codes in turn, when every phase falls QUIET ahead of each release
    def outp(time):
        index = sum(1 for start in RELEASES.values() if time >= start - array_kick.QUIET)
        return -0.3e-3 * index * (-1) ** index

    text = wrdata(outp=outp)
    points = array_kick.waveform(text)
    assert [array_kick.held(points, release) for release in RELEASES.values()] == pytest.approx(
        [100 + 3 * index * (-1) ** index for index in range(1, 7)], abs=1e-6)
    found, lines = array_kick.figures(text)
    assert found == pytest.approx({"kick_peak_ua": 0, "kick_tail_ps": 0, "kick_charge_fc": 0, "kick_drift_ua": 0}, abs=1e-6)
    assert len(notes(lines)) == 36


def ramp(volts, code):
    """A level that moves by volts on OUTP over one code, from its first release to its end."""
    starts = {code: start for code, start, _ in array_kick.segments()}
    begin, end = RELEASES[code], starts[code] + array_kick.SEGMENT
    return lambda time: volts * min(max((time - begin) / (end - begin), 0.0), 1.0)


def test_drift_of_a_slowly_moving_level():
    # OUTP 2 mV lower at the end of code 3 is 20 uA more, less the 50 ps by which the mean lags the end
    found, lines = array_kick.figures(wrdata(outp=ramp(-2e-3, 3)))
    length = array_kick.SEGMENT - array_kick.LOAD - array_kick.QUIET
    assert found["kick_drift_ua"] == pytest.approx(20 * (1 - 50e-12 / length), rel=1e-3)
    drifts = re.findall(r"^code (\d+) held \S+ uA, (\S+) uA at the end of the code$", "\n".join(lines), re.M)
    assert [code for code, _ in drifts] == ["0", "8", "4", "3", "2", "1"]
    assert [abs(float(value)) > 1 for _, value in drifts] == [False, False, False, True, False, False]


@pytest.mark.parametrize("first, second", [(8, 1), (1, 8)])
def test_largest_drift_in_either_order(first, second):
    parts = [ramp(-1e-3, first), ramp(3e-3, second)]
    found, _ = array_kick.figures(wrdata(outp=lambda time: sum(part(time) for part in parts)))
    length = array_kick.SEGMENT - array_kick.LOAD - array_kick.QUIET
    assert found["kick_drift_ua"] == pytest.approx(30 * (1 - 50e-12 / length), rel=1e-3)


# peak, tail and charge against hand calculation

@pytest.mark.parametrize("side, sense", [("outp", -1), ("outn", 1)])
def test_exponential_kick_against_hand_calculation(side, sense):
    # 2 mV over 100 ohm is 20 uA, first sampled 0.5 ps after the edge; it falls to 0.4 uA after 50 ps ln 50 = 195.6 ps,
    # and the last sample outside lies 195.5 ps after the edge. Its charge is 20 uA 50 ps = 1 fC, less the first 0.5 ps.
    text = wrdata(**{side: exponential(2e-3, 50e-12)})
    found, lines = array_kick.figures(text)
    assert set(found) == NAMES
    assert found["kick_peak_ua"] == pytest.approx(20 * math.exp(-0.01), rel=1e-4)
    assert found["kick_tail_ps"] == pytest.approx(195.5, abs=1e-3)
    assert found["kick_tail_ps"] == pytest.approx(50 * math.log(50), abs=1)
    assert found["kick_charge_fc"] == pytest.approx(math.exp(-0.01), rel=1e-3)
    assert found["kick_charge_fc"] == pytest.approx(1.0, rel=0.02)

    found = notes(lines)
    assert [note[:3] for note in found] == [edge[1:4] for edge in array_kick.edges()]
    assert [charge for *_, charge, _, _ in found] == pytest.approx([sense * 0.990] * 36, abs=1e-3)
    assert not any(bound for *_, bound in found)

    # OUTP rising means less current sunk from OUTP, so the differential current falls
    for index in (0, 17, 35):
        assert max(deviations(text, index), key=abs) == pytest.approx(sense * 20 * math.exp(-0.01), rel=1e-4)
        assert measured(text, index)[3] == pytest.approx(sense * math.exp(-0.01), rel=1e-3)


@pytest.mark.parametrize("index", [0, 7, 33])
def test_exponential_kick_on_a_graded_grid(index):
    # ngspice's own grid: a sample on the edge, then 0.1 ps growing by half each step to 10 ps. The trapezoid on
    # these times gives 20 uA 50 ps = 1 fC, high by at most (10 ps / 50 ps)^2 / 12 = 0.33%; the same samples
    # taken as evenly spaced would give 2.3 fC.
    times = graded()
    assert max(b - a for a, b in zip(times, times[1:])) == pytest.approx(10e-12, rel=1e-6)
    assert min(b - a for a, b in zip(times, times[1:])) < 0.2e-12
    text = wrdata(outn=exponential(2e-3, 50e-12, at=[EDGES[index]]), times=times)
    peak, tail, bound, charge = measured(text, index)
    assert peak == pytest.approx(20, rel=1e-9)
    assert 50e-12 * math.log(50) - 10e-12 < tail <= 50e-12 * math.log(50)
    assert not bound
    assert 1.0 < charge < 1.0033

    found, _ = array_kick.figures(text)
    assert found["kick_charge_fc"] == pytest.approx(charge, rel=1e-12)
    assert found["kick_peak_ua"] == pytest.approx(20, rel=1e-9)


@pytest.mark.parametrize("side, sense", [("outp", 1), ("outn", -1)])
def test_rectangular_kick_against_hand_calculation(side, sense):
    # OUTP or OUTN 1 mV low for 40 ps, so 10 uA more sunk from it; 10 uA 40 ps is 0.4 fC, and the samples at
    # 0.5 ps and 40.5 ps after the edge set the trapezoid's first and last step, so it takes 39.5 ps
    text = wrdata(**{side: rectangle(-1e-3, 40e-12)})
    found, _ = array_kick.figures(text)
    assert found["kick_peak_ua"] == pytest.approx(10.0, rel=1e-6)
    assert found["kick_tail_ps"] == pytest.approx(39.5, abs=1e-3)
    assert found["kick_charge_fc"] == pytest.approx(0.395, rel=1e-6)
    assert found["kick_charge_fc"] == pytest.approx(0.4, abs=10 * 1e-12 * 1e9)
    assert max(deviations(text, 3), key=abs) == pytest.approx(sense * 10.0, rel=1e-6)
    assert measured(text, 3)[3] == pytest.approx(sense * 0.395, rel=1e-6)


def test_rectangular_kick_on_a_graded_grid():
    # 5 uA for 300 ps from a sample on the edge; the rectangle ends inside a 10 ps step, of which the trapezoid
    # counts half, so 1.5 fC within 5 uA 5 ps
    times = graded()
    index = 13
    text = wrdata(outp=rectangle(-0.5e-3, 300e-12, at=[EDGES[index]]), times=times)
    peak, tail, bound, charge = measured(text, index)
    assert peak == pytest.approx(5, rel=1e-9)
    assert 290e-12 < tail < 300e-12 and not bound
    assert charge == pytest.approx(1.5, abs=5 * 5e-12 * 1e9)
    after = [time for time in times if time >= EDGES[index] + 300e-12][0]
    before = [time for time in times if time < EDGES[index] + 300e-12][-1]
    assert charge == pytest.approx(5 * ((before - EDGES[index]) + (after - before) / 2) * 1e9, rel=1e-6)


def test_no_kick_gives_no_tail_and_no_charge():
    found, lines = array_kick.figures(wrdata())
    assert found == pytest.approx({"kick_peak_ua": 0, "kick_tail_ps": 0, "kick_charge_fc": 0, "kick_drift_ua": 0}, abs=1e-6)
    assert len(notes(lines)) == 36


# band

@pytest.mark.parametrize("height, tail", [(0.41, 39.5), (0.39, 0.0)])
def test_band_limit(height, tail):
    assert array_kick.BAND == 0.4
    found, _ = array_kick.figures(wrdata(outn=rectangle(height * VOLT_PER_UA, 40e-12, at=EDGES[::5])))
    assert found["kick_peak_ua"] == pytest.approx(height, rel=1e-6)
    assert found["kick_tail_ps"] == pytest.approx(tail, abs=1e-3)


# worst of the edges

KICKS = [
    # 10 uA for 10 ps: the largest peak, with a tail of 9.5 ps and 0.095 fC
    (-1e-3, 10e-12),
    # 0.5 uA for 400 ps: the longest tail, 399.5 ps, with 0.19975 fC
    (-0.05e-3, 400e-12),
    # 2 uA the other way for 150 ps: the largest charge, -0.299 fC, with a peak of 2 uA and a tail of 149.5 ps
    (0.2e-3, 150e-12),
]


@pytest.mark.parametrize("places", [(0, 2, 3), (1, 13, 33)], ids=["one code", "three codes"])
@pytest.mark.parametrize("turn", [0, 1, 2])
def test_worst_peak_tail_and_charge_in_any_order(places, turn):
    order = KICKS[turn:] + KICKS[:turn]
    parts = [rectangle(volts, width, at=[EDGES[place]]) for (volts, width), place in zip(order, places)]
    found, lines = array_kick.figures(wrdata(outp=lambda time: sum(part(time) for part in parts)))
    assert found["kick_peak_ua"] == pytest.approx(10.0, rel=1e-6)
    assert found["kick_tail_ps"] == pytest.approx(399.5, abs=1e-3)
    assert found["kick_charge_fc"] == pytest.approx(0.299, rel=1e-6)

    found = notes(lines)
    expected = {KICKS[0]: (10.0, 0.095, 9.5), KICKS[1]: (0.5, 0.200, 399.5), KICKS[2]: (2.0, -0.299, 149.5)}
    for kick, place in zip(order, places):
        assert found[place][3:6] == pytest.approx(expected[kick], abs=0.6)
        assert found[place][4] == pytest.approx(expected[kick][1], abs=1e-3)
    assert [note for index, note in enumerate(found) if index not in places] == [
        (*edge[1:4], 0.0, 0.0, 0.0, False) for index, edge in enumerate(array_kick.edges()) if index not in places]


@pytest.mark.parametrize("negative, positive", [(0.15, 0.1), (0.1, 0.15)])
def test_largest_charge_of_either_sign_is_reported_as_a_magnitude(negative, positive):
    # 100 ps wide, of which the trapezoid counts 99.5 ps, one way at an edge of code 8 and the other at one of code 2
    parts = [rectangle(negative / 99.5e-3 * VOLT_PER_UA, 100e-12, at=[EDGES[8]]),
             rectangle(-positive / 99.5e-3 * VOLT_PER_UA, 100e-12, at=[EDGES[27]])]
    found, lines = array_kick.figures(wrdata(outp=lambda time: sum(part(time) for part in parts)))
    charges = [charge for *_, charge, _, _ in notes(lines)]
    assert charges[8] == pytest.approx(-negative, abs=1e-3)
    assert charges[27] == pytest.approx(positive, abs=1e-3)
    assert found["kick_charge_fc"] == pytest.approx(max(negative, positive), rel=1e-6)


# lower bound

@pytest.mark.parametrize("index", [1, 2, 11, 35])
def test_kick_outside_at_the_next_edge_gets_its_whole_window(index):
    # 1 uA that lasts 100 ps past the window, so the next edge's window, if any, opens outside the band as well
    window = WINDOWS[index]
    found, lines = array_kick.figures(wrdata(outp=rectangle(-0.1e-3, window + 100e-12, at=[EDGES[index]])))
    assert found["kick_tail_ps"] == pytest.approx(window * 1e12, abs=1e-6)
    found = notes(lines)
    assert found[index][5:] == (round(window * 1e12), True)
    assert [bound for *_, bound in found].count(True) == 1
    if index in (1, 2):
        assert found[index + 1][5] == pytest.approx(99.5, abs=1)


@pytest.mark.parametrize("index", [2, 11, 35])
def test_kick_back_inside_one_sample_before_the_next_edge_is_no_bound(index):
    window = WINDOWS[index]
    found, lines = array_kick.figures(wrdata(outp=rectangle(-0.1e-3, window - 1e-12, at=[EDGES[index]])))
    assert found["kick_tail_ps"] == pytest.approx(window * 1e12 - 1.5, abs=1e-3)
    assert not any(bound for *_, bound in notes(lines))


# main on synthetic wrdata

def test_main_prints_only_figures_and_writes_the_notes(tmp_path, monkeypatch, capsys):
    # 2 uA less for 100 ps after an edge of code 3, the largest peak and charge, and 0.8 uA more for 200 ps after
    # one of code 8, the longest tail
    def simulate(folder, stem, deck):
        (folder / f"{stem}.sp").write_text(deck)
        parts = [rectangle(0.2e-3, 100e-12, at=[EDGES[20]]), rectangle(-0.08e-3, 200e-12, at=[EDGES[9]])]
        (folder / "kick.txt").write_text(wrdata(outp=lambda time: sum(part(time) for part in parts)))

    (tmp_path / "release_array.spice").write_text(STAND_IN.read_text())
    command_environment(monkeypatch, tmp_path, tmp_path / "release_array.spice", header="* tt\n")
    monkeypatch.setattr(array_kick, "simulate", simulate)
    assert array_kick.main() == 0
    output = capsys.readouterr()
    figures = dict(line.split(" = ") for line in output.out.splitlines())
    assert figures == {"kick_peak_ua": "2.000", "kick_tail_ps": "199.500", "kick_charge_fc": "0.199",
                       "kick_drift_ua": "0.000"}
    written = (tmp_path / "kick.notes").read_text()
    assert output.err == written
    assert len(notes(written.splitlines())) == 36 and len(written.splitlines()) == 42
    assert re.search(r"^code 3 PH2 rise at 26.00 ns: kick 2.00 uA, charge -0.199 fC, outside 0.4 uA for (99|100) ps$",
                     written, re.M)
    assert re.search(r"^code 8 PH2 fall at 12.30 ns: kick 0.80 uA, charge \+0.160 fC, outside 0.4 uA for (199|200) ps$",
                     written, re.M)


# garbled wrdata

def replaced(row, line):
    lines = wrdata().splitlines()
    lines[row] = line
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("line", ["1e-12 0.58 1e-12", "1e-12 0.58 1e-12 0.59 0.6", "1e-12 0.58 0.59", "0.58"])
def test_wrong_column_count_fails(line):
    with pytest.raises(array_kick.Unreadable, match="columns"):
        array_kick.figures(replaced(4000, line))


@pytest.mark.parametrize("word", ["0.58V", "abc", "5.8e-1.2", "0,58"])
def test_value_that_is_not_a_number_fails(word):
    time = wrdata().splitlines()[30000].split()[0]
    with pytest.raises(array_kick.Unreadable, match="not a row of numbers"):
        array_kick.figures(replaced(30000, f"{time} {word} {time} 0.59"))


@pytest.mark.parametrize("word, row", [("nan", 1000), ("nan", 1950), ("nan", 2100), ("inf", 21450), ("-inf", 38500),
                                       ("nan", 38999)])
def test_value_that_is_not_finite_fails(word, row):
    # rows 1950 and 21450 lie in the held level's 100 ps of codes 0 and 3, rows 2100 and 38500 in windows, and
    # float() reads these words
    time = wrdata().splitlines()[row].split()[0]
    with pytest.raises(array_kick.Unreadable, match="not finite"):
        array_kick.figures(replaced(row, f"{time} {word} {time} 0.59"))


def test_time_that_does_not_rise_fails():
    lines = wrdata().splitlines()
    swapped = lines[:24000] + [lines[24001], lines[24000]] + lines[24002:]
    repeated = lines[:24000] + [lines[24000]] + lines[24000:]
    for rows in (swapped, repeated):
        with pytest.raises(array_kick.Unreadable, match="does not rise"):
            array_kick.figures("\n".join(rows) + "\n")


@pytest.mark.parametrize("text", ["", "\n\n", " 0 0.58 0 0.59\n"])
def test_empty_waveform_fails(text):
    with pytest.raises(array_kick.Unreadable):
        array_kick.figures(text)


@pytest.mark.parametrize("last", [STOP - 1e-12, 42.2e-9, 26e-9, 3.7e-9])
def test_waveform_that_ends_inside_a_window_fails(last):
    with pytest.raises(array_kick.Unreadable, match="does not cover the edge"):
        array_kick.figures(wrdata(times=uniform(last=last)))


def test_waveform_that_ends_exactly_at_the_stop_passes():
    found, _ = array_kick.figures(wrdata(times=uniform(first=0, last=STOP)))
    assert found["kick_peak_ua"] == pytest.approx(0, abs=1e-6)


def test_waveform_that_starts_exactly_edge_before_ahead_passes():
    first = RELEASES[0] - array_kick.EDGE_BEFORE
    found, _ = array_kick.figures(wrdata(times=uniform(first=first)))
    assert found["kick_peak_ua"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("first", [3.45e-9, 3.49e-9, 3.51e-9])
def test_waveform_that_misses_the_time_before_the_first_release_fails(first):
    with pytest.raises(array_kick.Unreadable, match="does not cover the 100 ps before 3.50 ns"):
        array_kick.figures(wrdata(times=uniform(first=first)))


@pytest.mark.parametrize("code", [8, 3, 1])
def test_waveform_that_misses_the_time_before_a_later_release_fails(code):
    release = RELEASES[code]
    ends = uniform(last=release - 50e-12)
    gap = [time for time in uniform() if not release - 120e-12 < time < release + 20e-12]
    for times in (ends, gap):
        with pytest.raises(array_kick.Unreadable, match=f"does not cover the 100 ps before {release * 1e9:.2f} ns"):
            array_kick.figures(wrdata(times=times))


# deck

def pwl(line):
    values = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()]
    return list(zip(values[::2], values[1::2]))


def level(points, time):
    for (start, low), (stop, high) in zip(points, points[1:]):
        if start <= time <= stop:
            return low + (high - low) * (time - start) / (stop - start)
    return points[-1][1]


def test_deck_phases_data_and_stop():
    lines = array_kick.deck("header.spice", "cells.spice", 1.08).splitlines()
    sources = {line.split()[0]: line for line in lines}
    for name in [f"v{net}_in" for net in ("ph1", "ph1b", "ph2", "ph2b", "ph3", "ph3b", "db0", "db1", "db2", "db3")]:
        times = [time for time, _ in pwl(sources[name])]
        assert all(b > a for a, b in zip(times, times[1:])), name
        driver = name[1:].replace("_in", "")
        assert sources[f"xd{driver}"].split()[1:] == [f"{driver.upper()}_in", driver.upper(), "VDR", "VSS",
                                                       "clock_driver"]

    for index, (code, start, release) in enumerate(array_kick.segments()):
        # every phase high from the start of the code to LOAD later, then low until its group's pulse
        expected = {start + 31e-12: 1.08, start + 499e-12: 1.08, start + 531e-12: 0, release - 1e-12: 0}
        if index:
            expected.update({start - 1e-12: 0, start + 15e-12: 0.54})
        for group in (1, 2, 3):
            phase, complement = pwl(sources[f"vph{group}_in"]), pwl(sources[f"vph{group}b_in"])
            rise = release + (group - 1) * 1.2e-9
            pulse = {rise - 1e-12: 0, rise + 31e-12: 1.08, rise + 499e-12: 1.08, rise + 531e-12: 0,
                     rise + 1.2e-9 - 1e-12: 0}
            for time, value in {**expected, **pulse}.items():
                assert level(phase, time) == pytest.approx(value, abs=1e-9), (code, group, time)
                assert level(complement, time) == pytest.approx(1.08 - value, abs=1e-9), (code, group, time)

        # a data line is low while its bit is set, which steers its unit into OUTP
        for bit in range(4):
            data = pwl(sources[f"vdb{bit}_in"])
            value = 0 if code & 1 << bit else 1.08
            for time in (start + 31e-12, release, start + 7.1e-9 - 1e-12):
                assert level(data, time) == pytest.approx(value, abs=1e-9), (code, bit, time)

    # data lines move together with the phases' rise at the start of a code
    assert level(pwl(sources["vdb3_in"]), 7.1e-9 + 15e-12) == pytest.approx(0.54, abs=1e-9)
    assert [level(pwl(sources[f"vdb{bit}_in"]), 0) for bit in range(4)] == [1.08] * 4
    assert level(pwl(sources["vph3_in"]), 42.6e-9) == 0

    assert "tran 10p 4.26e-08" in lines
    assert lines.index("set num_threads=1") < lines.index("tran 10p 4.26e-08") < lines.index("wrdata kick.txt v(OUTP) v(OUTN)")
    assert ".option klu" in lines
    assert f"xarr {' '.join(array_kick.PORTS)} release_array" in lines


# main on a stand-in array with the kit's drivers

def crossing(points, level, start, end):
    """The time at which points, rising or falling, first pass level between start and end, interpolated."""
    inside = [(time, value) for time, value in points if start <= time <= end]
    for (a, u), (b, v) in zip(inside, inside[1:]):
        if min(u, v) <= level <= max(u, v) and u != v:
            return a + (level - u) / (v - u) * (b - a)
    raise AssertionError(f"no crossing of {level} V between {start} s and {end} s")


@pytest.fixture(scope="module")
def stand_in(tmp_path_factory):
    # the bench's own run, with PH1 written beside the outputs to measure its driver's edge
    folder = tmp_path_factory.mktemp("array_kick_rc")
    simulate = array_kick.simulate

    def watched(folder, stem, deck):
        return simulate(folder, stem, deck.replace(".endc", "wrdata phase.txt v(PH1)\n.endc"))

    with pytest.MonkeyPatch.context() as monkeypatch:
        monkeypatch.setattr(array_kick, "simulate", watched)
        code, figures, errors = run_command(array_kick, folder, STAND_IN)
    phase = [(float(row.split()[0]), float(row.split()[1])) for row in (folder / "phase.txt").read_text().splitlines()
             if row.strip()]
    return code, figures, errors, folder, phase


def stand_in_notes(folder):
    return notes((folder / "kick.notes").read_text().splitlines())


def test_stand_in_runs(stand_in):
    code, figures, errors, folder, _ = stand_in
    assert code == 0, errors
    assert set(figures) == NAMES
    assert len(stand_in_notes(folder)) == 36
    assert errors == (folder / "kick.notes").read_text()


def test_stand_in_held_levels_follow_the_codes(stand_in):
    # every bit sinks 20 uA per unit from OUTP when set and from OUTN when clear, so code k holds 40 k - 300 uA
    *_, folder, _ = stand_in
    points = array_kick.waveform((folder / "kick.txt").read_text())
    for code, release in RELEASES.items():
        assert array_kick.held(points, release) == pytest.approx(40 * code - 300, abs=0.01)


def test_stand_in_charge_against_hand_calculation(stand_in):
    # every PH1 edge moves 2 fF by 1.2 V, and all of the 2.4 fC leaves through the load within the window; a rise
    # lifts OUTP, so less current is sunk from it and the charge is negative
    _, figures, _, folder, _ = stand_in
    assert figures["kick_charge_fc"] == pytest.approx(COUPLING * VDD * 1e15, rel=0.15)
    found = [note for note in stand_in_notes(folder) if note[1] == 1]
    assert len(found) == 12
    for code, _, sense, _, charge, _, _ in found:
        assert charge == pytest.approx((-1 if sense == "rise" else 1) * COUPLING * VDD * 1e15, rel=0.15), (code, sense)


def test_stand_in_peak_against_hand_calculation(stand_in):
    # C dV/dt, with dV/dt the 20-80% swing over its time in this run; the edge lasts several of the load's 20 ps
    _, figures, _, folder, phase = stand_in
    found = [note for note in stand_in_notes(folder) if note[1] == 1]
    edges = [edge for edge in array_kick.edges() if edge[2] == 1]
    for (time, *_, end), (code, _, sense, kick, *_) in zip(edges, found):
        low, high = (0.2 * VDD, 0.8 * VDD) if sense == "rise" else (0.8 * VDD, 0.2 * VDD)
        slew = crossing(phase, high, time, end) - crossing(phase, low, time, end)
        assert 20e-12 < slew < 200e-12
        hand = COUPLING * 0.6 * VDD / slew * 1e6
        assert hand / 2 < kick < 2 * hand, (code, sense, kick, hand)
    assert figures["kick_peak_ua"] == pytest.approx(max(note[3] for note in found), abs=0.01)
    assert figures["kick_peak_ua"] > 5 * array_kick.BAND


def test_stand_in_sense_of_the_edges(stand_in):
    # PH1 rising lifts OUTP, so the differential current first falls; the reverse after its fall
    *_, folder, _ = stand_in
    text = (folder / "kick.txt").read_text()
    for index, (_, _, group, sense, _) in enumerate(array_kick.edges()):
        if group == 1:
            moved = deviations(text, index)
            peak, _, _, charge = measured(text, index)
            assert max(moved, key=abs) == pytest.approx(peak * (-1 if sense == "rise" else 1), rel=1e-9)
            assert (charge < 0) == (sense == "rise")


def test_stand_in_tail_ends_after_the_edge_inside_its_window(stand_in):
    # the load's current stays well above 0.4 uA until PH1 has passed 90% of its swing
    *_, folder, phase = stand_in
    edges = [edge for edge in array_kick.edges() if edge[2] == 1]
    for (time, *_, end), (code, _, sense, _, _, tail, bound) in zip(edges, [note for note in stand_in_notes(folder)
                                                                              if note[1] == 1]):
        late = crossing(phase, 0.9 * VDD if sense == "rise" else 0.1 * VDD, time, end)
        assert (late - time) * 1e12 < tail < (end - time) * 1e12, (code, sense)
        assert not bound


def test_stand_in_other_phases_give_no_kick(stand_in):
    *_, folder, _ = stand_in
    for code, group, sense, kick, charge, tail, bound in stand_in_notes(folder):
        if group != 1:
            assert kick < 0.01 and abs(charge) < 0.002 and tail == 0 and not bound, (code, group, sense)


# incomplete inputs

@pytest.mark.parametrize("name, value", [("SIGNOFF_VDD", None), ("SIGNOFF_VDD", "high"), ("SIGNOFF_HEADER", None),
                                         ("SIGNOFF_NETLIST", None)])
def test_incomplete_environment_fails(tmp_path, monkeypatch, name, value):
    command_environment(monkeypatch, tmp_path, STAND_IN)
    if value is None:
        monkeypatch.delenv(name)
    else:
        monkeypatch.setenv(name, value)
    assert array_kick.main() == 1
    assert not (tmp_path / "kick.sp").exists()


def test_netlist_without_release_array_fails(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "release_unit.spice"
    netlist.write_text(STAND_IN.read_text().replace("release_array", "release_unit"))
    command_environment(monkeypatch, tmp_path, netlist)
    assert array_kick.main() == 1
    assert "release_array" in capsys.readouterr().err
    assert not (tmp_path / "kick.sp").exists()


def test_missing_netlist_fails(tmp_path, monkeypatch):
    command_environment(monkeypatch, tmp_path, tmp_path / "release_array.spice")
    assert array_kick.main() == 1
    assert not (tmp_path / "kick.sp").exists()
