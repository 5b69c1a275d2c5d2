import math

import numpy as np
import pytest

from benches import idd, settle

NETLIST = """\
.subckt leaf A VDD VSS
XMP A A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMN A A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
XR VDD A VSS sky130_fd_pr__res_high_po w=1 l=10
.ends leaf
.subckt pair A POWER VSS
X1 A POWER VSS leaf
X2 A POWER VSS leaf
XC POWER VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends pair
vdd vdd 0 3.3
xdut out vdd 0 pair
.control
x is not a card here
.endc
"""


# supply terminals found through the hierarchy

def test_supply_terminals(tmp_path):
    path = tmp_path / "run.sp"
    path.write_text(NETLIST)
    found = sorted(idd.supply_terminals(idd.netlist([path])))
    assert found == [
        ("leaf_x1", "sky130_fd_pr__pfet_g5v0d10v5", "xdut.x1.xmp", "b"),
        ("leaf_x1", "sky130_fd_pr__pfet_g5v0d10v5", "xdut.x1.xmp", "s"),
        ("leaf_x1", "sky130_fd_pr__res_high_po", "xdut.x1.xr", "r0"),
        ("leaf_x2", "sky130_fd_pr__pfet_g5v0d10v5", "xdut.x2.xmp", "b"),
        ("leaf_x2", "sky130_fd_pr__pfet_g5v0d10v5", "xdut.x2.xmp", "s"),
        ("leaf_x2", "sky130_fd_pr__res_high_po", "xdut.x2.xr", "r0"),
        ("pair_xdut", "sky130_fd_pr__cap_mim_m3_1", "xdut.xc", "c0"),
    ]


def test_unknown_device_fails(tmp_path):
    path = tmp_path / "run.sp"
    path.write_text(NETLIST.replace("sky130_fd_pr__res_high_po", "nokit_res"))
    with pytest.raises(SystemExit, match="nokit_res"):
        idd.supply_terminals(idd.netlist([path]))


def test_pin_count_mismatch_fails(tmp_path):
    path = tmp_path / "run.sp"
    path.write_text(NETLIST.replace("X2 A POWER VSS leaf", "X2 A POWER leaf"))
    with pytest.raises(SystemExit, match="pins"):
        idd.supply_terminals(idd.netlist([path]))


# f0 from the phase of a band-pass against its tone

def band_pass_phase(f0, frequency, q):
    return math.atan(q * (f0 / frequency - frequency / f0))


@pytest.mark.parametrize("offset", [0.0, 0.02, -0.02])
def test_instantaneous_f0_of_a_steady_tone(offset):
    tone, other, q = 20e3, 300e3, 5.0
    f0 = tone * (1 + offset)
    time = np.linspace(0, 1e-3, 20001)
    output = 1.6 + 0.05 * np.sin(2 * math.pi * tone * time + band_pass_phase(f0, tone, q))
    output += 0.01 * np.sin(2 * math.pi * other * time)
    _, estimates = settle.instantaneous_f0(time, output, tone, other, q, 0.0, 1e-3)
    assert np.allclose(estimates, f0, rtol=1e-4)


def test_instantaneous_f0_follows_a_step():
    tone, other, q = 20e3, 2e3, 5.0
    time = np.linspace(0, 2e-3, 40001)
    f0 = np.where(time < 1e-3, 1.1 * tone, tone)
    output = 0.05 * np.sin(2 * math.pi * tone * time + np.vectorize(band_pass_phase)(f0, tone, q))
    output += 0.05 * np.sin(2 * math.pi * other * time)
    ends, estimates = settle.instantaneous_f0(time, output, tone, other, q, 0.0, 2e-3)
    assert np.allclose(estimates[ends < 0.99e-3], 1.1 * tone, rtol=1e-3)
    assert np.allclose(estimates[ends > 1.11e-3], tone, rtol=1e-3)
