import numpy as np

from piri import fit, response
from benches.common import ac_response, emit, read_table, run_folder, trimmed

BANDWIDTHS = (2000, 4000, 8000)
ENDS = (10000, 40000)


def referred_gain_db(path):
    # OUT against VCM, which moves with the signal through its own output resistance
    frequency, output = ac_response(path, "v(out)")
    _, common = ac_response(path, "v(vcm)")
    return response.resonance(frequency, np.asarray(output) - np.asarray(common)).gain_db


def main():
    folder = run_folder()
    for name, value in read_table(folder / "span.txt"):
        emit(f"{name}_v", float(value))

    gains = []
    for bandwidth in BANDWIDTHS:
        trimmed(folder / f"span_{bandwidth}.raw", bandwidth=bandwidth)
        for end in ENDS:
            path = folder / f"span_{bandwidth}_{end}.raw"
            peak = trimmed(path, f0=end)
            emit(f"bw_{bandwidth}_at_{end}_hz", peak.bandwidth)
            emit(f"gain_{bandwidth}_at_{end}_db", peak.gain_db)
            emit(f"gain_vcm_{bandwidth}_at_{end}_db", referred_gain_db(path))
            gains.append(peak.gain_db)

    emit("gain_span_db", fit.worst(gains, key=abs))


if __name__ == "__main__":
    main()
