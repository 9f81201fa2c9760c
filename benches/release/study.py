#!/usr/bin/env python3
"""Study of the release candidates at tt, ss and ff: on the schematic (attempt 2) or on the extracted array (attempt 3).

    .venv/bin/python benches/release/study.py [--candidates unit driven] [--jobs 7] [--lead 208.3]
    .venv/bin/python benches/release/study.py --candidates extracted swapped --array NETLIST [--phb-shifts]

Each schematic candidate is simulated with benches/release/one_gate.sp on the library's unit and
mirror netlists, with the wiring of its floorplan (floorplan.py). The candidates of attempt 3 run
the same deck on release_array as signoff extracted it (--array), whose units, stages, trees and
mirror are all drawn and extracted, with the bit input inverters of the floorplan sized for the
extracted data lines; candidates other than 'extracted' edit that netlist's devices (edits.py).
The figures are printed as 'candidate.corner.name = value' lines, and the runs stay in
build/release/study unless --out names another folder.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))

import edits  # noqa: E402
import floorplan  # noqa: E402
import lead as leads  # noqa: E402
import stimulus  # noqa: E402
import transient  # noqa: E402
import wiring  # noqa: E402

CORNERS = {
    "tt": ("mos_tt", 1.2, 27),
    "ss": ("mos_ss", 1.08, 85),
    "ff": ("mos_ff", 1.32, -40),
}
TIMING_CODES = (0, 15, 0, 2, 0, 1, 0)
SETTLE_CODES = (0, 8, 0, 4, 0, 3, 0, 2, 0, 1, 0, 0)
POWER_FRAMES, POWER_SEED = 16, 1
LEAD = 150e-12  # lead of the runs; the study derives the best one from them
PROVISIONAL_CCLOCK = 100e-15
PINS = ("ph1", "ph1b", "ph2", "ph2b", "ph3", "ph3b")
PINS_UPPER = tuple(pin.upper() for pin in PINS)
# set-up sweep: bit 3 changes this long before PH1 rises, rising in odd frames and falling in even ones
SETUP_PS = (400, 350, 200, 180, 160, 140, 120, 100, 80, 60, 40, 20)
# hold sweep: bit 3 toggles this long after PH1 starts to fall, so each frame holds the code of the one before
HOLD_PS = (100, 50, 30, 15)
EDGE = 30e-12


@dataclass(frozen=True)
class Candidate:
    name: str
    plan: str
    params: dict = field(default_factory=dict)
    about: str = ""
    pair: str = "release_pair"
    switch: float = 0.0  # switch width in um, 0 for the library's
    edit: str = ""  # for plan 'array': the edit of edits.py made to the extracted array, '' for none
    supply: float = 0.0  # V, the switch drivers' own supply VSW where the edit gives them one


CANDIDATES = {
    "unit": Candidate("unit", "unit", {}, "a clocked stage beside every switch pair, weak keeper"),
    "keeper": Candidate("keeper", "unit", {"wkp": "2u", "lkp": "0.13u"},
                        "as unit, with a strong cross-coupled PMOS keeper on the gate lines"),
    "bit": Candidate("bit", "bit", {}, "one clocked stage for every bit in a digital row"),
    "driven": Candidate("driven", "unit", {"sdrv": "1"}, "as unit, with a static driver between each stage and its "
                        "switch gate", "release_pair_driven"),
    "narrow": Candidate("narrow", "unit", {"sdrv": "1"}, "as driven, with switches of 2.5 um", "release_pair_driven", 2.5),
    # attempt 3, on the extracted array
    "extracted": Candidate("extracted", "array", {}, "release_array as signoff extracted it, driven's stage"),
    "swapped": Candidate("swapped", "array", {}, "as extracted, with each stage's clock devices at the rails and its "
                         "data devices at the output", edit="swapped"),
    "strong": Candidate("strong", "array", {}, "as swapped, with drivers of twice the width", edit="swapped_strong"),
    "fast": Candidate("fast", "array", {}, "as extracted, with every stage's clock and data devices and every "
                      "driver of twice the width", edit="fast"),
    "fastlow": Candidate("fastlow", "array", {}, "as fast, with the switch drivers' PMOS on a 0.9 V supply of their "
                         "own", edit="fast_low_swing", supply=0.9),
    "short": Candidate("short", "array", {}, "as extracted, with half the wiring capacitance on every stage output "
                       "(XP and XN)", edit="short_outputs"),
    "low": Candidate("low", "array", {}, "as swapped, with the switch drivers' PMOS on a 0.9 V supply of their own",
                     edit="swapped_low_swing", supply=0.9),
}
ARRAY_PORTS = "DB3 DB2 DB1 DB0 PH1 PH1B PH2 PH2B PH3 PH3B OUTP OUTN IREF VDD VSS"
# the one unit of the extracted array whose internal nets keep their names (Magic's name for the
# instance in row 2, column 2 of release_array), the unit of bit 0
ARRAY_PROBE = "xu2_2"
ARRAY_PROBE_BIT = 0
UNITS = {3: 8, 2: 4, 1: 2, 0: 1}
PHB_SHIFTS = (-10e-12, 10e-12)
KINDS = {"timing": tuple(CORNERS), "settle": tuple(CORNERS), "power": ("ff",), "setup": ("ss",), "hold": ("ff",)}


class StudyError(Exception):
    pass


def with_params(text, params):
    """text with the values of params put into its .param lines; every name must be set exactly once."""
    lines = text.split("\n")
    for name, value in params.items():
        pattern = re.compile(r"(?<![\w.])(" + re.escape(name) + r"=)\S+")
        found = 0
        for index, line in enumerate(lines):
            if line.startswith(".param"):
                lines[index], count = pattern.subn(lambda match: match.group(1) + value, line)
                found += count
        if found != 1:
            raise StudyError(f"parameter {name} is set {found} times, not once")
    return "\n".join(lines)


def bit_source(title, points):
    """Source lines of a bit 3 sweep from its PWL points, with the other bits held at 0."""
    lines = [f"* bit 3 of the {title}, written by benches/release/study.py", "vd3 d3_in 0 pwl(" + points[0]]
    lines += ["+ " + " ".join(points[index:index + 4]) for index in range(1, len(points), 4)]
    lines[-1] += ")"
    lines += [f"vd{bit} d{bit}_in 0 0" for bit in (2, 1, 0)]
    return "\n".join(lines) + "\n"


def toggles(vdd, starts, first):
    """PWL points that toggle bit 3 at each start, frame first onwards."""
    points = []
    for frame, start in enumerate(starts, start=first):
        old, new = (frame - 1) % 2, frame % 2
        points += [f"{{{start}}} {old * vdd}", f"{{{start}+{EDGE * 1e12:g}p}} {new * vdd}"]
    return points


def setup_bits(vdd):
    """PWL of bit 3 for the set-up sweep: frame k sets bit 3 to k % 2, SETUP_PS[k - 1] ahead of PH1."""
    # the bit's ramp starts where PH1's would, ahead of it, so their 50% points are ahead apart
    starts = [f"t0+{frame}*ts+ts/4-lead-{ahead}p" for frame, ahead in enumerate(SETUP_PS, start=1)]
    return bit_source("set-up sweep", ["0 0"] + toggles(vdd, starts, 1))


def hold_bits(vdd):
    """PWL of bit 3 for the hold sweep: set in frame 1 ahead of PH1, then toggled HOLD_PS[k] after PH1 falls."""
    points = ["0 0", "{t0+1*ts+ts/4-lead-tsetup} 0", f"{{t0+1*ts+ts/4-lead-tsetup+tedge}} {vdd}"]
    starts = [f"t0+{frame}*ts+ts/4-lead+pulse+{after}p" for frame, after in enumerate(HOLD_PS, start=2)]
    return bit_source("hold sweep", points + toggles(vdd, starts, 2))


def bits(kind, vdd):
    if kind == "setup":
        return setup_bits(vdd), len(SETUP_PS) + 1
    if kind == "hold":
        return hold_bits(vdd), len(HOLD_PS) + 2
    if kind == "power":
        codes = stimulus.codes_from(argparse.Namespace(codes=[], random=POWER_FRAMES, seed=POWER_SEED))
        argv = ["--random", str(POWER_FRAMES), "--seed", str(POWER_SEED)]
    else:
        codes = {"timing": TIMING_CODES, "settle": SETTLE_CODES}[kind]
        argv = [str(code) for code in codes]
    return "\n".join(stimulus.deck_lines(list(codes), argv)) + "\n", len(codes)


def cells(switch=0.0):
    sys.path.insert(0, str(ROOT))
    import dataclasses

    import bac
    from bac.primitives import Size

    lib = bac.open("sg13g2")
    mirror = lib.mirror().netlist()
    if switch:
        lib.sizes = dataclasses.replace(lib.sizes, switch=Size(switch, lib.sizes.switch.l, 1))
    return lib.unit_source().netlist() + mirror


def array_netlist(text, balance=None, supply=0.0):
    """release_dac around an extracted release_array: each bit's input inverter, sized like the floorplan's for
    its extracted data line, and the dummy phase loads of balance at the pins."""
    loads = wiring.capacitances(text, "release_array")
    lines = ["* release_dac around the extracted release_array, written by benches/release/study.py",
             ".subckt release_dac D3 D2 D1 D0 PH1 PH1B PH2 PH2B PH3 PH3B OUTP OUTN IREF VDD VSS"]
    for bit, units in UNITS.items():
        net = f"DB{bit}"
        if net not in loads:
            raise StudyError(f"the extracted array has no wiring on {net}")
        size = (loads[net] + units * floorplan.DATA_LOAD) / floorplan.DRIVE
        lines.append(f"xi{bit} D{bit} {net} VDD VSS bit_input n={size:.2f}")
    if supply:
        # 1 ohm of supply wiring: with the source straight on the drivers, no operating point was found
        lines += [f"xarr {ARRAY_PORTS} VSW release_array", f"vsw VSWS VSS {supply}", "rsw VSWS VSW 1"]
    else:
        lines.append(f"xarr {ARRAY_PORTS} release_array")
    for net, load in (balance or {}).items():
        if net not in PINS_UPPER:
            raise StudyError(f"no phase net {net} to balance")
        if load > 0:
            lines.append(f"cbalance{net.lower()} {net} VSS {load:.4g}")
    lines.append(".ends release_dac")
    return "\n".join(lines) + "\n"



def array_deck(body, supply=0.0):
    """one_gate.sp's body for a release_dac that holds its own mirror and has one probed unit, of bit 0."""
    replaced = [("xmir IREF VBN VCAS VDD VSS mirror\n", ""),
                ("OUTP OUTN VBN VCAS VDD VSS release_dac", "OUTP OUTN IREF VDD VSS release_dac"),
                (".nodeset v(VBN)=0.36 v(VCAS)=0.52\n", ""),
                ("let cs = v(xdac.xu3_0.cs)", f"let cs = v(xdac.xarr.{ARRAY_PROBE}_cs)"),
                ("let gp0 = v(xdac.gp0_0)", f"let gp0 = v(xdac.xarr.{ARRAY_PROBE}_gp)"),
                ("let gn0 = v(xdac.gn0_0)", f"let gn0 = v(xdac.xarr.{ARRAY_PROBE}_gn)\n"
                 f"let xp0 = v(xdac.xarr.{ARRAY_PROBE}_xp)\nlet xn0 = v(xdac.xarr.{ARRAY_PROBE}_xn)"),
                (" gp3 gn3 gp2 gn2 gp1 gn1 gp0 gn0", " gp0 gn0 xp0 xn0")]
    for old, new in replaced:
        if body.count(old) != 1:
            raise StudyError(f"one_gate.sp does not hold '{old.strip()}' once")
        body = body.replace(old, new)
    kept = []
    for line in body.split("\n"):
        if re.match(r"let g[pn][321] = ", line):
            continue
        kept.append(line)
    body = "\n".join(kept)
    if supply:
        # the drivers' own supply is read beside VDD, and the power counts it
        for old, new in (("let ivdd = i(vdd)", "let ivdd = i(vdd)\nlet ivsw = i(v.xdac.vsw)"),
                         (" idiff vdd ivdd ", " idiff vdd ivdd ivsw ")):
            if body.count(old) != 1:
                raise StudyError(f"one_gate.sp does not hold '{old.strip()}' once")
            body = body.replace(old, new)
    return body


