from piri import distortion, fit, raw
from benches.common import emit, read_table, run_folder


def main():
    folder = run_folder()
    results = {}
    for target, frequency, control in read_table(folder / "thd.txt"):
        plot = raw.read_plot(folder / f"thd_{target}.raw", "Transient")
        value = distortion.thd_db(plot.scale, plot["v(out)"], float(frequency), periods=10)
        results[target] = value
        emit(f"thd_{int(target) // 1000}k_db", value)
        emit(f"f0_{int(target) // 1000}k_hz", float(frequency))

    if len(results) != 3:
        raise SystemExit(f"thd ran at {len(results)} of 3 settings")
    emit("thd_db", fit.worst(list(results.values()), key=lambda value: value))


if __name__ == "__main__":
    main()
