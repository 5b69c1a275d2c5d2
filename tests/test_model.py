import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches.model import branch_parts
from piri import model, raw, response

ROOT = Path(__file__).resolve().parent.parent

CORE = """\
* a small flat core
.subckt core IN OUT VDD VSS
X1 a_x a_y VSS a_x sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
X2 IN a_x VSS sky130_fd_pr__res_high_po w=1 l=10
X3 a_y net_10_2_n3 VSS sky130_fd_pr__res_high_po w=1 l=20
X4 net_10_2_n3 OUT VSS sky130_fd_pr__res_high_po w=1 l=20
X5 OUT VSS sky130_fd_pr__cap_mim_m3_1 l=25 w=25
X6 b_q OUT VSS b_q sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
C0 a_x VSS 2f
C1 a_x OUT 3.5f
C2 OUT b_q 1f
C3 IN OUT 0.5f
.ends core
"""


def lines():
    return model.subcircuit(CORE, "core")


@pytest.mark.parametrize(
    "token, value",
    [("3.1e-16", 3.1e-16), ("4.10091k", 4100.91), ("10p", 1e-11), ("1meg", 1e6), ("2.5MEG", 2.5e6), (".5u", 5e-7), ("7", 7.0)],
)
def test_number(token, value):
    assert model.number(token) == pytest.approx(value)


@pytest.mark.parametrize("token", ["", "abc", "1..2", "nan"])
def test_number_garbled(token):
    with pytest.raises(model.NetlistError):
        model.number(token)


def test_subcircuit_missing():
    with pytest.raises(model.NetlistError):
        model.subcircuit(CORE, "other")
    with pytest.raises(model.NetlistError):
        model.subcircuit(CORE.replace(".ends core", ""), "core")


def test_wiring_counts_each_end():
    totals = model.wiring(lines())
    assert totals["a_x"] == pytest.approx(5.5e-15)
    assert totals["OUT"] == pytest.approx(5e-15)
    assert totals["IN"] == pytest.approx(0.5e-15)


def test_wiring_unparsed_line():
    with pytest.raises(model.NetlistError):
        model.wiring(["C9 a b"])


def test_between_either_order():
    found = model.devices(lines())
    assert [device.name for device in model.between(found, "a_x", "IN", "res_")] == ["X2"]
    assert [device.name for device in model.between(found, "OUT", "VSS", "cap_mim")] == ["X5"]
    assert model.between(found, "IN", "OUT", "res_") == []


def test_carve_follows_unnamed_joints():
    text = model.carve(lines(), "a_", {"P": "IN", "Q": "OUT", "VSS": "VSS"}, "block")
    body = text.splitlines()
    assert body[0] == ".subckt block P Q VSS"
    names = [line.split()[0] for line in body[1:-1]]
    assert names[:4] == ["X1", "X2", "X3", "X4"]
    assert "X1 x y VSS x sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1" in body
    assert "X4 net_10_2_n3 Q VSS sky130_fd_pr__res_high_po w=1 l=20" in body
    assert "C1 x Q 3.5f" in body
    assert "X6" not in names and "C3" not in names


def test_carve_foreign_net_fails():
    with pytest.raises(model.NetlistError, match="reaches OUT"):
        model.carve(lines(), "b_", {"VSS": "VSS"}, "block")
    with pytest.raises(model.NetlistError):
        model.carve(lines(), "z_", {"VSS": "VSS"}, "block")


def rows(start=0.5, step=0.05, slope=2e-6):
    return [(index, start + index * step, -slope * index) for index in range(model.TABLE_POINTS)]


def test_conductance_table_known():
    table = model.conductance_table(rows(), 0.5, 0.05)
    assert table[10] == pytest.approx(2e-5)
    assert len(table) == model.TABLE_POINTS


@pytest.mark.parametrize(
    "change",
    [
        lambda table: table[:-1],
        lambda table: table[:5] + [(5, 0.8, 1e-6)] + table[6:],
        lambda table: table[:3] + [(3, 0.65, math.nan)] + table[4:],
        lambda table: table[:2] + [(2, 0.6, 1e-6)] + table[2:-1],
    ],
    ids=["short", "wrong control", "nan", "duplicate"],
)
def test_conductance_table_garbled(change):
    with pytest.raises(model.FitError):
        model.conductance_table(change(rows()), 0.5, 0.05)


def first_order(frequency, delay, gain=1.0):
    return gain / (1 + 2j * math.pi * frequency * delay)