def prepare(folder, candidate, corner, kind, cclock, lead, netlist, balance=None, phb_shift=0.0):
    lib, vdd, temp = CORNERS[corner]
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise StudyError("PDK_ROOT is not set")
    shutil.copy(Path(kit) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "cells.sp").write_text(netlist)
    if candidate.plan == "array":
        text = array_netlist(netlist, balance, candidate.supply)
    else:
        text, _ = floorplan.netlist(floorplan.FLOORPLANS[candidate.plan], candidate.pair, balance)
    (folder / "candidate.sp").write_text(text)
    (folder / "stages.sp").write_text(with_params((HERE / "stages.sp").read_text(), candidate.params))
    clocks = with_params((HERE / "clock_pairs.sp").read_text(),
                         {"lead": f"{lead * 1e12:.1f}p", "cclock": f"{cclock * 1e15:.1f}f",
                          "phb_shift": f"{phb_shift * 1e12:.1f}p"})
    (folder / "clock_pairs.sp").write_text(clocks)
    source, frames = bits(kind, vdd)
    (folder / "bits.sp").write_text(source)
    title, body = (HERE / "one_gate.sp").read_text().split("\n", 1)
    if candidate.plan == "array":
        body = array_deck(body, candidate.supply)
    stop = 50e-12 + frames * 2.5e-9 + 50e-12
    header = [f"{title}, {candidate.name} {kind} at {corner}", f".lib cornerMOSlv.lib {lib}", f".temp {temp}",
              f".param vdd={vdd}", ".include cells.sp", ".option klu"]
    # in a probe of an early candidate at tt, a 5 ps step with KLU gave the delays of a 2 ps step within 0.1 ps
    body = body.replace("tran 2p STOP 0 2p", f"tran 5p {stop * 1e9:.3f}n 0 5p")
    if "tran 5p" not in body:
        raise StudyError("one_gate.sp has no 'tran 2p STOP 0 2p' line")
    (folder / "deck.sp").write_text("\n".join(header) + "\n" + body)


