import math
import re

import pytest

from conftest import CASES, command_environment, load_script, run_command


array_kick = load_script("benches/array_kick.py")
STAND_IN = CASES / "array_kick_rc.spice"
EDGES = [time for time, *_ in array_kick.edges()]
WINDOWS = [end - time for time, _, _, end in array_kick.edges()]
NAMES = {"kick_ua", "kick_tail_ps"}
NOTE = re.compile(r"^PH(\d) (rise|fall) at \S+ ns: kick (\S+) uA, outside \S+ uA for (\d+) ps( or more)?", re.M)
OUTP, OUTN = 0.58, 0.59  # 200 uA sunk from OUTP and 100 uA from OUTN, so 100 uA held
VOLT_PER_UA = 100e-6


# synthetic wrdata

def quiet(time):
    return 0.0


def exponential(volts, tau, at=EDGES):
    return lambda time: sum(volts * math.exp(-(time - edge) / tau) for edge in at if time >= edge)


def rectangle(volts, width, at=EDGES):
    return lambda time: sum(volts for edge in at if edge <= time < edge + width)


def wrdata(outp=quiet, outn=quiet, first=0.5e-12, last=9300.5e-12, step=1e-12):
    """Rows as wrdata writes them on a 1 ps grid, offset by half a step so that no sample sits on an edge."""
    rows = []
    for index in range(round((last - first) / step) + 1):
        time = first + index * step
        rows.append(f" {time:.12e}  {OUTP + outp(time):.12e}  {time:.12e}  {OUTN + outn(time):.12e} ")
    return "\n".join(rows) + "\n"


def notes(lines):
    return [(int(group), sense, float(kick), float(tail), bool(bound)) for group, sense, kick, tail, bound
            in NOTE.findall("\n".join(lines))]


def deviations(text, index):
    """Differences from the held level in uA over the window of one edge."""
    points = array_kick.waveform(text)
    level = array_kick.held(points)
    time, _, _, end = array_kick.edges()[index]
    return [value - level for at, value in points if time <= at < end]


# sign and held level

def test_current_sunk_from_outp_counts_positive():
    points = array_kick.waveform("0 0.58 0 0.59\n1e-12 0.595 1e-12 0.57\n")
    assert [time for time, _ in points] == [0, 1e-12]
    assert [value for _, value in points] == pytest.approx([100, -250], abs=1e-9)


def test_held_level_is_the_mean_before_the_first_release():
    # OUTP 1 mV higher for the second half of the 100 ps makes the mean 5 uA lower; before and after count for nothing
    def outp(time):
        if time < array_kick.START - array_kick.EDGE_BEFORE:
            return -3e-3
        if time >= array_kick.START:
            return 2e-3
        return 1e-3 if time >= array_kick.START - array_kick.EDGE_BEFORE / 2 else 0.0

    points = array_kick.waveform(wrdata(outp=outp))
    assert array_kick.held(points) == pytest.approx(100 - 5, abs=1e-6)


def test_edges_and_windows():
    assert EDGES == pytest.approx([3.3e-9, 3.8e-9, 5.3e-9, 5.8e-9, 7.3e-9, 7.8e-9], abs=1e-18)
    assert WINDOWS == pytest.approx([0.5e-9, 1.5e-9] * 3, abs=1e-18)
    assert [(group, sense) for _, group, sense, _ in array_kick.edges()] == [
        (1, "rise"), (1, "fall"), (2, "rise"), (2, "fall"), (3, "rise"), (3, "fall")]


# kick and tail against hand calculation

@pytest.mark.parametrize("side, sense", [("outp", -1), ("outn", 1)])
def test_exponential_kick_against_hand_calculation(side, sense):
    # 0.2 mV over 100 ohm is 2 uA, first sampled 0.5 ps after the edge; it falls to 0.4 uA after 50 ps ln 5 = 80.5 ps,
    # and the last sample outside lies 79.5 ps after the edge. The kick before leaves 2 exp(-10) uA.
    text = wrdata(**{side: exponential(0.2e-3, 50e-12)})
    found, lines = array_kick.figures(text)
    assert set(found) == NAMES
    assert found["kick_ua"] == pytest.approx(2 * math.exp(-0.01), rel=1e-4)
    assert found["kick_tail_ps"] == pytest.approx(79.5, abs=1e-3)
    assert found["kick_tail_ps"] == pytest.approx(50 * math.log(5), abs=1.5)
    assert [note[:2] for note in notes(lines)] == [(1, "rise"), (1, "fall"), (2, "rise"), (2, "fall"), (3, "rise"), (3, "fall")]
    assert all(not bound for *_, bound in notes(lines))

    # OUTP rising means less current sunk from OUTP, so the differential current falls
    moved = deviations(text, 0)
    assert max(moved, key=abs) == pytest.approx(sense * 2 * math.exp(-0.01), rel=1e-4)


