import math

import numpy as np


class NoiseShareError(ValueError):
    pass


# ngspice rounds the last point of a decade sweep (1 MHz is written as 999999.9999999994 Hz),
# so a band end this close to the sweep end is taken as the sweep end.
_END_TOLERANCE = 1e-9


def _band(frequency, f_start, f_stop) -> tuple[np.ndarray, float, float]:
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2:
        raise ValueError("frequency must be a 1-D array of at least 2 points")
    if not np.all(np.isfinite(frequency)) or np.any(np.diff(frequency) <= 0.0):
        raise ValueError("frequency must be finite and strictly increasing")
    if not (math.isfinite(f_start) and math.isfinite(f_stop)) or not f_start < f_stop:
        raise ValueError(f"band needs f_start < f_stop, got {f_start} and {f_stop}")
    low = frequency[0] * (1.0 - _END_TOLERANCE)
    high = frequency[-1] * (1.0 + _END_TOLERANCE)
    if f_start < low or f_stop > high:
        raise ValueError(
            f"band {f_start:.6g} to {f_stop:.6g} Hz is outside the data {frequency[0]:.6g} to {frequency[-1]:.6g} Hz"
        )
    return frequency, max(f_start, frequency[0]), min(f_stop, frequency[-1])


def _integrate(frequency, power, f_start, f_stop) -> float:
    inside = (frequency > f_start) & (frequency < f_stop)
    ends = np.interp([f_start, f_stop], frequency, power)
    grid = np.concatenate(([f_start], frequency[inside], [f_stop]))
    values = np.concatenate((ends[:1], power[inside], ends[1:]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))


def integrated(frequency, density, f_start: float, f_stop: float) -> float:
    frequency, f_start, f_stop = _band(frequency, f_start, f_stop)
    density = np.asarray(density, dtype=float)
    if density.shape != frequency.shape:
        raise ValueError(f"density {density.shape} does not match frequency {frequency.shape}")
    if not np.all(np.isfinite(density)) or np.any(density < 0.0):
        raise ValueError("noise density must be finite and not negative")
    return math.sqrt(_integrate(frequency, density**2, f_start, f_stop))


def shares(contributions: dict, frequency, f_start: float, f_stop: float) -> dict[str, float]:
    if not contributions:
        raise NoiseShareError("no noise contribution given")
    frequency, f_start, f_stop = _band(frequency, f_start, f_stop)

    result = {}
    for name, density in contributions.items():
        density = np.asarray(density, dtype=float)
        if density.shape != frequency.shape:
            raise ValueError(f"{name}: density {density.shape} does not match frequency {frequency.shape}")
        if not np.all(np.isfinite(density)) or np.any(density < 0.0):
            raise NoiseShareError(f"{name}: noise density is negative or not a number")
        result[name] = math.sqrt(_integrate(frequency, density**2, f_start, f_stop))
    return result
