import math
import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, load_script


transient = load_script("benches/transient.py")

TS = 2.5e-9
STEP = 0.1e-12
UNIT = 40e-6  # differential current of one unit
TARGETS = {3: 0.25, 2: 0.5, 1: 0.75, 0: 0.75}
SWAPPED = {3: 0.75, 2: 0.5, 1: 0.25, 0: 0.25}


def pulse(time, starts, width, rise=10e-12):
    """0 to 1 pulses of the given width from each start, with linear edges."""
    wave = np.zeros_like(time)
    for start in starts:
        wave = np.maximum(wave, np.clip((time - start) / rise, 0, 1) * np.clip((start + width - time) / rise, 0, 1))
    return wave


def waves(codes, delay=50e-12, tau=20e-12, lead=150e-12, bump=None, swap=False, step=STEP):
    """Waveforms of an ideal DAC: each bit's current follows its phase edge after delay with time constant tau.

    delay is one value or a list with one for each frame.
    bump=(height, width) adds a triangle of that height and base at the MSB edges, in the step's direction.
    swap releases bit 3 on the third phase and bits 1 and 0 on the first.
    """
    frames = len(codes)
    time = np.arange(0, frames * TS + step / 2, step)
    edges = [k * TS + 20e-12 for k in range(frames)]
    # pulses rise over 10 ps, so each starts 5 ps ahead of its 50% point
    columns = {"time": time, "clk": 1.2 * pulse(time, [e - 5e-12 for e in edges], TS / 2), "vdd": np.full_like(time, 1.2)}
    for phase, fraction in (("ph1", 0.25), ("ph2", 0.5), ("ph3", 0.75)):
        columns[phase] = 1.2 * pulse(time, [e + fraction * TS - lead - 5e-12 for e in edges], 500e-12)
        columns[phase + "b"] = 1.2 - columns[phase]
    columns["lead"] = np.full_like(time, lead)
    idiff = np.full_like(time, -15 * UNIT / 2)
    for bit in range(4):
        level = [(code >> bit & 1) for code in codes]
        columns[f"d{bit}"] = 1.2 * pulse(time, [edges[k] + 100e-12 for k in range(frames) if level[k]], TS)
        fraction = (SWAPPED if swap else TARGETS)[bit]
        for k in range(1, frames):
            change = level[k] - level[k - 1]
            if change:
                start = edges[k] + fraction * TS + (delay[k] if isinstance(delay, list) else delay)
                shape = 1 - np.exp(-np.clip(time - start, 0, None) / tau)
                idiff += change * (1 << bit) * UNIT * shape
                if bump and bit == 3:
                    height, width = bump
                    idiff += change * height * np.clip(1 - np.abs(time - start - width / 2) / (width / 2), 0, None)
    # bit states before the first frame
    idiff += sum((codes[0] >> bit & 1) * (1 << bit) for bit in range(4)) * UNIT
    columns["idiff"] = idiff
    columns["outp"] = 0.6 - 100 * (idiff + 15 * UNIT / 2) / 2
    columns["outn"] = 0.6 - 100 * (15 * UNIT / 2 - idiff) / 2
    columns["cs"] = 0.4 - 0.1 * pulse(time, [edges[-1] + 0.3e-9], 50e-12)
    columns["ivdd"] = np.full_like(time, -350e-6)
    columns["ivtp"] = np.full_like(time, -100e-6)
    columns["ivtn"] = np.full_like(time, -200e-6)
    return columns


def write(columns, path):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.12e}" for v in row) for row in rows) + "\n")
    return path


def figures(lines):
    found = {}
    for line in lines:
        if not line.startswith("*"):
            name, value = line.split(" = ")
            found.setdefault(name, []).append(float(value))
    return found


def test_exponential_step_against_hand_calculation():
    # 50% at delay + tau ln 2, 1% at delay + tau ln 100, charge behind an ideal step at the target: step times (delay + tau)
    delay, tau = 50e-12, 20e-12
    frames = transient.Frames(waves([0, 8, 0], delay=delay, tau=tau))
    errors = transient.timing(frames)
    assert [(name, change) for name, change, _, _, _ in errors] == [("msb", 8), ("msb", -8)]
    for _, _, error, _, crossed in errors:
        assert crossed and error == pytest.approx(delay + tau * math.log(2), abs=0.2e-12)
    for _, _, settled, inside in transient.settling(frames):
        assert inside and settled == pytest.approx(delay + tau * math.log(100), abs=0.3e-12)
    for _, charge in transient.glitch(frames):
        assert charge * 1e15 == pytest.approx(-8 * UNIT * (delay + tau) * 1e15, rel=2e-3)


def test_step_with_known_overshoot_against_hand_calculation():
    # a 40 uA, 200 ps triangle on a sharp step: 4 fC more charge, and the 3.2 uA band is left for the last time
    # on the triangle's falling side, 100 ps * (2 - 3.2 / 40) after the step starts
    height, width, delay, tau = 40e-6, 200e-12, 30e-12, 0.2e-12
    frames = transient.Frames(waves([0, 8, 0], delay=delay, tau=tau, bump=(height, width)))
    for change, charge in transient.glitch(frames):
        assert charge * 1e15 == pytest.approx((height * width / 2 - 8 * UNIT * (delay + tau)) * 1e15, rel=5e-3)
    band = 0.01 * 8 * UNIT
    for _, _, settled, inside in transient.settling(frames):
        assert inside and settled == pytest.approx(delay + width / 2 * (2 - band / height), abs=0.5e-12)


