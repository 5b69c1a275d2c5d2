import math
import re
import sys
from pathlib import Path

import numpy as np

from benches.common import resonance_of
from benches.model import behaviour, controls, ngspice
from piri import distortion, noise, raw

NOMINAL_VC0 = 1.03
TARGETS = (10e3, 20e3, 40e3)
THD_LIMIT = -40.0
AMPLITUDES = (0.01, 2.0)
SEARCH_STEPS = 24


def corner_of(folder):
    header = (folder / "header.spice").read_text()
    temperature = re.search(r"^\.temp\s+(\S+)", header, re.MULTILINE)
    supply = re.search(r"^\.param vdd=(\S+)", header, re.MULTILINE)
    if not (temperature and supply):
        sys.exit(f"{folder}/header.spice gives no .temp or vdd")
    return float(temperature.group(1)), float(supply.group(1))


def deck(folder, title, control):
    temperature, supply = corner_of(folder)
    card = (folder / "model_card.sp").read_text()
    return behaviour(title, card, supply, temperature) + ".control\nset num_threads=1\n" + control + ".endc\n.end\n"


def f0_grid(folder, work):
    _, supply = corner_of(folder)
    points = np.round(np.arange(0.6, supply / 2 + 1e-9, 0.025), 4)
    control = "".join(
        controls(vc, NOMINAL_VC0) + f"ac dec 200 1k 1meg\nwrite grid_{index}.raw v(out)\ndestroy all\n"
        for index, vc in enumerate(points)
    )
    outputs = [f"grid_{index}.raw" for index in range(len(points))]
    ngspice(work, "grid", deck(folder, "model f0 grid", control), outputs)
    peaks = [resonance_of(work / output) for output in outputs]
    return points, peaks


def setting(folder, work, points, peaks, target):
    # VC for the target from the grid, checked by one more run
    centres = np.array([peak.f0 for peak in peaks])
    if not centres[0] < target < centres[-1]:
        return None
    vc = float(np.interp(target, centres, points))
    control = controls(vc, NOMINAL_VC0) + "ac dec 200 1k 1meg\nwrite check.raw v(out)\n"
    ngspice(work, "check", deck(folder, "model setting", control), ["check.raw"])
    peak = resonance_of(work / "check.raw")
    if abs(peak.f0 / target - 1) > 0.005:
        sys.exit(f"the model's f0 at VC = {vc:.4f} V is {peak.f0:.6g} Hz, not {target:.6g} Hz")
    return vc, peak


def output_noise(folder, work, vc):
    control = controls(vc, NOMINAL_VC0) + "noise v(out) vin dec 50 1k 100k\nsetplot noise1\nwrite noise.raw onoise_spectrum\n"
    ngspice(work, "noise", deck(folder, "model noise", control), ["noise.raw"])
    plot = raw.read_plot(work / "noise.raw", "Noise")
    return noise.integrated(plot.scale, np.abs(plot["onoise_spectrum"]), 1e3, 100e3)


def tone(folder, work, vc, frequency, level):
    # a settled tone: twenty periods after a millisecond, 64 steps a period
    step = 1 / (64 * frequency)
    stop = 1e-3 + 20 / frequency
    control = (
        controls(vc, NOMINAL_VC0)
        + f"alter @vin[sin] = [ 0 {level} {frequency} ]\n"
        + f"tran {step:.6g} {stop:.6g} 0 {step:.6g}\nwrite tone.raw v(out)\n"
    )
    text = deck(folder, "model tone", control).replace("vin src second dc 0 ac 1", "vin src second dc 0 ac 1 sin(0 0 1k)")
    ngspice(work, "tone", text, ["tone.raw"])
    plot = raw.read_plot(work / "tone.raw", "Transient")
    signal = plot["v(out)"].real
    return distortion.thd_db(plot.scale, signal, frequency), distortion.amplitude(plot.scale, signal, frequency)


def largest_level(folder, work, vc, frequency):
    # bisection in log amplitude for the -40 dB THD input
    low, high = (math.log(level) for level in AMPLITUDES)
    if tone(folder, work, vc, frequency, AMPLITUDES[1])[0] < THD_LIMIT:
        return None
    for _ in range(SEARCH_STEPS):
        middle = 0.5 * (low + high)
        if tone(folder, work, vc, frequency, math.exp(middle))[0] < THD_LIMIT:
            low = middle
        else:
            high = middle
    level = math.exp(low)
    return level, tone(folder, work, vc, frequency, level)


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: python3 -m benches.model_records OUTPUT RUN_FOLDER...")
    lines = []
    for folder in map(Path, sys.argv[2:]):
        if not (folder / "model_card.sp").is_file():
            sys.exit(f"{folder} holds no model_card.sp; run the model bench there first")
        corner = folder.name
        work = folder / "records"
        work.mkdir(exist_ok=True)

        points, peaks = f0_grid(folder, work)
        lines.append(f"# {corner}: f0 and bandwidth against VC at VC0 = {NOMINAL_VC0} V, model")
        lines.append("vc_v f0_hz bw_hz")
        lines += [f"{vc:.3f} {peak.f0:.6g} {peak.bandwidth:.6g}" for vc, peak in zip(points, peaks)]

        lines.append(f"# {corner}: dynamic range at VC0 = {NOMINAL_VC0} V, model")
        lines.append("f0_hz vc_v bw_hz noise_uv thd_100mv_db input_at_-40db_mv output_at_-40db_mv dynamic_range_db")
        for target in TARGETS:
            found = setting(folder, work, points, peaks, target)
            if found is None:
                lines.append(f"{target:.6g} out of the control range")
                continue
            vc, peak = found
            rms_noise = output_noise(folder, work, vc)
            thd_100mv, _ = tone(folder, work, vc, peak.f0, 0.1)
            largest = largest_level(folder, work, vc, peak.f0)
            if largest is None:
                lines.append(f"{target:.6g} {vc:.4f} {peak.bandwidth:.6g} {1e6 * rms_noise:.4g} {thd_100mv:.2f} above {1e3 * AMPLITUDES[1]:.0f}")
                continue
            level, (_, output) = largest
            dynamic = 20 * math.log10(output / math.sqrt(2) / rms_noise)
            lines.append(
                f"{target:.6g} {vc:.4f} {peak.bandwidth:.6g} {1e6 * rms_noise:.4g} {thd_100mv:.2f} "
                f"{1e3 * level:.4g} {1e3 * output:.4g} {dynamic:.1f}"
            )
    Path(sys.argv[1]).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