def simulate(folder):
    env = dict(os.environ, PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True)
    (folder / "deck.log").write_text(done.stdout + done.stderr)
    data = folder / "transient.dat"
    if done.returncode != 0 or not data.is_file():
        raise StudyError(f"{folder / 'deck.sp'} failed, see deck.log")
    return transient.read(data)


# figures


def pin_capacitance(waves, vdd, window=200e-12):
    """{pin: charge into the pin over each rising edge of its driver, averaged and divided by vdd}.

    A phase pin rises once a frame and a complement falls; either way the charge moved in the edge,
    taken positive, over the supply is the pin's effective capacitance."""
    frames = transient.Frames(waves)
    time = frames.time
    result = {}
    for pin in PINS:
        phase = pin[:3]
        charges = []
        for edge in frames.phase_edges[phase]:
            if edge - window / 4 < time[0] or edge + window > time[-1]:
                continue
            charges.append(abs(transient.integral(time, transient.column(waves, "i" + pin), edge - window / 4,
                                                  edge + window)))
        if not charges:
            raise transient.Unreadable(f"no whole edge of {pin} in the waveform")
        result[pin] = float(np.mean(charges)) / vdd
    return result


def releases(frames):
    """(group, change, delay from the phase pin, delay from the sampling edge less the target) of every step,
    taking the first crossing after the group's phase edge."""
    found = []
    for frame, name, phase, change, target, level in frames.midpoints():
        edge = frames.phase_edge(phase, frame)
        crossed = transient.crossings(frames.time, frames.idiff, level, rising=change > 0)
        crossed = crossed[crossed > edge]
        if not len(crossed):
            raise transient.Unreadable(f"frame {frame}: the {name} step never crosses its midpoint after its phase")
        found.append((name, change, crossed[0] - edge, crossed[0] - target))
    return found


