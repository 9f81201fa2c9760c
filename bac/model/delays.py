import csv
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import cifb, msa
from .ntf import synthesize_ntf
from .simulate import simulate

TS_PS = 2500.0
ORDER = 2
DBFS = -2.0
GROUPS = ((3,), (2,), (1, 0))
TIMING = (("phase_msb", 0.25), ("phase_bit2", 0.5), ("phase_lsb", 0.75))
CORNERS = ("tt", "ss", "ff")
COLUMNS = ["row", "where", "value", "unit", "netlist"]


@dataclass(frozen=True)
class Timing:
    """Errors in ps of one group's 50 % crossing from its target phase (in Ts) at one corner."""

    row: str
    corner: str
    target: float
    errors: tuple

    @property
    def mean(self):
        return sum(self.errors) / len(self.errors)

    @property
    def worst(self):
        """Error farthest from the target, the later one of two equal ones."""
        return max(self.errors, key=lambda error: (abs(error), error))

    def delay(self, error):
        return self.target + error / TS_PS


def read_timing(path, gds=None):
    """Timing rows of a sign-off values.csv as {corner: (Timing of MSB, bit 2, LSB group)}.

    With gds the file must not be older than it.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing: run make signoff")
    if gds is not None:
        gds = Path(gds)
        if not gds.is_file():
            raise ValueError(f"{gds} is missing: run make signoff")
        if path.stat().st_mtime < gds.stat().st_mtime:
            raise ValueError(f"{path} is older than {gds}: run make signoff")

    found = {(row, corner): [] for row, _ in TIMING for corner in CORNERS}
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != COLUMNS:
        raise ValueError(f"{path} does not begin with the header {','.join(COLUMNS)}")
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(COLUMNS):
            raise ValueError(f"{path} line {number} is garbled: {len(line)} fields, not {len(COLUMNS)}")
        row, where, value, unit, netlist = line
        if (row, where) not in found:
            continue
        try:
            error = float(value)
        except ValueError:
            error = math.nan
        if not math.isfinite(error) or unit != "ps" or netlist != "layout":
            raise ValueError(f"{path} line {number} is garbled: {','.join(line)} is no error in ps of the extracted block")
        found[row, where].append(error)

    missing = [f"{row} at {corner}" for (row, corner), errors in found.items() if not errors]
    if missing:
        raise ValueError(f"{path} has no timing row {', '.join(missing)}")
    return {corner: tuple(Timing(row, corner, target, tuple(found[row, corner])) for row, target in TIMING)
            for corner in CORNERS}


def mistimed(loop, targets, delays):
    """loop with its coefficients kept and every feedback edge at a target moved to the matching delay."""
    table = loop.delays.copy()
    for target, delay in zip(targets, delays):
        table[np.isclose(loop.delays, target, rtol=0, atol=1e-12)] = delay
    return cifb.Loop(loop.name, loop.groups, loop.coefficients, table, loop.input_gain)


@dataclass
class Result:
    corner: str
    combined: str
    paths: str
    delays: tuple
    fault: str = ""
    sqnr: float = math.nan
    swings: tuple = ()
    msa: float = math.nan


def fault(delays):
    """Why the model cannot run these group delays in Ts, or '' when it can."""
    try:
        cifb.check_delays(list(delays), len(GROUPS))
    except ValueError as error:
        return str(error)
    return ""


def cases(timings):
    """(corner, 'mean' or 'worst', delays in Ts) of the targets and of every corner."""
    yield "target", "", tuple(target for _, target in TIMING)
    for corner in CORNERS:
        for combined in ("mean", "worst"):
            yield corner, combined, tuple(timing.delay(getattr(timing, combined)) for timing in timings[corner])


def delay_study(timings, frames=2 ** 14, msa_frames=msa.FRAMES, lowest=-20.0):
    """SQNR at -2 dBFS, swings and MSA of both bitwise loops, designed for the target phases and
    run with the extracted delays. Delays that leave (0, Ts) or break the MSB-to-LSB order are
    reported as a fault and not run."""
    coefficients = cifb.cifb_coefficients(synthesize_ntf(ORDER, msa.OSR, msa.H_INF))
    grid = msa.levels(lowest)
    _, clip = msa.scaling(cifb.eld_free(coefficients), msa.levels(min(lowest, -10.0)), msa_frames)
    targets = tuple(target for _, target in TIMING)
    results = []
    for corner, combined, delays in cases(timings):
        for paths in ("all", "inner"):
            result = Result(corner, combined, paths, delays, fault(delays))
            results.append(result)
            if result.fault:
                continue
            loop = mistimed(cifb.bitwise(coefficients, GROUPS, targets, paths), targets, delays)
            tone = msa.tone_bin(frames)
            run = simulate(loop, frames, msa.OSR, DBFS, tone)
            result.sqnr = float(msa.sweep_sqnr(run.codes[None], tone)[0])
            result.swings = tuple(swing.largest for swing in run.swing())
            try:
                result.msa, _, _ = msa.loop_msa(loop, grid, msa_frames, clip)
            except ValueError as error:
                result.fault = str(error)
    return clip, results


def timing_table(timings):
    lines = ["group        target Ts  corner  values  mean ps  worst ps  mean Ts  worst Ts"]
    for corner in CORNERS:
        for timing in timings[corner]:
            lines.append(f"{timing.row:<11}  {timing.target:<9g}  {corner:<6}  {len(timing.errors):<6}  "
                         f"{timing.mean:<7.1f}  {timing.worst:<8.1f}  {timing.delay(timing.mean):<7.4f}  "
                         f"{timing.delay(timing.worst):.4f}")
    return lines


def report(source, timings, clip, results, frames, msa_frames):
    lines = [f"extracted group delays from {source}, Ts = {TS_PS:g} ps", ""]
    lines += timing_table(timings)
    lines += ["", f"order {ORDER}, coefficients for the targets 0.25/0.5/0.75 Ts (bits 1 and 0 grouped); "
              f"SQNR and largest |output| at {DBFS:g} dBFS in bin {msa.tone_bin(frames)} over {frames} frames; MSA over {msa_frames} frames, "
              f"clipped at {', '.join(f'{value:.3f}' for value in clip)}", ""]
    header = ("delays", "combined", "paths", "delays Ts", "SQNR dB", "int. 1", "int. 2", "MSA dBFS", "fault")
    rows = []
    for result in results:
        row = [result.corner, result.combined, {"all": "III-A", "inner": "III-B"}[result.paths],
               "/".join(f"{delay:.4f}" for delay in result.delays)]
        row += [f"{result.sqnr:.2f}" if math.isfinite(result.sqnr) else "not run"]
        row += [f"{swing:.3f}" for swing in result.swings] or ["", ""]
        row += [f"{result.msa:.2f}" if math.isfinite(result.msa) else "", result.fault]
        rows.append(row)
    widths = [max(len(row[column]) for row in rows + [list(header)]) for column in range(len(header))]
    for row in [list(header)] + rows:
        lines.append("  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip())
    return "\n".join(lines)


def run_delays(values, gds, frames, msa_frames, lowest):
    timings = read_timing(values, gds)
    clip, results = delay_study(timings, frames, msa_frames, lowest)
    print(report(values, timings, clip, results, frames, msa_frames))
    return 1 if any(result.fault for result in results) else 0