def test_delay_known():
    frequency = np.logspace(3, 6, 61)
    gain, delay = model.delay(frequency, first_order(frequency, 30e-9, 0.995), 5e3, 100e3)
    assert gain == pytest.approx(0.995, rel=1e-4)
    assert delay == pytest.approx(30e-9, rel=1e-3)


def test_delay_lead_is_negative():
    frequency = np.logspace(3, 6, 61)
    _, delay = model.delay(frequency, 1 + 2j * math.pi * frequency * 20e-9, 5e3, 100e3)
    assert delay == pytest.approx(-20e-9, rel=1e-3)


def test_delay_swapped_sign_fails():
    frequency = np.logspace(3, 6, 61)
    with pytest.raises(model.FitError, match="sign"):
        model.delay(frequency, -first_order(frequency, 30e-9), 5e3, 100e3)


def test_delay_too_few_points():
    frequency = np.logspace(3, 6, 7)
    with pytest.raises(model.FitError):
        model.delay(frequency, first_order(frequency, 1e-9), 5e3, 8e3)


def test_at_interpolates_complex():
    frequency = np.array([1e3, 2e3, 3e3])
    assert model.at(frequency, np.array([1 + 1j, 3 + 5j, 0j]), 1.5e3) == pytest.approx(2 + 3j)
    with pytest.raises(model.FitError):
        model.at(frequency, np.array([1, 2, 3]), 4e3)


def test_split_noise_known():
    current, voltage = 1e-12, 50e-9
    low, high = (math.sqrt(current**2 + (voltage / load) ** 2) for load in (50e3, 500e3))
    assert model.split_noise(low, high, 50e3, 500e3) == pytest.approx((current, voltage), rel=1e-9)


def test_white_and_flicker_known():
    frequency = np.logspace(2, 5, 31)
    density = 2e-12 * np.sqrt(1 + 3e3 / frequency)
    white, corner = model.white_and_flicker(frequency, density, 20e3, 1e3)
    assert white == pytest.approx(2e-12, rel=1e-3)
    assert corner == pytest.approx(3e3, rel=1e-2)


def test_model_card_refuses_nan():
    assert model.model_card("m", {"a": 1.0, "b": 2e-12}).startswith(".model m bpf_model\n+ a=1 b=2e-12")
    with pytest.raises(model.FitError):
        model.model_card("m", {"a": math.inf})


IDEAL = {"gfloor": 0.0, "gbfloor": 0.0, "rlead": 1e-3, "cz1": 0.0, "cz2": 0.0, "cx2": 0.0, "rx1": 0.0, "rx2": 0.0,
         "gz1": 0.0, "gz2": 0.0, "rw1": 1e-3, "rw2": 1e-3, "rvcm": 1e-3, "cint1": 50e-12, "cint2": 50e-12}


def simulate(tmp_path, parameters, vc=1.2):
    if shutil.which("openvaf") is None or shutil.which("ngspice") is None:
        pytest.fail("openvaf and ngspice are needed to test the model")
    osdi = tmp_path / "bpf.osdi"
    subprocess.run(["openvaf", str(ROOT / "model/bpf.va"), "-o", str(osdi)], check=True, capture_output=True)
    card = model.model_card("bpfmodel", parameters)
    deck = tmp_path / "model.sp"
    deck.write_text(
        "model known answer\n"
        f".control\npre_osdi {osdi}\n.endc\n" + card +
        "vdd vdd 0 3.3\nvin in vcm dc 0 ac 1\n"
        f"vfp vfp vcm {vc}\nvfn vfn vcm {-vc}\n"
        "vbp vbp vcm 1.0\nvbn vbn vcm -1.0\n"
        "n1 in out vcm vfp vfn vbp vbn 0 vdd 0 bpfmodel\n"
        ".control\nac dec 400 1k 1meg\n"
        f"write {tmp_path / 'model.raw'} v(out)\n.endc\n.end\n"
    )
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    plot = raw.read_plot(tmp_path / "model.raw", "AC")
    return response.resonance(plot.scale, plot["v(out)"])


def table(prefix, value):
    return {f"{prefix}{index:02d}": value for index in range(model.TABLE_POINTS)}


def test_model_ideal_biquad(tmp_path):
    g1, g2, g0 = 6e-6, 3e-6, 1.5e-6
    parameters = {**IDEAL, **table("ga", g1), **table("gb", g2), **table("gc", g0)}
    peak = simulate(tmp_path, parameters)
    assert peak.f0 == pytest.approx(math.sqrt(g1 * g2) / (2 * math.pi * 50e-12), rel=2e-3)
    assert peak.bandwidth == pytest.approx(g0 / (2 * math.pi * 50e-12), rel=2e-3)
    assert peak.gain_db == pytest.approx(0.0, abs=0.02)


