import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from piri.arrays import paired

HALF_POWER_DB = 10.0 * math.log10(2.0)


class NoResonanceError(ValueError):
    pass


@dataclass(frozen=True)
class Band:
    f_low: float
    f_high: float

    def __post_init__(self):
        if not (math.isfinite(self.f_low) and math.isfinite(self.f_high)):
            raise ValueError(f"band edges must be finite, got {self.f_low} and {self.f_high}")
        if not 0.0 < self.f_low < self.f_high:
            raise ValueError(f"band needs 0 < f_low < f_high, got {self.f_low} and {self.f_high}")

    @classmethod
    def from_edges(cls, edge_a: float, edge_b: float) -> "Band":
        low, high = sorted((float(edge_a), float(edge_b)))
        return cls(low, high)

    @property
    def bandwidth(self) -> float:
        return self.f_high - self.f_low

    @property
    def center(self) -> float:
        return math.sqrt(self.f_low * self.f_high)


@dataclass(frozen=True)
class Resonance:
    f0: float
    gain_db: float
    f_low: float
    f_high: float
    bandwidth: float
    q: float


def _sweep(frequency, response) -> tuple[np.ndarray, np.ndarray]:
    frequency, magnitude = paired(frequency, np.abs(np.asarray(response)), ("frequency", "response"))
    if frequency.size < 3:
        raise ValueError(f"a sweep needs at least 3 points, got {frequency.size}")
    if frequency[0] <= 0.0 or np.any(np.diff(frequency) <= 0.0):
        raise ValueError("frequency must be positive and strictly increasing")
    if np.any(magnitude <= 0.0):
        raise ValueError("response magnitude must be positive to take dB")
    return frequency, 20.0 * np.log10(magnitude)


def _interpolant(frequency, gain, points, f_ref):
    # Fit 1/|H|^2 as a*u + b + c/u in u = (f/f_ref)^2 through three points, not a parabola in
    # dB against log f. The family is exact for a second-order band-pass and for a first-order
    # low-pass or high-pass, so a biquad whose -3 dB band spans under two steps of a
    # 20 point/decade sweep is still measured to rounding error.
    u = (frequency[points] / f_ref) ** 2
    inverse_power = 10.0 ** (-gain[points] / 10.0)
    a, b, c = np.linalg.solve(np.column_stack((u, np.ones(3), 1.0 / u)), inverse_power)
    return lambda value: a * value + b + c / value, a, c


def _crossing(frequency, gain, level_db, f_ref, peak, step) -> float:
    inner = peak
    outer = peak + step
    while 0 <= outer < len(gain) and gain[outer] > level_db:
        inner = outer
        outer += step
    if not 0 <= outer < len(gain):
        side = "below" if step < 0 else "above"
        raise NoResonanceError(f"no -3 dB crossing {side} the peak")

    points = sorted((outer, inner, inner - step))
    inverse, _, _ = _interpolant(frequency, gain, points, f_ref)
    target = 10.0 ** (-level_db / 10.0)
    u_inner = (frequency[inner] / f_ref) ** 2
    u_outer = (frequency[outer] / f_ref) ** 2
    u_edge = brentq(
        lambda u: inverse(u) - target, min(u_inner, u_outer), max(u_inner, u_outer), xtol=1e-15, rtol=1e-14
    )
    return float(f_ref * math.sqrt(u_edge))


def resonance(frequency, response) -> Resonance:
    frequency, gain = _sweep(frequency, response)

    # interior peak
    peak = int(np.argmax(gain))
    if peak == 0 or peak == len(gain) - 1:
        edge = "first" if peak == 0 else "last"
        raise NoResonanceError(f"the largest gain is at the {edge} point of the sweep ({frequency[peak]:.6g} Hz)")

    # refined peak
    f_ref = frequency[peak]
    neighbours = [peak - 1, peak, peak + 1]
    inverse, a, c = _interpolant(frequency, gain, neighbours, f_ref)
    # Three equal points give a = c = 0, and the sampled peak then stands as it is.
    u_peak = math.sqrt(c / a) if a > 0.0 and c > 0.0 else 1.0
    f0 = float(f_ref * math.sqrt(u_peak))
    gain_db = float(-10.0 * math.log10(inverse(u_peak)))

    # half-power edges
    level_db = gain_db - HALF_POWER_DB
    if gain[peak] <= level_db:
        raise NoResonanceError(f"the -3 dB band at {f0:.6g} Hz is narrower than the sweep step")
    band = Band.from_edges(
        _crossing(frequency, gain, level_db, f_ref, peak, -1),
        _crossing(frequency, gain, level_db, f_ref, peak, +1),
    )
    return Resonance(
        f0=f0,
        gain_db=gain_db,
        f_low=band.f_low,
        f_high=band.f_high,
        bandwidth=band.bandwidth,
        q=f0 / band.bandwidth,
    )


def gain_at(frequency, response, f: float) -> float:
    frequency, gain = _sweep(frequency, response)
    if not frequency[0] <= f <= frequency[-1]:
        raise ValueError(f"{f} Hz is outside the sweep {frequency[0]:.6g} to {frequency[-1]:.6g} Hz")
    nearest = int(np.argmin(np.abs(np.log(frequency / f))))
    middle = min(max(nearest, 1), len(frequency) - 2)
    inverse, _, _ = _interpolant(frequency, gain, [middle - 1, middle, middle + 1], f)
    value = inverse(1.0)
    if not value > 0.0:
        raise ValueError(f"the response cannot be interpolated at {f} Hz")
    return float(-10.0 * math.log10(value))
