import argparse
import csv
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from piri import raw, response

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")
CROSSINGS = ("ss_hot", "ff_cold", "ff_hot_lv", "ss_cold_hv", "ss_hot_low")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SPAN = (10e3, 40e3)
BW_LINE_FROM = 3e3
THD_TARGETS = (10000, 20000, 40000)
SETTLE_EVENTS = ("powerup", "up", "down")
PNG = {"dpi": 90, "pil_kwargs": {"optimize": True}, "metadata": {"Software": "tools/datasheet.py, make datasheet"}}


class InputError(Exception):
    pass


class Figures(dict):
    def __init__(self, path):
        super().__init__()
        self.path = path

    def __missing__(self, name):
        raise InputError(f"{self.path} has no {name}")


def need(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} is missing")
    return path


def run_folder(root, bench, corner):
    folder = Path(root) / "spec" / bench / corner
    if not folder.is_dir():
        raise InputError(f"{folder} is missing, so {bench} did not run at {corner}")
    return folder


def printed(path):
    figures = Figures(path)
    for line in need(path).read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals and " " not in name.strip():
            try:
                figures[name.strip()] = float(value.split()[0])
            except ValueError:
                raise InputError(f"{path}: unreadable line {line!r}") from None
    return figures


def post(folder):
    return printed(folder / "post.log")


def figure(folder, name):
    return post(folder)[name]


def table(path):
    rows = [line.split() for line in need(path).read_text().splitlines() if line.strip()]
    if not rows:
        raise InputError(f"{path} is empty")
    return rows


def ac(path):
    plot = raw.read_plot(need(path), "AC")
    return plot.scale, plot["v(out)"]


def peak(path):
    return response.resonance(*ac(path))


def sweep_folder(sweeps, bench, corner):
    return run_folder(Path(sweeps) / f"{bench}-{corner}", bench, corner)


def corner_sets(crossings):
    # the three corners of the extracted core, and the crossings on the schematic
    sets = [(corner, None, "extracted") for corner in CORNERS]
    if crossings:
        sets += [(corner, crossings, "schematic") for corner in CROSSINGS]
    return sets


def tune_points(folder):
    rows = table(folder / "tune.txt")
    controls = np.array([float(control) for _, control, _ in rows])
    frequencies = np.array([peak(folder / f"tune_{index}.raw").f0 for index, _, _ in rows])
    return controls, frequencies


def f0_law(controls, frequencies):
    # Over the span f0 follows the quads' conductance, a main part k (2 VC - VT) and a top part
    # that adds its own k (2 VC - VT) once on. The floor is absorbed in the main line.
    inside = (frequencies >= 0.99 * SPAN[0]) & (frequencies <= 1.01 * SPAN[1])
    if inside.sum() < 6:
        raise InputError(f"only {inside.sum()} tune points between {SPAN[0]:g} and {SPAN[1]:g} Hz")
    v, f = controls[inside], frequencies[inside]

    def solve(top):
        columns = np.column_stack([2 * v, -np.ones_like(v), np.maximum(0, 2 * v - top)]) / f[:, None]
        (k_main, offset, k_top), *_ = np.linalg.lstsq(columns, np.ones_like(f), rcond=None)
        return float(np.sum((columns @ (k_main, offset, k_top) - 1) ** 2)), k_main, offset / k_main, k_top

    candidates = [(top, *solve(top)) for top in np.arange(2 * v.min(), 2 * v.max(), 0.001)]
    candidates = [candidate for candidate in candidates if candidate[2] > 0 and candidate[4] >= 0]
    if not candidates:
        raise InputError("no f0 law with positive slopes fits the tune points")
    top, _, k_main, vt_main, k_top = min(candidates, key=lambda candidate: candidate[1])
    law = lambda vc: k_main * (2 * vc - vt_main) + k_top * np.maximum(0, 2 * vc - top)
    error = float(np.max(np.abs(law(v) / f - 1)) * 100)
    return {"k_main": k_main, "vt_main": vt_main, "k_top": k_top, "vt_top": top, "error": error, "law": law, "span": (v.min(), v.max())}


