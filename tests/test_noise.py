import math

import numpy as np
import pytest

from piri import NoiseShareError, integrated, read_plot, shares

BOLTZMANN = 1.380649e-23
KELVIN = 300.15


# ngspice resistor noise

@pytest.mark.parametrize("name", ["resistor_noise.raw", "resistor_noise_ascii.raw"])
def test_resistor_noise(cases, name):
    spectrum = read_plot(cases / name, "Noise Spectral Density")
    total = read_plot(cases / name, "Integrated Noise")
    band = 100e3 - 1e3

    output = integrated(spectrum.scale, spectrum["onoise_spectrum"], 1e3, 100e3)
    parts = shares(
        {"r1": spectrum["onoise_r1"], "r2": spectrum["onoise_r2"]},
        spectrum.scale,
        1e3,
        100e3,
    )

    assert output == pytest.approx(math.sqrt(4 * BOLTZMANN * KELVIN * 5e3 * band), rel=0.01)
    assert output == pytest.approx(total["v(onoise_total)"][0], rel=0.01)
    for device in ["r1", "r2"]:
        assert parts[device] == pytest.approx(math.sqrt(BOLTZMANN * KELVIN * 10e3 * band), rel=0.01)
    assert math.hypot(*parts.values()) == pytest.approx(output, rel=1e-9)


# synthetic densities

def test_flat_density_with_interpolated_band_ends():
    frequency = np.linspace(1.0, 100.0, 100)
    density = np.full(frequency.shape, 3e-9)

    assert integrated(frequency, density, 1.5, 50.5) == pytest.approx(3e-9 * math.sqrt(49.0), rel=1e-12)


def test_flicker_density():
    frequency = np.logspace(0, 6, 6001)
    density = np.sqrt(1e-12 / frequency)

    assert integrated(frequency, density, 10.0, 1e5) == pytest.approx(math.sqrt(1e-12 * math.log(1e4)), rel=1e-3)


def test_band_end_rounded_by_ngspice():
    frequency = np.logspace(3, 6, 31)
    frequency[-1] = 999999.9999999994
    density = np.full(frequency.shape, 1e-8)

    assert integrated(frequency, density, 1e3, 1e6) == pytest.approx(1e-8 * math.sqrt(999e3), rel=1e-9)


@pytest.mark.parametrize("f_start, f_stop", [(500.0, 1e5), (1e3, 2e6), (2e4, 1e4), (1e4, 1e4)])
def test_band_outside_the_data_fails(f_start, f_stop):
    frequency = np.logspace(3, 6, 31)
    with pytest.raises(ValueError):
        integrated(frequency, np.full(frequency.shape, 1e-8), f_start, f_stop)


@pytest.mark.parametrize("bad", [math.nan, -1e-9, math.inf])
def test_bad_density_fails(bad):
    frequency = np.logspace(3, 6, 31)
    density = np.full(frequency.shape, 1e-8)
    density[7] = bad
    with pytest.raises(ValueError):
        integrated(frequency, density, 1e3, 1e5)


# device shares

@pytest.mark.parametrize("bad", [math.nan, -1e-9])
def test_bad_share_fails(bad):
    frequency = np.logspace(3, 5, 21)
    good = np.full(frequency.shape, 1e-8)
    broken = good.copy()
    broken[3] = bad
    with pytest.raises(NoiseShareError, match="onoise_xdut.x1.xm3"):
        shares({"onoise_xdut.x1.xm1": good, "onoise_xdut.x1.xm3": broken}, frequency, 1e3, 1e5)


def test_shares_need_a_contribution():
    with pytest.raises(NoiseShareError):
        shares({}, np.logspace(3, 5, 21), 1e3, 1e5)


def test_shares_keep_every_device():
    frequency = np.logspace(3, 5, 21)
    result = shares(
        {"onoise_m.xdut.xm1": np.full(21, 2e-8), "onoise_m.xdut.xm2": np.full(21, 1e-8)},
        frequency,
        1e3,
        1e5,
    )

    assert list(result) == ["onoise_m.xdut.xm1", "onoise_m.xdut.xm2"]
    assert result["onoise_m.xdut.xm1"] == pytest.approx(2e-8 * math.sqrt(99e3), rel=1e-9)
    assert result["onoise_m.xdut.xm2"] == pytest.approx(1e-8 * math.sqrt(99e3), rel=1e-9)


def test_rc_low_pass_noise(cases):
    spectrum = read_plot(cases / "rc_lowpass_batch.raw", "Noise Spectral Density")
    corner = 1 / (2 * math.pi * 1e3 * 10e-9)

    expected = np.sqrt(4 * BOLTZMANN * KELVIN * 1e3 / (1 + (spectrum.scale / corner) ** 2))
    np.testing.assert_allclose(spectrum["onoise_spectrum"], expected, rtol=0.01)