def spread(errors):
    """(spread, best lead shift, worst error at the best lead) of errors taken at one lead.

    A later phase edge (a shorter lead) moves every error by the same amount, so the best lead
    centres the errors, and the worst error left is half the spread."""
    if not errors:
        raise StudyError("no errors to judge")
    low, high = min(errors), max(errors)
    return high - low, (high + low) / 2, (high - low) / 2


def gate_crossings(waves, frames, bits=(3, 2, 1, 0)):
    """{(bit, 'rise' or 'fall'): voltage where GP and GN of the bit's first unit cross}, the first step of each."""
    result = {}
    time = frames.time
    for bit in bits:
        gp, gn = transient.column(waves, f"gp{bit}"), transient.column(waves, f"gn{bit}")
        for direction, rising in (("rise", True), ("fall", False)):
            found = transient.crossings(time, gp - gn, 0.0, rising=rising)
            found = found[found > frames.edges[1]]
            if len(found):
                result[(bit, direction)] = float(np.interp(found[0], time, gp))
    return result


def feedthrough(frames):
    """Largest departure of the output from its level in frames where no group steps, in A."""
    time, idiff = frames.time, frames.idiff
    worst = 0.0
    held = [frame for frame in range(1, len(frames.edges)) if frames.codes[frame] == frames.codes[frame - 1]]
    if not held:
        raise transient.Unreadable("no frame holds its code")
    for frame in held:
        inside = (time >= frames.edges[frame]) & (time < frames.stop(frame))
        level = frames.ideal(frames.codes[frame])
        worst = max(worst, float(np.abs(idiff[inside] - level).max()))
    return worst


