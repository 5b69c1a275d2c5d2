from piri.distortion import amplitude, thd_db
from piri.fit import line_error_pct, worst
from piri.noise import NoiseShareError, integrated, shares
from piri.raw import Plot, RawFileError, read, read_plot
from piri.response import Band, NoResonanceError, Resonance, gain_at, resonance
from piri.trim import TrimError

__all__ = [
    "Band",
    "NoResonanceError",
    "NoiseShareError",
    "Plot",
    "RawFileError",
    "Resonance",
    "TrimError",
    "amplitude",
    "gain_at",
    "integrated",
    "line_error_pct",
    "read",
    "read_plot",
    "resonance",
    "shares",
    "thd_db",
    "worst",
]
