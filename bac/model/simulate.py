import math
import numbers
from dataclasses import dataclass

import numpy as np

from .cifb import LEVELS, WEIGHTS
from .ntf import number

TS = 2.5e-9
FINE = round(TS / 10e-15)
COARSE = 250
MIDDLE = 2_500
CHUNK = 2048
BINS = np.linspace(-4.0, 4.0, 801)


def check_frames(frames, osr):
    """frames as an int that holds a whole number of band-edge periods, at least four."""
    if isinstance(frames, bool) or not isinstance(frames, numbers.Integral) or frames <= 0:
        raise ValueError(f"frames must be a positive whole number, not {frames!r}")
    osr = number(osr, "osr")
    if osr <= 1:
        raise ValueError(f"osr {osr} must exceed 1")
    tone = frames / (2 * osr)
    if abs(tone - round(tone)) > 1e-9 or round(tone) < 4:
        raise ValueError(f"{frames} frames do not hold a whole number (4 or more) of band-edge periods at osr {osr:g}")
    return int(frames), round(tone)


def group_levels(groups):
    """Level of each group for every code, in full scale, and a last row of zeros for the DAC before the first decision."""
    table = np.zeros((LEVELS + 1, len(groups)))
    for code in range(LEVELS):
        for index, group in enumerate(groups):
            table[code, index] = sum(WEIGHTS[bit] * (2 * ((code >> bit) & 1) - 1) for bit in group)
    return table


def quantize(value):
    return min(max(math.floor((LEVELS - 1) / 2 * value + LEVELS / 2), 0), LEVELS - 1)


def propagators(order, span):
    """State map P and input map Q of a chain of unit integrators over span Ts with constant inputs."""
    state = np.zeros((order, order))
    drive = np.zeros((order, order))
    for row in range(order):
        for column in range(row + 1):
            state[row, column] = span ** (row - column) / math.factorial(row - column)
            drive[row, column] = span ** (row - column + 1) / math.factorial(row - column + 1)
    return state, drive


def sine_states(loop, amplitude, frequency, times):
    """Integrator outputs driven by the sine alone, t in Ts, shape [..., order]."""
    omega = 2 * math.pi * frequency
    phasor = loop.input_gain * amplitude * np.exp(1j * omega * np.asarray(times, dtype=float))[..., None]
    powers = (1j * omega) ** np.arange(1, loop.order + 1)
    return np.imag(phasor / powers)


@dataclass(frozen=True)
class Swing:
    lowest: float
    highest: float

    @property
    def largest(self):
        return max(-self.lowest, self.highest)


class Frame:
    """Exact maps of one frame of a loop, split at its feedback edges."""

    def __init__(self, loop):
        order = loop.order
        self.order = order
        self.starts = np.array(sorted({0.0, *loop.delays.flat}))
        self.levels = group_levels(loop.groups)
        ends = np.append(self.starts[1:], 1.0)

        paths = [order - integrator for integrator in range(order)]
        before, after = [], []
        for start in self.starts:
            late = loop.delays[paths] > start
            gains = -loop.coefficients[paths]
            before.append(gains * late)
            after.append(gains * ~late)
        # inputs of segment s for (previous code, code): [s, previous, code, integrator]
        self.inputs = np.einsum("sig,pg->spi", np.array(before), self.levels)[:, :, None, :] + \
            np.einsum("sig,cg->sci", np.array(after), self.levels[:LEVELS])[:, None, :, :]

        state_maps, offsets = [], []
        state_map = np.eye(order)
        offset = np.zeros((LEVELS + 1, LEVELS, order))
        for segment, (start, end) in enumerate(zip(self.starts, ends)):
            state_maps.append(state_map)
            offsets.append(offset)
            state, drive = propagators(order, end - start)
            state_map = state @ state_map
            offset = offset @ state.T + self.inputs[segment] @ drive.T
        self.state_maps = np.array(state_maps)
        self.offsets = np.array(offsets)
        self.frame_map = state_map
        self.frame_offset = offset
        self.direct = self.levels @ (loop.coefficients[0] * (loop.delays[0] > 0))


