import math
from pathlib import Path

import numpy as np
import pytest

from benches import noise as bench
from piri import NoiseShareError, integrated, read_plot, shares
from piri.noise import device_path, flatten, place, subcircuits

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


# placing the shares of an extracted netlist

CASES = Path(__file__).resolve().parent / "cases"


def placing_case():
    deck = (CASES / "placing_deck.spice").read_text() + "\n" + (CASES / "placing_extracted.spice").read_text()
    return subcircuits(deck), subcircuits((CASES / "placing_schematic.spice").read_text())


def test_subcircuits_read_continuations_and_skip_control():
    cells, _ = placing_case()

    assert sorted(cells) == ["", "block", "fixture"]
    assert [element.name for element in cells[""][1]] == ["rin", "xdut"]
    resistor = next(element for element in cells["block"][1] if element.name == "x3")
    assert resistor.nets == ["VSS", "net_10_5_n3", "VSS"]
    assert resistor.model == "sky130_fd_pr__res_high_po"


def test_flatten_names_devices_by_path_and_nets_as_the_extraction_does():
    _, schematic = placing_case()
    devices = {device.name: device for device in flatten(schematic, "block")}

    assert devices["xs1.xmn"].nets == ["mid", "IN", "xs1_s", "VSS"]
    assert devices["xs2.xrs"].nets == ["xs2_s", "VSS", "VSS"]
    assert devices["xr2"].nets == ["tap", "VSS", "VSS"]


def test_place_joins_fingers_segments_and_chains():
    cells, schematic = placing_case()
    placed = place(flatten(cells, "block"), flatten(schematic, "block"))

    assert placed["x0"] == placed["x1"] == "xs1.xmn"
    assert placed["x2"] == placed["x3"] == "xs1.xrs"
    assert placed["x4"] == "xs1.xmp"
    assert placed["x7"] == "xs2.xmp"
    assert placed["x8"] == "xr1+xr2"
    assert placed["x9"] == placed["x10"] == "xma+xmb"
    assert placed["x11"] == "xc"
    assert placed["x12"] is None
    assert "cw0" not in placed


@pytest.mark.parametrize("entry, path", [
    ("m.xdut.xcore.x5.msky130_fd_pr__nfet_g5v0d10v5", ["xdut", "xcore", "x5"]),
    ("r.xdut.xcore.x8.x0.rbody", ["xdut", "xcore", "x8"]),
    ("r.xdut.rbias", ["xdut", "rbias"]),
    ("rin", ["rin"]),
])
def test_device_path(entry, path):
    cells, _ = placing_case()
    top = {element.name: element for element in cells[""][1]}

    assert device_path(entry, cells, top) == path


def test_shares_by_device_keep_the_unplaced_and_add_up():
    cells, schematic = placing_case()
    shares = {
        "m.xdut.xcore.x0.msky130_fd_pr__nfet_g5v0d10v5": 3e-6,
        "m.xdut.xcore.x1.msky130_fd_pr__nfet_g5v0d10v5": 4e-6,
        "r.xdut.xcore.x2.rbody": 1e-6,
        "r.xdut.xcore.x2.rhead": 1e-6,
        "r.xdut.xcore.x8.x0.rbody": 2e-6,
        "m.xdut.xcore.x12.msky130_fd_pr__pfet_g5v0d10v5": 5e-7,
        "r.xdut.rbias": 1e-7,
        "rin": 2e-7,
    }
    power = bench.by_device(shares, cells, schematic)

    assert power["xdut.xcore.xs1.xmn"] == pytest.approx(25e-12)
    assert power["xdut.xcore.xs1.xrs"] == pytest.approx(2e-12)
    assert power["xdut.xcore.xr1+xdut.xcore.xr2"] == pytest.approx(4e-12)
    assert power["unplaced xdut.xcore.x12 on OUT OUT OUT VDD"] == pytest.approx(0.25e-12)
    assert power["xdut.rbias"] == pytest.approx(1e-14)
    assert sum(power.values()) == pytest.approx(sum(value**2 for value in shares.values()))
    assert bench.shown("xdut.xcore.xr1+xdut.xcore.xr2") == "xr1+xr2"


@pytest.mark.parametrize("label, block", [
    ("xdut.xcore.xa1.xmn2", "Z mirrors"),
    ("xdut.xcore.xa2.xmrn", "bias lines"),
    ("xdut.xcore.xa2.xmns", "bias sources"),
    ("xdut.xcore.xa1.xmfaw", "followers"),
    ("xdut.xcore.xr1.xmn1a+xdut.xcore.xr1.xmn1b", "quads"),
    ("xdut.xcore.xr0f1+xdut.xcore.xr0f2", "floors"),
    ("xdut.xbias.xmn2", "bias"),
    ("xdut.xvcm.xmky", "vcmgen"),
    ("xdut.xlbias.xmut", "phase leads"),
    ("xdut.xcore.xl.xml1", "phase leads"),
    ("rin", "bench"),
    ("unplaced xdut.xcore.x12 on OUT OUT OUT VDD", "unplaced"),
])
def test_blocks(label, block):
    assert bench.block_of(label) == block
