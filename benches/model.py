import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from benches.common import emit, read_table, resonance_of, run_folder
from piri import model, raw

ROOT = Path.cwd()
OSDI = ROOT / "build/model/bpf.osdi"
SOURCE = ROOT / "model/bpf.va"
START = 0.5
STEP = 0.05
TABLE_MIDDLE = 14
TONE = 0.1

# about 10 to 53 kHz and 1.3 to 8 kHz at tt
# The corner VC = 1.55 V, VC0 = 0.8 V is 40 kHz at ss_cold, the top of the range, and the highest Q of
# the grid at every corner, where the model's bandwidth is hardest to hold.
GRID_VC = (1.0, 1.2, 1.45, 1.55)
GRID_VC0 = (0.8, 0.9, 1.05, 1.25)

# wiring that the model keeps between its nets, not to ground
COUPLED = {"cwz1": ("w2", "z1"), "cwx1": ("w2", "x1")}

# band over which the Z and Y ports' conductance is fitted as g - h w^2
FALL_BAND = (5e3, 100e3)

FAILED = re.compile(r"error|aborted|too small|singular|not found|failed", re.IGNORECASE)


def environment(name):
    value = os.environ.get(name)
    if not value or not Path(value).is_file():
        sys.exit(f"{name} is not set to a file: {value!r}")
    return Path(value)


def ngspice(folder, name, text, outputs):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)

    # ngspice in batch mode exits 0 after many failures, so its log and outputs are read too
    faults = [line for line in log.splitlines() if FAILED.search(line) and "gmin" not in line.lower()]
    missing = [output for output in outputs if not (folder / output).is_file()]
    if result.returncode != 0 or faults or missing:
        sys.exit(f"{name}: ngspice failed (exit {result.returncode}, {faults[:3]}, missing {missing}), see {name}.log")


def fixture():
    lines = (ROOT / "benches/fixture.sp").read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include")) + "\n"


def passive_parts(found):
    # each part from the extraction, renamed onto the block deck's source nodes
    wanted = {
        "floor1": ("w2", "x1", "res_"),
        "floor2": ("x2", "VCM", "res_"),
        "floor0": ("IN", "z1", "res_"),
    }
    lines = []
    for node, (first, second, kind) in wanted.items():
        parts = model.between(found, first, second, kind)
        if not parts:
            sys.exit(f"the extracted core has no {kind} device from {first} to {second}")
        if len(parts) != 1:
            sys.exit(f"{node}: expected one resistor from {first} to {second}, found {len(parts)}")
        body = " ".join(("0" if net == "VSS" else net) for net in parts[0].nodes[2:])
        lines.append(f"x{node} {node} vcm {body} {parts[0].model} {parts[0].parameters}".replace("  ", " "))
    return "\n".join(lines) + "\n"


# the extraction's nets of each integrating branch, top plate on Z and bottom plate on its lead
BRANCHES = {1: ("z1", "c1"), 2: ("z2", "c2")}
LEAD_PREFIX = "xl_"
LEAD_GATE = "LG"


