from piri import distortion, fit, raw
from benches.common import emit, read_table, run_folder, trimmed

BANDWIDTH = 4e3


def main():
    folder = run_folder()
    rows = read_table(folder / "thd.txt")
    if len(rows) != 3:
        raise SystemExit(f"thd ran at {len(rows)} of 3 settings")

    # each setting's trim checked before any figure
    for target, *_ in rows:
        trimmed(folder / f"thd_{target}_ac.raw", f0=float(target), bandwidth=BANDWIDTH)

    results = {}
    for target, frequency, *_ in rows:
        plot = raw.read_plot(folder / f"thd_{target}.raw", "Transient")
        value = distortion.thd_db(plot.scale, plot["v(out)"], float(frequency), periods=10)
        results[target] = value
        emit(f"thd_{int(target) // 1000}k_db", value)
        emit(f"f0_{int(target) // 1000}k_hz", float(frequency))

    emit("thd_db", fit.worst(list(results.values()), key=lambda value: value))


if __name__ == "__main__":
    main()