def hold_excursions(frames):
    """{ps after PH1 falls: largest departure of the output from its frame's level after that fall, in A}.

    Frame k of the hold sweep toggles bit 3 HOLD_PS[k - 2] after PH1 falls; a stage that is still
    open lets the new bit through, and the output leaves the level that the frame's code gives."""
    time, idiff = frames.time, frames.idiff
    result = {}
    for frame, after in enumerate(HOLD_PS, start=2):
        if frame >= len(frames.edges):
            raise transient.Unreadable(f"the hold sweep has no frame {frame}")
        closed = frames.phase_edge("ph1", frame, frames.phase_ends)
        inside = (time >= closed) & (time < frames.stop(frame))
        result[after] = float(np.abs(idiff[inside] - frames.level(frame)).max())
    return result


def setup_time(frames):
    """(set-up in s, {(ahead in ps, direction): delay}) of the set-up sweep.

    The set-up time is the largest offset ahead of PH1 at which the release delay has moved more
    than 5 ps from its value with the bit set earliest, in either direction."""
    delays = {}
    for (name, change, delay, _), ahead in zip(releases(frames), SETUP_PS):
        delays[(ahead, "rise" if change > 0 else "fall")] = delay
    if len(delays) != len(SETUP_PS):
        raise transient.Unreadable(f"{len(delays)} steps in the set-up sweep, not {len(SETUP_PS)}")
    return setup_from(delays), delays