def branch_parts(core, found):
    # MIM arrays, the drawn lead cell with its replica, and the wiring on the bottom plates
    lines = []
    for k, (top, bottom) in BRANCHES.items():
        units = model.between(found, top, bottom, "cap_mim")
        if not units:
            sys.exit(f"the extracted core has no cap_mim device from {top} to {bottom}")
        for count, unit in enumerate(units):
            lines.append(f"xcint{k}_{count} branch{k} plate{k} {unit.model} {unit.parameters}")

    # The lead's couplings onto the plates come with the carved cell, and a plate's coupling onto its
    # own Z stays across the array. The rest of a plate's wiring goes to ground.
    plates = {bottom: k for k, (_, bottom) in BRANCHES.items()}
    for line in core:
        words = line.split()
        if words[0][0] not in "cC" or any(net.startswith(LEAD_PREFIX) or net == LEAD_GATE for net in words[1:3]):
            continue
        for plate, other in (words[1:3], words[2:0:-1]):
            if plate not in plates:
                continue
            k = plates[plate]
            if other == BRANCHES[k][0]:
                lines.append(f"{words[0]} branch{k} plate{k} {words[3]}")
            elif other in plates:
                if plates[other] > k:
                    lines.append(f"{words[0]} plate{k} plate{plates[other]} {words[3]}")
            else:
                lines.append(f"{words[0]} plate{k} 0 {words[3]}")

    ports = {"C1B": "c1", "C2B": "c2", LEAD_GATE: LEAD_GATE, "PB": "PB", "VDD": "VDD", "VSS": "VSS"}
    try:
        lead = model.carve(core, LEAD_PREFIX, ports, "lead_drawn", own=(LEAD_GATE,))
    except model.NetlistError as error:
        sys.exit(f"the phase leads: {error}")
    return lead + "\n".join(lines) + "\n"


# each drawn CFOA's ports as the extraction names them
DRAWN = {
    1: ("xa1_", {"Y": "VREF", "X": "x1", "Z": "z1", "W": "OUT", "NB": "NB", "PB": "PB", "VDD": "VDD", "VSS": "VSS"}),
    2: ("xa2_", {"Y": "z1", "X": "x2", "Z": "z2", "W": "w2", "NB": "NB", "PB": "PB", "VDD": "VDD", "VSS": "VSS"}),
}


def cfoas(folder, header, netlist, core, capacitance):
    # a gate drive's 2.2 pF and the drawn net on each W, OUT's next stage on W1 and R1 on W2
    loads = {1: (1e6, 10e-12 + 2.2e-12 + capacitance.get("OUT", 0.0)), 2: (160e3, 2.2e-12 + capacitance.get("w2", 0.0))}
    for k, (prefix, ports) in DRAWN.items():
        side = folder / f"cfoa{k}"
        side.mkdir(exist_ok=True)
        (side / "drawn.sp").write_text(model.carve(core, prefix, ports, "cfoa_drawn"))
        load_r, load_c = loads[k]
        deck = (
            f"model block, drawn CFOA{k}\n"
            f".include {header}\n.include {netlist}\n.include drawn.sp\n"
            f".param rwload={load_r:.6g} cwload={load_c:.6g}\n"
            f".include {ROOT / 'benches/model_cfoa.sp'}\n.end\n"
        )
        ngspice(side, "cfoa", deck, ["cfoa.txt", "cfoa_ac.raw", "cfoa_noise_50k.raw", "cfoa_noise_500k.raw"])


def blocks(folder, header, netlist, core, found, x_offset):
    (folder / "parts.sp").write_text(passive_parts(found) + branch_parts(core, found))
    deck = (
        "model blocks\n"
        f".include {header}\n.include {netlist}\n.include parts.sp\n"
        f".csparam x_offset={x_offset:.6g}\n"
        f".include {ROOT / 'benches/model_blocks.sp'}\n.end\n"
    )
    ngspice(folder, "blocks", deck, ["blocks.txt", "blocks_ac.raw"])


def records(path, kinds):
    rows = {kind: [] for kind in kinds}
    for words in read_table(path):
        if words[0] not in rows:
            sys.exit(f"{path.name}: unparsed line {' '.join(words)!r}")
        rows[words[0]].append(words[1:])
    return rows


def coupling(lines, first, second):
    total = 0.0
    for line in lines:
        words = line.split()
        if words[0][0] in "cC" and {words[1], words[2]} == {first, second}:
            total += model.number(words[3])
    return total


def falling_conductance(frequency, admittance, name):
    # least squares of the real part against w^2 over the band
    frequency = np.asarray(frequency, dtype=float)
    band = (frequency >= FALL_BAND[0]) & (frequency <= FALL_BAND[1])
    if np.count_nonzero(band) < 3:
        sys.exit(f"{name}: fewer than three points in {FALL_BAND}")
    omega_squared = (2 * math.pi * frequency[band]) ** 2
    slope, intercept = np.polyfit(omega_squared, np.asarray(admittance)[band].real, 1)
    if slope > 0:
        sys.exit(f"{name}: conductance rises with frequency ({slope:.3g} S s^2), which the model does not hold")
    return float(intercept), float(-slope)


