import numpy as np

from piri import fit
from benches.common import emit, read_table, resonance_of, run_folder


def main():
    folder = run_folder()
    controls, centres = [], []
    for index, control in read_table(folder / "tune.txt"):
        peak = resonance_of(folder / f"tune_{index}.raw")
        controls.append(float(control))
        centres.append(peak)

    lowest, highest = centres[0], centres[-1]
    emit("f0_vcmin_hz", lowest.f0)
    emit("f_low_vcmin_hz", lowest.f_low)
    emit("f_high_vcmin_hz", lowest.f_high)
    emit("f0_vcmax_hz", highest.f0)

    # line fit over the points that fall in the tuning span
    frequencies = np.array([peak.f0 for peak in centres])
    inside = (frequencies >= 10e3) & (frequencies <= 40e3)
    if inside.sum() < 3:
        raise SystemExit(f"only {inside.sum()} tuning points between 10 and 40 kHz")
    emit("f0_line_err_pct", fit.line_error_pct(np.array(controls)[inside], frequencies[inside]))


if __name__ == "__main__":
    main()
