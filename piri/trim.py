import math

from piri.response import Resonance

F0_TOLERANCE = 0.01
BANDWIDTH_TOLERANCE = 0.02


class TrimError(ValueError):
    pass


def _target(name: str, value) -> float | None:
    if value is None:
        return None
    value = float(value)
    if not (math.isfinite(value) and value > 0.0):
        raise ValueError(f"{name} target must be positive, got {value}")
    return value


def check(peak: Resonance, f0=None, bandwidth=None) -> Resonance:
    f0 = _target("f0", f0)
    bandwidth = _target("bandwidth", bandwidth)
    if f0 is None and bandwidth is None:
        raise ValueError("a trim check needs an f0 or a bandwidth target")

    misses = []
    if f0 is not None and not abs(peak.f0 / f0 - 1.0) <= F0_TOLERANCE:
        misses.append(f"f0 {peak.f0:.6g} Hz is {100 * (peak.f0 / f0 - 1):+.2f}% from its {f0:.6g} Hz target")
    if bandwidth is not None and not abs(peak.bandwidth / bandwidth - 1.0) <= BANDWIDTH_TOLERANCE:
        misses.append(
            f"bandwidth {peak.bandwidth:.6g} Hz is {100 * (peak.bandwidth / bandwidth - 1):+.2f}% "
            f"from its {bandwidth:.6g} Hz target"
        )
    if misses:
        raise TrimError(", ".join(misses))
    return peak