def port_fit(folder):
    plot = raw.read_plot(folder / "cfoa_ac.raw", "AC")
    frequency = plot.scale
    omega = 2 * math.pi * 20e3
    x_impedance = model.at(frequency, plot["v(xp)"], 20e3)
    w_impedance = model.at(frequency, plot["v(ww)"], 20e3)
    z_admittance = -model.at(frequency, plot["v(izz)"], 20e3)
    y_admittance = -model.at(frequency, plot["v(iyy)"], 20e3)
    alpha, current_delay = model.delay(frequency, -plot["v(izp)"], 5e3, 100e3)
    z_conductance, z_fall = falling_conductance(frequency, -plot["v(izz)"], f"{folder.name} Z port")
    _, y_fall = falling_conductance(frequency, -plot["v(iyy)"], f"{folder.name} Y port")

    # open-circuit follower voltages, each port's drop added back
    w_open = plot["v(wz)"] + port_impedance(frequency, plot["v(ww)"]) * plot["v(iwz)"]
    x_open = plot["v(xy)"] * (1 + port_impedance(frequency, plot["v(xp)"]) / 160e3)
    w_gain, w_delay = model.delay(frequency, w_open, 5e3, 100e3)
    x_gain, x_delay = model.delay(frequency, x_open, 5e3, 100e3)

    # Z current and X voltage noise from the two X loads, then the 1/f corner of the Z current
    density = {}
    for load in ("50k", "500k"):
        spectrum = raw.read_plot(folder / f"cfoa_noise_{load}.raw", "Noise")
        density[load] = (spectrum.scale, np.abs(spectrum["onoise_spectrum"]) / 1e12)
    noise = {}
    for point in (1e3, 20e3):
        low = model.at(*density["50k"], point).real
        high = model.at(*density["500k"], point).real
        noise[point] = model.split_noise(low, high, 50e3 + x_impedance.real, 500e3 + x_impedance.real)
    current_low, current_high = noise[1e3][0], noise[20e3][0]
    corner = (current_low**2 - current_high**2) / (current_high**2 / 1e3 - current_low**2 / 20e3)

    table = records(folder / "cfoa.txt", ("supply", "offset"))
    supply = {name: float(value) for name, value in table["supply"]}
    return {
        "rx": x_impedance.real,
        "lx": max(0.0, x_impedance.imag / omega),
        "rw": w_impedance.real,
        "lw": max(0.0, w_impedance.imag / omega),
        "alpha": alpha,
        "tz": current_delay,
        "gz": z_conductance,
        "hz": z_fall,
        "hy": y_fall,
        "cz": z_admittance.imag / omega,
        "cy": y_admittance.imag / omega,
        "aw": w_gain,
        "tw": w_delay,
        "ax": x_gain,
        "tx": x_delay,
        "inz": current_high,
        "enx": noise[20e3][1],
        "fcz": max(0.0, corner),
        "supply": supply["cfoa"] - supply["bias"],
        "bias": supply["bias"],
        "x_offset": float(table["offset"][0][1]),
    }