def test_every_group_and_direction_is_timed():
    frames = transient.Frames(waves([0, 15, 0, 2, 0, 1, 2, 1, 0], delay=60e-12))
    found = [(name, change) for name, change, _, _, _ in transient.timing(frames)]
    assert found == [("msb", 8), ("bit2", 4), ("lsb", 3), ("msb", -8), ("bit2", -4), ("lsb", -3),
                     ("lsb", 2), ("lsb", -2), ("lsb", 1), ("lsb", 1), ("lsb", -1), ("lsb", -1)]
    for _, _, error, delay, _ in transient.timing(frames):
        assert error == pytest.approx(60e-12 + 20e-12 * math.log(2), abs=0.3e-12)
        # the phase pin rises 150 ps ahead of the target
        assert delay == pytest.approx(error + 150e-12, abs=0.3e-12)


def test_swapped_phases_move_the_msb_step_by_a_quarter_frame():
    # with bits 1 and 0 released first, the MSB midpoint is crossed when bit 2 steps at 0.5 Ts
    frames = transient.Frames(waves([0, 15, 0], delay=50e-12, tau=0.1e-12, swap=True))
    errors = {(name, change > 0): error for name, change, error, _, _ in transient.timing(frames)}
    assert errors["msb", True] == pytest.approx(0.25 * TS + 50e-12, abs=0.2e-12)
    assert errors["msb", False] == pytest.approx(0.25 * TS + 50e-12, abs=0.2e-12)


@pytest.mark.parametrize("delay", [80e-12, -30e-12])
def test_late_and_early_steps_keep_their_sign(delay):
    # tau of 0.1 ps puts the 50% point 0.07 ps after the step starts
    _, _, error, from_pin, _ = transient.timing(transient.Frames(waves([0, 8], delay=delay, tau=0.1e-12, lead=250e-12)))[0]
    assert error == pytest.approx(delay, abs=0.2e-12)
    assert from_pin == pytest.approx(delay + 250e-12, abs=0.2e-12)


def test_pin_errors_against_hand_calculation():
    # the pins rise 150 ps ahead of the target, and a deck that says its lead is 140 ps puts every pin
    # error 10 ps above the error from the sampling edge
    columns = waves([0, 15, 0, 2, 0, 1, 2, 1, 0], delay=60e-12, lead=150e-12)
    columns["lead"] = np.full_like(columns["time"], 140e-12)
    frames = transient.Frames(columns)
    for (_, _, error, _, _), (_, _, pin_error, pin_delay, _) in zip(transient.timing(frames),
                                                                    transient.pin_timing(frames, columns)):
        assert error == pytest.approx(60e-12 + 20e-12 * math.log(2), abs=0.3e-12)
        assert pin_error == pytest.approx(error + 10e-12, abs=0.05e-12)
        assert pin_delay == pytest.approx(error + 150e-12, abs=0.05e-12)


def test_report_judges_the_error_from_the_pins(tmp_path):
    # as above: the timing rows' figure (msb_error_ps) is the pin error, 10 ps above the error from the
    # sampling clock (msb_clock_error_ps), and the delay runs from the pins, 150 ps above that error
    columns = waves([0, 15, 0, 8, 0], delay=60e-12, lead=150e-12)
    columns["lead"] = np.full_like(columns["time"], 140e-12)
    found = figures(transient.report("timing", transient.read(write(columns, tmp_path / "transient.dat"))))
    assert len(found["msb_error_ps"]) == 4
    for error, clock, delay in zip(found["msb_error_ps"], found["msb_clock_error_ps"], found["msb_delay_ps"], strict=True):
        assert clock == pytest.approx(60 + 20 * math.log(2), abs=0.3)
        assert error == pytest.approx(clock + 10, abs=0.02)
        assert delay == pytest.approx(clock + 150, abs=0.02)


def test_pin_error_runs_from_the_midpoint_of_ph_and_phb():
    # PHB falling 10 ps after PH rises moves the pins' edge 5 ps later, so every pin error is 5 ps shorter
    columns = waves([0, 15, 0], delay=60e-12)
    late = waves([0, 15, 0], delay=60e-12)
    for phase in ("ph1", "ph2", "ph3"):
        late[phase + "b"] = np.interp(columns["time"] - 10e-12, columns["time"], columns[phase + "b"])
    frames = transient.Frames(columns)
    on_time = [pin_error for _, _, pin_error, _, _ in transient.pin_timing(frames, columns)]
    shifted = [pin_error for _, _, pin_error, _, _ in transient.pin_timing(transient.Frames(late), late)]
    assert len(on_time) == 6
    for before, after in zip(on_time, shifted):
        assert after == pytest.approx(before - 5e-12, abs=0.05e-12)


