import math
from dataclasses import replace

import pytest

from piri import budget
from piri.budget import BudgetError, Side, Term

# 0.5 uS of quad beside 0.5 uS of floor is 1 MOhm, which sets 3183.1 Hz on 50 pF
PLAIN = Side(k=1e-6, threshold=1.7, control=1.1, floor=0.5e-6, rx=0.0, port=0.0, mim=50e-12, wiring=0.0, device=0.0)
PLAIN_F0 = 1 / (2 * math.pi * 50e-12 * 1e6)

LOADED = Side(k=2e-6, threshold=1.8, control=1.1, floor=0.4e-6, rx=8e3, port=2e3, mim=48e-12, wiring=1.5e-12, device=0.5e-12)

FIELDS = {
    "quad k": "k",
    "quad thresholds": "threshold",
    "R1 terminals off VCM": "common_mode",
    "floors": "floor",
    "CFOA X ports": "rx",
    "W2 and VCM ports": "port",
    "MIM arrays": "mim",
    "wiring": "wiring",
    "CFOA Y and Z ports": "device",
}


def numeric(side, other, name, step=1e-6):
    # d ln f0 / d x of the first side, x the threshold itself and the log of the rest
    value = getattr(side, name)
    if name == "threshold":
        up, down = value + step, value - step
        span = 2 * step
    else:
        up, down = value * math.exp(step), value * math.exp(-step)
        span = 2 * step
    return (math.log(budget.f0(replace(side, **{name: up}), other)) - math.log(budget.f0(replace(side, **{name: down}), other))) / span


# the law

def test_plain_law():
    assert budget.f0(PLAIN, PLAIN) == pytest.approx(PLAIN_F0, rel=1e-6)


def test_ports_and_wiring_enter_the_law():
    side = replace(PLAIN, rx=8e3, port=2e3, wiring=1e-12, device=0.5e-12)
    expected = 1 / (2 * math.pi * 51.5e-12 * 1.01e6)
    assert budget.f0(side, side) == pytest.approx(expected, rel=1e-9)


def test_common_mode_scales_the_quad():
    assert replace(PLAIN, common_mode=1.2).quad == pytest.approx(0.6e-6)


# sensitivities by hand, tight enough to catch a factor of 2 or a swapped sign

def test_hand_worked_sensitivities():
    side = PLAIN
    slopes = budget.sensitivities(side)
    assert slopes["quad k"] == pytest.approx(0.25, rel=1e-6)
    assert slopes["quad thresholds"] == pytest.approx(-0.5, rel=1e-6)
    assert slopes["floors"] == pytest.approx(0.25, rel=1e-6)
    assert slopes["MIM arrays"] == pytest.approx(-0.5, rel=1e-9)


def test_hand_worked_port_and_capacitance_terms():
    side = replace(PLAIN, rx=8e3, port=2e3, mim=49e-12, wiring=0.6e-12, device=0.4e-12)
    slopes = budget.sensitivities(side)
    assert slopes["CFOA X ports"] == pytest.approx(-0.5 * 8e3 / 1.01e6, rel=1e-9)
    assert slopes["W2 and VCM ports"] == pytest.approx(-0.5 * 2e3 / 1.01e6, rel=1e-9)
    assert slopes["wiring"] == pytest.approx(-0.5 * 0.6 / 50, rel=1e-9)
    assert slopes["CFOA Y and Z ports"] == pytest.approx(-0.5 * 0.4 / 50, rel=1e-9)
    assert slopes["quad k"] == pytest.approx(0.5 * 0.5 * 1e6 / 1.01e6, rel=1e-9)


@pytest.mark.parametrize("term", list(FIELDS))
def test_sensitivities_match_the_law(term):
    expected = numeric(LOADED, PLAIN, FIELDS[term])
    assert budget.sensitivities(LOADED)[term] == pytest.approx(expected, rel=1e-4)


def test_threshold_sensitivity_has_the_sign_of_a_weaker_quad():
    assert budget.sensitivities(LOADED)["quad thresholds"] < 0
    assert budget.sensitivities(LOADED)["quad k"] > 0


# corners through the law

