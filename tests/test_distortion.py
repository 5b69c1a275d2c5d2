import math

import numpy as np
import pytest

from piri import amplitude, read_plot, thd_db


def uneven_time(stop, shortest, longest, seed=7):
    steps = np.random.default_rng(seed).uniform(shortest, longest, int(2 * stop / (shortest + longest)) + 50)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def tone(time, frequency, levels, offset=0.2):
    signal = np.full(time.shape, offset)
    for order, (level, phase) in enumerate(levels, start=1):
        signal += level * np.sin(2 * math.pi * order * frequency * time + phase)
    return signal


# synthetic records

def test_one_percent_second_harmonic_on_an_uneven_grid():
    time = uneven_time(12e-3, 1e-6, 20e-6)
    signal = tone(time, 1e3, [(1.0, 0.3), (0.01, 1.1)])

    assert np.ptp(np.diff(time)) > 15e-6
    assert thd_db(time, signal, 1e3) == pytest.approx(-40.0, abs=0.1)
    assert amplitude(time, signal, 1e3) == pytest.approx(1.0, rel=1e-4)


def test_several_harmonics():
    time = uneven_time(12e-3, 1e-6, 20e-6, seed=3)
    signal = tone(time, 1e3, [(0.1, 0.0), (1e-3, 0.5), (0.0, 0.0), (5e-4, 2.0), (0.0, 0.0), (0.0, 0.0), (3e-4, 1.0)])

    expected = 20 * math.log10(math.sqrt(1e-3**2 + 5e-4**2 + 3e-4**2) / 0.1)
    assert thd_db(time, signal, 1e3) == pytest.approx(expected, abs=0.1)
    assert thd_db(time, signal, 1e3, harmonics=2) == pytest.approx(-40.0, abs=0.1)


def test_record_shorter_than_the_periods_fails():
    time = uneven_time(9.5e-3, 1e-6, 20e-6)
    signal = tone(time, 1e3, [(1.0, 0.0), (0.01, 0.0)])

    with pytest.raises(ValueError, match="shorter"):
        thd_db(time, signal, 1e3, periods=10)
    with pytest.raises(ValueError, match="shorter"):
        amplitude(time, signal, 1e3, periods=10)
    assert thd_db(time, signal, 1e3, periods=9) == pytest.approx(-40.0, abs=0.1)


def test_too_few_samples_fail():
    time = np.linspace(0.0, 12e-3, 241)
    signal = tone(time, 1e3, [(1.0, 0.0), (0.01, 0.0)])

    with pytest.raises(ValueError, match="too few samples"):
        thd_db(time, signal, 1e3)


def test_bad_records_fail():
    time = uneven_time(12e-3, 1e-6, 20e-6)
    signal = tone(time, 1e3, [(1.0, 0.0), (0.01, 0.0)])

    with pytest.raises(ValueError, match="increasing"):
        thd_db(time[::-1], signal[::-1], 1e3)
    with pytest.raises(ValueError, match="finite"):
        thd_db(time, np.where(time == time[-5], np.nan, signal), 1e3)
    with pytest.raises(ValueError):
        thd_db(time, signal, 1e3, harmonics=1)
    with pytest.raises(ValueError):
        thd_db(time, signal, -1e3)


# ngspice transient

@pytest.mark.parametrize("name", ["two_tone_tran.raw", "two_tone_tran_ascii.raw"])
def test_two_tone_raw_file(cases, name):
    transient = read_plot(cases / name, "Transient")
    time = transient.scale
    assert np.ptp(np.diff(time)) > 5e-6

    assert thd_db(time, transient["v(out)"], 1e3) == pytest.approx(-40.0, abs=0.2)
    assert amplitude(time, transient["v(out)"], 1e3) == pytest.approx(0.5, rel=1e-3)
