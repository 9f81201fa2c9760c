#!/usr/bin/env python3
"""Release timing of edited copies of the extracted block at tt, ss and ff, with the outputs at 0.6 V and at
both ends of their range (attempts 4 to 6 of Release path).

    .venv/bin/python benches/release/block_study.py --candidates drawn low_swing --vsw ss=0.9 tt=0.8 ff=0.72

Each run takes the header and the extracted netlist of one corner's timing run in a sign-off run
(--run), edits the netlist (edits.py), and runs benches/timing.sp or benches/timing_range.sp on it.
The figures are the errors reckoned from the phase pins, printed as 'candidate.case.corner.name =
value' lines and summed up for each candidate; the runs stay in build/release/attempt4 unless --out
names another folder.
"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))

import edits  # noqa: E402
import transient  # noqa: E402

CELL = "bitwise_dac"
CORNERS = ("tt", "ss", "ff")
# case: (deck, output sources in V or None for the deck's own, report of benches/transient.py or None for the
# figures that the deck prints itself)
CASES = {"timing": ("benches/timing.sp", None, "timing"),
         "low": ("benches/timing_range.sp", 0.43, "range"),
         "high": ("benches/timing_range.sp", 0.8, "range"),
         "settle": ("benches/settle.sp", None, "settle"),
         "power": ("benches/power.sp", None, "power"),
         "setup": ("benches/setup.sp", None, "setup"),
         "fullscale": ("benches/fullscale.sp", None, None),
         "compliance": ("benches/compliance.sp", None, None)}
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
GROUPS = ("msb", "bit2", "lsb")
TIMEOUT = 3600  # s, one ngspice run


def drawn(text, levels):
    return text


def low_swing(text, levels):
    """The switch drivers' PMOS on VSW, an ideal source of the corner's level through 1 ohm."""
    return edits.low_swing(text, cell=CELL, source="{vsw}")


def cascoded(text, levels):
    """An NMOS of the switch's size between every switch and its output, its gate on the corner's level."""
    return edits.cascoded(text, cell=CELL, bias="{vco}")


def kept1(text, levels):
    """As cascoded, with 1 uA from every cascode's source to VSS."""
    return edits.kept(text, "1u", cell=CELL, bias="{vco}")


def kept3(text, levels):
    """As cascoded, with 3 uA from every cascode's source to VSS."""
    return edits.kept(text, "3u", cell=CELL, bias="{vco}")


def direct_kept1(text, levels):
    """direct and kept1 together."""
    return edits.kept(edits.direct(text, cell=CELL), "1u", cell=CELL, bias="{vco}")


def direct_kept05(text, levels):
    """direct, with cascodes and 0.5 uA from every cascode's source to VSS."""
    return edits.kept(edits.direct(text, cell=CELL), "0.5u", cell=CELL, bias="{vco}")


def drained(text, levels):
    """attempt 6 as drawn, with a tenth of the wiring capacitance on every switch's drain."""
    return edits.drained(text, 0.1, cell=CELL)


def narrow2(text, levels):
    """Every switch at half its width, W 2.5 um."""
    return edits.narrowed(text, 2, cell=CELL)


def narrow4(text, levels):
    """Every switch at a quarter of its width, W 1.25 um."""
    return edits.narrowed(text, 4, cell=CELL)


def direct(text, levels):
    """Every switch gate driven straight from the other rail's stage output, without the static drivers."""
    return edits.direct(text, cell=CELL)


def regulated(text, levels):
    """The switch drivers' PMOS on VSW from the transistor-level regulator of edits.py."""
    return edits.regulated(text, cell=CELL)


CANDIDATES = {"drawn": (drawn, None), "low_swing": (low_swing, "vsw"), "cascoded": (cascoded, "vco"),
              "regulated": (regulated, None), "narrow2": (narrow2, None), "narrow4": (narrow4, None),
              "direct": (direct, None), "kept1": (kept1, "vco"), "kept3": (kept3, "vco"),
              "direct_kept1": (direct_kept1, "vco"), "direct_kept05": (direct_kept05, "vco"),
              "drained": (drained, None)}