def fit(folder, capacitance, couplings, plates, ports):
    plot = raw.read_plot(folder / "blocks_ac.raw", "AC")
    frequency = plot.scale
    omega = 2 * math.pi * 20e3

    def value(name, point=20e3):
        return model.at(frequency, plot[name], point)

    table = records(folder / "blocks.txt", ("quadone", "quad", "narrow", "susceptance", "tone", "supply", "level"))
    parameters = {"vstart": START, "vstep": STEP}
    for prefix, kind in (("ga", "quadone"), ("gb", "quad"), ("gc", "narrow")):
        rows = [(int(index), float(control), float(conductance)) for index, control, conductance in table[kind]]
        for index, conductance in enumerate(model.conductance_table(rows, START, STEP)):
            parameters[f"{prefix}{index:02d}"] = conductance

    # quadratic and cubic terms of the f0 quads from the tone's harmonics
    tones = [(int(row[0]), *map(float, row[1:])) for row in table["tone"]]
    quadratic, cubic = model.nonlinear_tables(tones, START, STEP, TONE)
    for index in range(model.TABLE_POINTS):
        parameters[f"qa{index:02d}"] = quadratic[index]
        parameters[f"ka{index:02d}"] = cubic[index]

    # floors, and each integrating branch as a series lead and capacitor at 20 kHz
    parameters["gfloor"] = float(np.mean([abs(value(f"i(vfloor{k})").real) for k in (1, 2)]))
    parameters["gbfloor"] = abs(value("i(vfloor0)").real)
    leads = []
    for k in BRANCHES:
        impedance = 1 / -value(f"i(vbranch{k})")
        if impedance.real <= 0 or impedance.imag >= 0:
            sys.exit(f"branch {k} is not a series lead and capacitor at 20 kHz: {impedance:.6g} Ohm")
        leads.append(impedance.real)
        parameters[f"cint{k}"] = -1 / (omega * impedance.imag)
    parameters["rlead"] = float(np.mean(leads))

    # the quads' own susceptance at the X ends, taken in the middle of the table
    middle = next(words for words in table["susceptance"] if int(words[0]) == TABLE_MIDDLE)
    parameters["cr1"] = float(middle[2]) / omega
    parameters["cr2"] = float(middle[3]) / omega

    # CFOA ports, each from its own drawn CFOA
    for k in (1, 2):
        for key in ("rx", "lx", "alpha", "tz", "gz", "aw", "tw", "rw", "lw"):
            parameters[f"{key}{k}"] = ports[k][key]
    parameters["ax2"] = ports[2]["ax"]
    parameters["tx2"] = ports[2]["tx"]
    parameters["hz1"] = ports[1]["hz"] + ports[2]["hy"]
    parameters["hz2"] = ports[2]["hz"]
    parameters.update(couplings)
    # each Z's coupling onto its own bottom plate is in the branch already
    parameters["cz1"] = ports[1]["cz"] + ports[2]["cy"] + capacitance.get("z1", 0.0) - couplings["cwz1"] - plates[1]
    parameters["cz2"] = ports[2]["cz"] + capacitance.get("z2", 0.0) - plates[2]
    parameters["cx1"] = capacitance.get("x1", 0.0) - couplings["cwx1"]
    parameters["cx2"] = capacitance.get("x2", 0.0)
    parameters["rvcm"] = value("v(vcmo)").real

    # gate-drive load on the W outputs, from R2's gate drive in the quad block
    gate_load = (-value("i(vqs)")).imag / omega
    parameters["cw1"] = gate_load + capacitance.get("OUT", 0.0)
    parameters["cw2"] = gate_load + capacitance.get("w2", 0.0) - couplings["cwz1"] - couplings["cwx1"]

    # noise of both CFOAs alike, the mean of the two drawn ones
    for key in ("inz", "enx", "fcz"):
        parameters[key] = 0.5 * (ports[1][key] + ports[2][key])
    supply = {name: float(value) for name, value in table["supply"]}
    parameters["idd"] = ports[1]["supply"] + ports[2]["supply"] + supply["vcmgen"] + supply["lead"]
    return parameters


def port_impedance(frequency, impedance):
    # an inductive port, resistance and reactance taken at 20 kHz and the reactance scaled with f
    at_20k = model.at(frequency, impedance, 20e3)
    return at_20k.real + 1j * at_20k.imag * np.asarray(frequency) / 20e3


def controls(vc, vc0):
    return f"alter vfp dc = {vc}\nalter vfn dc = {-vc}\nalter vbp dc = {vc0}\nalter vbn dc = {-vc0}\n"