def bw_law(controls, bandwidths):
    # above BW_LINE_FROM the bandwidth is a line k0 (2 VC0 - V0)
    inside = bandwidths >= BW_LINE_FROM
    if inside.sum() < 3:
        raise InputError(f"fewer than 3 bandwidth points above {BW_LINE_FROM:g} Hz")
    v, b = controls[inside], bandwidths[inside]
    weighted = np.column_stack([2 * v, -np.ones_like(v)]) / b[:, None]
    (k0, offset), *_ = np.linalg.lstsq(weighted, np.ones_like(b), rcond=None)
    v0 = offset / k0
    error = float(np.max(np.abs(k0 * (2 * v - v0) / b - 1)) * 100)
    return {"k0": k0, "v0": v0, "error": error, "from": float(v.min())}


def bw_points(folder):
    rows = table(folder / "bw_sweep.txt")
    if rows[0][0] != "trim":
        raise InputError(f"{folder / 'bw_sweep.txt'} does not start with the trim")
    peaks = [peak(folder / f"bw_sweep_{index}.raw") for index, _ in rows[1:]]
    controls = np.array([float(control) for _, control in rows[1:]])
    return controls, np.array([item.bandwidth for item in peaks]), np.array([item.f0 for item in peaks])


def plot_response(run, target):
    figure_, (left, right) = plt.subplots(1, 2, figsize=(8.0, 3.4), sharey=True)
    tune = run_folder(run, "tune", "tt")
    rows = table(tune / "tune.txt")
    for index in (0, 1, 5, len(rows) - 2, len(rows) - 1):
        frequency, values = ac(tune / f"tune_{rows[index][0]}.raw")
        f0 = response.resonance(frequency, values).f0
        left.semilogx(frequency, 20 * np.log10(np.abs(values)), label=f"VC = {float(rows[index][1]):.3f} V, {f0 / 1e3:.1f} kHz")
    left.set_title("VC at VC0 = 1.03 V", fontsize=9)

    bw = run_folder(run, "bw", "tt")
    controls = dict(table(bw / "bw.txt"))
    for name, label in (("lo", "VC0 = 0.7 V"), ("2000", None), ("4000", None), ("8000", None), ("hi", "VC0 = VDD/2")):
        frequency, values = ac(bw / f"bw_{name}.raw")
        band = response.resonance(frequency, values).bandwidth
        label = label or f"VC0 = {float(controls[f'vc0_{name}']):.3f} V"
        right.semilogx(frequency, 20 * np.log10(np.abs(values)), label=f"{label}, {band / 1e3:.2f} kHz")
    right.set_title(f"VC0 at VC = {float(controls['vc']):.3f} V (f0 = 20 kHz)", fontsize=9)

    for axis in (left, right):
        axis.set_xlim(1e3, 1e6)
        axis.set_ylim(-40, 3)
        axis.set_xlabel("frequency (Hz)")
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=7, loc="lower center")
    left.set_ylabel("|H| (dB)")
    figure_.suptitle("bpf at tt, 3.3 V, 27 C, extracted core", fontsize=10)
    figure_.tight_layout()
    figure_.savefig(target, **PNG)
    plt.close(figure_)


