import numpy as np
import pytest

from tools import datasheet


# f0 law

def two_lines(vc, k_main=22e3, vt_main=1.6, k_top=32e3, vt_top=2.6):
    return k_main * (2 * vc - vt_main) + k_top * np.maximum(0, 2 * vc - vt_top)


def test_f0_law_known_answer():
    vc = np.array([0.7, 1.01, 1.07, 1.14, 1.2, 1.26, 1.32, 1.38, 1.45, 1.65])
    law = datasheet.f0_law(vc, two_lines(vc))
    assert law["k_main"] == pytest.approx(22e3, rel=1e-3)
    assert law["vt_main"] == pytest.approx(1.6, abs=1e-3)
    assert law["k_top"] == pytest.approx(32e3, rel=2e-2)
    assert law["vt_top"] == pytest.approx(2.6, abs=2e-3)
    assert law["error"] < 0.1


def test_f0_law_fits_the_span_only():
    # the ends outside 10 to 40 kHz must not pull the fit
    vc = np.array([0.7, 1.01, 1.07, 1.14, 1.2, 1.26, 1.32, 1.38, 1.45, 1.65])
    frequencies = two_lines(vc)
    frequencies[0], frequencies[-1] = 4e3, 90e3
    assert datasheet.f0_law(vc, frequencies)["vt_main"] == pytest.approx(1.6, abs=1e-3)


def test_f0_law_needs_the_span():
    vc = np.linspace(0.7, 0.9, 8)
    with pytest.raises(datasheet.InputError):
        datasheet.f0_law(vc, two_lines(vc, vt_main=0.0) * 0.1)


# bandwidth law

def test_bandwidth_law_known_answer():
    vc0 = np.linspace(0.7, 1.65, 12)
    bandwidth = np.maximum(1.1e3, 9e3 * (2 * vc0 - 1.6))
    law = datasheet.bw_law(vc0, bandwidth)
    assert law["k0"] == pytest.approx(9e3, rel=1e-9)
    assert law["v0"] == pytest.approx(1.6, abs=1e-9)
    assert law["from"] == pytest.approx(vc0[bandwidth >= 3e3].min())


# inputs

def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(SystemExit) as failure:
        datasheet.main([str(tmp_path / "nothing"), "--sweeps", str(tmp_path), "--out", str(tmp_path / "png")])
    assert "missing" in str(failure.value)


def test_truncated_raw_file_fails(tmp_path):
    folder = tmp_path / "spec" / "tune" / "tt"
    folder.mkdir(parents=True)
    (folder / "tune.txt").write_text("0 0.7 end\n")
    (folder / "tune_0.raw").write_bytes(b"Title: tune\nDate: x\nPlotname: AC Analysis\nFlags: complex\nNo. Variables: 2\nNo. Points: 10\nVariables:\n\t0\tfrequency\tfrequency\n\t1\tv(out)\tvoltage\nBinary:\n\x00\x01")
    with pytest.raises(SystemExit) as failure:
        datasheet.main([str(tmp_path), "--sweeps", str(tmp_path), "--out", str(tmp_path / "png")])
    assert "truncated" in str(failure.value)
