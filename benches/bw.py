from piri import fit
from benches.common import emit, read_table, resonance_of, run_folder


def main():
    folder = run_folder()
    for name, value in read_table(folder / "bw.txt"):
        emit(f"{name}_v", float(value))

    # control ends
    emit("bw_lo_hz", resonance_of(folder / "bw_lo.raw").bandwidth)
    emit("bw_hi_hz", resonance_of(folder / "bw_hi.raw").bandwidth)

    # the three searched settings
    settings = {target: resonance_of(folder / f"bw_{target}.raw") for target in (2000, 4000, 8000)}
    for target, peak in settings.items():
        emit(f"f0_at_{target}_hz", peak.f0)
        emit(f"bw_at_{target}_hz", peak.bandwidth)
        emit(f"gain_at_{target}_db", peak.gain_db)

    centres = [peak.f0 for peak in settings.values()]
    emit("f0_shift_pct", 100 * (max(centres) - min(centres)) / settings[4000].f0)
    emit("gain_f0_db", fit.worst([peak.gain_db for peak in settings.values()], key=abs))


if __name__ == "__main__":
    main()