SUPPLIED = ("low_swing", "regulated")  # candidates whose switch drivers pull up to VSW


def levels(words):
    """{corner: volts} from words such as 'tt=0.8'; every corner must be named once."""
    found = {}
    for word in words or ():
        corner, _, value = word.partition("=")
        if corner not in CORNERS or corner in found:
            raise ValueError(f"'{word}' does not name one corner of {', '.join(CORNERS)} once")
        try:
            found[corner] = float(value)
        except ValueError:
            raise ValueError(f"'{word}' does not give a level in V")
    if found and set(found) != set(CORNERS):
        raise ValueError(f"levels are given for {', '.join(sorted(found))}, not for every corner")
    return found


def header(run, corner):
    """The lines of the sign-off timing run's deck ahead of its netlist: models, corner, supply, clock generator."""
    path = Path(run) / "spec" / "timing" / corner / "run.sp"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise transient.Unreadable(f"{path}: {error.strerror}")
    for index, line in enumerate(lines):
        if line.startswith(".include cells.spice"):
            return lines[1:index]
    raise transient.Unreadable(f"{path}: no .include cells.spice")


def flattened(line):
    """A .nodeset line with each probe's path below the block joined by underscores, as the flat extraction
    names the nets of its cells (xdac.xarray.VBN is xdac.xarray_VBN)."""
    if not line.lower().startswith(".nodeset"):
        return line
    words = []
    for word in line.split():
        if word.lower().startswith("v(xdac."):
            inside, _, rest = word[len("v(xdac."):].partition(")")
            word = f"v(xdac.{inside.replace('.', '_')}){rest}"
        words.append(word)
    return " ".join(words)


def deck(case, head, params, supply=False):
    """A case's deck: its title, the run's header, the edited netlist, the parameters and the bench body.

    With supply, a deck that prints its own figures also prints the drivers' supply as vsw_v."""
    path, vout, report = CASES[case]
    title, body = (ROOT / path).read_text().split("\n", 1)
    body = [flattened(line) for line in body.splitlines()]
    if supply and report is None:
        end = max(index for index, line in enumerate(body) if line.strip().lower() == ".end")
        body[end:end] = [".control", "let vsw_v = v(xdac.VSW)", "print vsw_v", ".endc"]
    values = dict(params, **({} if vout is None else {"vout": vout}))
    lines = [title, *head, ".include cells.spice"] + [f".param {name}={value}" for name, value in values.items()]
    return "\n".join(lines + body) + "\n"


def prepare(folder, run, candidate, corner, case, level):
    edit, parameter = CANDIDATES[candidate]
    netlist = Path(run) / "spec" / "timing" / corner / "cells.spice"
    try:
        text = netlist.read_text()
    except OSError as error:
        raise transient.Unreadable(f"{netlist}: {error.strerror}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(edit(text, level))
    params = {} if parameter is None else {parameter: level}
    (folder / "run.sp").write_text(deck(case, header(run, corner), params, supply=candidate in SUPPLIED))


def simulate(folder, run):
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(Path(run).resolve() / "spice"))
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=TIMEOUT, env=environment)
    except subprocess.TimeoutExpired:
        raise transient.Unreadable(f"{folder}: ngspice did not finish in {TIMEOUT} s")
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise transient.Unreadable(f"{folder}: ngspice exited with {done.returncode}")


def figures(folder, case):
    """{name: [values]} that benches/transient.py reports for the run in folder, or that its deck printed."""
    found = {}
    if CASES[case][2] is None:
        for name, value in FIGURE.findall((folder / "run.log").read_text()):
            found.setdefault(name, []).append(float(value))
        if not found:
            raise transient.Unreadable(f"{folder}: the deck printed no figure")
        return found
    for line in transient.report(CASES[case][2], transient.read(folder / "transient.dat")):
        if not line.startswith("*"):
            name, value = line.split(" = ")
            found.setdefault(name, []).append(float(value))
    return found


