import re

import numpy as np
import pytest

from conftest import ROOT, load_script


study = load_script("benches/release/study.py")
transient = study.transient
floorplan = study.floorplan

TS = 2.5e-9
STEP = 0.1e-12
UNIT = 40e-6
LEAD = 150e-12
TARGETS = {3: 0.25, 2: 0.5, 1: 0.75, 0: 0.75}
PORTS = "D3 D2 D1 D0 PH1 PH1B PH2 PH2B PH3 PH3B OUTP OUTN VBN VCAS VDD VSS".split()


def pulse(time, starts, width, rise=10e-12):
    wave = np.zeros_like(time)
    for start in starts:
        wave = np.maximum(wave, np.clip((time - start) / rise, 0, 1) * np.clip((start + width - time) / rise, 0, 1))
    return wave


def triangle(time, centre, base, height):
    return height * np.clip(1 - np.abs(time - centre) / (base / 2), 0, None)


def waves(codes, delay=50e-12, tau=20e-12):
    """Waveforms of an ideal DAC whose bits step delay after their phase edges, as in test_transient."""
    frames = len(codes)
    time = np.arange(0, frames * TS + STEP / 2, STEP)
    edges = [k * TS + 20e-12 for k in range(frames)]
    columns = {"time": time, "clk": 1.2 * pulse(time, [e - 5e-12 for e in edges], TS / 2)}
    for phase, fraction in (("ph1", 0.25), ("ph2", 0.5), ("ph3", 0.75)):
        columns[phase] = 1.2 * pulse(time, [e + fraction * TS - LEAD - 5e-12 for e in edges], 500e-12)
    idiff = np.full_like(time, (codes[0] - 7.5) * UNIT)
    for bit in range(4):
        level = [code >> bit & 1 for code in codes]
        columns[f"d{bit}"] = 1.2 * pulse(time, [edges[k] + 100e-12 for k in range(frames) if level[k]], TS)
        for k in range(1, frames):
            start = edges[k] + TARGETS[bit] * TS + delay
            idiff += (level[k] - level[k - 1]) * (1 << bit) * UNIT * (1 - np.exp(-np.clip(time - start, 0, None) / tau))
    columns["idiff"] = idiff
    return columns


# lead and spread

@pytest.mark.parametrize("errors, expected", [([30e-12, -10e-12, 20e-12], (40e-12, 10e-12, 20e-12)),
                                              ([-20e-12, 50e-12], (70e-12, 15e-12, 35e-12)),
                                              ([50e-12, -20e-12], (70e-12, 15e-12, 35e-12)),
                                              ([5e-12], (0.0, 5e-12, 0.0))])
def test_spread_against_hand_values(errors, expected):
    assert study.spread(errors) == pytest.approx(expected, abs=1e-16)


def test_spread_of_nothing_fails():
    with pytest.raises(study.StudyError):
        study.spread([])


# set-up

def sweep(rise, fall):
    """{(ahead, direction): delay in s} from {ahead in ps: delay in ps}, latest offset first."""
    return {(ahead, direction): points[ahead] * 1e-12
            for direction, points in (("rise", rise), ("fall", fall)) for ahead in sorted(points)}


@pytest.mark.parametrize("move, expected", [(4.9, 0.0), (5.1, 300 * (1 - 5 / 5.1)), (-5.1, 300 * (1 - 5 / 5.1))])
def test_setup_threshold_of_5_ps(move, expected):
    delays = sweep({300: 100, 0: 100 + move}, {150: 200, 0: 200})
    assert study.setup_from(delays) == pytest.approx(expected * 1e-12, abs=1e-15)


@pytest.mark.parametrize("swap", [False, True])
def test_setup_is_the_worse_direction_each_against_its_own_reference(swap):
    # 3 ps at 60 ps and 9 ps at 40 ps put the 5 ps move at 60 - 20 * 2 / 6 ps; the other direction
    # sits 100 ps higher and moves 5 ps between 50 and 30 ps
    worse = {300: 100, 100: 101, 60: 103, 40: 109, 0: 130}
    better = {150: 200, 80: 200, 50: 203, 30: 209, 10: 240}
    rise, fall = (better, worse) if swap else (worse, better)
    assert study.setup_from(sweep(rise, fall)) == pytest.approx((60 - 20 * 2 / 6) * 1e-12, abs=1e-15)