def plot_laws(run, sweeps, crossings, target):
    figure_, (left, right) = plt.subplots(1, 2, figsize=(8.0, 3.4))
    laws = {}
    for corner, root, view in corner_sets(crossings):
        controls, frequencies = tune_points(run_folder(root or run, "tune", corner))
        law = f0_law(controls, frequencies)
        laws[corner] = (view, law)
        if view == "extracted":
            grid = np.linspace(*law["span"], 200)
            left.semilogy(controls, frequencies, "o", color=COLOURS[corner], markersize=4, label=f"{corner}, extracted")
            left.semilogy(grid, law["law"](grid), "-", color=COLOURS[corner], linewidth=0.8)
        else:
            left.semilogy(controls, frequencies, "--", linewidth=0.7, color="grey", alpha=0.7)
    if crossings:
        left.plot([], [], "--", color="grey", linewidth=0.7, label="crossings, schematic")
    for limit in SPAN:
        left.axhline(limit, color="black", linewidth=0.6, linestyle=":")
    left.set_xlabel("VC (V)")
    left.set_ylabel("f0 (Hz)")
    left.set_title("f0 against VC, points and fitted law", fontsize=9)

    bandwidth_laws = {}
    for corner in CORNERS:
        controls, bandwidths, _ = bw_points(sweep_folder(sweeps, "bw_sweep", corner))
        law = bw_law(controls, bandwidths)
        bandwidth_laws[corner] = law
        right.plot(controls, bandwidths / 1e3, "o-", color=COLOURS[corner], markersize=4, linewidth=0.8, label=f"{corner}, extracted")
        grid = np.linspace(law["from"], controls.max(), 50)
        right.plot(grid, law["k0"] * (2 * grid - law["v0"]) / 1e3, ":", color=COLOURS[corner], linewidth=1.2)
    for limit in (2, 8):
        right.axhline(limit, color="black", linewidth=0.6, linestyle=":")
    right.set_xlabel("VC0 (V)")
    right.set_ylabel("bandwidth (kHz)")
    right.set_title("bandwidth against VC0 at f0 = 20 kHz", fontsize=9)

    for axis in (left, right):
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=7)
    figure_.tight_layout()
    figure_.savefig(target, **PNG)
    plt.close(figure_)
    return laws, bandwidth_laws


def plot_noise(run, target):
    figure_, axis = plt.subplots(figsize=(6.0, 3.4))
    for corner in CORNERS:
        folder = run_folder(run, "noise", corner)
        plot = raw.read_plot(need(folder / "noise.raw"), "Noise Spectral Density")
        total = figure(folder, "vn_out_uv")
        axis.loglog(plot.scale, plot["onoise_spectrum"] * 1e9, color=COLOURS[corner], label=f"{corner}, {total:.1f} uV from 1 to 100 kHz")
    axis.set_xlim(1e3, 1e5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/rtHz)")
    axis.set_title("output noise at f0 = 20 kHz, BW = 4 kHz, extracted core", fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    figure_.tight_layout()
    figure_.savefig(target, **PNG)
    plt.close(figure_)


def thd_sweep(folder):
    rows = table(folder / "thd_sweep.txt")
    figures = post(folder)
    points = []
    for target, frequency, control, _ in rows:
        points.append((float(frequency), float(control), figures[f"thd_{int(target) // 1000}k_db"]))
    return points


def plot_thd(run, sweeps, crossings, target):
    figure_, axis = plt.subplots(figsize=(6.0, 3.4))
    sweep = {}
    for corner in CORNERS:
        points = thd_sweep(sweep_folder(sweeps, "thd_sweep", corner))
        sweep[corner] = points
        axis.plot([f / 1e3 for f, _, _ in points], [value for _, _, value in points], "o-", color=COLOURS[corner], markersize=4, linewidth=0.8, label=f"{corner}, extracted")

    # the sign-off settings, mismatch samples at tt, and the crossings on the schematic
    samples = sorted(path for path in (Path(run) / "spec" / "thd").glob("tt_sample_*") if path.is_dir())
    if not samples:
        raise InputError(f"{Path(run) / 'spec' / 'thd'} holds no mismatch sample")
    for index, folder in enumerate(samples):
        values = [figure(folder, f"thd_{target_ // 1000}k_db") for target_ in THD_TARGETS]
        axis.plot([t / 1e3 for t in THD_TARGETS], values, "x", color="grey", markersize=4, label="tt mismatch samples, extracted" if index == 0 else None)
    if crossings:
        for index, corner in enumerate(corner for corner in CROSSINGS if corner != "ss_hot"):
            folder = run_folder(crossings, "thd", corner)
            values = [figure(folder, f"thd_{target_ // 1000}k_db") for target_ in THD_TARGETS]
            axis.plot([t / 1e3 for t in THD_TARGETS], values, "s", color="black", markersize=3, fillstyle="none", label="crossings, schematic" if index == 0 else None)
    axis.axhline(-40, color="black", linewidth=0.6, linestyle=":")
    axis.set_xlabel("f0 (kHz)")
    axis.set_ylabel("THD (dB)")
    axis.set_title("THD at 100 mV peak at f0, BW = 4 kHz", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, loc="lower right")
    figure_.tight_layout()
    figure_.savefig(target, **PNG)
    plt.close(figure_)
    return sweep


def values(root):
    rows = {}
    with need(Path(root) / "spec" / "values.csv").open(newline="") as handle:
        for row in csv.DictReader(handle):
            try:
                rows.setdefault(row["row"], []).append((row["where"], float(row["value"]), row["unit"]))
            except (KeyError, ValueError):
                raise InputError(f"{Path(root) / 'spec' / 'values.csv'}: unreadable row {row}") from None
    return rows


def limits(path):
    with need(path).open("rb") as handle:
        return {spec["name"]: spec for spec in tomllib.load(handle).get("spec", [])}


def limit_text(spec):
    unit = spec.get("unit", "")
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g} {unit}".strip())
    if "max" in spec:
        parts.append(f"at most {spec['max']:g} {unit}".strip())
    return ", ".join(parts) or "reported only"


