from piri import distortion, fit, raw
from benches.common import emit, read_table, run_folder, trimmed

TARGETS = 7
BANDWIDTH = 4e3


def main():
    folder = run_folder()
    rows = []
    for target, frequency, control in read_table(folder / "thd_sweep.txt"):
        trimmed(folder / f"thd_sweep_{target}_ac.raw", f0=float(target), bandwidth=BANDWIDTH)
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
