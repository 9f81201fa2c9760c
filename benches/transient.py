#!/usr/bin/env python3
"""Release timing, settling, glitch and power of bitwise_dac from the waveforms that a transient deck writes."""

import os
import sys
from pathlib import Path

import numpy as np

# group name, bits, phase column, target phase as a fraction of the frame
GROUPS = (("msb", (3,), "ph1", 0.25), ("bit2", (2,), "ph2", 0.5), ("lsb", (1, 0), "ph3", 0.75))
PHASE_OF_BIT = {bit: phase for _, bits, phase, _ in GROUPS for bit in bits}
BITS = 4
WINDOW = 100e-12  # averaging time of a settled level
GUARD = 20e-12  # a settled level ends this long before the next bit or release edge
LATEST = 100e-12  # a step not crossed this long after its target is reported as late by at least that
BAND = 0.01
SHORTEST = 1e-9  # an unsettled step's window must be this long for its length to bound the settling time
# bit 3's offsets ahead of PH1 in the setup bench, one a frame; rises and falls alternate, and below
# 320 ps each direction's offsets lie 40 ps apart
SETUP_PS = (400, 380, 320, 300, 280, 260, 240, 220, 200, 180, 160, 140, 120, 100)
SETUP_SHIFT = 5e-12  # a release delay that moves this much from its earliest-set value marks the set-up time


class Unreadable(Exception):
    pass


def read(path):
    """{column name: array} from a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise Unreadable(f"{path}: {error.strerror}")
    if len(lines) < 3:
        raise Unreadable(f"{path}: no waveform")
    names = [name.lower() for name in lines[0].split()]
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise Unreadable(f"{path}:{number}: {len(fields)} values under {len(names)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise Unreadable(f"{path}:{number}: not a number in {line.strip()!r}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise Unreadable(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise Unreadable(f"{path}: time does not increase")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(waves, name):
    if name not in waves:
        raise Unreadable(f"no column {name}: the deck wrote {', '.join(waves)}")
    return waves[name]


def crossings(time, values, level, rising=True):
    """Times where values cross level in one direction, linearly interpolated."""
    above = values >= level
    index = np.flatnonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def midpoint(values):
    if values.max() - values.min() < 0.5:
        raise Unreadable("the sampling clock swings by less than 0.5 V")
    return (values.min() + values.max()) / 2


def integral(time, values, start, stop):
    """Integral of the piecewise-linear waveform from start to stop, both inside the waveform."""
    if not time[0] <= start < stop <= time[-1]:
        raise Unreadable(f"{start * 1e9:.3f} ns to {stop * 1e9:.3f} ns is not inside the waveform")
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    points = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return np.trapezoid(points, times)


def mean_over(time, values, start, stop):
    return integral(time, values, start, stop) / (stop - start)


class Frames:
    """The frames of a transient: sampling edges, the code that each phase took, and the settled levels."""

    def __init__(self, waves):
        self.time = column(waves, "time")
        self.idiff = column(waves, "idiff")
        clock = column(waves, "clk")
        # every logic input is judged at half the sampling clock's swing, because a bit that never
        # moves has no swing of its own
        self.threshold = midpoint(clock)
        self.edges = crossings(self.time, clock, self.threshold)
        if len(self.edges) < 2:
            raise Unreadable("fewer than two sampling edges")
        self.period = float(np.mean(np.diff(self.edges)))
        self.end = self.time[-1]
        self.phase_edges, self.phase_ends = {}, {}
        for _, _, phase, _ in GROUPS:
            wave = column(waves, phase)
            self.phase_edges[phase] = crossings(self.time, wave, self.threshold)
            self.phase_ends[phase] = crossings(self.time, wave, self.threshold, rising=False)
        self.codes = [self.code(waves, frame) for frame in range(len(self.edges))]
        self.bit_edges = np.sort(np.concatenate([crossings(self.time, column(waves, f"d{bit}"), self.threshold, rising)
                                                 for bit in PHASE_OF_BIT for rising in (True, False)]))

    def stop(self, frame):
        return self.edges[frame + 1] if frame + 1 < len(self.edges) else self.end

    def phase_edge(self, phase, frame, edges=None):
        edges = self.phase_edges if edges is None else edges
        inside = [t for t in edges[phase] if self.edges[frame] <= t < self.stop(frame)]
        if len(inside) != 1:
            raise Unreadable(f"{phase} {'rises' if edges is self.phase_edges else 'falls'} {len(inside)} times in frame {frame}")
        return inside[0]

    def code(self, waves, frame):
        """Each bit as its group's latch holds it, at the 50% fall of the group's phase in the frame."""
        code = 0
        for bit, phase in PHASE_OF_BIT.items():
            wave = column(waves, f"d{bit}")
            at = self.phase_edge(phase, frame, self.phase_ends)
            if np.interp(at, self.time, wave) > self.threshold:
                code |= 1 << bit
        return code

    def level(self, frame):
        """Settled differential current at the end of a frame, ahead of the next frame's bits."""
        closed = max(self.phase_edge(phase, frame, self.phase_ends) for _, _, phase, _ in GROUPS)
        stop = min([t - GUARD for t in self.bit_edges if closed < t < self.stop(frame)] + [self.stop(frame)])
        return mean_over(self.time, self.idiff, stop - WINDOW, stop)

    def ideal(self, code):
        """Differential current of code on the ideal staircase through the first frame's level.

        Each code adds two unit currents, and the first frame's code lies (2 code - 15) units from
        zero, so the staircase needs no later frame to have settled.
        """
        first = 2 * self.codes[0] - (1 << BITS) + 1
        unit = self.level(0) / first
        if unit <= 0:
            raise Unreadable(f"the first frame's level {self.level(0) * 1e6:.2f} uA does not fit code {self.codes[0]}")
        return (2 * code - (1 << BITS) + 1) * unit

    def midpoints(self):
        """(frame, group, phase, change, target, 50% level) of every step, in time order.

        The step's midpoint lies halfway between the ideal levels of the codes before and after it,
        and a group that steps after another in the same frame starts from the code that one left."""
        released = {}
        for frame, name, phase, change, target in self.steps():
            code = released.setdefault(frame, self.codes[frame - 1])
            released[frame] += change
            yield frame, name, phase, change, target, (self.ideal(code) + self.ideal(code + change)) / 2

    def steps(self):
        """(frame, group, change in units, target time) of every group whose code changes, in time order."""
        found = []
        for frame in range(1, len(self.edges)):
            before, after = self.codes[frame - 1], self.codes[frame]
            for name, bits, phase, target in GROUPS:
                change = sum(((after >> bit & 1) - (before >> bit & 1)) << bit for bit in bits)
                moved = any((after ^ before) >> bit & 1 for bit in bits)
                if moved and change == 0:
                    raise Unreadable(f"frame {frame}: the bits of group {name} move in opposite directions")
                if change:
                    found.append((frame, name, phase, change, self.edges[frame] + target * self.period))
        if not found:
            raise Unreadable("no group changes its code between frames")
        return found