def setup_from(delays):
    """Set-up time from {(ahead in ps, direction): delay in s} (transient.setup_from)."""
    try:
        return transient.setup_from(delays)
    except transient.Unreadable as error:
        raise StudyError(str(error))


# runs


def run_all(jobs, workers):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(simulate, jobs))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--candidates", nargs="+", default=[name for name, candidate in CANDIDATES.items()
                                                             if candidate.plan != "array"], choices=list(CANDIDATES),
                        help="candidates to run; the default is those of attempt 2")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    parser.add_argument("--lead", type=float, default=LEAD * 1e12, help="lead of the runs in ps")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "release" / "study", help="folder of the runs")
    parser.add_argument("--array", type=Path, default=ROOT / "build" / "signoff" / "bitwise_dac" / "netlists" /
                        "release_array.spice", help="release_array as signoff extracted it, for the candidates of "
                        "attempt 3")
    parser.add_argument("--phb-shifts", action="store_true",
                        help="also run the timing deck with every PHB 10 ps early and 10 ps late")
    parser.add_argument("--kinds", nargs="+", default=list(KINDS), choices=list(KINDS), help="runs to make")
    parser.add_argument("--reread", action="store_true",
                        help="simulate nothing: read the waveforms that an earlier run left in --out and print its figures")
    args = parser.parse_args(argv)
    if args.reread:
        return reread(args)
    lead = args.lead * 1e-12
    out = args.out
    netlists = {}
    for name in args.candidates:
        candidate = CANDIDATES[name]
        if candidate.plan == "array":
            try:
                text = args.array.read_text()
            except OSError as error:
                raise StudyError(f"{args.array}: {error.strerror}")
            netlists[name] = edits.EDITS[candidate.edit](text) if candidate.edit else text
        else:
            netlists[name] = cells(candidate.switch)

    # pin loads first: the lighter phase nets then get a dummy load up to the heaviest, which the
    # sampling clock's driver also carries
    first = [(name, out / name / "pins") for name in args.candidates]
    for name, folder in first:
        prepare(folder, CANDIDATES[name], "tt", "timing", PROVISIONAL_CCLOCK, lead, netlists[name])
    waves = run_all([folder for _, folder in first], args.jobs)
    cclock, balance = {}, {}
    for (name, _), wave in zip(first, waves):
        loads = pin_capacitance(wave, CORNERS["tt"][1])
        for pin, value in loads.items():
            print(f"{name}.tt.{pin}_ff = {value * 1e15:.1f}")
        cclock[name], balance[name] = balanced(loads)
        print(f"{name}.cclock_ff = {cclock[name] * 1e15:.1f}")

    shifts = (0.0,) + (PHB_SHIFTS if args.phb_shifts else ())
    plan = [(name, corner, kind, shift) for name in args.candidates for kind in args.kinds
            for corner in KINDS[kind] for shift in (shifts if kind == "timing" else (0.0,))]
    folders = [out / name / f"{kind}_{corner}{shift_tag(shift)}" for name, corner, kind, shift in plan]
    for (name, corner, kind, shift), folder in zip(plan, folders):
        prepare(folder, CANDIDATES[name], corner, kind, cclock[name], lead, netlists[name], balance[name], shift)
    results = dict(zip(plan, run_all(folders, args.jobs)))
    for name in args.candidates:
        figures(name, results, lead, args.kinds, shifts, balance[name])
    return 0


def reread(args):
    """Figures of the runs that an earlier study left in args.out, with the same candidates, kinds and shifts."""
    shifts = (0.0,) + (PHB_SHIFTS if args.phb_shifts else ())
    results = {}
    for name in args.candidates:
        for kind in args.kinds:
            for corner in KINDS[kind]:
                for shift in (shifts if kind == "timing" else (0.0,)):
                    data = args.out / name / f"{kind}_{corner}{shift_tag(shift)}" / "transient.dat"
                    results[(name, corner, kind, shift)] = transient.read(data)
    for name in args.candidates:
        pins = transient.read(args.out / name / "pins" / "transient.dat")
        _, balance = balanced(pin_capacitance(pins, CORNERS["tt"][1]))
        figures(name, results, args.lead * 1e-12, args.kinds, shifts, balance)
    return 0


