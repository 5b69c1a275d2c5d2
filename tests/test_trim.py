import math

import numpy as np
import pytest

from piri import Resonance, TrimError, resonance
from piri import trim
from benches.common import trimmed

GRID = np.logspace(3, 6, 601)

# the rlc case deck's f0 and bandwidth
RLC_F0 = 15915.5
RLC_BANDWIDTH = 3183.1


def peak_of(f0, bandwidth):
    s = 2j * math.pi * GRID
    w0 = 2 * math.pi * f0
    wb = 2 * math.pi * bandwidth
    return resonance(GRID, s * wb / (s * s + s * wb + w0 * w0))


# search results against their targets

def test_on_target_passes():
    peak = peak_of(20e3, 4e3)
    assert trim.check(peak, f0=20e3, bandwidth=4e3) is peak


@pytest.mark.parametrize("factor", [1.015, 1 / 1.015])
def test_f0_off_by_one_and_a_half_percent_fails(factor):
    with pytest.raises(TrimError, match="f0"):
        trim.check(peak_of(20e3 * factor, 4e3), f0=20e3, bandwidth=4e3)


@pytest.mark.parametrize("factor", [1.03, 1 / 1.03])
def test_bandwidth_off_by_three_percent_fails(factor):
    with pytest.raises(TrimError, match="bandwidth"):
        trim.check(peak_of(20e3, 4e3 * factor), f0=20e3, bandwidth=4e3)


def test_bandwidth_within_two_percent_passes():
    trim.check(peak_of(20e3, 4e3 * 1.015), bandwidth=4e3)


def test_each_target_alone():
    peak = peak_of(10e3, 2e3)
    trim.check(peak, f0=10e3)
    trim.check(peak, bandwidth=2e3)
    with pytest.raises(TrimError):
        trim.check(peak, f0=20e3)


@pytest.mark.parametrize("targets", [{}, {"f0": 0.0}, {"f0": -20e3}, {"bandwidth": math.nan}, {"f0": "twenty"}])
def test_bad_targets_fail(targets):
    with pytest.raises(ValueError):
        trim.check(peak_of(20e3, 4e3), **targets)


def test_garbled_peak_fails():
    peak = Resonance(f0=math.nan, gain_db=0.0, f_low=math.nan, f_high=math.nan, bandwidth=math.nan, q=math.nan)
    with pytest.raises(TrimError):
        trim.check(peak, f0=20e3, bandwidth=4e3)


# the post scripts' check on a raw file

def test_post_passes_on_target(cases):
    peak = trimmed(cases / "rlc_bandpass.raw", f0=RLC_F0, bandwidth=RLC_BANDWIDTH)
    assert peak.f0 == pytest.approx(RLC_F0, rel=0.005)


def test_post_exits_when_off_target(cases):
    with pytest.raises(SystemExit) as failure:
        trimmed(cases / "rlc_bandpass.raw", f0=RLC_F0 * 1.015, bandwidth=RLC_BANDWIDTH)
    assert "missed its target" in str(failure.value.code)


def test_post_fails_on_a_truncated_raw_file(cases, tmp_path):
    whole = (cases / "rlc_bandpass.raw").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(whole[: len(whole) - 100])
    with pytest.raises(ValueError):
        trimmed(cut, f0=RLC_F0)
