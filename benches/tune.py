import numpy as np

from piri import fit
from benches.common import emit, read_table, resonance_of, run_folder, trimmed

SPAN = (10e3, 40e3)
SPAN_POINTS = 6
CONTROL_END = 1e-3


def span_end(folder, row, target, reach, control_end):
    # A target beyond the control range leaves the search at that end of the range, which is
    # then the end of the span. Any other search must have met its target.
    index, control, _ = row
    if reach[0] <= target <= reach[1]:
        return trimmed(folder / f"tune_{index}.raw", f0=target).f0
    if abs(float(control) - control_end) > CONTROL_END:
        raise SystemExit(f"the {target:.6g} Hz search is out of reach but ended at VC = {control} V")
    return resonance_of(folder / f"tune_{index}.raw").f0


def main():
    folder = run_folder()
    rows = read_table(folder / "tune.txt")
    kinds = [kind for _, _, kind in rows]
    if len(rows) < 2 + SPAN_POINTS or kinds[0] != "end" or kinds[-1] != "end" or set(kinds[1:-1]) != {"span"}:
        raise SystemExit(f"tune.txt must hold VC = 0.7 V, the span points and VC = VDD/2, got {kinds}")

    # VC = 0.7 V and VDD/2
    lowest = resonance_of(folder / f"tune_{rows[0][0]}.raw")
    highest = resonance_of(folder / f"tune_{rows[-1][0]}.raw")
    emit("f0_vcmin_hz", lowest.f0)
    emit("f_low_vcmin_hz", lowest.f_low)
    emit("f_high_vcmin_hz", lowest.f_high)
    emit("f0_vcmax_hz", highest.f0)

    # span ends from the 10 and 40 kHz searches
    span = rows[1:-1]
    reach = (lowest.f0, highest.f0)
    low = span_end(folder, span[0], SPAN[0], reach, float(rows[0][1]))
    high = span_end(folder, span[-1], SPAN[1], reach, float(rows[-1][1]))
    emit("f0_span_low_hz", low)
    emit("f0_span_high_hz", high)

    # line fit over the span points
    controls = np.array([float(control) for _, control, _ in span])
    frequencies = np.array([resonance_of(folder / f"tune_{index}.raw").f0 for index, _, _ in span])
    inside = (frequencies >= 0.99 * low) & (frequencies <= 1.01 * high)
    if inside.sum() < SPAN_POINTS:
        raise SystemExit(f"only {inside.sum()} tuning points between {low:.6g} and {high:.6g} Hz")
    emit("span_points", float(inside.sum()))
    emit("vc_10k_v", controls[0])
    emit("vc_40k_v", controls[-1])
    emit("f0_line_err_pct", fit.line_error_pct(controls[inside], frequencies[inside]))


if __name__ == "__main__":
    main()
