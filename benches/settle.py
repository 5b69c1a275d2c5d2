import math

import numpy as np

from piri import raw
from benches.common import emit, read_table, resonance_of, run_folder

BAND = 0.01
STILL = 0.005
WINDOW_PERIODS = 2
STRIDES = 20
TAIL = 0.5e-3
POINTS_PER_PERIOD = 50
NAMES = ("powerup", "up", "down")


def instantaneous_f0(time, output, frequency, other, q, start, stop):
    # The output's phase against the tone, fitted over a sliding window of two periods together
    # with an offset, a drift and the other tone, gives the band-pass's own f0 through
    # tan(phase) = q (f0/f - f/f0). Over so short a window a lower tone is fitted as a bend.
    step = min(1.0 / frequency, 1.0 / other) / POINTS_PER_PERIOD
    width = int(round(WINDOW_PERIODS / (frequency * step)))
    stride = max(1, width // STRIDES)
    grid = np.arange(start, stop, step)
    values = np.interp(grid, time, output)
    ends, estimates = [], []
    for first in range(0, len(grid) - width, stride):
        window = slice(first, first + width)
        t, y = grid[window], values[window]
        angle = 2 * math.pi * frequency * t
        columns = [np.sin(angle), np.cos(angle), np.ones_like(t), t - t[0]]
        if other > frequency:
            columns += [np.sin(2 * math.pi * other * t), np.cos(2 * math.pi * other * t)]
        else:
            columns.append((t - t[0]) ** 2)
        (in_phase, quadrature, *_), *_ = np.linalg.lstsq(np.column_stack(columns), y, rcond=None)
        ratio = math.tan(math.atan2(quadrature, in_phase)) / q
        estimates.append(frequency * (ratio + math.sqrt(ratio * ratio + 4.0)) / 2.0)
        # a window counts at its end, so a settling time reads up to one window long
        ends.append(t[-1])
    if len(ends) < 2:
        raise SystemExit(f"the segment from {start:.4g} s holds no whole demodulation window")
    return np.array(ends), np.array(estimates)


def main():
    folder = run_folder()
    rows = [(float(start), float(control), float(frequency)) for start, control, frequency in read_table(folder / "settle.txt")]
    if len(rows) != len(NAMES):
        raise SystemExit(f"settle.txt holds {len(rows)} segments, not {len(NAMES)}")
    low = resonance_of(folder / "settle_low_ac.raw")
    high = resonance_of(folder / "settle_high_ac.raw")
    emit("f0_low_hz", low.f0)
    emit("f0_high_hz", high.f0)

    plot = raw.read_plot(folder / "settle.raw", "Transient")
    time, output = plot.scale, np.real(plot["v(out)"])
    stops = [start for start, _, _ in rows[1:]] + [float(time[-1])]
    tones = sorted({frequency for _, _, frequency in rows})
    if len(tones) != 2:
        raise SystemExit(f"settle.txt must name two tones, got {tones}")
    for name, (start, control, frequency), stop in zip(NAMES, rows, stops):
        q = (low if frequency == tones[0] else high).q
        other = tones[1] if frequency == tones[0] else tones[0]
        ends, estimates = instantaneous_f0(time, output, frequency, other, q, start, stop)

        # final value from the segment's tail, which must be still
        tail = ends >= stop - TAIL
        final = float(np.median(estimates[tail]))
        if np.max(np.abs(estimates[tail] / final - 1.0)) > STILL:
            raise SystemExit(f"{name}: f0 still moves by more than {100 * STILL:g}% at the end of its segment")
        outside = np.nonzero(np.abs(estimates / final - 1.0) > BAND)[0]
        settled = ends[outside[-1]] - start if outside.size else 0.0
        emit(f"f0_final_{name}_hz", final)
        emit(f"settle_{name}_ms", settled * 1e3)


if __name__ == "__main__":
    main()
