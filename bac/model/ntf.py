import math
import numbers
from dataclasses import dataclass

import numpy as np
from scipy import integrate, optimize, signal

ORDERS = (1, 2, 3, 4)


def number(value, name):
    """value as a finite float, or a ValueError that names it."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, not {value!r}")
    return float(value)


@dataclass(frozen=True)
class Ntf:
    """Noise transfer function (z - 1)^order / D(z) with monic D, so NTF(inf) = 1."""

    order: int
    osr: float
    h_inf: float
    zeros: np.ndarray
    poles: np.ndarray

    @property
    def numerator(self):
        return np.real(np.poly(self.zeros))

    @property
    def denominator(self):
        return np.real(np.poly(self.poles))

    def __call__(self, z):
        z = np.asarray(z, dtype=complex)
        return np.polyval(self.numerator, z) / np.polyval(self.denominator, z)

    def loop_filter(self, samples):
        """Impulse response of L(z) = 1/NTF - 1 at n = 0 .. samples - 1."""
        impulse = np.zeros(samples)
        impulse[0] = 1.0
        return signal.lfilter(self.denominator - self.numerator, self.numerator, impulse)

    def in_band_gain(self):
        """Share of white noise that stays in band: the integral of |NTF|^2 over 0 .. pi / osr, over pi."""
        edge = math.pi / self.osr
        power, _ = integrate.quad(lambda w: abs(self(np.exp(1j * w))) ** 2, 0.0, edge, epsabs=0.0, epsrel=1e-10)
        return power / math.pi


def check_order(order):
    if isinstance(order, bool) or not isinstance(order, numbers.Integral) or int(order) not in ORDERS:
        raise ValueError(f"order {order!r} is not supported: the synthesis takes orders {', '.join(map(str, ORDERS))}")
    return int(order)


def poles_for(order, spread):
    """Poles inside the unit circle that make |NTF|^2 proportional to s^order / (s^order + (spread / 2)^order),
    with s = 1 - cos(w), so |NTF| is maximally flat at z = -1."""
    angles = (2 * np.arange(1, order + 1) - 1) * math.pi / order
    centre = 1 - 0.5 * spread * np.exp(1j * angles)
    root = np.sqrt(centre ** 2 - 1)
    # the pair's roots multiply to 1, so the inner one is 1 / the outer one, without cancellation
    outer = np.where(np.abs(centre + root) >= np.abs(centre - root), centre + root, centre - root)
    return np.sort_complex(1 / outer)


def synthesize_ntf(order, osr, h_inf):
    """NTF with all zeros at z = 1 and maximally flat poles, scaled so that |NTF(-1)| = h_inf.

    The zeros stay at DC, so osr only sets the band that the NTF is judged over.
    """
    order = check_order(order)
    osr = number(osr, "osr")
    h_inf = number(h_inf, "h_inf")
    if osr <= 1:
        raise ValueError(f"osr {osr} must exceed 1")
    limit = 2.0 ** order
    if not 1 < h_inf < limit:
        raise ValueError(f"h_inf {h_inf} must lie inside (1, {limit:g}) for order {order}")

    zeros = np.ones(order, dtype=complex)

    def excess(spread_log):
        poles = poles_for(order, math.exp(spread_log))
        return math.log(limit / abs(np.prod(-1 - poles))) - math.log(h_inf)

    spread_log = optimize.brentq(excess, -40.0, 40.0, xtol=1e-15, rtol=4 * np.finfo(float).eps, maxiter=500)
    poles = poles_for(order, math.exp(spread_log))
    return Ntf(order, osr, h_inf, zeros, poles)


def predicted_sqnr(ntf, amplitude, step):
    """SQNR in dB of a sine of that amplitude, with white quantization noise of step^2/12 shaped by the NTF."""
    amplitude = number(amplitude, "amplitude")
    step = number(step, "step")
    if amplitude <= 0 or step <= 0:
        raise ValueError(f"amplitude {amplitude} and step {step} must be positive")
    noise = step ** 2 / 12 * ntf.in_band_gain()
    return 10 * math.log10(amplitude ** 2 / 2 / noise)