@pytest.mark.parametrize("first, second", [(3e-12, -8e-12), (-8e-12, 3e-12), (8e-12, -3e-12), (-3e-12, 8e-12)])
def test_largest_skew_of_a_phase_in_either_order(tmp_path, first, second):
    columns = waves([0, 8, 0])
    time = columns["time"]
    # frame 1 gets the first skew and frame 2 the second
    later = time >= 2 * TS + 20e-12
    columns["ph1b"] = np.where(later, np.interp(time - second, time, columns["ph1b"]),
                               np.interp(time - first, time, columns["ph1b"]))
    lines = transient.report("timing", transient.read(write(columns, tmp_path / "transient.dat")))
    worst = first if abs(first) > abs(second) else second
    assert figures(lines)["ph1_skew_ps"] == [pytest.approx(worst * 1e12, abs=0.05)]


def test_pin_edges_against_hand_calculation():
    # the pins rise and fall linearly over 10 ps, 8 ps from 10% to 90%; PH2 rises over 20 ps in the
    # second frame and over 10 ps in the third
    columns = waves([0, 4, 0])
    time, edges = columns["time"], [k * TS + 20e-12 for k in range(3)]
    slow = 1.2 * pulse(time, [edges[1] + 0.5 * TS - 150e-12 - 10e-12], 500e-12, rise=20e-12)
    columns["ph2"] = np.where((time >= edges[1]) & (time < edges[2]), slow, columns["ph2"])
    found = transient.pin_edges(transient.Frames(columns), columns)
    assert set(found) == {"ph1", "ph1b", "ph2", "ph2b", "ph3", "ph3b"}
    assert found["ph1"] == (pytest.approx(8e-12, abs=0.05e-12), pytest.approx(8e-12, abs=0.05e-12))
    assert found["ph3b"] == (pytest.approx(8e-12, abs=0.05e-12), pytest.approx(8e-12, abs=0.05e-12))
    assert found["ph2"] == (pytest.approx(8e-12, abs=0.05e-12), pytest.approx(16e-12, abs=0.05e-12))


def test_pin_edges_time_phb_on_its_fall():
    # PHB falls over 10 ps (8 ps from 90% to 10%) and rises over 30 ps; only the fall releases a group
    columns = waves([0, 4, 0])
    time = columns["time"]
    rises = [k * TS + 20e-12 + 0.5 * TS - 150e-12 - 5e-12 for k in range(3)]
    slow = np.ones_like(time)
    for start in rises:
        fall = np.clip((time - start) / 10e-12, 0, 1)
        back = np.clip((time - start - 500e-12) / 30e-12, 0, 1)
        slow = np.minimum(slow, 1 - fall + back)
    columns["ph2b"] = 1.2 * np.clip(slow, 0, 1)
    found = transient.pin_edges(transient.Frames(columns), columns)
    assert found["ph2b"] == (pytest.approx(8e-12, abs=0.05e-12), pytest.approx(8e-12, abs=0.05e-12))


@pytest.mark.parametrize("slow_frame", [0, 1, 2])
def test_pin_edges_pick_the_shortest_and_longest_wherever_they_lie(slow_frame):
    # one of PH2's three rises takes 20 ps (16 ps from 10% to 90%), the others 10 ps (8 ps)
    columns = waves([0, 4, 0])
    time = columns["time"]
    edges = [k * TS + 20e-12 for k in range(4)]
    slow = 1.2 * pulse(time, [edges[slow_frame] + 0.5 * TS - 150e-12 - 10e-12], 500e-12, rise=20e-12)
    inside = (time >= edges[slow_frame]) & (time < edges[slow_frame + 1])
    columns["ph2"] = np.where(inside, slow, columns["ph2"])
    found = transient.pin_edges(transient.Frames(columns), columns)
    assert found["ph2"] == (pytest.approx(8e-12, abs=0.05e-12), pytest.approx(16e-12, abs=0.05e-12))


@pytest.mark.parametrize("codes, low, high", [([15, 0, 15], 0.57, 0.6), ([0, 15, 0, 15], 0.57, 0.6),
                                              ([0, 8, 15], 0.57, 0.6), ([15, 7, 0], 0.57, 0.6)])
def test_output_range_in_either_order(tmp_path, codes, low, high):
    # the least and the greatest settled level come first, last or in between
    path = write(waves(codes, step=1e-12), tmp_path / "transient.dat")
    frames = transient.Frames(transient.read(path))
    assert transient.output_range(frames, transient.read(path)) == (pytest.approx(low, abs=1e-4),
                                                                    pytest.approx(high, abs=1e-4))


def test_output_range_against_hand_calculation(tmp_path):
    # code 15 puts 300 uA into OUTP's 100 Ohm and code 0 into OUTN's, each 30 mV below 0.6 V; a 20 mV
    # spike at the MSB edge is not a settled level
    columns = waves([0, 15, 0], step=1e-12)
    columns["outp"] = columns["outp"] - 0.02 * pulse(columns["time"], [TS + 20e-12 + 0.25 * TS], 40e-12)
    path = write(columns, tmp_path / "transient.dat")
    found = figures(transient.report("range", transient.read(path)))
    assert found["outputs_low_v"] == [pytest.approx(0.57, abs=1e-4)]
    assert found["outputs_high_v"] == [pytest.approx(0.6, abs=1e-4)]
    assert len(found["msb_error_ps"]) == 2


