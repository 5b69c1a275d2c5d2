from piri import fit
from benches.common import emit, read_table, resonance_of, run_folder, trimmed

TARGETS = (2000, 4000, 8000)


def main():
    folder = run_folder()

    # every search checked before any figure
    trimmed(folder / "bw_trim.raw", f0=20e3)
    settings = {target: trimmed(folder / f"bw_{target}.raw", bandwidth=target) for target in TARGETS}

    for name, value in read_table(folder / "bw.txt"):
        emit(f"{name}_v", float(value))

    # control ends
    emit("bw_lo_hz", resonance_of(folder / "bw_lo.raw").bandwidth)
    emit("bw_hi_hz", resonance_of(folder / "bw_hi.raw").bandwidth)

    # the three searched settings
    for target, peak in settings.items():
        emit(f"f0_at_{target}_hz", peak.f0)
        emit(f"bw_at_{target}_hz", peak.bandwidth)
        emit(f"gain_at_{target}_db", peak.gain_db)

    centres = [peak.f0 for peak in settings.values()]
    emit("f0_shift_pct", 100 * (max(centres) - min(centres)) / settings[4000].f0)
    emit("gain_f0_db", fit.worst([peak.gain_db for peak in settings.values()], key=abs))


if __name__ == "__main__":
    main()
