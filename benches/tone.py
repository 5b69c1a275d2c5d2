import sys
from typing import NamedTuple

from piri import distortion, raw
from benches.common import read_table, trimmed

BANDWIDTH = 4e3


class Setting(NamedTuple):
    target: int
    frequency: float
    control: float
    thd_db: float


def record(folder, bench, count):
    rows = read_table(folder / f"{bench}.txt")
    if len(rows) != count:
        sys.exit(f"{bench} ran at {len(rows)} of {count} settings")
    for row in rows:
        if len(row) != 4:
            sys.exit(f"{bench}.txt: a setting needs target, frequency, VC and VC0, got {' '.join(row)}")
    return rows


def setting(folder, bench, row):
    target, frequency, control, _ = row

    # the trim checked before the tone is read
    trimmed(folder / f"{bench}_{target}_ac.raw", f0=float(target), bandwidth=BANDWIDTH)

    # THD over the last ten periods
    plot = raw.read_plot(folder / f"{bench}_{target}.raw", "Transient")
    value = distortion.thd_db(plot.scale, plot["v(out)"], float(frequency), periods=10)
    return Setting(int(target), float(frequency), float(control), value)