def test_setup_of_a_sweep_that_never_moves_is_its_latest_offset():
    rise = {ahead: 100 for ahead in study.SETUP_PS[0::2]}
    fall = {ahead: 200 for ahead in study.SETUP_PS[1::2]}
    latest = max(min(rise), min(fall))
    assert study.setup_from(sweep(rise, fall)) == pytest.approx(latest * 1e-12, abs=1e-15)


@pytest.mark.parametrize("fall", [{150: 200}, {}])
def test_setup_with_one_point_of_a_direction_fails(fall):
    with pytest.raises(study.StudyError, match="fall"):
        study.setup_from(sweep({300: 100, 0: 100}, fall))


def test_setup_bit_changes_its_offset_ahead_of_ph1():
    # clock_pairs.sp starts the rise of PH1 at t0 + k ts + ts/4 - lead, and its 30 ps edge
    # puts the midpoint 15 ps later
    values = {"t0": 50e-12, "ts": TS, "lead": LEAD}
    text = study.setup_bits(1.2)
    times = [eval(re.sub(r"(?<=\d)p", "e-12", found), {}, values) for found in re.findall(r"\{(.*?)\}", text)]
    for frame, ahead in enumerate(study.SETUP_PS, start=1):
        middle = (times[2 * frame - 2] + times[2 * frame - 1]) / 2
        rises = 50e-12 + frame * TS + TS / 4 - LEAD + 15e-12
        assert rises - middle == pytest.approx(ahead * 1e-12, abs=0.1e-12), f"frame {frame}"


# parameters

def test_with_params_replaces_each_value():
    text = (study.HERE / "stages.sp").read_text()
    changed = study.with_params(text, {"wkp": "2u", "lkp": "0.13u"})
    assert ".param wkeep=0.15u lkeep=0.5u wkp=2u lkp=0.13u" in changed
    assert changed.replace("wkp=2u lkp=0.13u", "wkp=0.15u lkp=0.5u") == text


@pytest.mark.parametrize("text", [".param wkeep=1u\n", ".param a=1\n.param a=2\n", ".param a=1 a=2\n"])
def test_with_params_of_a_name_not_set_once_fails(text):
    name = "keep" if "keep" in text else "a"
    with pytest.raises(study.StudyError, match=name):
        study.with_params(text, {name: "3"})


# figures of a waveform

def test_pin_capacitance_is_the_charge_of_each_edge_over_vdd():
    columns = waves([0, 8, 0])
    time = columns["time"]
    charges = {"ph1": 120e-15, "ph1b": -60e-15, "ph2": 90e-15, "ph2b": -30e-15, "ph3": 240e-15, "ph3b": -180e-15}
    for pin, charge in charges.items():
        fraction = {"ph1": 0.25, "ph2": 0.5, "ph3": 0.75}[pin[:3]]
        rises = [k * TS + 20e-12 + fraction * TS - LEAD for k in range(3)]
        columns["i" + pin] = sum(triangle(time, t + 10e-12, 40e-12, 2 * charge / 40e-12) for t in rises)
    found = study.pin_capacitance(columns, 1.2)
    assert found == pytest.approx({pin: abs(charge) / 1.2 for pin, charge in charges.items()}, rel=1e-3)

    del columns["iph2b"]
    with pytest.raises(transient.Unreadable, match="iph2b"):
        study.pin_capacitance(columns, 1.2)


