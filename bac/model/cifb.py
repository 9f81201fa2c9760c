import math
import numbers
from dataclasses import dataclass

import numpy as np
from scipy import linalg

BITS = 4
LEVELS = 2 ** BITS
WEIGHTS = tuple(2 ** bit / (LEVELS - 1) for bit in range(BITS))


@dataclass(frozen=True)
class Loop:
    """CIFB loop filter with one NRZ feedback DAC per path and bit group.

    coefficients[i][g] and delays[i][g] (in Ts) belong to path i, the path through i integrators
    (0 is the direct path to the quantizer), and to group g of bits, MSB first.
    """

    name: str
    groups: tuple
    coefficients: np.ndarray
    delays: np.ndarray
    input_gain: float

    @property
    def order(self):
        return self.coefficients.shape[0] - 1

    def group_weights(self):
        return np.array([sum(WEIGHTS[bit] for bit in group) for group in self.groups])


def nrz_samples(path, delay, samples):
    """Response of 1/(s Ts)^path to a unit NRZ pulse on [delay, delay + Ts), at t = 0 .. samples - 1 Ts."""
    n = np.arange(samples, dtype=float)
    if path == 0:
        return ((n >= delay) & (n < delay + 1)).astype(float)
    rise = np.clip(n - delay, 0.0, None) ** path
    fall = np.clip(n - delay - 1, 0.0, None) ** path
    return (rise - fall) / math.factorial(path)


def cifb_coefficients(ntf):
    """ELD-free coefficients (k0, k1, .. k_order) of the CIFB loop with an NRZ DAC, with k0 = 0.

    k_i is matched so that the sampled pulse response of sum(k_i / (s Ts)^i) equals the
    impulse response of the NTF's loop filter 1/NTF - 1 (impulse-invariant transform).
    """
    order = ntf.order
    target = ntf.loop_filter(order + 1)[1:]
    matrix = np.column_stack([nrz_samples(path, 0.0, order + 1)[1:] for path in range(1, order + 1)])
    return (0.0, *np.linalg.solve(matrix, target))


def check_coefficients(coefficients):
    try:
        values = [float(value) for value in coefficients]
    except (TypeError, ValueError):
        raise ValueError(f"coefficients must be numbers k0 .. k_order, not {coefficients!r}") from None
    if len(values) < 2 or not all(math.isfinite(value) for value in values) or values[0] != 0:
        raise ValueError(f"coefficients {coefficients!r} must be finite ELD-free k0 = 0, k1 .. k_order")
    if values[-1] == 0:
        raise ValueError("the outermost coefficient must not be zero")
    return values


def check_groups(groups):
    """groups as a tuple of tuples of bits, or a ValueError: every bit once, MSB groups first."""
    garbled = ValueError(f"groups must be lists of bit numbers 0 .. {BITS - 1}, MSB first, not {groups!r}")
    if isinstance(groups, (str, bytes)):
        raise garbled
    try:
        groups = [list(group) for group in groups]
    except TypeError:
        raise garbled from None
    bits = [bit for group in groups for bit in group]
    if not groups or any(not group for group in groups):
        raise ValueError(f"groups {groups!r} must be non-empty lists of bits")
    if any(isinstance(bit, bool) or not isinstance(bit, numbers.Integral) for bit in bits):
        raise garbled
    for bit in bits:
        if not 0 <= bit < BITS:
            raise ValueError(f"bit {bit} is not a bit of the {BITS}-bit quantizer")
    twice = sorted({bit for bit in bits if bits.count(bit) > 1}, reverse=True)
    if twice:
        raise ValueError(f"groups name bit {', '.join(map(str, twice))} twice")
    missed = sorted(set(range(BITS)) - set(bits), reverse=True)
    if missed:
        raise ValueError(f"groups miss bit {', '.join(map(str, missed))}")
    ordered = [sorted(group, reverse=True) for group in groups]
    if [bit for group in ordered for bit in group] != list(range(BITS - 1, -1, -1)):
        raise ValueError(f"groups {groups!r} must run from the MSB to the LSB")
    return tuple(tuple(int(bit) for bit in group) for group in ordered)