def test_mim_alone_at_a_corner():
    corner = replace(PLAIN, mim=PLAIN.mim * 1.21)
    shares, total = budget.corner_shares((PLAIN, PLAIN), (corner, corner))
    assert shares["MIM arrays"] == pytest.approx(-100 * math.log(1.21), rel=1e-9)
    assert total == pytest.approx(-100 * math.log(1.21), rel=1e-9)
    assert all(value == pytest.approx(0.0, abs=1e-9) for term, value in shares.items() if term != "MIM arrays")


def test_k_and_threshold_each_double_the_quad():
    # with no floor and no ports f0 follows the square root of the two quads
    bare = replace(PLAIN, floor=1e-15)
    corner = replace(bare, k=2e-6, threshold=1.2)
    shares, total = budget.corner_shares((bare, bare), (corner, corner))
    assert shares["quad k"] == pytest.approx(100 * math.log(2), rel=1e-6)
    assert shares["quad thresholds"] == pytest.approx(100 * math.log(2), rel=1e-6)
    assert total == pytest.approx(100 * math.log(4), rel=1e-6)


def test_one_side_moves_half():
    corner = replace(PLAIN, mim=PLAIN.mim * 1.21)
    _, total = budget.corner_shares((PLAIN, PLAIN), (corner, PLAIN))
    assert total == pytest.approx(-50 * math.log(1.21), rel=1e-9)


def test_floor_leaves_an_interaction():
    # each alone takes the 1 uS side to 1.5 uS, both together to 2.5 uS
    corner = replace(PLAIN, k=2e-6, threshold=1.2)
    shares, total = budget.corner_shares((PLAIN, PLAIN), (corner, corner))
    assert shares["quad k"] == pytest.approx(100 * math.log(1.5), rel=1e-9)
    assert total == pytest.approx(100 * math.log(2.5), rel=1e-9)
    assert total - sum(shares.values()) == pytest.approx(100 * (math.log(2.5) - 2 * math.log(1.5)), rel=1e-9)


# adding spreads

def test_terms_add_as_root_sum_square():
    terms = [Term("a", 0.5, 0.02), Term("b", -0.25, 0.04)]
    assert budget.combine(terms) == pytest.approx(math.sqrt(2) * 0.01, rel=1e-12)


def test_threshold_spread_by_device():
    # four devices share -2/V in a group, two share the other -2/V
    sensitivity = {"main_n": -2.0, "main_p": -2.0, "top_n": 0.0, "top_p": 0.0}
    sigma = {"main_n": 0.004, "main_p": 0.006, "top_n": 0.003, "top_p": 0.012}
    assert budget.threshold_spread(sensitivity, sigma) == pytest.approx(math.sqrt(4 * 0.002**2 + 2 * 0.006**2), rel=1e-12)


def test_threshold_spread_needs_every_group():
    with pytest.raises(BudgetError, match="groups"):
        budget.threshold_spread({"main_n": -2.0}, {"main_n": 0.004})


@pytest.mark.parametrize("spread", [-0.01, math.nan, math.inf, "wide"])
def test_bad_spread_fails(spread):
    with pytest.raises(BudgetError):
        Term("a", 0.5, spread)


def test_negative_threshold_spread_fails():
    sensitivity = {"main_n": -2.0, "main_p": -2.0, "top_n": 0.0, "top_p": 0.0}
    sigma = {"main_n": 0.004, "main_p": -0.006, "top_n": 0.003, "top_p": 0.012}
    with pytest.raises(BudgetError, match="main_p"):
        budget.threshold_spread(sensitivity, sigma)


def test_no_terms_fails():
    with pytest.raises(BudgetError):
        budget.combine([])


def test_spread_needs_two_samples():
    with pytest.raises(BudgetError, match="2 samples"):
        budget.log_spread("rx", [6000.0])


def test_log_spread_of_a_negative_value_fails():
    with pytest.raises(BudgetError):
        budget.log_spread("rx", [6000.0, -6100.0])


# sides that can't be

@pytest.mark.parametrize("change", [{"floor": -1e-6}, {"mim": 0.0}, {"rx": math.nan}, {"wiring": -1e-15}, {"threshold": 2.3}])
def test_bad_side_fails(change):
    with pytest.raises(BudgetError):
        replace(PLAIN, **change)


# block run figures