def grid_control(points):
    steps = "".join(
        controls(vc, vc0) + f"ac dec 200 1k 1meg\nwrite grid_{i}_{j}.raw v(out)\ndestroy all\n"
        for (i, j), (vc, vc0) in points.items()
    )
    return ".control\nset num_threads=1\n" + steps + ".endc\n.end\n"


def behaviour(title, card, supply, temperature):
    # the fixture of the channel benches with the model standing in for bpf
    return (
        f"{title}\n.control\npre_osdi {OSDI}\n.endc\n"
        f".param vdd={supply}\n.temp {temperature}\n"
        + card
        + ".subckt bpf IN OUT VCM VFP VFN VBP VBN IBIAS VDD VSS\n"
        "nmodel IN OUT VCM VFP VFN VBP VBN IBIAS VDD VSS bpfmodel\n.ends bpf\n"
        + fixture()
    )


def main():
    folder = run_folder()
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    if not OSDI.is_file() or OSDI.stat().st_mtime < SOURCE.stat().st_mtime:
        sys.exit(f"{OSDI} is missing or older than {SOURCE}: run make model")

    text = netlist.read_text()
    core = model.subcircuit(text, "bpf_core")
    capacitance = model.wiring(core)
    missing = {net for nets in COUPLED.values() for net in nets if net not in capacitance}
    if missing:
        sys.exit(f"the extracted core has no wiring on {sorted(missing)}")
    couplings = {key: coupling(core, *nets) for key, nets in COUPLED.items()}
    found = model.devices(core)

    cfoas(folder, header, netlist, core, capacitance)
    ports = {k: port_fit(folder / f"cfoa{k}") for k in DRAWN}
    blocks(folder, header, netlist, core, found, ports[1]["x_offset"])
    plates = {k: coupling(core, *nets) for k, nets in BRANCHES.items()}
    parameters = fit(folder, capacitance, couplings, plates, ports)
    card = model.model_card("bpfmodel", parameters)
    (folder / "model_card.sp").write_text(card)

    points = {(i, j): (vc, vc0) for i, vc in enumerate(GRID_VC) for j, vc0 in enumerate(GRID_VC0)}
    outputs = [f"grid_{i}_{j}.raw" for i, j in points]
    control = grid_control(points)

    (folder / "transistors").mkdir(exist_ok=True)
    (folder / "behaviour").mkdir(exist_ok=True)
    transistors = (
        "model grid on the transistors\n"
        f".include {header}\n.include {netlist}\n.include {ROOT / 'cells/bpf.spice'}\n"
        + fixture() + control
    )
    fitted = behaviour("model grid on the model", card, os.environ["SIGNOFF_VDD"], os.environ["SIGNOFF_TEMP"])
    ngspice(folder / "behaviour", "grid", fitted + control, outputs)
    ngspice(folder / "transistors", "grid", transistors, outputs)

    # compare at every grid point
    errors = {"f0": [], "bw": []}
    table = ["vc vc0 f0_transistors f0_model bw_transistors bw_model"]
    for (i, j), (vc, vc0) in points.items():
        real = resonance_of(folder / "transistors" / f"grid_{i}_{j}.raw")
        fitted = resonance_of(folder / "behaviour" / f"grid_{i}_{j}.raw")
        errors["f0"].append(100 * abs(fitted.f0 / real.f0 - 1))
        errors["bw"].append(100 * abs(fitted.bandwidth / real.bandwidth - 1))
        table.append(f"{vc} {vc0} {real.f0:.6g} {fitted.f0:.6g} {real.bandwidth:.6g} {fitted.bandwidth:.6g}")
    (folder / "model_grid.txt").write_text("\n".join(table) + "\n")
    print("\n".join(table))

    emit("f0_err_pct", max(errors["f0"]))
    emit("bw_err_pct", max(errors["bw"]))


if __name__ == "__main__":
    main()
