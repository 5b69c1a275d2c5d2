from piri import distortion, fit, raw
from benches.common import emit, read_table, run_folder

TARGETS = 7


def main():
    folder = run_folder()
    rows = []
    for target, frequency, control in read_table(folder / "thd_sweep.txt"):
        # a failed meas keeps its old value, so a trim that went astray shows here
        if abs(float(frequency) / float(target) - 1) > 0.01:
            raise SystemExit(f"f0 trimmed to {float(frequency):.0f} Hz for a target of {target} Hz")
        plot = raw.read_plot(folder / f"thd_sweep_{target}.raw", "Transient")
        value = distortion.thd_db(plot.scale, plot["v(out)"], float(frequency), periods=10)
        rows.append((int(target), float(frequency), float(control), value))

    if len(rows) != TARGETS:
        raise SystemExit(f"thd_sweep ran at {len(rows)} of {TARGETS} settings")

    print("| f0 target (kHz) | f0 (Hz) | VC (V) | THD (dB) |")
    print("|---|---|---|---|")
    for target, frequency, control, value in rows:
        print(f"| {target / 1000:g} | {frequency:.0f} | {control:.4f} | {value:.2f} |")
    for target, frequency, control, value in rows:
        emit(f"thd_{target // 1000}k_db", value)
    emit("thd_db", fit.worst([row[3] for row in rows], key=lambda value: value))


if __name__ == "__main__":
    main()
