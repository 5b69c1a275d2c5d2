import re

import numpy as np

from piri import noise, raw
from benches.common import emit, run_folder, trimmed

# a device's own total is the entry without a component suffix
COMPONENT = re.compile(r"(\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)|_(1overf|thermal))$")


def main():
    folder = run_folder()
    peak = trimmed(folder / "noise_ac.raw", f0=20e3, bandwidth=4e3)
    emit("f0_hz", peak.f0)
    emit("bw_hz", peak.bandwidth)

    plot = raw.read_plot(folder / "noise.raw", "Noise Spectral Density")
    frequency = plot.scale
    total = noise.integrated(frequency, plot["onoise_spectrum"], 1e3, 100e3)
    emit("vn_out_uv", total * 1e6)

    devices = {
        name[len("onoise."):]: plot[name]
        for name in plot.variables
        if name.startswith(("onoise.", "onoise_")) and name != "onoise_spectrum" and not COMPONENT.search(name)
    }
    shares = noise.shares(devices, frequency, 1e3, 100e3)

    # the shares must add up to the total, or a device was missed
    summed = float(np.sqrt(sum(value**2 for value in shares.values())))
    if abs(summed / total - 1) > 0.02:
        raise SystemExit(f"device shares add up to {summed:.4g} V against a total of {total:.4g} V")

    for name, value in sorted(shares.items(), key=lambda item: -item[1]):
        print(f"share {name} = {value * 1e6:.4g} uV")


if __name__ == "__main__":
    main()
