import numpy as np


def line_error_pct(x, y) -> float:
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise ValueError(f"x {x.shape} and y {y.shape} must be matching 1-D arrays")
    if x.size < 3:
        raise ValueError(f"a line error needs at least 3 points, got {x.size}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("x and y must be finite")
    if np.ptp(x) == 0.0:
        raise ValueError("x must not be constant")

    slope, offset = np.polyfit(x, y, 1)
    line = slope * x + offset
    size = np.abs(line)
    if not (np.all(line > 0.0) or np.all(line < 0.0)) or np.any(size <= 1e-12 * np.max(size)):
        raise ValueError("the fitted line reaches zero over the data, so its relative error is undefined")
    return float(np.max(np.abs(y - line) / np.abs(line)) * 100.0)


def worst(values, key=None):
    # Ties go to the first name (or value) in sorted order, so the pick never depends on the
    # order of the input.
    measure = key if key is not None else (lambda value: value)
    if isinstance(values, dict):
        entries = sorted(values.items(), key=lambda item: item[0])
        score = lambda item: measure(item[1])
    else:
        entries = sorted(values)
        score = measure
    if not entries:
        raise ValueError("no value to pick from")
    for entry in entries:
        value = score(entry)
        if value != value:
            raise ValueError(f"{entry!r} is not a number, so no worst can be picked")
    return max(entries, key=score)
