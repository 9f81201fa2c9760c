import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import gdsio
from . import cifb
from .ntf import synthesize_ntf
from .simulate import BINS, COARSE, simulate, sqnr

ORDER = 2
OSR = 16
H_INF = 3.5
DBFS = -2.0
PAPER_DELAYS = ([[3], [2], [1], [0]], [0.2, 0.4, 0.6, 0.8])
DAC_DELAYS = ([[3], [2], [1, 0]], [0.25, 0.5, 0.75])
# bitwise ELD paper, Section IV-A, as its text states them beside Fig. 4
PAPER = {
    "direct": "int. 1 about +40 % vs ELD-free, int. 2 about 2.2x ELD-free",
    "all": "int. 1 about -20 % vs direct path, int. 2 -40 % vs direct path",
    "inner": "int. 1 about +40 % vs ELD-free, int. 2 -40 % vs direct path",
}


@dataclass
class Case:
    kind: str
    loop: cifb.Loop
    swings: list
    sqnr: float
    seconds: float
    run: object

    @property
    def largest_delay(self):
        return float(self.loop.delays.max())


def loops(coefficients):
    """The compared loops as (kind, Loop): ELD-free, then the paper's delays, then the DAC's phases."""
    cases = [("free", cifb.eld_free(coefficients))]
    for groups, delays in (PAPER_DELAYS, DAC_DELAYS):
        cases.append(("direct", cifb.direct_path(coefficients, delays[-1])))
        cases.append(("all", cifb.bitwise(coefficients, groups, delays, "all")))
        cases.append(("inner", cifb.bitwise(coefficients, groups, delays, "inner")))
    return cases


def swing_study(frames=2 ** 16):
    """Every case run for frames Ts with the band-edge sine at -2 dBFS, each timed from simulation to SQNR."""
    ntf = synthesize_ntf(ORDER, OSR, H_INF)
    coefficients = cifb.cifb_coefficients(ntf)
    cases = []
    for kind, loop in loops(coefficients):
        begin = time.perf_counter()
        run = simulate(loop, frames, OSR, DBFS)
        swings = run.swing()
        in_band = sqnr(run, OSR)
        cases.append(Case(kind, loop, swings, in_band, time.perf_counter() - begin, run))
    return ntf, coefficients, cases


def reference(cases, case):
    """The direct-path case with the same largest delay as case."""
    for other in cases:
        if other.kind == "direct" and np.isclose(other.largest_delay, case.largest_delay):
            return other
    raise ValueError(f"no direct-path case at {case.largest_delay:g} Ts for {case.loop.name}")


def change(value, base):
    return f"{round(100 * (value / base - 1)):+d} %"


def report(ntf, coefficients, cases):
    free = next(case for case in cases if case.kind == "free")
    lines = [
        f"NTF order {ntf.order}, OSR {ntf.osr:g}, |H_inf| {ntf.h_inf:g}: "
        f"D(z) = {' '.join(f'{value:+.6f}' for value in ntf.denominator)}",
        f"k1 = {coefficients[1]:.6f}, k2 = {coefficients[2]:.6f}; "
        f"{free.run.frames} frames, input {DBFS:g} dBFS at fs / {2 * OSR}",
        "largest |output| of each integrator on the 10 fs grid, in DAC full scale",
        "",
    ]
    header = ("case", "int. 1", "vs ELD-free", "vs direct", "int. 2", "vs ELD-free", "vs direct", "SQNR dB", "time",
              "paper (comparison only)")
    rows = []
    for case in cases:
        base = None if case.kind == "free" else reference(cases, case)
        row = [case.loop.name + (" (bits 1, 0 grouped)" if len(case.loop.groups) == 3 else "")]
        for integrator, swing in enumerate(case.swings):
            row.append(f"{swing.largest:.3f}")
            row.append("" if case.kind == "free" else change(swing.largest, free.swings[integrator].largest))
            row.append("" if case.kind in ("free", "direct") else change(swing.largest, base.swings[integrator].largest))
        row += [f"{case.sqnr:.2f}", f"{case.seconds / free.seconds:.2f}", PAPER.get(case.kind, "")]
        rows.append(tuple(row))
    widths = [max(len(row[column]) for row in rows + [header]) for column in range(len(header))]
    for row in [header] + rows:
        lines.append("  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip())
    lines += ["", f"time: run time over the ELD-free run's {free.seconds:.2f} s (simulation, swing and SQNR)"]
    return "\n".join(lines)


def write_png(figure, path):
    """Save figure to path through a temporary name."""
    return gdsio.replace(path, lambda name: figure.savefig(name, format="png", dpi=120))


def write_histograms(cases, folder):
    """One PNG per integrator with the output histogram of every case, sampled at Ts / 250.

    The upper panel holds the paper's delays and the lower one the DAC's phases, each with the ELD-free case.
    """
    from matplotlib.figure import Figure

    centres = (BINS[:-1] + BINS[1:]) / 2
    panels = (("paper's delays", PAPER_DELAYS[1][-1]), ("DAC phases", DAC_DELAYS[1][-1]))
    paths = []
    for integrator in range(ORDER):
        figure = Figure(figsize=(8, 7))
        for row, (title, delay) in enumerate(panels):
            axes = figure.add_subplot(2, 1, row + 1)
            for case in cases:
                if case.kind == "free" or np.isclose(case.largest_delay, delay):
                    counts = case.run.histograms()[integrator]
                    axes.step(centres, counts / counts.sum(), where="mid", label=case.loop.name)
            axes.set_title(title, fontsize=9)
            axes.set_xlim(-2.5, 2.5)
            axes.set_ylabel(f"fraction (grid Ts / {COARSE})")
            axes.legend(fontsize=7)
        axes.set_xlabel(f"integrator {integrator + 1} output (DAC full scale)")
        figure.tight_layout()
        paths.append(write_png(figure, Path(folder) / f"integrator{integrator + 1}_swing.png"))
    return paths


def run_swing(frames, folder):
    ntf, coefficients, cases = swing_study(frames)
    print(report(ntf, coefficients, cases))
    for path in write_histograms(cases, folder):
        print(f"histogram: {path}")
    return 0
