import numpy as np

from piri.arrays import paired


def line_error_pct(x, y) -> float:
    x, y = paired(x, y, ("x", "y"))
    if x.size < 3:
        raise ValueError(f"a line error needs at least 3 points, got {x.size}")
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