@pytest.mark.parametrize("side, sense", [("outp", 1), ("outn", -1)])
def test_rectangular_kick_against_hand_calculation(side, sense):
    # OUTP or OUTN 0.1 mV low for 40 ps, so 1 uA more sunk from it
    text = wrdata(**{side: rectangle(-0.1e-3, 40e-12)})
    found, _ = array_kick.figures(text)
    assert found["kick_ua"] == pytest.approx(1.0, rel=1e-6)
    assert found["kick_tail_ps"] == pytest.approx(39.5, abs=1e-3)
    assert max(deviations(text, 3), key=abs) == pytest.approx(sense * 1.0, rel=1e-6)


def test_no_kick_gives_no_tail():
    found, lines = array_kick.figures(wrdata())
    assert found["kick_ua"] == pytest.approx(0, abs=1e-6)
    assert found["kick_tail_ps"] == 0
    assert len(notes(lines)) == 6


# band

@pytest.mark.parametrize("height, tail", [(0.402, 39.5), (0.398, 0.0)])
def test_band_limit(height, tail):
    assert array_kick.BAND == 0.4
    found, _ = array_kick.figures(wrdata(outn=rectangle(height * VOLT_PER_UA, 40e-12)))
    assert found["kick_ua"] == pytest.approx(height, rel=1e-6)
    assert found["kick_tail_ps"] == pytest.approx(tail, abs=1e-3)


# worst of the edges

@pytest.mark.parametrize("large, long", [(0, 5), (5, 0), (2, 3), (3, 2)])
def test_worst_kick_and_worst_tail_in_either_order(large, long):
    # 3 uA for 20 ps at one edge and 1 uA for 200 ps at another
    outp = rectangle(-0.3e-3, 20e-12, at=[EDGES[large]])
    outn = rectangle(0.1e-3, 200e-12, at=[EDGES[long]])
    found, lines = array_kick.figures(wrdata(outp=outp, outn=outn))
    assert found["kick_ua"] == pytest.approx(3.0, rel=1e-6)
    assert found["kick_tail_ps"] == pytest.approx(199.5, abs=1e-3)
    tails = [tail for *_, tail, _ in notes(lines)]
    assert tails[large] == pytest.approx(19.5, abs=1)
    assert tails[long] == pytest.approx(199.5, abs=1)
    assert sum(tails) == pytest.approx(219, abs=2)


# lower bound

@pytest.mark.parametrize("index", [1, 2])
def test_kick_outside_at_the_next_edge_gets_its_whole_window(index):
    # 1 uA that lasts 100 ps past the window, so the next edge's window opens outside the band as well
    window = WINDOWS[index]
    found, lines = array_kick.figures(wrdata(outp=rectangle(-0.1e-3, window + 100e-12, at=[EDGES[index]])))
    assert found["kick_tail_ps"] == pytest.approx(window * 1e12, abs=1e-6)
    found = notes(lines)
    assert found[index][3:] == (round(window * 1e12), True)
    assert found[index + 1][3] == pytest.approx(99.5, abs=1)
    assert not found[index + 1][4]
    assert [bound for *_, bound in found].count(True) == 1


def test_kick_back_inside_one_sample_before_the_next_edge_is_no_bound():
    window = WINDOWS[2]
    found, lines = array_kick.figures(wrdata(outp=rectangle(-0.1e-3, window - 1e-12, at=[EDGES[2]])))
    assert found["kick_tail_ps"] == pytest.approx(window * 1e12 - 1.5, abs=1e-3)
    assert not any(bound for *_, bound in notes(lines))


# garbled wrdata

def replaced(row, line):
    lines = wrdata().splitlines()
    lines[row] = line
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("line", ["1e-12 0.58 1e-12", "1e-12 0.58 1e-12 0.59 0.6", "1e-12 0.58 0.59"])
def test_wrong_column_count_fails(line):
    with pytest.raises(array_kick.Unreadable, match="columns"):
        array_kick.figures(replaced(4000, line))


@pytest.mark.parametrize("word", ["0.58V", "abc", "5.8e-1.2", "0,58"])
def test_value_that_is_not_a_number_fails(word):
    time = wrdata().splitlines()[4000].split()[0]
    with pytest.raises(array_kick.Unreadable, match="not a row of numbers"):
        array_kick.figures(replaced(4000, f"{time} {word} {time} 0.59"))


@pytest.mark.parametrize("word, row", [("nan", 1000), ("nan", 3250), ("nan", 3400), ("inf", 3400), ("-inf", 4000)])
def test_value_that_is_not_finite_fails(word, row):
    # rows 3250 and 3400 lie in the held level's 100 ps and in the first window, and float() reads these words
    time = wrdata().splitlines()[row].split()[0]
    with pytest.raises(array_kick.Unreadable):
        array_kick.figures(replaced(row, f"{time} {word} {time} 0.59"))


def test_time_that_does_not_rise_fails():
    lines = wrdata().splitlines()
    swapped = lines[:4000] + [lines[4001], lines[4000]] + lines[4002:]
    repeated = lines[:4000] + [lines[4000]] + lines[4000:]
    for rows in (swapped, repeated):
        with pytest.raises(array_kick.Unreadable, match="does not rise"):
            array_kick.figures("\n".join(rows) + "\n")