def number(value):
    return np.format_float_positional(value, precision=4, unique=False, fractional=False, trim="-")


def margin(spec, value):
    sides = [value - spec["min"]] if "min" in spec else []
    if "max" in spec:
        sides.append(spec["max"] - value)
    return min(sides) if sides else None


def print_characteristics(run, crossings):
    measured = values(run)
    specs = limits(ROOT / "signoff/bpf.limits.toml")
    nominal = {spec["figure"]: name for name, spec in specs.items() if "samples" not in spec}
    print("\n## characteristics, sign-off run of signoff/bpf.toml\n")
    print("| Row | Limit | Min | Typ | Max | Unit | Worst at |")
    print("|---|---|---|---|---|---|---|")
    for name, spec in specs.items():
        entries = measured.get(name)
        if not entries:
            print(f"| {name} | {limit_text(spec)} | | not measured | | | |")
            continue
        numbers = [value for _, value, _ in entries]

        # typical is the tt figure, from the nominal row for a mismatch row, else the sample mean
        source = measured.get(nominal.get(spec["figure"], name), entries)
        typical = next((number(value) for where, value, _ in source if where == "tt"), None)
        if typical is None and "samples" in spec and "statistic" not in spec:
            typical = f"{number(np.mean(numbers))} (mean)"
        margins = [(margin(spec, value), where) for where, value, _ in entries]
        worst = min(margins)[1] if margins[0][0] is not None else ""
        print(f"| {name} | {limit_text(spec)} | {number(min(numbers))} | {typical or ''} | {number(max(numbers))} | {entries[0][2]} | {worst} |")
    if crossings:
        crossing_values = values(crossings)
        print("\n## crossings, sign-off run of signoff/crossings.toml\n")
        print("| Row | Limit | Crossing | Value |")
        print("|---|---|---|---|")
        for name, spec in limits(ROOT / "signoff/crossings.toml").items():
            for where, value, unit in crossing_values.get(name, []):
                print(f"| {name} | {limit_text(spec)} | {where} | {number(value)} {unit} |")


def print_laws(laws, bandwidth_laws):
    print("\n## f0 = k_main (2 VC - VT_main) + k_top max(0, 2 VC - VT_top), from 10 to 40 kHz\n")
    print("| Corner | View | k_main (kHz/V) | VT_main (V) | k_top (kHz/V) | VT_top (V) | largest error |")
    print("|---|---|---|---|---|---|---|")
    for corner, (view, law) in laws.items():
        print(
            f"| {corner} | {view} | {law['k_main'] / 1e3:.2f} | {law['vt_main']:.3f} | "
            f"{law['k_top'] / 1e3:.2f} | {law['vt_top']:.3f} | {law['error']:.1f}% |"
        )
    print(f"\n## bandwidth = k0 (2 VC0 - V0) above {BW_LINE_FROM / 1e3:g} kHz, f0 = 20 kHz\n")
    print("| Corner | k0 (kHz/V) | V0 (V) | from VC0 (V) | largest error |")
    print("|---|---|---|---|---|")
    for corner, law in bandwidth_laws.items():
        print(f"| {corner} | {law['k0'] / 1e3:.2f} | {law['v0']:.3f} | {law['from']:.3f} | {law['error']:.1f}% |")