class Run:
    """One simulation: the codes and the integrator states at every frame start."""

    def __init__(self, loop, frames, amplitude, frequency, codes, starts):
        self.loop = loop
        self.frames = frames
        self.amplitude = amplitude
        self.frequency = frequency
        self.codes = codes
        self.previous = np.concatenate([[LEVELS], codes[:-1]])
        self.starts = starts
        self.frame = Frame(loop)
        self.grids = {}

    def particular(self, times):
        return sine_states(self.loop, self.amplitude, self.frequency, times)

    def output(self):
        return (2 * self.codes - (LEVELS - 1)) / (LEVELS - 1)

    def states(self, frames, times):
        """Integrator outputs at local times (in Ts, inside [0, 1)) of the given frames: [frame, time, integrator]."""
        frames = np.asarray(frames)
        times = np.asarray(times, dtype=float)
        frame = self.frame
        segments = np.searchsorted(frame.starts, times, side="right") - 1
        values = np.empty((len(frames), len(times), self.loop.order))
        previous, codes = self.previous[frames], self.codes[frames]
        for segment in np.unique(segments):
            chosen = segments == segment
            begin = self.starts[frames] @ frame.state_maps[segment].T + frame.offsets[segment][previous, codes]
            drive = frame.inputs[segment][previous, codes]
            spans = times[chosen] - frame.starts[segment]
            for row in range(self.loop.order):
                total = 0.0
                for column in range(row + 1):
                    power = row - column
                    total = total + begin[:, None, column] * (spans ** power / math.factorial(power))
                    total = total + drive[:, None, column] * (spans ** (power + 1) / math.factorial(power + 1))
                values[:, chosen, row] = total
        return values + self.particular(frames[:, None] + times[None, :])

    def edge_values(self):
        """Integrator outputs at t = 0 .. frames Ts."""
        return self.starts + self.particular(np.arange(self.frames + 1))

    def coarse(self, points=COARSE):
        """Per-frame highest and lowest output of each integrator ([frame, integrator] each) on a grid
        of points per Ts, and each integrator's histogram on that grid over BINS, the end bins open."""
        if points in self.grids:
            return self.grids[points]
        times = np.arange(points) / points
        highest = np.empty((self.frames, self.loop.order))
        lowest = np.empty_like(highest)
        counts = np.zeros((self.loop.order, len(BINS) - 1), dtype=np.int64)
        for first in range(0, self.frames, CHUNK):
            frames = np.arange(first, min(first + CHUNK, self.frames))
            values = self.states(frames, times)
            highest[frames] = values.max(axis=1)
            lowest[frames] = values.min(axis=1)
            inside = np.clip(values, BINS[0], BINS[-1])
            for integrator in range(self.loop.order):
                counts[integrator] += np.histogram(inside[:, :, integrator], BINS)[0]
        self.grids[points] = highest, lowest, counts
        return self.grids[points]

    def slope_bounds(self, highest, lowest, points):
        """Bound on |dx/dt| of each integrator, from the grid's extremes and the feedback sizes."""
        weights = self.loop.group_weights()
        bounds = []
        previous = abs(self.loop.input_gain) * self.amplitude
        for integrator in range(self.loop.order):
            path = self.loop.order - integrator
            slope = previous + np.abs(self.loop.coefficients[path]) @ weights
            bounds.append(slope)
            margin = slope / (2 * points)
            previous = max(highest[:, integrator].max(), -lowest[:, integrator].min()) + margin
        return np.array(bounds)

    def swing(self, points=COARSE):
        """Lowest and highest output of each integrator on the 10 fs grid (Ts / 250000), one Swing per integrator.

        Every frame is taken on a grid of points per Ts, a subset of the 10 fs grid. Between two
        grid points the output can beat the larger of them by at most the slope bound times half
        the step, so only the frames, and then the steps, that could beat the best value so far
        are taken again on finer grids down to 10 fs.
        """
        if FINE % points or FINE % MIDDLE or MIDDLE % points:
            raise ValueError(f"{points} points per Ts do not nest in the 10 fs grid")
        highest, lowest, _ = self.coarse(points)
        ends = self.edge_values()[1:]
        slopes = self.slope_bounds(highest, lowest, points)
        swings = []
        for integrator in range(self.loop.order):
            found = []
            for sign, extremes in ((1.0, highest), (-1.0, lowest)):
                margin = slopes[integrator] / (2 * points)
                reach = np.maximum(sign * extremes[:, integrator], sign * ends[:, integrator]) + margin
                best = (sign * extremes[:, integrator]).max()
                for frame in np.argsort(-reach, kind="stable"):
                    if reach[frame] <= best:
                        break
                    best = self.refine(frame, integrator, sign, slopes[integrator], best)
                found.append(sign * best)
            swings.append(Swing(lowest=float(found[1]), highest=float(found[0])))
        return swings

    def refine(self, frame, integrator, sign, slope, best):
        """Best of sign * output in one frame on the 10 fs grid, where it can beat best."""
        times = np.arange(MIDDLE + 1) / MIDDLE
        values = sign * self.states([frame], times)[0, :, integrator]
        best = max(best, values[:-1].max())
        reach = np.maximum(values[:-1], values[1:]) + slope / (2 * MIDDLE)
        steps = np.flatnonzero(reach > best)
        if steps.size:
            ratio = FINE // MIDDLE
            inside = ((steps[:, None] * ratio + np.arange(1, ratio)) / FINE).ravel()
            best = max(best, (sign * self.states([frame], inside)[0, :, integrator]).max())
        return best

    def histograms(self, points=COARSE):
        """Counts of each integrator's output in BINS over the whole run, on a grid of points per Ts: [integrator, bin]."""
        return self.coarse(points)[2]


