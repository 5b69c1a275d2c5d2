import math
import struct

import numpy as np
import pytest

from piri import RawFileError, read, read_plot

AC_FILES = ["rlc_bandpass.raw", "rlc_bandpass_ascii.raw"]


def data_offset(blob: bytes, plot: int, marker: bytes) -> int:
    offset = -1
    for _ in range(plot + 1):
        offset = blob.index(marker, offset + 1)
    return offset + len(marker)


# reading ngspice output

@pytest.mark.parametrize("name", AC_FILES)
def test_ac_file_holds_both_plots(cases, name):
    plots = read(cases / name)

    assert [plot.name for plot in plots] == ["Operating Point", "AC Analysis"]
    ac = plots[1]
    assert ac.title.startswith("series rlc band-pass")
    assert ac.flags == ("complex",)
    assert ac.is_complex
    assert ac.variables == ["frequency", "v(in)", "i(l1)", "v(mid)", "v(out)", "i(v1)"]
    assert ac["v(out)"].dtype == complex
    assert ac["V(OUT)"] is ac["v(out)"]
    assert ac.scale.dtype == float
    assert len(ac.scale) == 81
    assert ac.scale[0] == pytest.approx(100.0, rel=1e-12)
    assert ac.scale[-1] == pytest.approx(1e6, rel=1e-12)
    assert np.all(ac["v(in)"] == 1.0)
    assert plots[0].scale.shape == (1,)


def test_binary_and_ascii_agree(cases):
    binary = read_plot(cases / "rlc_bandpass.raw", "AC")
    text = read_plot(cases / "rlc_bandpass_ascii.raw", "AC")

    for name in binary.variables:
        np.testing.assert_allclose(text[name], binary[name], rtol=1e-13, atol=1e-300)


def test_real_plots(cases):
    noise = read(cases / "resistor_noise.raw")
    transient = read_plot(cases / "two_tone_tran_ascii.raw", "Transient")

    assert [plot.name for plot in noise] == ["Noise Spectral Density Curves", "Integrated Noise"]
    assert noise[0].variables[0] == "frequency"
    assert "onoise_r1" in noise[0]
    assert noise[0]["onoise_spectrum"].dtype == float
    assert transient.variables == ["time", "v(out)"]
    assert not transient.is_complex


def test_read_plot_takes_the_last_match(cases, tmp_path):
    first = (cases / "rlc_bandpass.raw").read_bytes()
    second = first.replace(b"Title: series rlc", b"Title: second rlc")
    combined = tmp_path / "combined.raw"
    combined.write_bytes(first + second)

    assert len(read(combined)) == 4
    assert read_plot(combined, "AC").title.startswith("second rlc")
    assert read_plot(combined, "ac analysis").title.startswith("second rlc")
    assert read_plot(cases / "resistor_noise.raw", "Noise Spectral Density").name.startswith("Noise Spectral")


def test_read_plot_without_a_match_fails(cases):
    with pytest.raises(RawFileError, match="Transient"):
        read_plot(cases / "rlc_bandpass.raw", "Transient")
    with pytest.raises(RawFileError):
        read_plot(cases / "rlc_bandpass.raw", "A")


def test_unknown_vector_fails(cases):
    plot = read_plot(cases / "rlc_bandpass.raw", "AC")
    with pytest.raises(KeyError, match="v\\(nowhere\\)"):
        plot["v(nowhere)"]


def test_missing_and_empty_files_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        read(tmp_path / "absent.raw")
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(RawFileError):
        read(empty)


# truncated files

@pytest.mark.parametrize("name", AC_FILES + ["two_tone_tran.raw", "two_tone_tran_ascii.raw"])
@pytest.mark.parametrize("cut", [2, 8, 200])
def test_truncated_file_fails(cases, tmp_path, name, cut):
    blob = (cases / name).read_bytes()
    broken = tmp_path / name
    broken.write_bytes(blob[:-cut])

    with pytest.raises(RawFileError):
        read(broken)


@pytest.mark.parametrize("name", AC_FILES)
def test_file_cut_inside_its_first_plot_fails(cases, tmp_path, name):
    blob = (cases / name).read_bytes()
    second_title = blob.index(b"Title:", 1)
    broken = tmp_path / name
    broken.write_bytes(blob[: second_title - 3] + blob[second_title:])

    with pytest.raises(RawFileError):
        read(broken)


def test_ascii_file_missing_one_value_line_fails(cases, tmp_path):
    lines = (cases / "rlc_bandpass_ascii.raw").read_text().splitlines(keepends=True)
    position = next(index for index, line in enumerate(lines) if line.startswith(" 40\t"))
    broken = tmp_path / "missing_line.raw"
    broken.write_text("".join(lines[: position + 2] + lines[position + 3:]))

    with pytest.raises(RawFileError, match="fields"):
        read(broken)


# garbled files