RUN_LOG = """\
Note: Compatibility modes selected: hs a
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1
control_v = 1.1
step_v = 0.025
shift_v = 0.005
mobility_step = 0.01
quad1_g_us = 3.3
quad1_g_low_us = 2.9
quad1_g_high_us = 3.7
quad1_g_main_n_us = 3.267
quad1_g_main_p_us = 3.333
quad1_g_top_n_us = 3.3
quad1_g_top_p_us = 3.3
quad1_g_mobility_us = 3.333
i(vd) = -2.3e-07
"""


def figures(tmp_path, text=RUN_LOG):
    path = tmp_path / "run.log"
    path.write_text(text)
    return budget.read_figures(path)


def test_figures_are_read(tmp_path):
    found = figures(tmp_path)
    assert found["quad1_g_us"] == 3.3
    assert "i(vd)" not in found.values


def test_slope_and_threshold_of_a_quad(tmp_path):
    k, threshold, control = budget.quad_of(figures(tmp_path), 1)
    assert k == pytest.approx(8e-6, rel=1e-9)
    assert threshold == pytest.approx(2.2 - 3.3 / 8, rel=1e-9)
    assert control == 1.1


def test_quad_that_falls_with_control_fails(tmp_path):
    text = RUN_LOG.replace("quad1_g_high_us = 3.7", "quad1_g_high_us = 2.8")
    with pytest.raises(BudgetError, match="does not rise"):
        budget.quad_of(figures(tmp_path, text), 1)


def test_group_sensitivities_give_threshold_magnitudes(tmp_path):
    # the n group's G falls with its delvto, the p group's rises, and both fall with |VT|
    groups = budget.group_sensitivities(figures(tmp_path))
    assert groups["main_n"] == pytest.approx(-2.0, rel=1e-9)
    assert groups["main_p"] == pytest.approx(-2.0, rel=1e-9)
    assert groups["top_n"] == 0.0
    assert budget.mobility_sensitivity(figures(tmp_path)) == pytest.approx(1.0, rel=1e-9)


def test_missing_figure_fails(tmp_path):
    text = RUN_LOG.replace("quad1_g_low_us = 2.9\n", "")
    with pytest.raises(BudgetError, match="lacks quad1_g_low_us"):
        budget.quad_of(figures(tmp_path, text), 1)


@pytest.mark.parametrize(
    "line", ["quad1_g_us = 3.3 uS", "quad1_g_us = ", "quad1_g_us = three", "quad1_g_us = nan", "quad1_g_us = inf"]
)
def test_garbled_figure_fails(tmp_path, line):
    with pytest.raises(BudgetError, match="quad1_g_us"):
        figures(tmp_path, RUN_LOG.replace("quad1_g_us = 3.3", line))


def test_repeated_figure_fails(tmp_path):
    with pytest.raises(BudgetError, match="twice"):
        figures(tmp_path, RUN_LOG + "quad1_g_us = 3.4\n")


def test_run_with_an_error_fails(tmp_path):
    with pytest.raises(BudgetError, match="reports"):
        figures(tmp_path, RUN_LOG + "Error: no such device or model name m.xq1\n")


def test_missing_run_log_fails(tmp_path):
    with pytest.raises(BudgetError):
        budget.read_figures(tmp_path / "absent.log")


# the extracted netlist

NETLIST = """\
* bpf_core, extracted by Magic
.subckt bpf_core IN OUT VCM VSS
X3 z1 c1 sky130_fd_pr__cap_mim_m3_1 l=25 w=25
X5 z1 c1 sky130_fd_pr__cap_mim_m3_1 l=25 w=25
X9 z2 c2 sky130_fd_pr__cap_mim_m3_1 l=25 w=25
X11 c2 z2 sky130_fd_pr__cap_mim_m3_1 l=25 w=25
Cw18 IN z1 2e-14
Cw237 VSS c1 7e-13
Cw394 c1 c2 3e-14
Cw403 c1 z1 2.5e-16
Cw393 VSS z2 1e-14
.ends bpf_core
"""