@pytest.mark.parametrize("drop", ["ph2b", "lead"])
def test_timing_without_a_complement_or_the_lead_fails(tmp_path, drop):
    columns = waves([0, 4, 0])
    del columns[drop]
    with pytest.raises(transient.Unreadable, match=drop):
        transient.report("timing", transient.read(write(columns, tmp_path / "transient.dat")))


def test_range_without_the_outputs_fails(tmp_path):
    columns = waves([0, 4, 0])
    del columns["outn"]
    with pytest.raises(transient.Unreadable, match="outn"):
        transient.report("range", transient.read(write(columns, tmp_path / "transient.dat")))


def test_lead_that_moves_fails():
    columns = waves([0, 4, 0])
    columns["lead"] = columns["lead"] + columns["time"] * 1e-3
    with pytest.raises(transient.Unreadable, match="one lead"):
        transient.pin_timing(transient.Frames(columns), columns)


def test_complement_that_falls_twice_in_a_frame_fails():
    columns = waves([0, 4, 0])
    time = columns["time"]
    columns["ph2b"] = columns["ph2b"] * (1 - pulse(time, [TS + 20e-12 + 0.1 * TS], 50e-12))
    with pytest.raises(transient.Unreadable, match="ph2b falls 2 times"):
        transient.pin_timing(transient.Frames(columns), columns)


def test_power_against_hand_calculation():
    # 350 uA from VDD and 300 uA into the outputs at 1.2 V
    columns = waves([0, 5, 10])
    frames = transient.Frames(columns)
    assert transient.power(columns, frames) == pytest.approx(1.2 * 650e-6, rel=1e-9)


def pin_currents(columns, charge):
    """Each phase pin takes charge at its rise and gives it back at its fall, a complement while its phase is low.

    charge is one value for every pin or {pin: value}."""
    frames = transient.Frames(columns)
    time = columns["time"]
    for pin in transient.PINS:
        rises, falls = frames.phase_edges[pin[:3]], frames.phase_ends[pin[:3]]
        if pin.endswith("b"):
            rises, falls = falls, rises
        taken = charge[pin] if isinstance(charge, dict) else charge
        wave = np.zeros_like(time)
        for rise in rises:
            wave += np.where(np.abs(time - rise - 10e-12) < 10e-12, taken / 20e-12, 0)
        for fall in falls:
            wave -= np.where(np.abs(time - fall - 10e-12) < 10e-12, taken / 20e-12, 0)
        columns["i" + pin] = wave
    return transient.Frames(columns)


@pytest.mark.parametrize("charge, reads", [(0.0, True), (-0.05e-15, True), (-0.2e-15, False), (-100e-15, False)])
def test_a_pin_current_out_of_the_pin_is_unreadable(charge, reads):
    # a 0 V source written the other way round gives back what the pin took: just past -0.1 fC it fails
    columns = waves([0, 8, 0, 8])
    frames = pin_currents(columns, charge)
    if reads:
        assert transient.phase_power(columns, frames, 1.2) == pytest.approx(6 * charge * 1.2 / TS, abs=1e-9)
    else:
        with pytest.raises(transient.Unreadable, match="out of the pin"):
            transient.phase_power(columns, frames, 1.2)


@pytest.mark.parametrize("pins, uw", [(transient.PINS, 288), (("ph1", "ph2", "ph3"), 144)])
def test_phase_power_against_hand_calculation(pins, uw):
    # 100 fC a rise at 1.2 V over 2.5 ns: 48 uW a pin, 288 uW for the six pins and 144 uW for the phases alone
    columns = waves([0, 8, 0, 8])
    frames = pin_currents(columns, 100e-15)
    assert transient.phase_power(columns, frames, 1.2, pins=pins) == pytest.approx(uw * 1e-6, rel=0.01)


CHARGES = {"ph1": 60e-15, "ph1b": 120e-15, "ph2": 30e-15, "ph2b": 90e-15, "ph3": 150e-15, "ph3b": 12e-15}


def test_pin_loads_against_hand_calculation():
    # a pin that takes 120 fC at each rise from 1.2 V carries 100 fF
    columns = waves([0, 8, 0, 8])
    frames = pin_currents(columns, CHARGES)
    loads = transient.pin_loads(columns, frames, 1.2)
    assert list(loads) == list(transient.PINS)
    for pin, charge in CHARGES.items():
        assert loads[pin] * 1e15 == pytest.approx(charge / 1.2 * 1e15, rel=0.01), pin


def test_pin_loads_without_a_pin_current_fail():
    columns = waves([0, 8, 0, 8])
    frames = pin_currents(columns, CHARGES)
    del columns["iph2b"]
    with pytest.raises(transient.Unreadable, match="iph2b"):
        transient.pin_loads(columns, frames, 1.2)


@pytest.mark.parametrize("pin", ["ph1", "ph3b"])
def test_pin_loads_of_a_reversed_pin_current_fail(pin):
    columns = waves([0, 8, 0, 8])
    frames = pin_currents(columns, CHARGES)
    columns["i" + pin] = -columns["i" + pin]
    with pytest.raises(transient.Unreadable, match=f"{pin} gives .* out of the pin"):
        transient.pin_loads(columns, frames, 1.2)