def test_model_series_resistance_and_interpolation(tmp_path):
    # R1 reads halfway between two table points, and rx adds to both resistors
    ga = table("ga", 4e-6)
    ga["ga14"] = 8e-6
    parameters = {**IDEAL, **ga, **table("gb", 4e-6), **table("gc", 1e-6), "rx1": 50e3, "rx2": 50e3}
    peak = simulate(tmp_path, parameters, vc=1.225)
    r1 = 1 / 6e-6 + 50e3
    r2 = 1 / 4e-6 + 50e3
    assert peak.f0 == pytest.approx(1 / (2 * math.pi * 50e-12 * math.sqrt(r1 * r2)), rel=2e-3)


def tone_rows(gain, quadratic, cubic, amplitude=0.1):
    phase = np.linspace(0, 2 * math.pi, 4096, endpoint=False)
    voltage = amplitude * np.sin(phase)
    current = gain * voltage * (1 + quadratic * voltage - cubic * voltage**2)
    first = 2 * np.mean(current * np.sin(phase))
    second = 2 * np.mean(current * np.cos(2 * phase))
    third = 2 * np.mean(current * np.sin(3 * phase))
    return [(index, 0.5 + 0.05 * index, first, second, third) for index in range(model.TABLE_POINTS)]


@pytest.mark.parametrize("quadratic, cubic", [(0.5, 2.0), (-0.3, -4.0), (0.0, 0.0)])
def test_nonlinear_tables_known(quadratic, cubic):
    found_quadratic, found_cubic = model.nonlinear_tables(tone_rows(5e-6, quadratic, cubic), 0.5, 0.05, 0.1)
    assert found_quadratic[3] == pytest.approx(quadratic, abs=1e-9)
    assert found_cubic[3] == pytest.approx(cubic, abs=1e-9)


def test_nonlinear_tables_sense_of_current():
    # the same quad sensed at its other end gives the same terms
    rows = [(index, control, -first, -second, -third) for index, control, first, second, third in tone_rows(5e-6, 0.5, 2.0)]
    quadratic, cubic = model.nonlinear_tables(rows, 0.5, 0.05, 0.1)
    assert quadratic[0] == pytest.approx(0.5) and cubic[0] == pytest.approx(2.0)


def test_nonlinear_tables_garbled():
    rows = tone_rows(5e-6, 0.5, 2.0)
    with pytest.raises(model.FitError):
        model.nonlinear_tables(rows[:4] + [(4, 0.7, 1e-6, math.nan, 0.0)] + rows[5:], 0.5, 0.05, 0.1)
    with pytest.raises(model.FitError):
        model.nonlinear_tables(rows[:-1], 0.5, 0.05, 0.1)


BRANCH_CORE = """\
.subckt bpf_core Z1 Z2 VDD LG PB VSS
X1 z1 c1 sky130_fd_pr__cap_mim_m3_1 l=25 w=25
X2 z1 c1 sky130_fd_pr__cap_mim_m3_1 l=25 w=25
X3 z2 c2 sky130_fd_pr__cap_mim_m3_1 l=25 w=25
X4 c1 LG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1
X5 VSS LG c2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1
X6 LG xl_x VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1
X7 LG PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
C1 c1 z1 500f
C2 VSS c1 400f
C3 c1 c2 10f
C4 c1 LG 15f
C5 z2 c1 20f
C6 z1 VSS 1p
.ends bpf_core
"""


def test_branch_parts_keep_plates_and_lead():
    core = model.subcircuit(BRANCH_CORE, "bpf_core")
    body = branch_parts(core, model.devices(core)).splitlines()
    assert body[0] == ".subckt lead_drawn C1B C2B LG PB VDD VSS"
    assert "X6 LG x VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1" in body
    assert "X5 VSS LG C2B VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1" in body
    assert "C4 C1B LG 15f" in body
    units = [line for line in body if line.startswith("xcint")]
    assert units == [
        "xcint1_0 branch1 plate1 sky130_fd_pr__cap_mim_m3_1 l=25 w=25",
        "xcint1_1 branch1 plate1 sky130_fd_pr__cap_mim_m3_1 l=25 w=25",
        "xcint2_0 branch2 plate2 sky130_fd_pr__cap_mim_m3_1 l=25 w=25",
    ]
    wires = [line for line in body[body.index(".ends lead_drawn") + 1:] if line.startswith("C")]
    assert wires == ["C1 branch1 plate1 500f", "C2 plate1 0 400f", "C3 plate1 plate2 10f", "C5 plate1 0 20f"]
