import math
import numbers
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import cifb
from .cifb import LEVELS
from .ntf import number, synthesize_ntf
from .simulate import Frame, check_frames, propagators, simulate, sine_states

OSR = 16
H_INF = 3.5
ORDERS = (2, 3, 4)
STEP = 0.05
AVERAGE = 5
LOWEST = -30.0
SUBSTEPS = 20
FRAMES = 2 ** 13
UNMODELLED = ("differentiator", "feed-in")
PAPER_DELAYS = ([[3], [2], [1], [0]], [0.2, 0.4, 0.6, 0.8])
DAC_DELAYS = ([[3], [2], [1, 0]], [0.25, 0.5, 0.75])
TABLE = Path(__file__).resolve().parents[2] / "tests" / "fixtures" / "paper_table_one.csv"


def substeps_of(frame, substeps):
    """(segment, length) of every sub-step of one frame: each segment between feedback edges in
    equal parts no longer than Ts / substeps."""
    ends = np.append(frame.starts[1:], 1.0)
    steps = []
    for segment, (start, end) in enumerate(zip(frame.starts, ends)):
        count = max(1, math.ceil((end - start) * substeps - 1e-9))
        steps += [(segment, (end - start) / count)] * count
    return steps


def tone_bin(frames, osr=OSR):
    """Highest prime bin at or below the band edge.

    A tone at the band edge itself repeats every 2 osr frames, and a loop that clips can then lock
    into a square wave whose harmonics all lie out of band, which reads as a very high SQNR.
    """
    frames, edge = check_frames(frames, osr)
    return max(bin for bin in range(2, edge + 1) if all(bin % factor for factor in range(2, math.isqrt(bin) + 1)))


def sweep(loop, dbfs, frames, clip=None, osr=OSR, substeps=SUBSTEPS, tone=None):
    """Output codes [level, frame] of the loop for every input level in dbfs, all levels at once.

    The sine (at bin tone, the band edge unless given) and the DACs are integrated exactly over each sub-step. With clip (one level
    per integrator, in DAC full scale) every integrator output is held inside +-clip at the end of
    each sub-step. Without it the codes equal those of simulate().
    """
    frames, edge = check_frames(frames, osr)
    tone = edge if tone is None else tone
    dbfs = np.atleast_1d(np.asarray(dbfs, dtype=float))
    if dbfs.ndim != 1 or not np.all(np.isfinite(dbfs)) or np.any(dbfs > 0):
        raise ValueError(f"input levels must be finite and at most 0 dBFS, not {dbfs!r}")
    if isinstance(substeps, bool) or not isinstance(substeps, numbers.Integral) or substeps <= 0:
        raise ValueError(f"substeps must be a positive whole number, not {substeps!r}")
    order = loop.order
    if clip is not None:
        clip = np.asarray(clip, dtype=float)
        if clip.shape != (order,) or not np.all(clip > 0) or not np.all(np.isfinite(clip)):
            raise ValueError(f"clip must hold one positive level per integrator, not {clip!r}")
    if np.any((loop.delays[0] == 0) & (loop.coefficients[0] != 0)):
        raise ValueError("a direct path without delay closes a loop with no delay")

    frame = Frame(loop)
    steps = substeps_of(frame, substeps)
    frequency = tone / frames
    amplitudes = 10 ** (dbfs / 20)

    # per sub-step maps, and the unit sine's share at every sub-step of every frame
    state_maps, drives, starts = [], [], []
    offset = 0.0
    for segment, length in steps:
        state, drive = propagators(order, length)
        state_maps.append(state.T)
        drives.append(frame.inputs[segment] @ drive.T)
        starts.append(offset)
        offset += length
    times = np.arange(frames)[:, None] + np.array(starts)[None, :]
    before = sine_states(loop, 1.0, frequency, times)
    after = np.concatenate([before[:, 1:], sine_states(loop, 1.0, frequency, np.arange(1, frames + 1))[:, None]], axis=1)
    sine = after - np.einsum("fsj,sjk->fsk", before, np.array(state_maps))

    direct = frame.direct
    state = np.zeros((len(dbfs), order))
    codes = np.empty((len(dbfs), frames), dtype=np.int64)
    previous = np.full(len(dbfs), LEVELS)
    scale = amplitudes[:, None]
    with np.errstate(over="ignore", invalid="ignore"):
        for index in range(frames):
            sampled = state[:, -1] - direct[previous]
            code = np.clip(np.floor((LEVELS - 1) / 2 * sampled + LEVELS / 2), 0, LEVELS - 1).astype(np.int64)
            codes[:, index] = code
            for step in range(len(steps)):
                state = state @ state_maps[step] + drives[step][previous, code] + scale * sine[index, step]
                if clip is not None:
                    np.clip(state, -clip, clip, out=state)
            previous = code
    return codes