def test_power_report_prints_each_pin_load_and_the_heaviest(tmp_path):
    columns = waves([0, 8])
    pin_currents(columns, CHARGES)
    found = figures(transient.report("power", transient.read(write(columns, tmp_path / "transient.dat"))))
    for pin, charge in CHARGES.items():
        assert found[f"{pin}_load_ff"] == [pytest.approx(charge / 1.2 * 1e15, abs=0.5)], pin
    assert found["heaviest_pin_ff"] == [pytest.approx(125, abs=0.5)]
    assert found["phase_pins_uw"] == [pytest.approx(sum(CHARGES.values()) * 1.2 / TS * 1e6, rel=0.01)]


def test_power_report_without_the_pin_currents_fails():
    # the block's power bench prints the phase pins' power too, so a run without their currents is unreadable
    with pytest.raises(transient.Unreadable, match="iph1"):
        transient.report("power", waves([0, 5, 10]))


@pytest.mark.parametrize("first, second", [(0.1, 0.2), (0.2, 0.1)])
def test_lowest_common_source_in_either_order(tmp_path, first, second):
    columns = waves([0, 8, 0])
    time, edges = columns["time"], [20e-12, TS + 20e-12, 2 * TS + 20e-12]
    columns["cs"] = 0.4 - first * pulse(time, [edges[1] + 0.3e-9], 50e-12) - second * pulse(time, [edges[2] + 0.3e-9], 50e-12)
    lines = transient.report("settle", transient.read(write(columns, tmp_path / "transient.dat")))
    assert figures(lines)["cs_min_v"] == [pytest.approx(0.4 - max(first, second), abs=1e-4)]


def test_report_prints_each_step(tmp_path):
    path = write(waves([0, 15, 0]), tmp_path / "transient.dat")
    timing = figures(transient.report("timing", transient.read(path)))
    assert len(timing["msb_error_ps"]) == 2 and len(timing["lsb_error_ps"]) == 2
    assert len(figures(transient.report("settle", transient.read(path)))["t1pct_ps"]) == 6
    assert len(figures(transient.report("glitch", transient.read(path)))["msb_fc"]) == 2


def test_missing_file_fails(tmp_path):
    with pytest.raises(transient.Unreadable):
        transient.read(tmp_path / "transient.dat")


def test_garbled_value_fails(tmp_path):
    path = write(waves([0, 8]), tmp_path / "transient.dat")
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(transient.Unreadable, match="not a number"):
        transient.read(path)


def test_short_row_fails(tmp_path):
    path = write(waves([0, 8]), tmp_path / "transient.dat")
    lines = path.read_text().splitlines()
    lines[40] = " ".join(lines[40].split()[:-1])
    path.write_text("\n".join(lines))
    with pytest.raises(transient.Unreadable, match="values under"):
        transient.read(path)


def test_missing_column_fails():
    columns = waves([0, 8])
    del columns["ph2"]
    with pytest.raises(transient.Unreadable, match="ph2"):
        transient.Frames(columns)


def test_step_never_crossed_is_late_by_the_rest_of_the_waveform():
    # the bits ask for code 3 but the output never moves, so the lsb step is late by at least
    # the 0.25 Ts less 20 ps that the waveform runs past its target
    columns = waves([0, 3])
    columns["idiff"] = waves([0, 0])["idiff"]
    (name, change, error, _, crossed), = transient.timing(transient.Frames(columns))
    assert (name, change, crossed) == ("lsb", 3, False)
    assert error == pytest.approx(0.25 * TS - 20e-12, abs=0.5e-12)


def test_waveform_too_short_to_judge_a_step_fails():
    # with a 500 ps lead the third phase falls at the lsb target; the waveform stops 60 ps later
    columns = waves([0, 3], lead=500e-12)
    columns["idiff"] = waves([0, 0], lead=500e-12)["idiff"]
    keep = columns["time"] <= TS + 20e-12 + 0.75 * TS + 60e-12
    frames = transient.Frames({name: values[keep] for name, values in columns.items()})
    with pytest.raises(transient.Unreadable, match="before it could be judged"):
        transient.timing(frames)


def test_no_step_fails():
    with pytest.raises(transient.Unreadable, match="no group"):
        transient.timing(transient.Frames(waves([0, 0, 0])))


def test_first_level_of_the_wrong_sign_fails():
    columns = waves([0, 8, 0])
    columns["idiff"] = -columns["idiff"]
    with pytest.raises(transient.Unreadable, match="does not fit code 0"):
        transient.timing(transient.Frames(columns))


def test_step_still_moving_gives_its_window_as_a_lower_bound():
    # tau of 2 ns: the MSB step of frame 2 is still moving when the waveform ends, 2.5 ns less
    # 0.25 Ts after its target
    frames = transient.Frames(waves([0, 0, 8], tau=2e-9))
    (_, _, time, settled), = transient.settling(frames)
    assert not settled
    assert time == pytest.approx(0.75 * TS - 20e-12, abs=0.2e-12)