def test_wiring_of_a_side(tmp_path):
    path = tmp_path / "bpf_core.spice"
    path.write_text(NETLIST)
    assert budget.read_wiring(path, budget.FIRST_NETS) == pytest.approx(2e-14 + 2.5e-16, rel=1e-12)
    assert budget.read_wiring(path, ("Z2",)) == pytest.approx(1e-14, rel=1e-12)
    assert budget.read_wiring(path, ("z1", "c1")) == pytest.approx(2e-14 + 7e-13 + 3e-14, rel=1e-12)
    assert budget.mim_units(path, "z1", "c1") == 2
    assert budget.mim_units(path, "z2", "c2") == 1


def test_garbled_capacitor_fails(tmp_path):
    path = tmp_path / "bpf_core.spice"
    path.write_text(NETLIST.replace("7e-13", "7e-13f"))
    with pytest.raises(BudgetError, match="7e-13f"):
        budget.read_wiring(path, ("z1", "c1"))


def test_net_without_wiring_fails(tmp_path):
    path = tmp_path / "bpf_core.spice"
    path.write_text(NETLIST)
    with pytest.raises(BudgetError, match="no wiring"):
        budget.read_wiring(path, ("z3",))


# sample folders

def test_gap_in_samples_fails(tmp_path):
    for number in (1, 2, 4):
        (tmp_path / "spec" / "ac" / f"tt_sample_{number}").mkdir(parents=True)
    with pytest.raises(BudgetError, match="numbered"):
        budget.sample_folders(tmp_path, "ac")


def test_report_on_missing_runs_exits(tmp_path):
    with pytest.raises(SystemExit) as failure:
        budget.main([str(tmp_path / "corners"), str(tmp_path / "samples")])
    assert "budget:" in str(failure.value.code)


# mismatch from block samples

def block_figures(**changes):
    values = {
        "control_v": 1.1, "step_v": 0.025, "shift_v": 0.005, "mobility_step": 0.01,
        "floor1_g_us": 1.25, "floor2_g_us": 1.25, "mim1_pf": 50.6, "mim2_pf": 50.6,
        "rx1_ohm": 6400.0, "rx2_ohm": 6400.0, "rw1_ohm": 2070.0, "rw2_ohm": 2070.0, "rvcm_ohm": 1760.0,
        "y1_pf": 0.01, "y2_pf": 0.01, "z1_pf": 0.116, "z2_pf": 0.116,
        "quad1_g_mobility_us": 3.333, "quad1_g_common_us": 3.3,
    }
    for index in (1, 2):
        values |= {f"quad{index}_g_us": 3.3, f"quad{index}_g_low_us": 2.9, f"quad{index}_g_high_us": 3.7}
    for group, devices in budget.GROUPS.items():
        values[f"quad1_g_{group}_us"] = 3.3
        for quad in ("xq1", "xq2"):
            values |= {f"{quad}_{device}_delvto_mv": 0.0 for device in devices}
    values |= changes
    return budget.Figures("block run", values)


def test_mismatch_of_rx_alone():
    nominal = block_figures()
    samples = [block_figures(rx1_ohm=6400.0 * math.exp(0.05)), block_figures(rx1_ohm=6400.0 * math.exp(-0.05))]
    typical = budget.sides_of(nominal, (1e-12, 0.8e-12))
    result = budget.mismatch(nominal, typical, samples, (1e-12, 0.8e-12))
    spread = math.sqrt(2) * 0.05
    assert result.predicted == pytest.approx(0.5 * 6400 / typical[0].resistance * spread, rel=1e-9)


def test_mismatch_of_one_threshold():
    # One main n device of each quad drawn 4 mV either way over two samples gives 2 mV RMS over the
    # group's sixteen draws. Four devices at 0.5/V each then spread G by 2e-3.
    nominal = block_figures(quad1_g_main_n_us=3.3 * (1 - 0.01))
    samples = [
        block_figures(xq1_xmn1a_delvto_mv=4.0, xq2_xmn1a_delvto_mv=4.0),
        block_figures(xq1_xmn1a_delvto_mv=-4.0, xq2_xmn1a_delvto_mv=-4.0),
    ]
    typical = budget.sides_of(nominal, (1e-12, 0.8e-12))
    result = budget.mismatch(nominal, typical, samples, (1e-12, 0.8e-12))
    assert result.predicted_quad == pytest.approx(2e-3, rel=1e-9)
