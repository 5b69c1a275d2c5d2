import math

import numpy as np
import pytest

from piri import Band, NoResonanceError, gain_at, read_plot, resonance

GRID = np.logspace(2, 6, 81)


def biquad(frequency, f0, q):
    s = 2j * math.pi * np.asarray(frequency)
    w0 = 2 * math.pi * f0
    return (s * w0 / q) / (s * s + s * w0 / q + w0 * w0)


def biquad_edges(f0, q):
    half = 1 / (2 * q)
    root = math.sqrt(1 + half * half)
    return f0 * (root - half), f0 * (root + half)


# analytic biquad

@pytest.mark.parametrize("f0, q", [(20e3, 5.0), (10e3, 2.5), (15e3, 5.0)])
@pytest.mark.parametrize("magnitude_only", [False, True])
def test_biquad_resonance(f0, q, magnitude_only):
    response = biquad(GRID, f0, q)
    if magnitude_only:
        response = np.abs(response)

    measured = resonance(GRID, response)

    f_low, f_high = biquad_edges(f0, q)
    assert measured.f0 == pytest.approx(f0, rel=0.005)
    assert measured.bandwidth == pytest.approx(f0 / q, rel=0.005)
    assert measured.f_low == pytest.approx(f_low, rel=0.005)
    assert measured.f_high == pytest.approx(f_high, rel=0.005)
    assert measured.q == pytest.approx(q, rel=0.005)
    assert measured.gain_db == pytest.approx(0.0, abs=0.05)


def test_biquad_with_an_extra_pole():
    f0, q, pole = 20e3, 5.0, 200e3

    def response(frequency):
        return biquad(frequency, f0, q) / (1 + 1j * np.asarray(frequency) / pole)

    # reference by dense root finding on the analytic response
    dense = np.logspace(math.log10(f0 / 2), math.log10(f0 * 2), 200001)
    magnitude = np.abs(response(dense))
    peak = int(np.argmax(magnitude))
    inside = dense[magnitude >= magnitude[peak] / math.sqrt(2)]

    measured = resonance(GRID, response(GRID))

    assert measured.f0 == pytest.approx(dense[peak], rel=0.005)
    assert measured.bandwidth == pytest.approx(inside[-1] - inside[0], rel=0.005)
    assert measured.gain_db == pytest.approx(20 * math.log10(magnitude[peak]), abs=0.05)


def test_rlc_raw_file(cases):
    inductance, capacitance, resistance = 10e-3, 10e-9, 200.0
    for name in ["rlc_bandpass.raw", "rlc_bandpass_ascii.raw"]:
        ac = read_plot(cases / name, "AC")

        measured = resonance(ac.scale, ac["v(out)"])

        assert measured.f0 == pytest.approx(1 / (2 * math.pi * math.sqrt(inductance * capacitance)), rel=0.005)
        assert measured.bandwidth == pytest.approx(resistance / (2 * math.pi * inductance), rel=0.005)
        assert measured.gain_db == pytest.approx(0.0, abs=0.05)


# band edges

def test_band_edges_in_swapped_order():
    forward = Band.from_edges(18.1e3, 22.1e3)
    swapped = Band.from_edges(22.1e3, 18.1e3)

    assert swapped == forward
    assert swapped.f_low == 18.1e3
    assert swapped.f_high == 22.1e3
    assert swapped.bandwidth == pytest.approx(4.0e3)
    assert swapped.bandwidth > 0
    assert swapped.center == pytest.approx(math.sqrt(18.1e3 * 22.1e3))


def test_band_rejects_bad_edges():
    with pytest.raises(ValueError):
        Band(22.1e3, 18.1e3)
    with pytest.raises(ValueError):
        Band.from_edges(20e3, 20e3)
    with pytest.raises(ValueError):
        Band.from_edges(-1.0, 20e3)
    with pytest.raises(ValueError):
        Band.from_edges(math.nan, 20e3)


# responses without a resonance

def test_single_pole_low_pass_fails():
    response = 1 / (1 + 1j * GRID / 4e3)
    with pytest.raises(NoResonanceError, match="first"):
        resonance(GRID, response)


def test_high_pass_peaking_at_the_sweep_end_fails():
    response = (1j * GRID / 4e3) / (1 + 1j * GRID / 4e3)
    with pytest.raises(NoResonanceError, match="last"):
        resonance(GRID, response)


@pytest.mark.parametrize("f0, side", [(110.0, "below"), (900e3, "above")])
def test_peak_with_one_edge_fails(f0, side):
    with pytest.raises(NoResonanceError, match=side):
        resonance(GRID, biquad(GRID, f0, 1.0))


def test_band_narrower_than_the_sweep_step_fails():
    with pytest.raises(NoResonanceError, match="narrower"):
        resonance(GRID, biquad(GRID, 10**4.325, 20.0))


def test_sweep_must_rise():
    response = biquad(GRID, 20e3, 5.0)
    with pytest.raises(ValueError, match="increasing"):
        resonance(GRID[::-1], response[::-1])
    with pytest.raises(ValueError, match="increasing"):
        resonance(np.r_[GRID[:40], GRID[39:]], np.r_[response[:40], response[39:]])
    with pytest.raises(ValueError, match="finite"):
        resonance(GRID, np.where(GRID == GRID[10], np.nan, response))


# gain at a frequency

def test_gain_at():
    response = biquad(GRID, 15e3, 5.0)

    assert gain_at(GRID, response, 15e3) == pytest.approx(0.0, abs=0.01)
    for f in [1.234e3, 13.7e3, 17.9e3, 250e3]:
        expected = 20 * math.log10(abs(biquad(f, 15e3, 5.0)))
        assert gain_at(GRID, response, f) == pytest.approx(expected, abs=0.01)
    with pytest.raises(ValueError, match="outside"):
        gain_at(GRID, response, 50.0)


def test_rc_low_pass_raw_file_fails(cases):
    ac = read_plot(cases / "rc_lowpass_batch.raw", "AC")
    with pytest.raises(NoResonanceError):
        resonance(ac.scale, ac["v(out)"])