def check_delays(delays, count):
    """delays in Ts, one for each group, inside (0, 1) and increasing from MSB to LSB."""
    if isinstance(delays, (str, bytes)) or not hasattr(delays, "__len__"):
        raise ValueError(f"delays must be a list of numbers in Ts, not {delays!r}")
    if any(isinstance(delay, bool) or not isinstance(delay, numbers.Real) or not math.isfinite(delay) for delay in delays):
        raise ValueError(f"delays must be finite numbers in Ts, not {delays!r}")
    if len(delays) != count:
        raise ValueError(f"{len(delays)} delays for {count} groups")
    for delay in delays:
        if not 0 < delay < 1:
            raise ValueError(f"delay {delay} Ts lies outside (0, 1) Ts")
    if any(later <= earlier for earlier, later in zip(delays, delays[1:])):
        raise ValueError(f"delays {list(delays)} must increase from the MSB group to the LSB group")
    return tuple(float(delay) for delay in delays)


def restore(coefficients, path_delays):
    """Coefficients of one group's paths, with delays path_delays, whose sampled pulse response is the ELD-free one."""
    order = len(coefficients) - 1
    samples = order + 2
    target = sum(coefficients[path] * nrz_samples(path, 0.0, samples) for path in range(1, order + 1))[1:]
    matrix = np.column_stack([nrz_samples(path, path_delays[path], samples)[1:] for path in range(order + 1)])
    return np.linalg.solve(matrix, target)


def compensated(name, coefficients, groups, delays):
    """Loop whose group g sees delays[i][g] on path i, with each group's coefficients restored."""
    delays = np.asarray(delays, dtype=float)
    table = np.column_stack([restore(coefficients, delays[:, group]) for group in range(len(groups))])
    return Loop(name, groups, table, delays, coefficients[-1])


def eld_free(coefficients):
    coefficients = check_coefficients(coefficients)
    groups = (tuple(range(BITS - 1, -1, -1)),)
    table = np.array(coefficients, dtype=float).reshape(-1, 1)
    return Loop("ELD-free", groups, table, np.zeros_like(table), coefficients[-1])


def direct_path(coefficients, delay):
    """All bits at one delay, compensated by the direct path (and the inner paths)."""
    coefficients = check_coefficients(coefficients)
    groups = (tuple(range(BITS - 1, -1, -1)),)
    (delay,) = check_delays([delay], 1)
    delays = np.full((len(coefficients), 1), delay)
    return compensated(f"direct path {delay:g} Ts", coefficients, groups, delays)


def bitwise(coefficients, groups, delays, paths="all"):
    """Bitwise ELD compensation, paths 'all' (Section III-A) or 'inner' (Section III-B).

    With 'inner' the outermost path takes every group at the LSB group's delay.
    """
    coefficients = check_coefficients(coefficients)
    groups = check_groups(groups)
    delays = check_delays(delays, len(groups))
    if paths not in ("all", "inner"):
        raise ValueError(f"paths must be 'all' or 'inner', not {paths!r}")
    table = np.tile(np.array(delays), (len(coefficients), 1))
    if paths == "inner":
        table[-1, :] = delays[-1]
    section = {"all": "III-A", "inner": "III-B"}[paths]
    label = "/".join(f"{delay:g}" for delay in delays)
    return compensated(f"bitwise {section} {label} Ts", coefficients, groups, table)


def pulse_response(loop, group, samples):
    """Sampled loop-filter response to a unit level on one group, at t = 0 .. samples - 1 Ts.

    It is integrated with the matrix exponential between the group's edges, not with the sampled
    closed forms that set the coefficients. The ELD-free loop gives the impulse response of 1/NTF - 1.
    """
    order = loop.order
    coefficients = loop.coefficients[:, group]
    delays = loop.delays[:, group]
    edges = sorted({*delays, *(delays + 1), *range(samples)})

    chain = np.zeros((order + 1, order + 1))
    for integrator in range(1, order):
        chain[integrator, integrator - 1] = 1.0

    state = np.zeros(order)
    response = np.zeros(samples)
    for start, end in zip(edges, edges[1:] + [edges[-1]]):
        if start == int(start) and int(start) < samples:
            on = delays[0] <= start < delays[0] + 1
            response[int(start)] = state[-1] + coefficients[0] * on
        if end <= start:
            continue
        drive = np.zeros(order)
        for path in range(1, order + 1):
            if delays[path] <= start < delays[path] + 1:
                drive[order - path] += coefficients[path]
        chain[:order, order] = drive
        step = linalg.expm(chain * (end - start))
        state = step[:order, :order] @ state + step[:order, order]
    return response