def crossed(frames):
    """(frame, group, phase, change, target, crossing, crossed) of every group step.

    A step that the waveform never crosses gets the waveform's end as its crossing, and crossed is False.

    The step's midpoint lies halfway between the ideal levels of the codes before and after it, so
    an earlier step that has not settled, or a group released on the wrong phase, does not move it.
    """
    results = []
    for frame, name, phase, change, target, level in frames.midpoints():
        found = crossings(frames.time, frames.idiff, level, rising=change > 0)
        found = found[found > frames.edges[frame]]
        if len(found):
            results.append((frame, name, phase, change, target, found[0], True))
        elif frames.end - target >= LATEST:
            results.append((frame, name, phase, change, target, frames.end, False))
        else:
            raise Unreadable(f"frame {frame}: the waveform ends {(frames.end - target) * 1e12:.0f} ps after the "
                             f"target of the {name} step, before it could be judged")
    return results


def timing(frames):
    """(name, change, error from the target phase, delay from the phase pin, crossed) of every group step.

    A step that is never crossed has the waveform's end as its crossing, so its error is a lower bound.
    """
    return [(name, change, crossing - target, crossing - frames.phase_edge(phase, frame), seen)
            for frame, name, phase, change, target, crossing, seen in crossed(frames)]


def release_edge(frames, waves, phase, frame):
    """(midpoint of PH's rise and PHB's fall at the pins in frame, PHB's fall less PH's rise)."""
    rise = frames.phase_edge(phase, frame)
    falls = crossings(frames.time, column(waves, phase + "b"), frames.threshold, rising=False)
    inside = [t for t in falls if frames.edges[frame] <= t < frames.stop(frame)]
    if len(inside) != 1:
        raise Unreadable(f"{phase}b falls {len(inside)} times in frame {frame}")
    return (rise + inside[0]) / 2, inside[0] - rise


def lead_of(waves):
    """The clock lead that the deck ran with, from its constant column 'lead'."""
    values = column(waves, "lead")
    if np.ptp(values) > 1e-15 or not values[0] > 0:
        raise Unreadable("the column lead is not one lead above zero")
    return float(values[0])


