import os
import re
import shutil
import subprocess

import numpy as np
import pytest

from meas import rawfile
from meas.rawfile import RawFileError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


@pytest.fixture(scope="module")
def ngspice_files(tmp_path_factory):
    """Raw files written by ngspice itself from tests/cases/formats.sp."""
    folder = tmp_path_factory.mktemp("formats")
    shutil.copy(os.path.join(CASES, "formats.sp"), folder)
    executable = shutil.which("ngspice")
    assert executable, "ngspice is not installed, so the reader can't be tested on its output"
    result = subprocess.run([executable, "-b", "formats.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


# ngspice's own files

@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_transient(ngspice_files, form):
    plot = rawfile.read(ngspice_files / f"tran_{form}.raw")
    assert plot.plotname == "Transient Analysis"
    assert plot.names == ["time", "v(in)", "v(out)", "i(v1)"]
    time = plot["time"]
    assert time[0] == 0 and abs(time[-1] - 3e-9) < 1e-15
    assert np.all(np.diff(time) > 0)
    assert np.allclose(plot["in"], np.sin(2 * np.pi * 1e9 * time), atol=1e-9)

    # the source current is into its + terminal, so it is minus the resistor's current
    resistor = (plot["v(in)"] - plot["v(out)"]) / 1e3
    assert np.allclose(plot["i(v1)"], -resistor, atol=1e-9)
    assert np.array_equal(plot["v1#branch"], plot["i(v1)"])


@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_ac_is_complex(ngspice_files, form):
    plot = rawfile.read(ngspice_files / f"ac_{form}.raw")
    assert plot.is_complex
    frequency = plot.scale.real
    expected = 1 / (1 + 2j * np.pi * frequency * 1e3 * 1e-12)
    assert np.allclose(plot["out"], expected, rtol=1e-9)
    assert np.all(plot["out"].imag < 0)


@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_sparameters(ngspice_files, form):
    plot = rawfile.read(ngspice_files / f"sp_{form}.raw")
    assert plot.points == 5
    assert np.allclose(plot["s_1_1"], 1 / 3) and np.allclose(plot["s_2_1"], 2 / 3)
    assert np.allclose(plot["S_2_2"], 1 / 3)


def test_binary_and_ascii_agree(ngspice_files):
    binary = rawfile.read(ngspice_files / "tran_binary.raw")
    ascii = rawfile.read(ngspice_files / "tran_ascii.raw")
    for name in binary.names:
        assert np.allclose(binary[name], ascii[name], rtol=1e-12, atol=1e-20)


# damaged files

def cut(source, destination, keep):
    data = source.read_bytes()
    destination.write_bytes(data[:keep(data)])
    return destination


@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_truncated_mid_data(ngspice_files, tmp_path, form):
    source = ngspice_files / f"tran_{form}.raw"
    start = source.read_bytes().index(b"Binary:" if form == "binary" else b"Values:")
    damaged = cut(source, tmp_path / "cut.raw", lambda data: start + (len(data) - start) // 2)
    with pytest.raises(RawFileError, match="cut off"):
        rawfile.read(damaged)


def test_truncated_by_one_byte(ngspice_files, tmp_path):
    damaged = cut(ngspice_files / "ac_binary.raw", tmp_path / "cut.raw", lambda data: len(data) - 1)
    with pytest.raises(RawFileError):
        rawfile.read(damaged)


def test_truncated_in_header(ngspice_files, tmp_path):
    damaged = cut(ngspice_files / "tran_binary.raw", tmp_path / "cut.raw", lambda data: 100)
    with pytest.raises(RawFileError):
        rawfile.read(damaged)


@pytest.mark.parametrize("old, new", [
    (b"No. Points:", b"No. Pts:"),
    (b"No. Variables: 4", b"No. Variables: 5"),
    (b"No. Variables: 4", b"No. Variables: four"),
    (b"Flags: real", b"Flags: reel"),
    (b"Title:", b"Titel:"),
    (b"Binary:", b"Binary"),
    (b"\t1\tv(in)", b"\t7\tv(in)"),
])
def test_garbled_header(ngspice_files, tmp_path, old, new):
    data = (ngspice_files / "tran_binary.raw").read_bytes()
    assert old in data
    damaged = tmp_path / "garbled.raw"
    damaged.write_bytes(data.replace(old, new, 1))
    with pytest.raises(RawFileError):
        rawfile.read(damaged)


def test_more_points_claimed_than_written(ngspice_files, tmp_path):
    data = (ngspice_files / "tran_binary.raw").read_bytes()
    points = int(re.search(rb"No. Points: (\d+)", data).group(1))
    damaged = tmp_path / "short.raw"
    damaged.write_bytes(data.replace(b"No. Points: %d" % points, b"No. Points: %d" % (points + 1)))
    with pytest.raises(RawFileError, match="cut off"):
        rawfile.read(damaged)


def test_garbled_ascii_value(ngspice_files, tmp_path):
    text = (ngspice_files / "tran_ascii.raw").read_text()
    lines = text.splitlines(keepends=True)
    index = lines.index(next(line for line in lines if line.startswith(" 10\t")))
    lines[index + 1] = "\t1.2345e-0x\n"
    damaged = tmp_path / "garbled.raw"
    damaged.write_text("".join(lines))
    with pytest.raises(RawFileError, match="garbled"):
        rawfile.read(damaged)


def test_nan_in_binary_data(tmp_path):
    path = tmp_path / "nan.raw"
    rawfile.write(path, ["time", "v(a)"], ["time", "voltage"],
                  [np.arange(4.0), np.array([0.0, 1.0, np.nan, 2.0])])
    with pytest.raises(RawFileError, match="non-finite"):
        rawfile.read(path)


def test_missing_vector(ngspice_files):
    plot = rawfile.read(ngspice_files / "tran_binary.raw")
    with pytest.raises(RawFileError, match="no vector 'rfout'"):
        plot["rfout"]
    assert "rfout" not in plot and "out" in plot


def test_not_a_raw_file(tmp_path):
    path = tmp_path / "deck.raw"
    path.write_text("* a deck, not a raw file\n.end\n")
    with pytest.raises(RawFileError, match="not an ngspice raw file"):
        rawfile.read(path)
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(RawFileError):
        rawfile.read(empty)


def test_error_is_a_value_error():
    assert issubclass(RawFileError, ValueError)


def test_several_plots_need_a_choice(ngspice_files, tmp_path):
    both = tmp_path / "both.raw"
    both.write_bytes((ngspice_files / "tran_binary.raw").read_bytes()
                     + (ngspice_files / "ac_binary.raw").read_bytes())
    assert [p.plotname for p in rawfile.read_plots(both)] == ["Transient Analysis", "AC Analysis"]
    with pytest.raises(RawFileError, match="2 plots"):
        rawfile.read(both)
    assert rawfile.read(both, "ac analysis").is_complex


@pytest.mark.parametrize("binary", [True, False])
def test_writer_round_trip_complex(tmp_path, binary):
    path = tmp_path / "complex.raw"
    frequency = np.array([1e9, 2e9, 3e9], dtype=complex)
    values = np.array([1 + 2j, -3.5 - 0.25j, 1e-20j])
    rawfile.write(path, ["frequency", "s_2_1"], ["frequency", "notype"], [frequency, values],
                  plotname="SP Analysis", binary=binary)
    plot = rawfile.read(path)
    assert np.array_equal(plot["s_2_1"], values)
