import numpy as np
import pytest

from benches import span


def biquad(frequency, f0, bandwidth):
    s = 2j * np.pi * frequency
    w0, wb = 2 * np.pi * f0, 2 * np.pi * bandwidth
    return s * wb / (s**2 + s * wb + w0**2)


def responses(monkeypatch, nodes):
    frequency = np.logspace(3, 6, 601)
    monkeypatch.setattr(span, "ac_response", lambda path, node: (frequency, nodes[node](frequency)))


# OUT against VCM, with VCM moving a tenth of the band-pass in phase

def test_referred_gain_removes_vcm(monkeypatch):
    responses(monkeypatch, {
        "v(out)": lambda f: 1.1 * biquad(f, 40e3, 2e3),
        "v(vcm)": lambda f: 0.1 * biquad(f, 40e3, 2e3),
    })
    assert span.referred_gain_db("case.raw") == pytest.approx(0.0, abs=1e-3)


def test_referred_gain_keeps_a_loss(monkeypatch):
    responses(monkeypatch, {
        "v(out)": lambda f: 0.5 * biquad(f, 10e3, 8e3) + 0.02 * biquad(f, 10e3, 8e3),
        "v(vcm)": lambda f: 0.02 * biquad(f, 10e3, 8e3),
    })
    assert span.referred_gain_db("case.raw") == pytest.approx(20 * np.log10(0.5), abs=1e-3)


def test_missing_node_fails(monkeypatch):
    responses(monkeypatch, {"v(out)": lambda f: biquad(f, 20e3, 4e3)})
    with pytest.raises(KeyError):
        span.referred_gain_db("case.raw")


def test_missing_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises((SystemExit, FileNotFoundError)):
        span.main()
