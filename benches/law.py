import math

import numpy as np

from piri import raw
from benches.common import emit, read_table, resonance_of, run_folder

SOURCE = 1e3


def at(frequency, values, point):
    return complex(np.interp(point, frequency, values.real) + 1j * np.interp(point, frequency, values.imag))


def elements(plot, point):
    frequency = plot.scale
    resistance = {name: abs(1 / at(frequency, -plot[f"i({name})"], point)) for name in ("vr1", "vr0")}
    capacitance = abs(at(frequency, -plot["i(vc1)"], point).imag) / (2 * math.pi * point)
    port_x = abs(at(frequency, plot["v(xport)"], point))
    port_w = abs(at(frequency, plot["v(wport)"], point))
    return resistance["vr1"], resistance["vr0"], capacitance, port_x, port_w


def main():
    folder = run_folder()
    vcm = raw.read_plot(folder / "law_vcm.raw", "AC")
    errors = {"f0": [], "bw": []}
    for kind, index, control in read_table(folder / "law.txt"):
        path = folder / f"law_{kind}_{index}.raw"
        peak = resonance_of(path)
        plot = raw.read_plot(path, "AC")
        quad, bandwidth_quad, capacitance, port_x, port_w = elements(plot, peak.f0)
        output_vcm = abs(at(vcm.scale, vcm["v(vcm)"], peak.f0))

        # R1 runs from W2 into X1, R2 from X2 into VCM
        first = quad + port_w + port_x
        second = quad + port_x + output_vcm
        if kind == "f0":
            law = 1 / (2 * math.pi * capacitance * math.sqrt(first * second))
            measured = peak.f0
        else:
            law = 1 / (2 * math.pi * (bandwidth_quad + SOURCE) * capacitance)
            measured = peak.bandwidth
        error = 100 * abs(measured / law - 1)
        errors[kind].append(error)
        emit(f"{kind}_{index}_r1_ohm" if kind == "f0" else f"{kind}_{index}_r0_ohm", quad if kind == "f0" else bandwidth_quad)
        emit(f"{kind}_{index}_measured_hz", measured)
        emit(f"{kind}_{index}_law_hz", law)

    emit("rx_ohm", port_x)
    emit("rw_ohm", port_w)
    emit("rvcm_ohm", output_vcm)
    emit("f0_err_pct", max(errors["f0"]))
    emit("bw_err_pct", max(errors["bw"]))


if __name__ == "__main__":
    main()