def test_bit_edge_closes_the_window():
    # bit 3 falls 95 ps after the next frame's edge (its 10 ps ramp ends at 100 ps), ahead of its
    # phase, so the window of the step before ends 20 ps before that
    frames = transient.Frames(waves([0, 8, 0], tau=2e-9))
    _, _, time, settled = transient.settling(frames)[0]
    assert not settled
    assert time == pytest.approx(0.75 * TS + 95e-12 - 20e-12, abs=0.5e-12)


def test_step_still_moving_in_a_short_window_fails():
    # the lsb step of frame 1 has only 0.25 Ts and 75 ps before bit 3 moves in frame 2, 700 ps in all
    frames = transient.Frames(waves([0, 3, 11], tau=2e-9))
    with pytest.raises(transient.Unreadable, match="too soon to bound"):
        transient.settling(frames)


def test_unknown_bench_fails():
    with pytest.raises(transient.Unreadable, match="no bench"):
        transient.report("noise", waves([0, 8]))


# set-up sweep

SETUP_PS = transient.SETUP_PS
ON_TIME = {"rise": 50, "fall": 70}  # ps from the target to the start of a step whose bit came in time


def sweep_waves(needs, frames=len(SETUP_PS) + 1, bit2=(), shift=0):
    """The set-up bench on an ideal DAC: bit 3 rises in odd frames and falls in even ones, SETUP_PS ahead of PH1.

    D3 crosses 50% shift ps later than its offset asks, and a step of a direction in needs starts late
    by however much D3 came after needs[direction] ps ahead of PH1. bit2 lists the frames that also
    hold bit 2."""
    delays, turns = [], [(0, 0)]
    for frame in range(frames):
        direction = "rise" if frame % 2 else "fall"
        ahead = SETUP_PS[(frame - 1) % len(SETUP_PS)] - shift
        delays.append((ON_TIME[direction] + max(0, needs.get(direction, 0) - ahead)) * 1e-12)
        if frame:
            # PH1 crosses 50% 475 ps after the sampling edge, and D3 moves over 10 ps
            middle = frame * TS + 20e-12 + 475e-12 - ahead * 1e-12
            turns += [(middle - 5e-12, 1 - frame % 2), (middle + 5e-12, frame % 2)]
    codes = [8 * (frame % 2) + 4 * (frame in bit2) for frame in range(frames)]
    columns = waves(codes, delay=delays, tau=0.1e-12)
    times, levels = zip(*turns)
    columns["d3"] = 1.2 * np.interp(columns["time"], times, levels)
    return columns


def sweep(columns):
    return transient.setup_time(transient.Frames(columns), columns)


def pin_delay(needs, ahead, direction):
    """Hand value in ps: the pin leads the target by 150 ps, and a step of tau 0.1 ps is at 50% 0.07 ps in."""
    return 150 + ON_TIME[direction] + max(0, needs.get(direction, 0) - ahead) + 0.1 * math.log(2)


@pytest.mark.parametrize("needs, expected", [({"rise": 200}, 200 - 40 * 5 / 40), ({"fall": 250}, 260 - 40 * 5 / 30)])
def test_setup_time_against_hand_calculation(needs, expected):
    # a rise that needs 200 ps is on time at 200 ps and 40 ps late at 160 ps; a fall that needs 250 ps
    # is on time at 260 ps and 30 ps late at 220 ps. The other direction never moves, so its bound,
    # 120 ps or 100 ps, is the lesser. D3 and PH1 are exact, so the pins see the nominal offsets
    found, delays = sweep(sweep_waves(needs))
    assert found == pytest.approx(expected * 1e-12, abs=0.1e-12)
    assert list(delays) == [(ahead, "rise" if frame % 2 else "fall") for frame, ahead in enumerate(SETUP_PS, 1)]
    for (ahead, direction), delay in delays.items():
        assert delay * 1e12 == pytest.approx(pin_delay(needs, ahead, direction), abs=0.05), (ahead, direction)


def test_setup_time_follows_the_offsets_at_the_pins():
    # D3 comes 7 ps later than every offset asks, so the rises reach the pins 393 ps to 113 ps ahead.
    # A rise that needs 200 ps is on time at 233 ps and 7 ps late at 193 ps, so 5 ps lies 5/7 of the
    # way between; the nominal offsets would put it 7 ps higher, at 211.43 ps
    found, delays = sweep(sweep_waves({"rise": 200}, shift=7))
    assert list(delays) == [(ahead - 7, "rise" if frame % 2 else "fall") for frame, ahead in enumerate(SETUP_PS, 1)]
    assert found == pytest.approx((233 - 40 * 5 / 7) * 1e-12, abs=0.1e-12)


def test_setup_time_of_a_sweep_that_never_moves_is_the_later_last_offset():
    found, _ = sweep(sweep_waves({}))
    assert found == pytest.approx(max(SETUP_PS[-2:]) * 1e-12, abs=1e-15)


def test_setup_time_leaves_out_the_steps_of_other_groups():
    # bit 2 steps up in frame 3 and down in frame 5, and the MSB's fourteen steps keep their offsets
    plain = sweep(sweep_waves({"rise": 200}))
    found, delays = sweep(sweep_waves({"rise": 200}, bit2=(3, 4)))
    assert found == pytest.approx(plain[0], abs=0.01e-12)
    assert delays == pytest.approx(plain[1], abs=0.01e-12)