def pin_timing(frames, waves):
    """(name, change, error from the phase pins, delay from the phase pins, crossed) of every group step.

    The phase edge of a step is the midpoint of its group's PH rise and PHB fall at the pins, and
    the error is the output's crossing less that edge less the lead, so it does not depend on where
    the sampling clock crosses.
    """
    lead = lead_of(waves)
    results = []
    for frame, name, phase, change, target, crossing, seen in crossed(frames):
        edge, _ = release_edge(frames, waves, phase, frame)
        results.append((name, change, crossing - edge - lead, crossing - edge, seen))
    return results


def pin_edges(frames, waves):
    """{pin: (shortest, longest) 10% to 90% time of its release edges}, PH rising and PHB falling.

    The levels are those of the sampling clock's swing, which the pins share with it."""
    clock = column(waves, "clk")
    low, high = clock.min(), clock.max()
    found = {}
    for _, _, phase, _ in GROUPS:
        for pin, rising in ((phase, True), (phase + "b", False)):
            wave = column(waves, pin)
            start = crossings(frames.time, wave, low + (0.1 if rising else 0.9) * (high - low), rising)
            stop = crossings(frames.time, wave, low + (0.9 if rising else 0.1) * (high - low), rising)
            times = []
            for middle in crossings(frames.time, wave, frames.threshold, rising):
                before, after = start[start <= middle], stop[stop >= middle]
                if len(before) and len(after):
                    times.append(after[0] - before[-1])
            if not times:
                raise Unreadable(f"{pin} has no whole release edge")
            found[pin] = (min(times), max(times))
    return found


def output_range(frames, waves):
    """Least and greatest settled voltage of OUTP and OUTN, each the mean over the 100 ps that end a frame,
    over every frame but the first."""
    levels = []
    for frame in range(1, len(frames.edges)):
        stop = frames.stop(frame)
        for name in ("outp", "outn"):
            levels.append(mean_over(frames.time, column(waves, name), stop - WINDOW, stop))
    return min(levels), max(levels)


def settling(frames):
    """(name, change, time from the target phase until the output stays within 1% of the step, settled).

    The final value is the mean over the 100 ps before the next release of a group that steps or the
    next change of a bit, whichever comes first; the edges of phases that step nothing fall inside
    the window. A step still moving there has not settled inside its window: its time is the
    window's length, a lower bound, and settled is False.
    """
    unit = frames.ideal(1) - frames.ideal(0)
    steps = frames.steps()
    releases = [frames.phase_edge(phase, frame) for frame, _, phase, _, _ in steps]
    results = []
    for index, (frame, name, phase, change, target) in enumerate(steps):
        start = releases[index]
        later = [t for t in releases[index + 1:] if t > start] + [t for t in frames.bit_edges if t > start]
        stop = min(later) - GUARD if later else frames.end
        if stop - WINDOW <= start:
            raise Unreadable(f"frame {frame}: the {name} step has less than {WINDOW * 1e12:.0f} ps before the next change")
        final = mean_over(frames.time, frames.idiff, stop - WINDOW, stop)
        band = BAND * abs(change * unit)
        drift = (mean_over(frames.time, frames.idiff, stop - WINDOW / 2, stop)
                 - mean_over(frames.time, frames.idiff, stop - WINDOW, stop - WINDOW / 2))
        inside = (frames.time >= start) & (frames.time <= stop)
        time, error = frames.time[inside], np.abs(frames.idiff[inside] - final)
        outside = np.flatnonzero(error > band)
        if not len(outside):
            raise Unreadable(f"frame {frame}: the {name} step never leaves its final band")
        last = outside[-1]
        if abs(drift) > band / 2 or last + 1 >= len(time):
            # a short window would report a small lower bound, which reads as settled
            if stop - target < SHORTEST:
                raise Unreadable(f"frame {frame}: the {name} step is still moving when its window closes "
                                 f"{(stop - target) * 1e12:.0f} ps after its target, too soon to bound its settling")
            results.append((name, change, stop - target, False))
            continue
        fraction = (error[last] - band) / (error[last] - error[last + 1])
        settled = time[last] + fraction * (time[last + 1] - time[last])
        results.append((name, change, settled - target, True))
    return results