def simulate(loop, frames, osr=16, dbfs=-2.0, tone=None):
    """Run the loop for frames Ts with a sine at the band edge fs / (2 osr) of dbfs full scale,
    or at bin tone when it is given.

    The feedback is piecewise constant between edges and the sine's share of each state is
    taken in closed form, so the states at the edges are exact.
    """
    frames, edge = check_frames(frames, osr)
    if tone is None:
        tone = edge
    elif isinstance(tone, bool) or not isinstance(tone, numbers.Integral) or not 1 <= tone <= edge:
        raise ValueError(f"tone bin {tone!r} lies outside 1 .. {edge}")
    dbfs = number(dbfs, "dbfs")
    if dbfs > 0:
        raise ValueError(f"input of {dbfs} dBFS exceeds full scale")
    if np.any((loop.delays[0] == 0) & (loop.coefficients[0] != 0)):
        raise ValueError("a direct path without delay closes a loop with no delay")
    amplitude = 10 ** (dbfs / 20)
    frequency = tone / frames
    order = loop.order
    frame = Frame(loop)

    sine = sine_states(loop, amplitude, frequency, np.arange(frames + 1))
    map_rows = frame.frame_map.tolist()
    offsets = frame.frame_offset.tolist()
    direct = frame.direct.tolist()
    sampled = sine[:, -1].tolist()
    rows = range(order)

    state = list(-sine[0])
    starts = np.empty((frames + 1, order))
    codes = np.empty(frames, dtype=int)
    previous = LEVELS
    for index in range(frames):
        starts[index] = state
        code = quantize(state[-1] + sampled[index] - direct[previous])
        codes[index] = code
        offset = offsets[previous][code]
        state = [sum(map_rows[row][column] * state[column] for column in rows) + offset[row] for row in rows]
        previous = code
    starts[frames] = state
    return Run(loop, frames, amplitude, frequency, codes, starts)


def sqnr(run, osr=16):
    """In-band SQNR in dB of the run's output, Hann window, signal in the tone's bin and its two neighbours."""
    frames, tone = check_frames(run.frames, osr)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(frames) / frames)
    power = np.abs(np.fft.rfft(run.output() * window)) ** 2
    signal = power[tone - 1:tone + 2].sum()
    noise = power[2:tone - 1].sum()
    return 10 * math.log10(signal / noise)


def simulate_stepped(loop, frames, steps, osr=16, dbfs=-2.0):
    """Reference run with classical Runge-Kutta steps of Ts / steps, the edges on step boundaries.

    Returns the codes and the integrator outputs at every step, [frames * steps + 1, order].
    """
    frames, tone = check_frames(frames, osr)
    if isinstance(steps, bool) or not isinstance(steps, numbers.Integral) or steps <= 0:
        raise ValueError(f"steps must be a positive whole number, not {steps!r}")
    places = loop.delays * steps
    if np.any(np.abs(places - np.round(places)) > 1e-9):
        raise ValueError(f"the feedback edges do not fall on steps of Ts / {steps}")
    places = np.round(places).astype(int)
    amplitude = 10 ** (number(dbfs, "dbfs") / 20)
    omega = 2 * math.pi * tone / frames
    order = loop.order
    levels = group_levels(loop.groups)
    step = 1.0 / steps

    def slope(time, state, drive):
        change = [loop.input_gain * amplitude * math.sin(omega * time) + drive[0]]
        for integrator in range(1, order):
            change.append(state[integrator - 1] + drive[integrator])
        return change

    state = [0.0] * order
    trace = np.empty((frames * steps + 1, order))
    codes = np.empty(frames, dtype=int)
    previous = LEVELS
    for index in range(frames):
        direct = sum(loop.coefficients[0, group] * levels[previous, group] for group in range(len(loop.groups)))
        code = quantize(state[-1] - direct)
        codes[index] = code
        for place in range(steps):
            current = np.where(place >= places, levels[code], levels[previous])
            drive = [-(loop.coefficients[order - integrator] @ current[order - integrator]) for integrator in range(order)]
            time = index + place * step
            trace[index * steps + place] = state
            first = slope(time, state, drive)
            second = slope(time + step / 2, [x + step / 2 * d for x, d in zip(state, first)], drive)
            third = slope(time + step / 2, [x + step / 2 * d for x, d in zip(state, second)], drive)
            fourth = slope(time + step, [x + step * d for x, d in zip(state, third)], drive)
            state = [x + step / 6 * (a + 2 * b + 2 * c + d) for x, a, b, c, d in zip(state, first, second, third, fourth)]
        previous = code
    trace[-1] = state
    return codes, trace