def balanced(loads):
    """(heaviest pin load, {PIN: dummy load that brings it to the heaviest}) from {pin: load} in F."""
    heaviest = max(loads.values())
    return heaviest, {pin.upper(): heaviest - value for pin, value in loads.items()}


def shift_tag(shift):
    return "" if not shift else f"_phb{shift * 1e12:+.0f}"


def delays_by_step(frames):
    """{(group, 'rise' or 'fall', size of the step): [delay from the phase pin]} of a timing run."""
    found = {}
    for group, change, delay, _ in releases(frames):
        key = (group, "rise" if change > 0 else "fall", abs(change))
        found.setdefault(key, []).append(delay)
    return found


def agreement(frames):
    """(worst rise against fall of one step, worst group against group) in s, of a timing run's releases.

    Rise against fall compares the mean rising and falling delay of each step size of each group;
    group against group compares the groups' mean delays over both directions."""
    steps = delays_by_step(frames)
    pairs = {}
    for (group, direction, size), values in steps.items():
        pairs.setdefault((group, size), {})[direction] = float(np.mean(values))
    turns = [abs(pair["rise"] - pair["fall"]) for pair in pairs.values() if len(pair) == 2]
    if not turns:
        raise StudyError("no step of the timing run both rises and falls")
    groups = {}
    for (group, _, _), values in steps.items():
        groups.setdefault(group, []).extend(values)
    means = [float(np.mean(values)) for values in groups.values()]
    return max(turns), max(means) - min(means)