def glitch(frames, group="msb"):
    """(change, charge of the output less an ideal step at the target phase over the step's frame, in C),
    signed so that a late step is negative in both directions."""
    results = []
    for frame, name, _, change, target in frames.steps():
        if name != group:
            continue
        before, after = frames.level(frame - 1), frames.level(frame)
        start, stop = frames.edges[frame], frames.stop(frame)
        ideal = before * (target - start) + after * (stop - target)
        charge = integral(frames.time, frames.idiff, start, stop) - ideal
        results.append((change, charge * np.sign(after - before)))
    if not results:
        raise Unreadable(f"the {group} group never steps")
    return results


def setup_time(frames, waves):
    """(set-up in s, {(ahead in ps, direction): delay from the phase pin}) of the set-up sweep.

    Each offset is measured at the pins, from D3's 50% crossing to PH1's, because the drivers of D3
    and PH1 carry different loads and the sources' offsets of SETUP_PS do not reach the pins unchanged."""
    steps = [(change, delay) for name, change, _, delay, _ in timing(frames) if name == "msb"]
    if len(steps) != len(SETUP_PS):
        raise Unreadable(f"{len(steps)} MSB steps in the set-up sweep, not {len(SETUP_PS)}")
    edges = [frames.phase_edge("ph1", frame) for frame, name, *_ in frames.steps() if name == "msb"]
    bit = column(waves, "d3")
    changes = np.sort(np.concatenate([crossings(frames.time, bit, frames.threshold, rising) for rising in (True, False)]))
    delays = {}
    for (change, delay), edge in zip(steps, edges):
        before = changes[changes < edge]
        if not len(before) or edge - before[-1] > frames.period / 2:
            raise Unreadable(f"D3 does not change in the half period ahead of the PH1 edge at {edge * 1e9:.3f} ns")
        delays[(round((edge - before[-1]) * 1e12, 2), "rise" if change > 0 else "fall")] = delay
    return setup_from(delays), delays


def setup_from(delays):
    """Set-up time from {(ahead in ps, direction): delay in s}, each direction against its own earliest point.

    Walking from the earliest offset to the latest, the set-up time lies where the delay's move
    from the reference first passes SETUP_SHIFT, interpolated between the two offsets around it.
    The sweep alternates direction, so each direction has its own reference. A sweep that never
    moves that much gives its latest offset, a bound."""
    worst = 0.0
    for direction in ("rise", "fall"):
        points = sorted(((ahead, delay) for (ahead, turn), delay in delays.items() if turn == direction), reverse=True)
        if len(points) < 2:
            raise Unreadable(f"fewer than two {direction} points in the set-up sweep")
        reference = points[0][1]
        found = points[-1][0]
        for (before, old), (ahead, delay) in zip(points, points[1:]):
            moved, last = abs(delay - reference), abs(old - reference)
            if moved > SETUP_SHIFT:
                found = before + (ahead - before) * (SETUP_SHIFT - last) / (moved - last)
                break
        worst = max(worst, found * 1e-12)
    return worst


PINS = ("ph1", "ph1b", "ph2", "ph2b", "ph3", "ph3b")  # the block's phase pins, each driven through a 0 V source
MARGIN = 50e-12
# a pin that gives more charge back than this over its high states is read through a reversed source
LEAST_CHARGE = -0.1e-15


def pin_charges(waves, frames, pins=PINS, margin=MARGIN):
    """{pin: mean charge in C that the clock drivers' supply gives the pin in a period}.

    A driver's supply gives charge to its pin only while the driver holds the pin high, so each
    pin's net charge from margin before each rising edge to margin before the next fall, where the
    coupled currents of the high state come and go through the same PMOS, is the charge that the
    supply gives it in that period. A pin named with a trailing b is a complement, high while its
    phase is low. Each pin's current is the column 'i' + pin, into the pin."""
    found = {}
    for pin in pins:
        phase, rises, falls = pin[:3], frames.phase_edges, frames.phase_ends
        if pin.endswith("b"):
            rises, falls = falls, rises
        current = column(waves, "i" + pin)
        charges = []
        for rise in rises[phase]:
            later = [fall for fall in falls[phase] if fall > rise]
            if rise - margin < frames.time[0] or not later:
                continue
            charges.append(integral(frames.time, current, rise - margin, later[0] - margin))
        if not charges:
            raise Unreadable(f"no whole high state of {pin} in the waveform")
        charge = float(np.mean(charges))
        if charge < LEAST_CHARGE:
            raise Unreadable(f"{pin} gives {-charge * 1e15:.2f} fC back over its high state: its current is read "
                             "out of the pin, not into it")
        found[pin] = charge
    return found


def phase_power(waves, frames, vdd, pins=PINS, margin=MARGIN):
    """Power that the phase pins draw from the clock drivers' supply, in W: vdd times their charge a period."""
    period = frames.edges[1] - frames.edges[0]
    return sum(pin_charges(waves, frames, pins, margin).values()) * vdd / period