def print_settings(run, sweeps, thd):
    print("\n## control settings from the tune and bw runs\n")
    print("| Corner | VC for 10 kHz | VC for 20 kHz | VC for 40 kHz | VC0 for 2 kHz | VC0 for 4 kHz | VC0 for 8 kHz |")
    print("|---|---|---|---|---|---|---|")
    for corner in CORNERS:
        tune = post(run_folder(run, "tune", corner))
        bw = post(run_folder(run, "bw", corner))
        print(
            f"| {corner} | {tune['vc_10k_v']:.3f} | {bw['vc_v']:.3f} | {tune['vc_40k_v']:.3f} | "
            f"{bw['vc0_2000_v']:.3f} | {bw['vc0_4000_v']:.3f} | {bw['vc0_8000_v']:.3f} |"
        )

    print("\n## THD sweep\n")
    print("| Corner | " + " | ".join(f"{f / 1e3:.1f} kHz" for f, _, _ in thd[CORNERS[0]]) + " |")
    print("|---|" + "---|" * len(thd[CORNERS[0]]))
    for corner, points in thd.items():
        print(f"| {corner} | " + " | ".join(f"{value:.1f}" for _, _, value in points) + " |")

    print("\n## supply current by block (uA)\n")
    print("| Corner | core | vcmgen | bias | leadbias | total |")
    print("|---|---|---|---|---|---|")
    for corner in CORNERS:
        folder = run_folder(run, "idd", "tt") if corner == "tt" else sweep_folder(sweeps, "supply", corner)
        idd = post(folder)
        print(
            f"| {corner} | {idd['idd_bpf_core_xcore_ua']:.1f} | {idd['idd_vcmgen_xvcm_ua']:.1f} | "
            f"{idd['idd_bias_xbias_ua']:.1f} | {idd['idd_leadbias_xlbias_ua']:.1f} | {idd['idd_blocks_ua']:.1f} |"
        )

    print("\n## f0 within 1% after power-up and full-range VC steps (ms)\n")
    print("| Corner | power-up at VC = 0.7 V | 0.7 V to VDD/2 | VDD/2 to 0.7 V |")
    print("|---|---|---|---|")
    for corner in CORNERS:
        settle = post(sweep_folder(sweeps, "settle", corner))
        print(f"| {corner} | " + " | ".join(f"{settle[f'settle_{event}_ms']:.2f}" for event in SETTLE_EVENTS) + " |")

    print("\n## mid-rail block bench, schematic\n")
    print("| Corner | VCM - VREF (mV) | output resistance at 20 kHz (Ohm) | VCM noise at 20 kHz (nV/rtHz) |")
    print("|---|---|---|---|")
    for corner in CORNERS:
        figures = printed(sweep_folder(sweeps, "vcmgen", corner) / "run.log")
        print(f"| {corner} | {figures['vcm_offset_mv']:.1f} | {figures['rout_ohm']:.0f} | {figures['vcm_noise_nv']:.1f} |")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tools.datasheet")
    parser.add_argument("run", help="output folder of signoff run signoff/bpf.toml")
    parser.add_argument("--sweeps", default="build/datasheet", help="folder of the datasheet's own runs")
    parser.add_argument("--crossings", help="output folder of signoff run signoff/crossings.toml")
    parser.add_argument("--out", default="doc", help="folder for the PNGs")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)

    try:
        plot_response(arguments.run, out / "datasheet_response.png")
        laws, bandwidth_laws = plot_laws(arguments.run, arguments.sweeps, arguments.crossings, out / "datasheet_laws.png")
        plot_noise(arguments.run, out / "datasheet_noise.png")
        thd = plot_thd(arguments.run, arguments.sweeps, arguments.crossings, out / "datasheet_thd.png")
        print_characteristics(arguments.run, arguments.crossings)
        print_laws(laws, bandwidth_laws)
        print_settings(arguments.run, arguments.sweeps, thd)
    except (InputError, OSError, raw.RawFileError, response.NoResonanceError) as error:
        sys.exit(f"datasheet: {error}")
    for name in ("response", "laws", "noise", "thd"):
        print(f"wrote {out / f'datasheet_{name}.png'}")


if __name__ == "__main__":
    main()