def figures(name, results, lead, kinds, shifts, balance=None):
    """Print the figures of one candidate's runs; balance gives the bench's dummy load on each phase pin in F."""
    candidate = CANDIDATES[name]
    probed = (ARRAY_PROBE_BIT,) if candidate.plan == "array" else (3, 2, 1, 0)
    best = setup = None
    if "timing" in kinds:
        errors, bench, pin_delays = [], [], {}
        shifted = {shift: [] for shift in shifts}
        for corner in CORNERS:
            for shift in shifts:
                frames = transient.Frames(results[(name, corner, "timing", shift)])
                shifted[shift] += [error for _, _, _, error in releases(frames)]
            wave = results[(name, corner, "timing", 0.0)]
            frames = transient.Frames(wave)
            if corner == "tt":
                for pin, value in pin_capacitance(wave, CORNERS["tt"][1]).items():
                    print(f"{name}.tt.{pin}_balanced_ff = {value * 1e15:.1f}")
            for group, change, delay, error in releases(frames):
                direction = "rise" if change > 0 else "fall"
                print(f"{name}.{corner}.{group}_{direction}_{abs(change)}.delay_ps = {delay * 1e12:.1f}")
                print(f"{name}.{corner}.{group}_{direction}_{abs(change)}.error_ps = {error * 1e12:.1f}")
                errors.append(error)
                pin_delays.setdefault(corner, []).append(delay)
            turn, groups = agreement(frames)
            print(f"{name}.{corner}.rise_fall_ps = {turn * 1e12:.1f}")
            print(f"{name}.{corner}.group_ps = {groups * 1e12:.1f}")
            bench += [error for _, _, error, _, _ in transient.timing(frames)]
            for (bit, direction), volts in gate_crossings(wave, frames, probed).items():
                print(f"{name}.{corner}.bit{bit}_{direction}.crossing_v = {volts:.3f}")
            lowest = transient.column(wave, "cs")[frames.time >= frames.edges[1]].min()
            print(f"{name}.{corner}.cs_min_v = {lowest:.3f}")
        width, shift, worst = spread(errors)
        print(f"{name}.spread_ps = {width * 1e12:.1f}")
        best = lead + shift
        print(f"{name}.best_lead_ps = {best * 1e12:.1f}")
        print(f"{name}.worst_error_at_best_lead_ps = {worst * 1e12:.1f}")
        for phb, found in shifted.items():
            if phb:
                print(f"{name}.phb{phb * 1e12:+.0f}ps.spread_ps = {spread(found)[0] * 1e12:.1f}")
        every = [error for found in shifted.values() for error in found]
        print(f"{name}.phb_all.spread_ps = {spread(every)[0] * 1e12:.1f}")
        rule = float(np.mean(pin_delays["ss"] + pin_delays["ff"]))
        at_rule = [error - (rule - lead) for error in errors]
        print(f"{name}.plan_lead_ps = {rule * 1e12:.1f}")
        print(f"{name}.worst_error_at_plan_lead_ps = {max(at_rule, key=abs) * 1e12:.1f}")
        print(f"{name}.bench_worst_error_at_best_lead_ps = {max((e - shift for e in bench), key=abs) * 1e12:.1f}")
    if "settle" in kinds:
        for corner in CORNERS:
            frames = transient.Frames(results[(name, corner, "settle", 0.0)])
            times = transient.settling(frames)
            worst = max(times, key=lambda item: item[2])
            print(f"{name}.{corner}.settle_worst_ps = {worst[2] * 1e12:.1f}"
                  f"{'' if worst[3] else ' (not settled in its window, a lower bound)'}")
            print(f"{name}.{corner}.feedthrough_ua = {feedthrough(frames) * 1e6:.1f}")
    if "power" in kinds:
        power = results[(name, "ff", "power", 0.0)]
        frames = transient.Frames(power)
        drawn = transient.mean_over(frames.time, -transient.column(power, "ivdd"), frames.edges[1], frames.end)
        print(f"{name}.ff.vdd_ua = {drawn * 1e6:.1f}")
        drawn = transient.power(power, frames)
        if candidate.supply:
            own = candidate.supply * transient.mean_over(frames.time, -transient.column(power, "ivsw"),
                                                         frames.edges[1], frames.end)
            print(f"{name}.ff.vsw_uw = {own * 1e6:.1f}")
            drawn += own
        print(f"{name}.ff.power_uw = {drawn * 1e6:.1f}")
        # the bench's dummy loads sit on the pins, and the clock generator's drivers, sized for each pin, carry none
        vdd = CORNERS["ff"][1]
        dummy = sum((balance or {}).values()) * vdd ** 2 / (frames.edges[1] - frames.edges[0])
        pins = phase_power(power, frames, vdd)
        print(f"{name}.ff.phase_pins_uw = {(pins - dummy) * 1e6:.1f}")
        print(f"{name}.ff.phase_dummy_uw = {dummy * 1e6:.1f}")
    if "setup" in kinds:
        setup, delays = setup_time(transient.Frames(results[(name, "ss", "setup", 0.0)]))
        for (ahead, direction), delay in sorted(delays.items(), reverse=True):
            print(f"{name}.ss.setup_{ahead}ps_{direction}.delay_ps = {delay * 1e12:.1f}")
        print(f"{name}.ss.setup_ps = {setup * 1e12:.1f}")
    if best is not None and setup is not None:
        for group, deadline in leads.deadlines(best * 1e12, setup * 1e12).items():
            print(f"{name}.{group}.deadline_ps = {deadline:.1f}")
    if "hold" in kinds:
        for after, excursion in hold_excursions(transient.Frames(results[(name, "ff", "hold", 0.0)])).items():
            print(f"{name}.ff.hold_{after}ps_ua = {excursion * 1e6:.1f}")


def phase_power(waves, frames, vdd):
    """Power that the six phase pins draw from the clock drivers' supply, in W (transient.phase_power)."""
    return transient.phase_power(waves, frames, vdd, PINS)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StudyError, transient.Unreadable) as error:
        print(f"study: {error}", file=sys.stderr)
        sys.exit(1)