def pin_loads(waves, frames, vdd, pins=PINS, margin=MARGIN):
    """{pin: effective capacitance in F}, the charge that the pin takes at each rise over the supply."""
    return {pin: charge / vdd for pin, charge in pin_charges(waves, frames, pins, margin).items()}


def supply(waves, frames):
    """Mean supply over every frame but the first."""
    return mean_over(frames.time, column(waves, "vdd"), frames.edges[1], frames.end)


def power(waves, frames):
    """Mean power from VDD, IREF included, and of both output currents, over every frame but the first."""
    drawn = -column(waves, "ivdd") - column(waves, "ivtp") - column(waves, "ivtn")
    return supply(waves, frames) * mean_over(frames.time, drawn, frames.edges[1], frames.end)


def report(bench, waves):
    """Lines 'name = value' for a bench."""
    frames = Frames(waves)
    lines = []
    if bench in ("timing", "range"):
        if bench == "range":
            low, high = output_range(frames, waves)
            lines += [f"outputs_low_v = {low:.4f}", f"outputs_high_v = {high:.4f}"]
        # the timing rows judge the error reckoned from the phase pins, where the documents run the
        # lead; the error from the sampling clock is printed beside it
        steps = zip(crossed(frames), timing(frames), pin_timing(frames, waves))
        for (frame, *_), (name, change, clock_error, _, seen), (_, _, error, delay, _) in steps:
            lines.append(f"* {name} {'rise' if change > 0 else 'fall'} of {abs(change)} units, code "
                         f"{frames.codes[frame - 1]} to {frames.codes[frame]}"
                         + ("" if seen else ", not crossed before the waveform ends: the error is a lower bound"))
            lines += [f"{name}_error_ps = {error * 1e12:.2f}", f"{name}_delay_ps = {delay * 1e12:.2f}",
                      f"{name}_clock_error_ps = {clock_error * 1e12:.2f}"]
        for _, _, phase, _ in GROUPS:
            skews = [release_edge(frames, waves, phase, frame)[1] for frame in range(1, len(frames.edges))]
            lines.append(f"{phase}_skew_ps = {max(skews, key=abs) * 1e12:.2f}")
        for pin, (shortest, longest) in pin_edges(frames, waves).items():
            lines += [f"{pin}_edge_min_ps = {shortest * 1e12:.2f}", f"{pin}_edge_max_ps = {longest * 1e12:.2f}"]
    elif bench == "settle":
        for name, change, time, settled in settling(frames):
            lines.append(f"* {name} {'rise' if change > 0 else 'fall'} of {abs(change)} units"
                         + ("" if settled else ", not settled before the next change: the time is a lower bound"))
            lines.append(f"t1pct_ps = {time * 1e12:.2f}")
        lowest = column(waves, "cs")[frames.time >= frames.edges[1]].min()
        lines.append(f"cs_min_v = {lowest:.4f}")
    elif bench == "glitch":
        for change, charge in glitch(frames):
            lines.append(f"* msb {'rise' if change > 0 else 'fall'}")
            lines.append(f"msb_fc = {charge * 1e15:.3f}")
    elif bench == "power":
        lines.append(f"total_uw = {power(waves, frames) * 1e6:.2f}")
        # the phase pins' power comes from the clock generator's supply, which the row does not count
        vdd = supply(waves, frames)
        lines.append(f"phase_pins_uw = {phase_power(waves, frames, vdd) * 1e6:.2f}")
        loads = pin_loads(waves, frames, vdd)
        lines += [f"{pin}_load_ff = {load * 1e15:.1f}" for pin, load in loads.items()]
        lines.append(f"heaviest_pin_ff = {max(loads.values()) * 1e15:.1f}")
    elif bench == "setup":
        found, delays = setup_time(frames, waves)
        for (ahead, direction), delay in delays.items():
            lines.append(f"* msb {direction} set {ahead:.2f} ps ahead of PH1 at the pins: {delay * 1e12:.2f} ps from the pin")
        lines.append(f"setup_ps = {found * 1e12:.2f}")
    else:
        raise Unreadable(f"no bench {bench}: benches are timing, range, settle, glitch, power and setup")
    return lines


def main(argv):
    if len(argv) != 2:
        print("usage: transient.py timing|range|settle|glitch|power|setup", file=sys.stderr)
        return 2
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "transient.dat"
    try:
        lines = report(argv[1], read(path))
    except Unreadable as error:
        print(f"transient {argv[1]}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