@pytest.mark.parametrize("first, second", [(3e-6, -5e-6), (-5e-6, 3e-6)])
def test_feedthrough_is_the_largest_bump_of_a_held_frame(first, second):
    columns = waves([0, 8, 8, 8])
    time = columns["time"]
    # the 20 uA bump lies in frame 1, which steps, so it does not count
    bumps = [(TS + 2e-9, 20e-6), (2 * TS + 1e-9, first), (3 * TS + 1e-9, second)]
    columns["idiff"] = columns["idiff"] + sum(triangle(time, centre, 100e-12, height) for centre, height in bumps)
    assert study.feedthrough(transient.Frames(columns)) == pytest.approx(5e-6, abs=0.01e-6)


def test_feedthrough_without_a_held_frame_fails():
    with pytest.raises(transient.Unreadable, match="holds"):
        study.feedthrough(transient.Frames(waves([0, 8, 0])))


def test_releases_take_the_first_crossing_after_the_phase_edge():
    columns = waves([0, 8, 0], delay=50e-12, tau=0.1e-12)
    time = columns["time"]
    # a 6 unit glitch 300 ps into frame 1, ahead of PH1, crosses the MSB midpoint at -3.5 units
    columns["idiff"] = columns["idiff"] + triangle(time, TS + 320e-12, 100e-12, 6 * UNIT)
    assert len(transient.crossings(time, columns["idiff"], -3.5 * UNIT)) == 2
    found = study.releases(transient.Frames(columns))
    assert [(name, change) for name, change, _, _ in found] == [("msb", 8), ("msb", -8)]
    for _, _, delay, error in found:
        assert delay == pytest.approx(LEAD + 50e-12, abs=0.2e-12)
        assert error == pytest.approx(50e-12, abs=0.2e-12)


def test_gate_crossings_tell_rise_from_fall():
    columns = waves([0, 8, 0])
    time = columns["time"]

    def ramp(start):
        return np.clip((time - start) / 100e-12, 0, 1)

    # GP leads GN by 20 ps of a 100 ps ramp, so the lines cross at 0.6 of the swing on the rise and
    # 0.4 on the fall; frame 0 holds the mirror image, ahead of the first sampling edge
    rise, fall, early, late = TS + 520e-12, 2 * TS + 520e-12, 300e-12, 1300e-12
    columns["gp3"] = 1.2 * (ramp(rise) - ramp(fall) + ramp(early + 20e-12) - ramp(late + 20e-12))
    columns["gn3"] = 1.2 * (1 - ramp(rise + 20e-12) + ramp(fall + 20e-12) - ramp(early) + ramp(late))
    found = study.gate_crossings(columns, transient.Frames(columns), bits=(3,))
    assert found == pytest.approx({(3, "rise"): 0.72, (3, "fall"): 0.48}, abs=1e-3)


# floorplan

def reach(segments):
    """{node: wire length from the root}"""
    parent = {child: (above, length) for above, child, length in segments}

    def walk(node):
        return 0.0 if node == 0 else parent[node][1] + walk(parent[node][0])

    return {node: walk(node) for node in parent}


@pytest.mark.parametrize("leaves, length", [([(10, 0), (-10, 0)], 10), ([(10, 0), (-4, 0)], 10),
                                            ([(-4, 0), (10, 0)], 10), ([(3, 4), (-1, -1)], 7)])
def test_tree_of_two_leaves(leaves, length):
    segments, depth = floorplan.tree((0.0, 0.0), leaves)
    assert sorted(length for _, _, length in segments) == [length, length]
    assert depth == length


def test_tree_of_one_leaf():
    assert floorplan.tree((0.0, 0.0), [(3.0, 4.0)]) == ([(0, 1, 7.0)], 7.0)


@pytest.mark.parametrize("plan", sorted(floorplan.FLOORPLANS))
def test_every_leaf_of_a_tree_is_as_far_from_the_root(plan):
    groups = [[p for bit in bits for p in floorplan.slots(floorplan.FLOORPLANS[plan], bit)]
              for bits in ((3,), (2,), (1,), (1, 0), (3, 2, 1, 0))]
    groups.append([tuple(point) for point in np.random.default_rng(1).uniform(-50, 50, (7, 2))])
    for points in groups:
        segments, depth = floorplan.tree((0.0, 0.0), points)
        found = reach(segments)
        assert [found[leaf] for leaf in range(1, len(points) + 1)] == pytest.approx([depth] * len(points))
        assert depth >= max(abs(x) + abs(y) for x, y in points)