BINARY_GARBLES = {
    "variable count": (b"No. Variables: 6", b"No. Variables: 7"),
    "point count": (b"No. Points: 81", b"No. Points: 82"),
    "smaller point count": (b"No. Points: 81", b"No. Points: 80"),
    "flags": (b"Flags: complex", b"Flags: real"),
    "unknown flag": (b"Flags: complex", b"Flags: komplex"),
    "section": (b"Binary:", b"Bimary:"),
    "plot name": (b"Plotname: AC Analysis\n", b""),
    "variable line": (b"\t4\tv(out)\tvoltage\n", b""),
    "variable index": (b"\t4\tv(out)", b"\t9\tv(out)"),
    "count text": (b"No. Points: 81", b"No. Points: 8l"),
}

ASCII_GARBLES = {
    "variable count": (b"No. Variables: 6", b"No. Variables: 7"),
    "point count": (b"No. Points: 81", b"No. Points: 82"),
    "flags": (b"Flags: complex", b"Flags: real"),
    "section": (b"Values:", b"Valves:"),
    "plot name": (b"Plotname: AC Analysis\n", b""),
    "point index": (b"\n 40\t", b"\n 41\t"),
    "number": (b"e+00,", b"e+0x,"),
    "underscore number": (b"1.000000000000000e+02,", b"1_000000000000000e+02,"),
    "missing imaginary part": (b"1.000000000000000e+02,0.000000000000000e+00", b"1.000000000000000e+02"),
}


@pytest.mark.parametrize("case", sorted(BINARY_GARBLES))
def test_garbled_binary_file_fails(cases, tmp_path, case):
    old, new = BINARY_GARBLES[case]
    blob = (cases / "rlc_bandpass.raw").read_bytes()
    assert old in blob
    broken = tmp_path / "garbled.raw"
    broken.write_bytes(blob.replace(old, new, 1))

    with pytest.raises(RawFileError):
        read(broken)


@pytest.mark.parametrize("case", sorted(ASCII_GARBLES))
def test_garbled_ascii_file_fails(cases, tmp_path, case):
    old, new = ASCII_GARBLES[case]
    blob = (cases / "rlc_bandpass_ascii.raw").read_bytes()
    assert old in blob
    broken = tmp_path / "garbled.raw"
    broken.write_bytes(blob.replace(old, new))

    with pytest.raises(RawFileError):
        read(broken)


def test_trailing_bytes_fail(cases, tmp_path):
    for name in AC_FILES:
        broken = tmp_path / name
        broken.write_bytes((cases / name).read_bytes() + b"\x01\x02garbage")
        with pytest.raises(RawFileError):
            read(broken)


def test_nan_in_binary_scale_fails(cases, tmp_path):
    blob = bytearray((cases / "rlc_bandpass.raw").read_bytes())
    start = data_offset(bytes(blob), 1, b"Binary:\n") + 3 * 6 * 16
    blob[start: start + 8] = struct.pack("<d", math.nan)
    broken = tmp_path / "nan.raw"
    broken.write_bytes(bytes(blob))

    with pytest.raises(RawFileError, match="scale"):
        read(broken)


def test_nan_in_ascii_scale_fails(cases, tmp_path):
    blob = (cases / "two_tone_tran_ascii.raw").read_bytes()
    start = data_offset(blob, 0, b"\n 5\t")
    end = blob.index(b"\n", start)
    broken = tmp_path / "nan.raw"
    broken.write_bytes(blob[:start] + b"nan" + blob[end:])

    with pytest.raises(RawFileError, match="scale"):
        read(broken)


def test_nan_in_a_vector_is_kept(cases, tmp_path):
    blob = (cases / "two_tone_tran_ascii.raw").read_bytes()
    start = data_offset(blob, 0, b"\n 5\t")
    start = blob.index(b"\n\t", start) + 2
    end = blob.index(b"\n", start)
    edited = tmp_path / "nan_vector.raw"
    edited.write_bytes(blob[:start] + b"-nan" + blob[end:])

    values = read_plot(edited, "Transient")["v(out)"]
    assert np.isnan(values[5])
    assert np.count_nonzero(np.isnan(values)) == 1


# every analysis of a deck in one rawfile

def test_batch_rawfile_holds_every_analysis(cases):
    plots = read(cases / "rc_lowpass_batch.raw")

    assert [plot.name for plot in plots] == [
        "AC Analysis",
        "Transient Analysis",
        "Noise Spectral Density Curves",
        "Integrated Noise",
    ]
    ac = plots[0]
    expected = 1 / (1 + 2j * math.pi * ac.scale * 1e3 * 10e-9)
    np.testing.assert_allclose(ac["v(out)"], expected, rtol=1e-9)
    assert plots[1].scale[-1] == pytest.approx(2e-3, rel=1e-9)
    assert read_plot(cases / "rc_lowpass_batch.raw", "Transient") is not plots[1]
    assert read_plot(cases / "rc_lowpass_batch.raw", "Integrated").variables == ["v(onoise_total)", "v(inoise_total)"]