def test_setup_time_of_a_d3_that_never_changes_fails():
    # frames of a whole sweep, read against a d3 that stays low
    columns = sweep_waves({})
    frames = transient.Frames(columns)
    columns["d3"] = np.zeros_like(columns["time"])
    with pytest.raises(transient.Unreadable, match="D3 does not change in the half period ahead of the PH1 edge"):
        transient.setup_time(frames, columns)


def test_setup_time_of_a_d3_that_changes_after_ph1_fails():
    # the second step's d3 held until 100 ps past its PH1 edge: its last change before that edge is
    # the first step's, a frame back
    columns = sweep_waves({})
    frames = transient.Frames(columns)
    first, second = frames.phase_edge("ph1", 1), frames.phase_edge("ph1", 2)
    time = columns["time"]
    held = np.interp(first + 1e-9, time, columns["d3"])
    columns["d3"] = np.where((time > first) & (time < second + 100e-12), held, columns["d3"])
    changes = np.concatenate([transient.crossings(time, columns["d3"], 0.6, rising) for rising in (True, False)])
    assert not np.any((changes > first) & (changes < second))
    with pytest.raises(transient.Unreadable, match="half period ahead of the PH1 edge at"):
        transient.setup_time(frames, columns)


@pytest.mark.parametrize("frames", [len(SETUP_PS), len(SETUP_PS) + 2])
def test_setup_sweep_of_the_wrong_length_fails(frames):
    # one step fewer or one more than the bench's offsets
    with pytest.raises(transient.Unreadable, match=f"^{frames - 1} MSB steps in the set-up sweep, not {len(SETUP_PS)}$"):
        sweep(sweep_waves({}, frames))


def test_setup_report_prints_each_step_then_the_setup():
    needs = {"rise": 200}
    lines = transient.report("setup", sweep_waves(needs))
    assert len(lines) == len(SETUP_PS) + 1
    for line, (frame, ahead) in zip(lines, enumerate(SETUP_PS, 1)):
        found = re.fullmatch(r"\* msb (rise|fall) set (\S+) ps ahead of PH1 at the pins: (\S+) ps from the pin", line)
        assert found, line
        direction = "rise" if frame % 2 else "fall"
        assert found.group(1, 2) == (direction, f"{ahead:.2f}")
        assert float(found.group(3)) == pytest.approx(pin_delay(needs, ahead, direction), abs=0.06)
    assert figures(lines) == {"setup_ps": [pytest.approx(195, abs=0.01)]}


@pytest.mark.parametrize("codes, says", [([0, 8], f"1 MSB steps in the set-up sweep, not {len(SETUP_PS)}"),
                                         (None, "No such file")])
