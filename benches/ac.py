from benches.common import emit, resonance_of, run_folder


def main():
    peak = resonance_of(run_folder() / "ac.raw")
    emit("f0_hz", peak.f0)
    emit("gain_f0_db", peak.gain_db)
    emit("bw_nominal_hz", peak.bandwidth)


if __name__ == "__main__":
    main()