@pytest.mark.parametrize("text", ["", "\n\n", " 0 0.58 0 0.59\n"])
def test_empty_waveform_fails(text):
    with pytest.raises(array_kick.Unreadable):
        array_kick.figures(text)


@pytest.mark.parametrize("last", [9299.5e-12, 8e-9, 5.5e-9, 3.5e-9])
def test_waveform_that_ends_inside_a_window_fails(last):
    with pytest.raises(array_kick.Unreadable, match="does not cover the edge"):
        array_kick.figures(wrdata(last=last))


def test_waveform_that_starts_exactly_edge_before_ahead_passes():
    first = array_kick.START - array_kick.EDGE_BEFORE
    found, _ = array_kick.figures(wrdata(first=first))
    assert found["kick_ua"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("first", [3.25e-9, 3.29e-9, 3.31e-9])
def test_waveform_that_misses_the_time_before_the_first_release_fails(first):
    with pytest.raises(array_kick.Unreadable, match="does not cover"):
        array_kick.figures(wrdata(first=first))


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
    for group, (rise, fall) in zip((1, 2, 3), zip(EDGES[::2], EDGES[1::2])):
        phase, complement = pwl(sources[f"vph{group}_in"]), pwl(sources[f"vph{group}b_in"])
        expected = {0: 1.08, 0.29e-9: 1.08, 0.34e-9: 0, rise - 1e-12: 0, rise + 31e-12: 1.08, fall - 1e-12: 1.08,
                    fall + 31e-12: 0, 9.3e-9: 0}
        for time, value in expected.items():
            assert level(phase, time) == pytest.approx(value, abs=1e-9)
            assert level(complement, time) == pytest.approx(1.08 - value, abs=1e-9)
    # code 10 holds DB1 and DB3 low, steering their units into OUTP
    assert [sources[f"vdb{bit}_in"].split()[-1] for bit in range(4)] == ["1.08", "0", "1.08", "0"]
    assert "tran 2p 9.3e-09" in lines
    assert "wrdata kick.txt v(OUTP) v(OUTN)" in lines
    assert f"xarr {' '.join(array_kick.PORTS)} release_array" in lines


# main on a stand-in array with the kit's drivers

def coupled():
    """Peak in uA and tail in s of the load current after a step of 1.2 V on PH1, by hand.

    The step reaches OUTP through 10 kohm and 10 fF (tau 100 ps) and then 1 fF, where 100 ohm and 201 fF
    (tau 20.1 ps) take it, so the load current is C V / (slow - load) (exp(-t / slow) - exp(-t / load)).
    """
    slow, load = 10e3 * 10e-15, 100 * 201e-15
    scale = 1e-15 * 1.2 / (slow - load) * 1e6
    peak = slow * load / (slow - load) * math.log(slow / load)
    return scale * (math.exp(-peak / slow) - math.exp(-peak / load)), slow * math.log(scale / array_kick.BAND)


@pytest.fixture(scope="module")
def stand_in(tmp_path_factory):
    folder = tmp_path_factory.mktemp("array_kick_rc")
    return (*run_command(array_kick, folder, STAND_IN), folder)


def test_stand_in_runs(stand_in):
    code, figures, errors, folder = stand_in
    assert code == 0, errors
    assert set(figures) == NAMES
    assert len(notes((folder / "kick.notes").read_text().splitlines())) == 6


def test_stand_in_kick_against_hand_calculation(stand_in):
    # about 8.0 uA by hand; the driver's 30 ps edge takes a little off it
    _, figures, _, folder = stand_in
    peak, _ = coupled()
    assert figures["kick_ua"] == pytest.approx(peak, rel=0.2)
    found = notes((folder / "kick.notes").read_text().splitlines())
    assert [kick for group, _, kick, _, _ in found if group == 1] == pytest.approx([peak, peak], rel=0.2)


def test_stand_in_tail_against_hand_calculation(stand_in):
    # 100 ps ln(15 uA / 0.4 uA) = 363 ps by hand, counted from the step; the driver adds its delay and edge to that
    _, figures, _, _ = stand_in
    _, tail = coupled()
    assert tail * 1e12 < figures["kick_tail_ps"] < tail * 1e12 + 100


def test_stand_in_other_phases_give_no_kick(stand_in):
    *_, folder = stand_in
    for group, _, kick, tail, bound in notes((folder / "kick.notes").read_text().splitlines()):
        if group != 1:
            assert kick < 0.01 and tail == 0 and not bound


def test_stand_in_held_level_and_sense_of_the_edges(stand_in):
    # OUTP sinks 200 uA and OUTN 100 uA; PH1 rising lifts OUTP, so the differential current first falls
    *_, folder = stand_in
    text = (folder / "kick.txt").read_text()
    assert array_kick.held(array_kick.waveform(text)) == pytest.approx(100, abs=0.01)
    peak, _ = coupled()
    assert min(deviations(text, 0)) == pytest.approx(-peak, rel=0.2)
    assert max(deviations(text, 1)) == pytest.approx(peak, rel=0.2)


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