def summary(results):
    """(least, greatest) pin error of a candidate over every corner, case, group and step."""
    errors = [value for found in results.values() for group in GROUPS for value in found.get(f"{group}_error_ps", [])]
    if not errors:
        raise transient.Unreadable("no pin error in the runs")
    return min(errors), max(errors)


def main(argv=None):
    parser = argparse.ArgumentParser(description="release timing of edited copies of the extracted block")
    parser.add_argument("--candidates", nargs="+", default=["drawn"], choices=list(CANDIDATES))
    parser.add_argument("--cases", nargs="+", default=list(CASES), choices=list(CASES))
    parser.add_argument("--vsw", nargs="*", help="the low-swing supply of each corner, as tt=0.8 ss=0.9 ff=0.72")
    parser.add_argument("--vco", nargs="*", help="the output cascodes' gate of each corner, as tt=0.79 ss=0.79 ff=0.79")
    parser.add_argument("--run", default="build/signoff/bitwise_dac", help="the sign-off run whose extraction is edited")
    parser.add_argument("--out", default="build/release/attempt4")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--reread", action="store_true", help="print the figures of the runs again")
    args = parser.parse_args(argv)
    try:
        given = {"vsw": levels(args.vsw), "vco": levels(args.vco)}
    except ValueError as error:
        print(f"block_study: {error}", file=sys.stderr)
        return 2
    for candidate in args.candidates:
        parameter = CANDIDATES[candidate][1]
        if parameter and not given[parameter]:
            print(f"block_study: {candidate} needs --{parameter} for every corner", file=sys.stderr)
            return 2
    runs = [(candidate, case, corner) for candidate in args.candidates for case in args.cases for corner in CORNERS]
    folder = lambda candidate, case, corner: Path(args.out) / candidate / case / corner

    def one(key):
        candidate, case, corner = key
        parameter = CANDIDATES[candidate][1]
        level = given[parameter][corner] if parameter else None
        if not args.reread:
            prepare(folder(*key), args.run, candidate, corner, case, level)
            simulate(folder(*key), args.run)
        return figures(folder(*key), case)

    try:
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            results = dict(zip(runs, pool.map(one, runs)))
    except (OSError, transient.Unreadable, edits.EditError) as error:
        print(f"block_study: {error}", file=sys.stderr)
        return 1
    for (candidate, case, corner), found in results.items():
        if CASES[case][2] is None:
            for name, values in found.items():
                print(f"{candidate}.{case}.{corner}.{name} = {', '.join(f'{value:.6g}' for value in values)}")
            continue
        if CASES[case][2] not in ("timing", "range"):
            for name, values in found.items():
                print(f"{candidate}.{case}.{corner}.{name} = {min(values):.6g} .. {max(values):.6g}")
            continue
        for group in GROUPS:
            errors = found[f"{group}_error_ps"]
            print(f"{candidate}.{case}.{corner}.{group}_error_ps = {min(errors):.2f} .. {max(errors):.2f}")
        if "outputs_low_v" in found:
            print(f"{candidate}.{case}.{corner}.outputs_v = {found['outputs_low_v'][0]:.4f} .. "
                  f"{found['outputs_high_v'][0]:.4f}")
    for candidate in args.candidates:
        if not any(CASES[case][2] in ("timing", "range") for case in args.cases):
            continue
        least, greatest = summary({key: found for key, found in results.items() if key[0] == candidate})
        print(f"{candidate}.pin_error_ps = {least:.2f} .. {greatest:.2f}")
        print(f"{candidate}.spread_ps = {greatest - least:.2f}")
        print(f"{candidate}.worst_at_best_lead_ps = {(greatest - least) / 2:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