@pytest.mark.parametrize("plan", sorted(floorplan.FLOORPLANS))
def test_netlist_has_the_ports_and_every_unit(plan):
    text, _ = floorplan.netlist(floorplan.FLOORPLANS[plan])
    lines = [line.split() for line in text.splitlines() if line and not line.startswith("*")]
    assert lines[0] == [".subckt", "release_dac", *PORTS]
    assert lines[-1] == [".ends", "release_dac"]
    body = lines[1:-1]
    names = [line[0].lower() for line in body]
    assert len(names) == len(set(names))

    units = [line for line in body if line[-1] == "unit_source"]
    assert sorted(line[0] for line in units) == sorted(f"xu{bit}_{k}" for bit, pairs in floorplan.PAIRS.items()
                                                       for k in range(pairs))
    assert len(units) == 15
    driven = {node for line in body if line[-1] != "unit_source" for node in line[1:]}
    for line in units:
        assert line[1:3] == ["OUTP", "OUTN"] and line[5:] == ["VBN", "VCAS", "VSS", "unit_source"]
        assert {line[3], line[4]} <= driven, line[0]


def test_pin_capacitance_of_known_loads_through_the_bench_drivers(tmp_path):
    # the bench's own phase drivers drive plain capacitors, so each pin's figure is its capacitor
    import os
    import shutil
    import subprocess

    kit = os.environ.get("PDK_ROOT")
    if shutil.which("ngspice") is None or not kit:
        pytest.fail("the check needs ngspice and PDK_ROOT")
    loads = {"ph1": 100e-15, "ph1b": 150e-15, "ph2": 50e-15, "ph2b": 200e-15, "ph3": 75e-15, "ph3b": 125e-15}
    models = f"{kit}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
    columns = "CLK PH1 PH2 PH3 d3 d2 d1 d0 idiff " + " ".join(f"i{pin}" for pin in loads)
    deck = [
        "pin loads", f".lib {models} mos_tt", ".temp 27", ".param vdd=1.2",
        f".include {ROOT / 'benches' / 'release' / 'clock_pairs.sp'}",
        "vdr VDR 0 1.2", "xclocks CLK PH1 PH1B PH2 PH2B PH3 PH3B VDR 0 bench_clock_pairs",
        *[f"c{pin} {pin.upper()} 0 {value * 1e15:g}f" for pin, value in loads.items()],
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "tran 2p 7.6n 0 2p",
        *[f"let {name} = 0 * time" for name in ("d3", "d2", "d1", "d0", "idiff")],
        *[f"let i{pin} = i(v.xclocks.xp{pin[2]}.vpin{'b' if pin.endswith('b') else ''})" for pin in loads],
        f"wrdata transient.dat {columns}", ".endc", ".end",
    ]
    shutil.copy(f"{kit}/ihp-sg13g2/libs.tech/ngspice/.spiceinit", tmp_path / ".spiceinit")
    (tmp_path / "deck.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                          env={**os.environ, "PDK": "ihp-sg13g2"})
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    found = study.pin_capacitance(study.transient.read(tmp_path / "transient.dat"), 1.2)
    for pin, value in loads.items():
        assert found[pin] == pytest.approx(value, rel=0.03), pin


# hold

@pytest.mark.parametrize("first, second", [(3e-6, -7e-6), (-7e-6, 3e-6)])
def test_hold_excursion_is_the_largest_departure_after_ph1_falls(first, second):
    columns = waves([0, 8, 8, 0, 0, 8])
    falls = [k * TS + 20e-12 + 0.25 * TS - LEAD + 500e-12 for k in range(6)]
    columns["idiff"] = (columns["idiff"] + triangle(columns["time"], falls[3] + 100e-12, 40e-12, first)
                        + triangle(columns["time"], falls[4] + 300e-12, 40e-12, second))
    # a bump ahead of the fall is the release's business, not the hold's
    columns["idiff"] += triangle(columns["time"], falls[2] - 200e-12, 40e-12, 20e-6)
    found = study.hold_excursions(transient.Frames(columns))
    assert list(found) == list(study.HOLD_PS)
    assert found[study.HOLD_PS[1]] == pytest.approx(abs(first), abs=0.05e-6)
    assert found[study.HOLD_PS[2]] == pytest.approx(abs(second), abs=0.05e-6)
    assert found[study.HOLD_PS[0]] == pytest.approx(0, abs=0.05e-6)


def test_hold_sweep_too_short_fails():
    with pytest.raises(transient.Unreadable, match="no frame"):
        study.hold_excursions(transient.Frames(waves([0, 8, 8, 0])))


# run folders

@pytest.mark.parametrize("kind, frames", [("timing", 7), ("settle", 12), ("power", 16), ("setup", 13), ("hold", 6)])
def test_every_run_gets_its_bits_and_a_deck(kind, frames, tmp_path):
    text, count = study.bits(kind, 1.2)
    assert count == frames and len(re.findall(r"^vd[0-3] d[0-3]_in 0 ", text, re.M)) == 4
    study.prepare(tmp_path / kind, study.CANDIDATES["driven"], "ss", kind, 150e-15, 200e-12, "* cells\n",
                  {"PH2": 30e-15})
    deck = (tmp_path / kind / "deck.sp").read_text()
    assert f"tran 5p {(0.1e-9 + frames * 2.5e-9) * 1e9:.3f}n 0 5p" in deck
    assert "cbalanceph2 cPH2 VSS 3e-14" in (tmp_path / kind / "candidate.sp").read_text()
    assert "lead=200.0p" in (tmp_path / kind / "clock_pairs.sp").read_text()


# attempt 3: the extracted array, the agreement of rise, fall and groups, the phase pins' power

ARRAY = """* release_array, extracted by Magic
.subckt release_array DB3 DB2 DB1 DB0 PH1 PH1B PH2 PH2B PH3 PH3B OUTP OUTN IREF VDD VSS
C0 DB3 VSS 150f
C1 DB2 VSS 80f
C2 DB1 VSS 40f
C3 DB0__a_1_2t0 VSS 20f
.ends release_array
"""


def test_array_netlist_sizes_each_input_for_its_extracted_line():
    text = study.array_netlist(ARRAY, {"PH2": 30e-15, "PH1": 0.0})
    # n is the line's wiring plus 10 fF for each unit, over 10 fF: bit 3 (150 + 80) / 10, bit 0 (20 + 10) / 10
    assert "xi3 D3 DB3 VDD VSS bit_input n=23.00" in text
    assert "xi2 D2 DB2 VDD VSS bit_input n=12.00" in text
    assert "xi1 D1 DB1 VDD VSS bit_input n=6.00" in text
    assert "xi0 D0 DB0 VDD VSS bit_input n=3.00" in text
    assert "cbalanceph2 PH2 VSS 3e-14" in text and "cbalanceph1" not in text
    assert f"xarr {study.ARRAY_PORTS} release_array" in text


def test_array_netlist_of_a_missing_data_line_or_phase_fails():
    with pytest.raises(study.StudyError, match="DB1"):
        study.array_netlist(ARRAY.replace("C2 DB1 VSS 40f\n", ""))
    with pytest.raises(study.StudyError, match="PH4"):
        study.array_netlist(ARRAY, {"PH4": 1e-15})


def test_array_deck_takes_the_mirror_in_and_probes_the_named_unit(tmp_path):
    study.prepare(tmp_path / "run", study.CANDIDATES["extracted"], "tt", "timing", 150e-15, 200e-12, ARRAY, None, 10e-12)
    deck = (tmp_path / "run" / "deck.sp").read_text()
    assert "xmir" not in deck and ".nodeset" not in deck
    assert "OUTP OUTN IREF VDD VSS release_dac" in deck
    assert f"let gp0 = v(xdac.xarr.{study.ARRAY_PROBE}_gp)" in deck and "let gp3" not in deck
    assert deck.rstrip().endswith(".end") and " gp0 gn0 xp0 xn0" in deck and "gp3" not in deck
    assert f"let xn0 = v(xdac.xarr.{study.ARRAY_PROBE}_xn)" in deck
    assert "phb_shift=10.0p" in (tmp_path / "run" / "clock_pairs.sp").read_text()


def test_array_deck_of_a_changed_bench_fails():
    body = (ROOT / "benches" / "release" / "one_gate.sp").read_text()
    with pytest.raises(study.StudyError, match="xmir"):
        study.array_deck(body.replace("xmir IREF VBN VCAS VDD VSS mirror\n", ""))


def step_delays(monkeypatch, found):
    monkeypatch.setattr(study, "releases", lambda frames: found)


@pytest.mark.parametrize("order", [1, -1])
def test_agreement_against_hand_values(monkeypatch, order):
    # msb rises at 300 and falls at 310 ps; lsb of 1 unit rises at 280 and falls at 320 ps, of 3 units
    # 300 and 305; rise against fall is the worst of 10, 40 and 5 ps = 40 ps; the groups' means are
    # msb 305 and lsb (280 + 320 + 300 + 305) / 4 = 301.25 ps, 3.75 ps apart
    found = [("msb", 8, 300e-12, 0), ("msb", -8, 310e-12, 0), ("lsb", 1, 280e-12, 0), ("lsb", -1, 320e-12, 0),
             ("lsb", 3, 300e-12, 0), ("lsb", -3, 305e-12, 0)][::order]
    step_delays(monkeypatch, found)
    turn, groups = study.agreement(None)
    assert turn == pytest.approx(40e-12) and groups == pytest.approx(3.75e-12)


def test_agreement_without_a_step_both_ways_fails(monkeypatch):
    step_delays(monkeypatch, [("msb", 8, 300e-12, 0), ("lsb", -1, 320e-12, 0)])
    with pytest.raises(study.StudyError, match="both rises and falls"):
        study.agreement(None)


def test_phase_power_is_the_charge_drawn_into_the_pins_while_high_times_vdd():
    columns = waves([0, 8, 0, 8])
    time = columns["time"]
    # each pin takes 144 fC from its driver as it rises and returns it as it falls; a phase pin also
    # takes 20 fC and returns it while high, and 30 fC while low, which the supply does not give;
    # 144 fC x 1.2 V / 2.5 ns = 69.12 uW a pin, 414.7 uW for six
    for pin in study.PINS:
        fraction = {"ph1": 0.25, "ph2": 0.5, "ph3": 0.75}[pin[:3]]
        starts = [k * TS + 20e-12 + fraction * TS - LEAD - 5e-12 for k in range(4)]
        rise, fall = (520e-12, 20e-12) if pin.endswith("b") else (20e-12, 520e-12)
        wave = np.zeros_like(time)
        for t in starts:
            wave += triangle(time, t + rise, 40e-12, 2 * 144e-15 / 40e-12)
            wave -= triangle(time, t + fall, 40e-12, 2 * 144e-15 / 40e-12)
            if not pin.endswith("b"):
                wave += triangle(time, t + 200e-12, 40e-12, 2 * 20e-15 / 40e-12)
                wave -= triangle(time, t + 300e-12, 40e-12, 2 * 20e-15 / 40e-12)
                wave += triangle(time, t + 1000e-12, 40e-12, 2 * 30e-15 / 40e-12)
                wave -= triangle(time, t + 1100e-12, 40e-12, 2 * 30e-15 / 40e-12)
        columns["i" + pin] = wave
    frames = transient.Frames(columns)
    assert study.phase_power(columns, frames, 1.2) == pytest.approx(6 * 144e-15 * 1.2 / TS, rel=0.01)
    del columns["iph3b"]
    with pytest.raises(transient.Unreadable, match="iph3b"):
        study.phase_power(columns, frames, 1.2)


def test_reread_of_a_missing_run_fails(tmp_path):
    with pytest.raises(transient.Unreadable, match="timing_tt"):
        study.main(["--candidates", "extracted", "--kinds", "timing", "--out", str(tmp_path), "--reread"])


def test_figures_give_the_best_lead_the_phb_spreads_and_the_deadlines(monkeypatch, capsys):
    # each run steps every group its corner's delay after the target, a PHB 10 ps early 3 ps sooner and
    # 10 ps late 6 ps, 8 ps and 2 ps later at tt, ss and ff; errors at PHB on time run from 20 ps (ff) to
    # 90 ps (ss), so the spread is 70 ps and the best lead 150 + 55 = 205 ps, the late spread is
    # 98 - 22 = 76 ps and all shifts give 98 - 17 = 81 ps; with 120 ps of set-up the MSB's deadline is
    # 625 - 205 - 120 - 50 = 250 ps
    delays = {"tt": 50e-12, "ss": 90e-12, "ff": 20e-12}
    moved = {0.0: {"tt": 0.0, "ss": 0.0, "ff": 0.0}, -10e-12: {"tt": -3e-12, "ss": -3e-12, "ff": -3e-12},
             10e-12: {"tt": 6e-12, "ss": 8e-12, "ff": 2e-12}}
    results = {}
    for corner, delay in delays.items():
        for shift, extra in moved.items():
            columns = waves(list(study.TIMING_CODES), delay=delay + extra[corner], tau=0.1e-12)
            columns["cs"] = np.full_like(columns["time"], 0.5)
            results[("c", corner, "timing", shift)] = columns
    results[("c", "ss", "setup", 0.0)] = None
    monkeypatch.setattr(study, "pin_capacitance", lambda wave, vdd: {})
    monkeypatch.setattr(study, "gate_crossings", lambda wave, frames, bits: {})
    monkeypatch.setattr(study, "setup_time", lambda frames: (120e-12, {}))
    monkeypatch.setattr(study.transient, "Frames", lambda wave: None if wave is None else transient_frames(wave))
    monkeypatch.setitem(study.CANDIDATES, "c", study.Candidate("c", "unit"))
    study.figures("c", results, LEAD, ["timing", "setup"], (0.0, -10e-12, 10e-12))
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["c.spread_ps"]) == pytest.approx(70, abs=0.3)
    assert float(out["c.best_lead_ps"]) == pytest.approx(205, abs=0.3)
    assert float(out["c.phb-10ps.spread_ps"]) == pytest.approx(70, abs=0.3)
    assert float(out["c.phb+10ps.spread_ps"]) == pytest.approx(76, abs=0.3)
    assert float(out["c.phb_all.spread_ps"]) == pytest.approx(81, abs=0.3)
    assert float(out["c.msb.deadline_ps"]) == pytest.approx(250, abs=0.3)
    assert float(out["c.lsb.deadline_ps"]) == pytest.approx(1500, abs=0.3)


transient_frames = transient.Frames


def test_phase_pin_power_leaves_out_the_bench_dummy_load(monkeypatch, capsys):
    # the pins take 500 uW with 100 fF of dummy load in all: 100 fF x 1.32 V^2 / 2.5 ns = 69.7 uW of it is the bench's
    columns = waves([0, 8, 0])
    for name in ("ivdd", "ivtp", "ivtn"):
        columns[name] = np.zeros_like(columns["time"])
    columns["vdd"] = np.full_like(columns["time"], 1.32)
    monkeypatch.setattr(study, "phase_power", lambda wave, frames, vdd: 500e-6)
    monkeypatch.setitem(study.CANDIDATES, "c", study.Candidate("c", "unit"))
    study.figures("c", {("c", "ff", "power", 0.0): columns}, LEAD, ["power"], (0.0,), {"PH1": 60e-15, "PH2B": 40e-15})
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["c.ff.phase_dummy_uw"]) == pytest.approx(69.7, abs=0.1)
    assert float(out["c.ff.phase_pins_uw"]) == pytest.approx(430.3, abs=0.1)
