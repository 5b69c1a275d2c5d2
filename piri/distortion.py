import math

import numpy as np
from scipy.interpolate import CubicSpline

from piri.arrays import paired

# uniform samples per period of the highest harmonic
_OVERSAMPLE = 32

# A raw step longer than a quarter period of the highest harmonic, or than 1/32 of the
# fundamental period, leaves the spline error above the harmonics, so such a record is refused.
_STEPS_PER_HARMONIC = 4
_STEPS_PER_PERIOD = 32


def _harmonics(time, signal, frequency: float, periods: int, harmonics: int) -> np.ndarray:
    time, signal = paired(time, signal, ("time", "signal"))
    if not (math.isfinite(frequency) and frequency > 0.0):
        raise ValueError(f"frequency must be positive, got {frequency}")
    if int(periods) != periods or periods < 1 or int(harmonics) != harmonics or harmonics < 1:
        raise ValueError(f"periods and harmonics must be positive integers, got {periods} and {harmonics}")
    if time.size < 4 or np.any(np.diff(time) <= 0.0):
        raise ValueError("time must hold at least 4 strictly increasing samples")

    # window of whole periods at the end
    period = 1.0 / frequency
    stop = time[-1]
    start = stop - periods * period
    if start < time[0] - 1e-9 * period:
        raise ValueError(
            f"record of {(stop - time[0]) / period:.3f} periods is shorter than the {periods} periods asked for"
        )
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    window = slice(first, time.size)
    largest_step = float(np.max(np.diff(time[window])))
    if largest_step > period / max(_STEPS_PER_HARMONIC * harmonics, _STEPS_PER_PERIOD):
        raise ValueError(
            f"too few samples: a step of {largest_step:.4g} s against a period of {period:.4g} s "
            f"for {harmonics} harmonics"
        )

    # uniform resampling
    per_period = _OVERSAMPLE * harmonics
    count = periods * per_period
    uniform = start + (stop - start) * np.arange(count) / count
    samples = CubicSpline(time[window], signal[window])(np.clip(uniform, time[first], stop))

    # projection on each harmonic
    phase = 2.0 * math.pi * frequency * (uniform - start)
    orders = np.arange(1, harmonics + 1)
    cosine = np.cos(np.outer(orders, phase)) @ samples
    sine = np.sin(np.outer(orders, phase)) @ samples
    return 2.0 / count * np.hypot(cosine, sine)


def amplitude(time, signal, frequency: float, periods: int = 10) -> float:
    return float(_harmonics(time, signal, frequency, periods, 1)[0])


def thd_db(time, signal, frequency: float, periods: int = 10, harmonics: int = 9) -> float:
    if harmonics < 2:
        raise ValueError(f"THD needs at least 2 harmonics, got {harmonics}")
    levels = _harmonics(time, signal, frequency, periods, harmonics)
    if not levels[0] > 0.0:
        raise ValueError(f"no fundamental at {frequency} Hz")
    distortion = math.sqrt(float(np.sum(levels[1:] ** 2)))
    if distortion == 0.0:
        raise ValueError("no harmonic content, THD in dB is minus infinity")
    return 20.0 * math.log10(distortion / levels[0])
