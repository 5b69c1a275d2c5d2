import math
import os
import sys
from pathlib import Path

from piri import raw, response, trim


def run_folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def emit(name, value):
    if value is None or not math.isfinite(value):
        sys.exit(f"{name} is not a finite number: {value}")
    print(f"{name} = {value:.6g}", flush=True)


def read_table(path):
    rows = []
    for line in Path(path).read_text().splitlines():
        if line.strip():
            rows.append(line.split())
    if not rows:
        sys.exit(f"{path} is empty")
    return rows


def ac_response(path, node="v(out)"):
    plot = raw.read_plot(path, "AC")
    return plot.scale, plot[node]


def resonance_of(path, node="v(out)"):
    frequency, values = ac_response(path, node)
    return response.resonance(frequency, values)


def trimmed(path, f0=None, bandwidth=None):
    peak = resonance_of(path)
    try:
        return trim.check(peak, f0=f0, bandwidth=bandwidth)
    except trim.TrimError as error:
        sys.exit(f"{Path(path).name}: the trim missed its target: {error}")
