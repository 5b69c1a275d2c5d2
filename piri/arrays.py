import numpy as np


def paired(first, second, names: tuple[str, str]) -> tuple[np.ndarray, np.ndarray]:
    first_name, second_name = names
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.ndim != 1 or first.shape != second.shape:
        raise ValueError(f"{first_name} {first.shape} and {second_name} {second.shape} must be matching 1-D arrays")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise ValueError(f"{first_name} and {second_name} must be finite")
    return first, second
