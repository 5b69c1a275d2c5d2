from benches.common import emit, read_table, resonance_of, run_folder, trimmed

POINTS = 12


def main():
    folder = run_folder()
    rows = read_table(folder / "bw_sweep.txt")
    if rows[0][0] != "trim" or len(rows) != POINTS + 1:
        raise SystemExit(f"bw_sweep.txt must hold the trim and {POINTS} VC0 settings, got {len(rows)} lines")
    trimmed(folder / "bw_sweep_trim.raw", f0=20e3)
    emit("vc_v", float(rows[0][1]))

    print("| VC0 (V) | f0 (Hz) | bandwidth (Hz) | gain at f0 (dB) |")
    print("|---|---|---|---|")
    for index, control in rows[1:]:
        peak = resonance_of(folder / f"bw_sweep_{index}.raw")
        print(f"| {float(control):.4f} | {peak.f0:.0f} | {peak.bandwidth:.0f} | {peak.gain_db:.2f} |")
        emit(f"bw_{index}_hz", peak.bandwidth)


if __name__ == "__main__":
    main()
