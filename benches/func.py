import math

from piri import distortion, raw
from benches.common import emit, read_table, run_folder

TONE = 0.05


def main():
    folder = run_folder()
    frequency = float(read_table(folder / "func.txt")[0][0])
    plot = raw.read_plot(folder / "func.raw", "Transient")
    time, output = plot.scale, plot["v(out)"]

    # twenty periods of f0 hold two of f0/10
    passed = distortion.amplitude(time, output, frequency, periods=20)
    rejected = distortion.amplitude(time, output, frequency / 10, periods=2)
    emit("f0_hz", frequency)
    emit("tone_gain_db", 20 * math.log10(passed / TONE))
    emit("reject_db", 20 * math.log10(TONE / rejected))


if __name__ == "__main__":
    main()
