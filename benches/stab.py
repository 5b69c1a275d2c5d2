import numpy as np

from piri import raw
from benches.common import emit, run_folder

KICK = 100e-6
WINDOW = 50e-6


def envelope(time, output, centre, baseline):
    inside = (time >= centre - WINDOW / 2) & (time <= centre + WINDOW / 2)
    if inside.sum() < 20:
        raise SystemExit(f"only {inside.sum()} points near {centre:.4g} s")
    return float(np.max(np.abs(output[inside] - baseline)))


def main():
    folder = run_folder()
    plot = raw.read_plot(folder / "stab_ac.raw", "AC")
    emit("hf_peak_db", float(np.max(20 * np.log10(np.abs(plot["v(out)"])))))

    plot = raw.read_plot(folder / "stab_tran.raw", "Transient")
    time, output = plot.scale, np.real(plot["v(out)"])
    before = (time > 0.5 * KICK) & (time < 0.95 * KICK)
    baseline = float(np.mean(output[before]))
    early = envelope(time, output, KICK + 1e-3, baseline)
    late = envelope(time, output, KICK + 2e-3, baseline)
    emit("envelope_1ms_mv", early * 1e3)
    emit("envelope_2ms_mv", late * 1e3)
    emit("ring_ratio", late / early)


if __name__ == "__main__":
    main()
