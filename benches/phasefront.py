import os
import sys

import numpy as np

from piri import raw
from benches.common import emit, run_folder

AMPLITUDES = ("0.3m", "0.5m", "0.7m", "1m")
SKIP = {10e3: 2, 40e3: 4}
NOISE_PERIODS = 20
OUT_AHEAD_DEG = 45
SWAP_TOLERANCE_DEG = 90


def plot_of(name):
    path = run_folder() / f"phasefront_{name}.raw"
    if not path.exists():
        sys.exit(f"{path.name} is missing, so its run failed")
    return raw.read_plot(path, "Transient")


def threshold():
    value = os.environ.get("SIGNOFF_VDDD")
    if value is None:
        sys.exit("SIGNOFF_VDDD is not set, so the logic threshold is unknown")
    return float(value) / 2


def edges(time, values, level, rising=True):
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    found = []
    for i in index:
        if bool(above[i + 1]) != rising:
            continue
        share = (level - values[i]) / (values[i + 1] - values[i])
        found.append(time[i] + share * (time[i + 1] - time[i]))
    return np.array(found)


def transitions(time, values, level):
    above = values > level
    return int(np.count_nonzero(above[1:] != above[:-1]))


def pin_crossing(time, values, frequency, start):
    # the pin's rising zero-phase time, from a least-squares sine over whole periods
    period = 1 / frequency
    count = int((time[-1] - start) / period)
    if count < 2:
        sys.exit("too few whole periods to fit the pin's tone")
    grid = np.linspace(start, start + count * period, 200 * count, endpoint=False)
    sampled = np.interp(grid, time, values)
    angle = 2 * np.pi * frequency * grid
    basis = np.column_stack([np.ones_like(grid), np.sin(angle), np.cos(angle)])
    _, a, b = np.linalg.lstsq(basis, sampled, rcond=None)[0]
    phase = np.arctan2(b, a)
    return (-phase / (2 * np.pi * frequency)) % period


def path_delay(plot, pin, output, frequency, level):
    # mean delay of the output's rising edges after its pin's rising crossings
    time = plot.scale
    period = 1 / frequency
    start = SKIP[frequency] * period
    crossing = pin_crossing(time, plot[f"v({pin})"], frequency, start)
    found = edges(time, plot[f"v({output})"], level)
    found = found[found > start]
    if len(found) < 2:
        sys.exit(f"{output} gave {len(found)} rising edges after {start * 1e6:.0f} us")
    delays = (found - crossing) % period
    # a delay near a whole period is a small lead that wrapped
    delays = np.where(delays > 0.75 * period, delays - period, delays)
    return float(np.mean(delays)), len(found)


def same_tone(frequency, level):
    label = f"{frequency / 1e3:.0f}k"
    plot = plot_of(f"same_{label}")
    first, count_first = path_delay(plot, "in", "ci", frequency, level)
    second, count_second = path_delay(plot, "out", "co", frequency, level)
    expected = round((plot.scale[-1] - SKIP[frequency] / frequency) * frequency)
    for name, count in (("ci", count_first), ("co", count_second)):
        if abs(count - expected) > 1:
            sys.exit(f"{name} gave {count} rising edges in {expected} periods at {label}")
    difference = first - second
    phase = 360 * frequency * difference
    emit(f"delay_ci_{label}_ns", first * 1e9)
    emit(f"delay_co_{label}_ns", second * 1e9)
    emit(f"delay_diff_{label}_ns", difference * 1e9)
    emit(f"phase_diff_{label}_deg", phase)
    emit(f"phase_diff_{label}_abs_deg", abs(phase))
    return plot


def times_once_a_period(plot, output, frequency, level):
    time = plot.scale
    period = 1 / frequency
    start = SKIP[frequency] * period
    found = edges(time, plot[f"v({output})"], level)
    found = found[found > start]
    expected = int((time[-1] - start) * frequency)
    if len(found) < expected:
        return False, found
    intervals = np.diff(found)
    if len(intervals) == 0 or np.max(np.abs(intervals - period)) > 0.05 * period:
        return False, found
    all_edges = transitions(time[time > start], plot[f"v({output})"][time > start], level)
    return abs(all_edges - 2 * len(found)) <= 1, found


def smallest_out(level):
    smallest = None
    for amplitude in reversed(AMPLITUDES):
        millivolts = float(amplitude.rstrip("m"))
        timed = True
        for frequency in (10e3, 40e3):
            plot = plot_of(f"small_{frequency / 1e3:.0f}k_{amplitude}")
            ok, found = times_once_a_period(plot, "co", frequency, level)
            print(f"OUT {millivolts} mV at {frequency / 1e3:.0f} kHz: {len(found)} CO edges, {'timed' if ok else 'not timed'}")
            timed = timed and ok
        if not timed:
            break
        smallest = millivolts
    # an amplitude beyond the largest tried is reported as twice the largest, which fails the row
    return smallest if smallest is not None else 2 * float(AMPLITUDES[-1].rstrip("m"))


def swapped(level):
    # path 1 takes OUT, opposite to IN: CI must follow OUT as CO did in the straight run at 1 mV
    frequency = 10e3
    straight, _ = path_delay(plot_of("small_10k_1m"), "out", "co", frequency, level)
    plot = plot_of("swapped_10k")
    exchanged, _ = path_delay(plot, "out", "ci", frequency, level)
    ok, _ = times_once_a_period(plot, "ci", frequency, level)
    error = (360 * frequency * (exchanged - straight) + 180) % 360 - 180
    emit("swapped_ci_from_out_deg", error)
    emit("swapped_ci_timed", 1 if ok and abs(error) < SWAP_TOLERANCE_DEG else 0)


def noise_edges(level):
    frequency = 10e3
    plot = plot_of("noise_10k")
    time = plot.scale
    start = SKIP[frequency] / frequency
    window = time > start
    count = transitions(time[window], plot["v(ci)"][window], level)
    expected = 2 * round((time[-1] - start) * frequency)
    # missed edges count as much as extra ones
    emit("noise_ci_edge_errors", abs(count - expected))


def main():
    level = threshold()
    plot = same_tone(10e3, level)
    same_tone(40e3, level)
    time = plot.scale
    window = time > SKIP[10e3] / 10e3
    current = -np.trapezoid(plot["i(vcell)"][window], time[window]) / (time[window][-1] - time[window][0])
    emit("supply_ua", current * 1e6)
    emit("smallest_out_mv", smallest_out(level))
    swapped(level)
    noise_edges(level)


if __name__ == "__main__":
    main()
