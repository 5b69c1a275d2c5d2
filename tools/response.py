import os
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from piri import raw, response

ROOT = Path(__file__).resolve().parent.parent
VDD = 3.3
CONTROLS = [0.7, 1.175, VDD / 2]


def deck(folder):
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    lines = ["typical-corner response at three f0 settings", f".lib {library} tt", ".temp 27", f".param vdd={VDD}"]
    lines += [f".include {ROOT / 'benches/fixture.sp'}"]

    lines += [".control", "set num_threads=1"]
    for index, control in enumerate(CONTROLS):
        lines += [f"alter vfp dc = {control}", f"alter vfn dc = {-control}", "ac dec 100 100 1meg", f"write response_{index}.raw v(out)", "destroy all"]
    lines += [".endc", ".end"]
    path = folder / "response.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def main(target):
    folder = ROOT / "build/response"
    folder.mkdir(parents=True, exist_ok=True)
    path = deck(folder)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or "error" in result.stdout.lower():
        sys.exit(f"ngspice failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")

    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for index, control in enumerate(CONTROLS):
        plot = raw.read_plot(folder / f"response_{index}.raw", "AC")
        frequency, gain = plot.scale, 20 * np.log10(np.abs(plot["v(out)"]))
        peak = response.resonance(frequency, plot["v(out)"])
        label = f"VC = {control:.2f} V, f0 = {peak.f0 / 1e3:.1f} kHz, BW = {peak.bandwidth / 1e3:.2f} kHz"
        print(label)
        axis.semilogx(frequency, gain, label=label)

    axis.set_xlim(100, 1e6)
    axis.set_ylim(-60, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|H| (dB)")
    axis.set_title("bpf at tt, 3.3 V, 27 C, schematic")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8, loc="lower center")
    figure.tight_layout()
    figure.savefig(ROOT / target)
    print(f"wrote {target}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "doc/response_tt.png")