def test_setup_post_of_a_short_or_missing_run_fails(tmp_path, monkeypatch, capsys, codes, says):
    if codes:
        write(waves(codes), tmp_path / "transient.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert transient.main(["transient.py", "setup"]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err.startswith("transient setup: ") and says in captured.err


STIMULUS = ROOT / "benches" / "stimulus.py"


@pytest.mark.parametrize("bench", ["timing", "timing_range", "settle", "glitch", "power"])
def test_bit_sources_are_the_generators(bench):
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    found = re.search(r"^\* bits of codes .*? written by benches/stimulus.py (.*)$", text, re.M)
    assert found, f"{bench}.sp names no stimulus command"
    made = subprocess.run([sys.executable, str(STIMULUS), *found.group(1).split()], capture_output=True, text=True, check=True)
    assert made.stdout in text


@pytest.mark.parametrize("args", [["7"], ["0", "16"], ["0", "-1"], ["--random", "1"], ["0", "3", "--random", "4"]])
def test_stimulus_refuses_bad_codes(args, capsys):
    stimulus = load_script("benches/stimulus.py")
    assert stimulus.main(args) == 2
    assert "stimulus:" in capsys.readouterr().err


def clock_values(vdd=1.2):
    """The .param values of benches/clock.sp in SI units, and vdd."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    lines = " ".join(re.findall(r"^\.param (.*)$", (ROOT / "benches" / "clock.sp").read_text(), re.M))
    values = {"vdd": vdd}
    for name, number, unit in re.findall(r"(\w+)=([\d.]+)([fpnu]?)", lines):
        values[name] = float(number) * scale.get(unit, 1)
    return values


def spice_value(text, values):
    return eval(re.sub(r"(?<=\d)p", "e-12", text.strip("{}")), {}, dict(values))


def test_setup_bit_is_set_each_offset_ahead_of_ph1():
    # PH1's pulse of benches/clock.sp falls at its delay and rises again after its width, so frame k's rise
    # starts at delay + tedge + width + (k - 1) ts and crosses 50% half an edge later
    stimulus = load_script("benches/stimulus.py")
    text = "\n".join(stimulus.setup_lines())
    values = clock_values()
    clock = re.search(r"^vph1 ph1_in VSS pulse\((.*)\)$", (ROOT / "benches" / "clock.sp").read_text(), re.M)
    high, low, delay, fall, rise, width, period = (spice_value(field, values) for field in clock.group(1).split())
    assert (high, low, period) == (1.2, 0, values["ts"])
    body = re.search(r"^vd3 d3_in 0 pwl\((.*?)\)$", text, re.M | re.S).group(1).replace("\n+ ", " ").split()
    points = list(zip(body[0::2], body[1::2]))
    assert points[0] == ("0", "0") and len(points) == 2 * len(SETUP_PS) + 1
    for frame, ahead in enumerate(SETUP_PS, start=1):
        (start, old), (end, new) = points[2 * frame - 1:2 * frame + 1]
        assert (old, new) == (("0", "{vdd}") if frame % 2 else ("{vdd}", "0")), f"frame {frame}"
        start, end = spice_value(start, values), spice_value(end, values)
        assert end - start == pytest.approx(values["tedge"], abs=1e-16)
        middle = delay + fall + width + (frame - 1) * period + rise / 2
        assert middle - (start + end) / 2 == pytest.approx(ahead * 1e-12, abs=0.01e-12), f"frame {frame}"
    for bit in (2, 1, 0):
        assert f"vd{bit} d{bit}_in 0 0" in text.splitlines()


# pin loads of the power bench at tt on the block (datasheet)
PIN_LOADS_FF = {"PH1": 215.4, "PH1B": 267.8, "PH2": 158.7, "PH2B": 153.4, "PH3": 137.6, "PH3B": 146.8}


def test_every_phase_driver_carries_cclock():
    text = (ROOT / "benches" / "clock.sp").read_text()
    values = clock_values()
    dummies = {}
    for pin, complement, dummy, dummyb in re.findall(
            r"^xp\d \S+ \S+ (\S+) (\S+) VDR VSS phase_pair dummy=\{(\w+)\} dummyb=\{(\w+)\}$", text, re.M):
        dummies.update({pin: dummy, complement: dummyb})
    assert set(dummies) == set(PIN_LOADS_FF)
    for pin, load in PIN_LOADS_FF.items():
        assert values[dummies[pin]] * 1e15 + load == pytest.approx(values["cclock"] * 1e15, abs=1), pin


def test_setup_sources_are_the_generators():
    text = (ROOT / "benches" / "setup.sp").read_text()
    made = subprocess.run([sys.executable, str(STIMULUS), "--setup"], capture_output=True, text=True, check=True)
    assert made.stdout.startswith("* bit 3 of the set-up sweep, written by benches/stimulus.py --setup\n")
    assert made.stdout in text


@pytest.mark.parametrize("args", [["--setup", "0", "8"], ["0", "8", "--setup"], ["--setup", "--random", "4"]])
def test_stimulus_refuses_setup_with_codes(args, capsys):
    stimulus = load_script("benches/stimulus.py")
    assert stimulus.main(args) == 2
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err.startswith("stimulus:")


def test_stimulus_refuses_setup_with_codes_on_the_command_line():
    made = subprocess.run([sys.executable, str(STIMULUS), "--setup", "0", "8"], capture_output=True, text=True)
    assert made.returncode == 2 and made.stdout == "" and "stimulus:" in made.stderr


@pytest.mark.parametrize("after, judged", [(90e-12, False), (110e-12, True)])
def test_step_never_crossed_is_judged_only_past_latest(after, judged):
    # the output never moves; with a 500 ps lead the third phase falls at the lsb target, and a
    # waveform that ends 90 ps after it, short of LATEST's 100 ps, cannot judge the step, while one
    # that ends 110 ps after it gives a lower bound of 110 ps
    columns = waves([0, 3], lead=500e-12)
    columns["idiff"] = waves([0, 0], lead=500e-12)["idiff"]
    keep = columns["time"] <= TS + 20e-12 + 0.75 * TS + after
    frames = transient.Frames({name: values[keep] for name, values in columns.items()})
    if not judged:
        with pytest.raises(transient.Unreadable, match="before it could be judged"):
            transient.timing(frames)
        return
    (_, _, error, _, crossed), = transient.timing(frames)
    assert not crossed and error == pytest.approx(after, abs=1.5e-12)


@pytest.mark.parametrize("swing, readable", [(0.45, False), (0.55, True)])
def test_clock_swing_just_under_and_over_half_a_volt(swing, readable):
    columns = waves([0, 8, 0])
    for name in ("clk", "ph1", "ph1b", "ph2", "ph2b", "ph3", "ph3b", "d0", "d1", "d2", "d3"):
        columns[name] = columns[name] * swing / 1.2
    if readable:
        assert len(transient.timing(transient.Frames(columns))) == 2
    else:
        with pytest.raises(transient.Unreadable, match="less than 0.5 V"):
            transient.Frames(columns)


@pytest.mark.parametrize("value", [0.0, -150e-12, float("nan")])
def test_lead_column_that_is_no_lead_fails(value):
    columns = waves([0, 8, 0])
    columns["lead"] = np.full_like(columns["time"], value)
    with pytest.raises(transient.Unreadable, match="not one lead above zero"):
        transient.pin_timing(transient.Frames(columns), columns)


def test_lead_column_that_moves_fails():
    columns = waves([0, 8, 0])
    columns["lead"] = columns["lead"] + 1e-12 * columns["time"] / columns["time"][-1]
    with pytest.raises(transient.Unreadable, match="not one lead above zero"):
        transient.pin_timing(transient.Frames(columns), columns)