def sweep_sqnr(codes, tone, osr=OSR):
    """In-band SQNR in dB of each row of codes, Hann window, the signal in bins tone - 1 .. tone + 1
    and the noise in the other bins from 2 to the band edge."""
    codes = np.asarray(codes)
    frames, edge = check_frames(codes.shape[-1], osr)
    if not 3 <= tone <= edge:
        raise ValueError(f"tone bin {tone} lies outside 3 .. {edge}")
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(frames) / frames)
    output = (2 * codes - (LEVELS - 1)) / (LEVELS - 1)
    power = np.abs(np.fft.rfft(output * window, axis=-1)) ** 2
    signal = power[..., tone - 1:tone + 2].sum(axis=-1)
    noise = power[..., 2:edge + 1].sum(axis=-1) - power[..., tone - 1:min(tone + 2, edge + 1)].sum(axis=-1)
    return 10 * np.log10(signal / noise)


def find_msa(dbfs, sqnr, step=STEP, average=AVERAGE):
    """Input level of the highest centred moving average of average points of the SQNR.

    The levels must form one unbroken grid of step dB, in either order. Of equal peaks the lowest
    level is taken. A peak at either end of the sweep is an error, because the MSA is not bracketed.
    """
    dbfs = np.asarray(dbfs, dtype=float)
    sqnr = np.asarray(sqnr, dtype=float)
    if dbfs.ndim != 1 or dbfs.shape != sqnr.shape:
        raise ValueError(f"{dbfs.size} levels for {sqnr.size} SQNR values")
    if not (np.all(np.isfinite(dbfs)) and np.all(np.isfinite(sqnr))):
        raise ValueError("every level of the sweep needs a finite SQNR")
    if len(dbfs) < average + 2:
        raise ValueError(f"a sweep of {len(dbfs)} levels is too short for a {average}-point average")
    ordered = np.argsort(dbfs, kind="stable")
    dbfs, sqnr = dbfs[ordered], sqnr[ordered]
    gaps = np.diff(dbfs)
    if np.any(np.abs(gaps - step) > 1e-6):
        wrong = dbfs[1:][np.abs(gaps - step) > 1e-6][0]
        raise ValueError(f"the sweep is not an unbroken grid of {step:g} dB near {wrong:g} dBFS")
    means = np.convolve(sqnr, np.ones(average) / average, mode="valid")
    centres = dbfs[average // 2:len(dbfs) - average // 2]
    best = int(np.argmax(np.round(means, 9)))
    if best in (0, len(means) - 1):
        raise ValueError(f"the averaged SQNR peaks at the end of the sweep ({centres[best]:g} dBFS)")
    return float(centres[best]), float(means[best])


def levels(lowest=LOWEST, highest=0.0, step=STEP):
    lowest, highest, step = number(lowest, "lowest"), number(highest, "highest"), number(step, "step")
    count = round((highest - lowest) / step) if step > 0 else 0
    if count < AVERAGE + 1 or abs(count * step - (highest - lowest)) > 1e-9 or highest > 0:
        raise ValueError(f"{lowest:g} .. {highest:g} dBFS is no grid of {step:g} dB of {AVERAGE + 2} or more levels at or below 0 dBFS")
    return np.round(highest - step * np.arange(count, -1, -1), 6)


@dataclass
class Cell:
    kind: str
    name: str
    order: int
    msa: float
    sqnr: float
    seconds: float


def loops(coefficients):
    """The compared loops as (kind, Loop), the paper's delays then the DAC's phases."""
    cases = [("free", cifb.eld_free(coefficients)),
             ("direct", cifb.direct_path(coefficients, PAPER_DELAYS[1][-1]))]
    for groups, delays in (PAPER_DELAYS, DAC_DELAYS):
        cases.append(("all", cifb.bitwise(coefficients, groups, delays, "all")))
        cases.append(("inner", cifb.bitwise(coefficients, groups, delays, "inner")))
    cases.append(("direct", cifb.direct_path(coefficients, DAC_DELAYS[1][-1])))
    return cases


def loop_msa(loop, grid, frames, clip, substeps=SUBSTEPS):
    begin = time.perf_counter()
    tone = tone_bin(frames)
    codes = sweep(loop, grid, frames, clip, substeps=substeps, tone=tone)
    msa, peak = find_msa(grid, sweep_sqnr(codes, tone))
    return msa, peak, time.perf_counter() - begin


def scaling(loop, grid, frames, substeps=SUBSTEPS):
    """MSA of the unclipped ELD-free loop and each integrator's peak at it, on the 10 fs grid.

    Every integrator is scaled so that this peak is the quantizer's full scale over two, and clips
    there. In DAC full scale, with the quantizer scaled alike, that is clipping at the peak itself.
    """
    msa, _, _ = loop_msa(loop, grid, frames, None, substeps)
    run = simulate(loop, frames, OSR, msa, tone_bin(frames))
    return msa, np.array([swing.largest for swing in run.swing()])


def order_study(order, grid, frames, substeps=SUBSTEPS, chosen=None):
    """Every case of one order: its Cells, the ELD-free scaling MSA and the clip levels."""
    ntf = synthesize_ntf(order, OSR, H_INF)
    coefficients = cifb.cifb_coefficients(ntf)
    cases = loops(coefficients)
    free_msa, clip = scaling(cases[0][1], grid, frames, substeps)
    cells = []
    for kind, loop in cases:
        if chosen is not None and loop.name not in chosen:
            continue
        msa, peak, seconds = loop_msa(loop, grid, frames, clip, substeps)
        cells.append(Cell(kind, loop.name, order, msa, peak, seconds))
    return free_msa, clip, cells


def overload_level(loop, frames, lowest, highest, step=STEP):
    """Lowest level on the grid of step dB at which the quantizer input leaves +-(1 + 1/15),
    so the quantization error exceeds half a step, by bisection with simulate()."""
    grid = levels(lowest, highest, step)
    tone = tone_bin(frames)

    def overloads(dbfs):
        run = simulate(loop, frames, OSR, float(dbfs), tone)
        sampled = run.edge_values()[:-1, -1] - run.frame.direct[run.previous]
        return np.abs(sampled).max() > 1 + 1 / (LEVELS - 1)

    if overloads(grid[0]) or not overloads(grid[-1]):
        raise ValueError(f"the quantizer overload does not start inside {lowest:g} .. {highest:g} dBFS")
    low, high = 0, len(grid) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if overloads(grid[middle]):
            high = middle
        else:
            low = middle
    return float(grid[high])


def paper_table(path=TABLE):
    """The paper's MSA in dBFS by (kind, order), from the fixture that paper_table.py wrote."""
    found = {}
    for line in Path(path).read_text().splitlines():
        if line.startswith("#") or line.startswith("kind,") or not line.strip():
            continue
        kind, label, order, value = line.split(",")
        found[kind, int(order)] = (label, float(value))
    return found


def study(orders=ORDERS, frames=FRAMES, lowest=LOWEST, substeps=SUBSTEPS):
    grid = levels(lowest)
    results = []
    for order in orders:
        results.append((order, *order_study(order, grid, frames, substeps)))
    return results


def parse_delays(name):
    """Delays in Ts named by a loop, such as 0.2, 0.4, 0.6, 0.8 from 'bitwise III-A 0.2/0.4/0.6/0.8 Ts'."""
    words = name.split()
    if len(words) < 2 or words[-1] != "Ts":
        return ()
    return tuple(float(value) for value in words[-2].split("/"))


def report(results, frames, lowest, paper):
    tone = tone_bin(frames)
    orders = [order for order, *_ in results]
    lines = [f"MSA in dBFS: {frames} frames, sine in bin {tone} (band edge {frames // (2 * OSR)}), "
             f"{lowest:g} .. 0 dBFS in {STEP:g} dB steps, highest {AVERAGE}-point average of the SQNR",
             f"NTF |H_inf| {H_INF:g}, OSR {OSR}; every integrator clips at its ELD-free peak at the ELD-free MSA", ""]
    for order, free_msa, clip, _ in results:
        peaks = ", ".join(f"{value:.3f}" for value in clip)
        lines.append(f"order {order}: unclipped ELD-free MSA {free_msa:g} dBFS, integrator peaks {peaks}")
    lines.append("")

    names = list(dict.fromkeys((cell.kind, cell.name) for *_, cells in results for cell in cells))
    found = {(cell.name, order): cell.msa for order, *_, cells in results for cell in cells}
    header = ["case"]
    for order in orders:
        header += [f"order {order}", "paper"]
    table = []
    for kind, name in names + [(kind, None) for kind in UNMODELLED]:
        label = name or next((label for (other, _), (label, _) in paper.items() if other == kind), kind)
        compared = name is None or kind == "free" or PAPER_DELAYS[1][-1] in parse_delays(name)
        row = [label]
        for order in orders:
            row.append(f"{found[name, order]:.2f}" if (name, order) in found else "not modelled")
            row.append(f"{paper[kind, order][1]:g}" if compared and (kind, order) in paper else "")
        table.append(row)
    widths = [max(len(row[column]) for row in table + [header]) for column in range(len(header))]
    for row in [header] + table:
        lines.append("  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip())
    seconds = [cell.seconds for *_, cells in results for cell in cells]
    lines += ["", "paper: bitwise ELD paper, Section IV-B, Table I, for comparison only",
              f"one cell: {min(seconds):.1f} .. {max(seconds):.1f} s"]
    return "\n".join(lines)


def run_msa(orders, frames, lowest):
    results = study(orders, frames, lowest)
    print(report(results, frames, lowest, paper_table()))
    return 0
