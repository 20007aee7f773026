# ---------------------------------------------------------------------------
# test_meas_rawfile.py   checks of the ngspice raw-file reader
# ---------------------------------------------------------------------------

import subprocess
from pathlib import Path

import numpy as np
import pytest
from spicelib import SpiceReadException

from meas import rawfile
from meas.rawfile import RawFileError

import rawwrite

CASES = Path(__file__).parent / "cases"


def run_deck(name, folder):
    (folder / name).write_text((CASES / name).read_text())
    result = subprocess.run(["ngspice", "-b", name], cwd=folder,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    return run_deck("meas_rawfile.cir", tmp_path_factory.mktemp("rawfile"))


# ---------------------------------------------------------------------------
# Files written by ngspice
# ---------------------------------------------------------------------------

def test_plots_in_file_order(run):
    tran, ac = rawfile.read(run / "multi_binary.raw")
    assert tran.plotname == "Transient Analysis"
    assert tran.flags == ("real",)
    assert tran.names[0] == "time"
    assert tran["time"].dtype == float
    assert ac.plotname == "AC Analysis"
    assert ac.flags == ("complex",)
    assert ac.names[0] == "frequency"
    assert ac["v(out)"].dtype == complex
    assert "i(vprobe)" in ac.names
    assert ac["V(OUT)"] is ac["v(out)"]


def test_complex_values_match_circuit(run):
    _, ac = rawfile.read(run / "multi_binary.raw")
    omega = 2 * np.pi * ac["frequency"].real
    expected = 1.0 / (2.001 + 1j * omega * 1e3 * 1e-9)
    assert np.allclose(ac["v(out)"], expected, rtol=1e-9, atol=0.0)
    assert ac["frequency"][0].real == pytest.approx(1e3)
    assert len(ac["frequency"]) == 51


def test_ascii_and_binary_agree(run):
    binary = rawfile.read(run / "multi_binary.raw")
    ascii = rawfile.read(run / "multi_ascii.raw")
    assert len(binary) == len(ascii) == 2
    for left, right in zip(binary, ascii):
        assert left.plotname == right.plotname
        assert left.flags == right.flags
        assert left.names == right.names
        for name in left.names:
            assert left[name].dtype == right[name].dtype
            assert np.allclose(left[name], right[name], rtol=1e-14,
                               atol=1e-300)


def test_padded_and_unpadded_agree(run):
    files = ["short_padded_binary.raw", "short_unpadded_binary.raw",
             "short_padded_ascii.raw", "short_unpadded_ascii.raw"]
    plots = [rawfile.read(run / name)[0] for name in files]
    assert plots[0].padded and not plots[1].padded
    for plot in plots:
        assert len(plot["frequency"]) == 51
        assert np.array_equal(plot["short"], [0, 1, 2])
        assert np.array_equal(plot["v(tail)"], plot["v(out)"][:3])
        for name in plot.names:
            assert np.allclose(plot[name], plots[0][name], rtol=1e-14)


def test_writer_round_trip(tmp_path):
    time = np.linspace(0.0, 1e-6, 7)
    real = rawwrite.make_plot("Transient Analysis",
                             {"time": time, "v(vout)": 1.2 - time * 1e4})
    freq = np.logspace(0, 3, 4)
    cplx = rawwrite.make_plot("AC Analysis",
                             {"frequency": freq + 0j,
                              "v(out)": 1.0 / (1.0 + 1j * freq / 10.0)})
    for ascii in (False, True):
        path = tmp_path / f"round_{ascii}.raw"
        rawwrite.write(path, [real, cplx], ascii=ascii)
        back = rawfile.read(path)
        assert [plot.plotname for plot in back] == ["Transient Analysis",
                                                    "AC Analysis"]
        assert np.array_equal(back[0]["v(vout)"], real["v(vout)"])
        assert np.array_equal(back[1]["v(out)"], cplx["v(out)"])


def test_repeated_names_keep_their_columns(tmp_path):
    # RawRead alone fails on the binary file and misreads the ASCII one
    flicker = "onoise_n.xm.nsg13_hv_nmos_flicker"
    body = "onoise_n.xr.nr1_body thermal noise"
    names = ["frequency", flicker, flicker, body]
    arrays = [np.logspace(1, 5, 5)] + [np.full(5, value)
                                       for value in (1e-18, 2e-18, 3e-18)]
    noise = rawfile.Plot(title="generated", plotname="Noise Spectral Density",
                         flags=("real",), names=names,
                         types=["frequency"] + ["notype"] * 3,
                         arrays=arrays, points=5)
    tran = rawwrite.make_plot("Transient Analysis",
                             {"time": np.linspace(0.0, 1e-6, 3),
                              "v(vout)": np.full(3, 1.2)})
    for ascii in (False, True):
        path = tmp_path / f"repeated_{ascii}.raw"
        rawwrite.write(path, [tran, noise, tran], ascii=ascii)
        with pytest.raises(RawFileError, match="listed twice"):
            rawfile.read(path)
        plots = rawfile.read(path, unique_names=False)
        assert [plot.names for plot in plots] == [tran.names, names,
                                                  tran.names]
        for array, expected in zip(plots[1].arrays, arrays):
            assert np.array_equal(array, expected)
        assert plots[1][flicker][0] == 1e-18
        assert np.array_equal(plots[2]["v(vout)"], tran["v(vout)"])


# ---------------------------------------------------------------------------
# Damaged files
# ---------------------------------------------------------------------------

def test_truncated_binary_fails(run, tmp_path):
    data = (run / "multi_binary.raw").read_bytes()
    second = data.index(b"Title:", 1)
    for cut in (len(data) - 1, len(data) - 16, second - 8, second + 40,
                data.index(b"Binary:") + 20):
        path = tmp_path / "cut.raw"
        path.write_bytes(data[:cut])
        with pytest.raises(RawFileError):
            rawfile.read(path)


def test_truncated_ascii_fails(run, tmp_path):
    text = (run / "multi_ascii.raw").read_bytes()
    last_point = text.rstrip().rindex(b"\n 50\t")
    for cut in (len(text.rstrip()) - 3, last_point, text.index(b"Values:") + 30):
        path = tmp_path / "cut.raw"
        path.write_bytes(text[:cut])
        with pytest.raises(RawFileError):
            rawfile.read(path)


@pytest.mark.parametrize("old, new", [
    (b"No. Points: 124", b"No. Pints: 124"),
    (b"No. Points: 124", b"No. Points: 12x"),
    (b"No. Points: 124", b"No. Points: 125"),
    (b"No. Variables: 6", b"No. Variables: 5"),
    (b"No. Variables: 6", b"No. Variables: 7"),
    (b"No. Variables: 6", b"No. Variables: six"),
    (b"Flags: real", b"Flags: real sparse"),
    (b"Flags: real", b"Flags: double"),
    (b"Flags: real\n", b""),
    (b"Plotname: Transient Analysis\n", b""),
    (b"Variables:\n\t0\ttime", b"Variables:\n\t1\ttime"),
    (b"\tv(out)\tvoltage", b"\tv(out)\tvoltage color"),
    (b"\t0\ttime\t", b"\t0 time\t"),
    (b"Binary:", b"Binary: yes"),
])
def test_garbled_header_fails(run, tmp_path, old, new):
    for name in ("multi_binary.raw", "multi_ascii.raw"):
        data = (run / name).read_bytes()
        if name.endswith("ascii.raw"):
            new = new.replace(b"Binary", b"Values")
            old = old.replace(b"Binary", b"Values")
        assert old in data
        path = tmp_path / name
        path.write_bytes(data.replace(old, new, 1))
        with pytest.raises(RawFileError):
            rawfile.read(path)


def test_not_a_number_fails(tmp_path):
    time = np.linspace(0.0, 1.0, 5)
    vout = np.ones(5)
    vout[3] = np.nan
    plot = rawwrite.make_plot("Transient Analysis",
                             {"time": time, "v(vout)": vout})
    for ascii in (False, True):
        path = tmp_path / "nan.raw"
        rawwrite.write(path, [plot], ascii=ascii)
        with pytest.raises(RawFileError, match="not a finite number"):
            rawfile.read(path)


def test_garbled_ascii_value_fails(run, tmp_path):
    data = (run / "multi_ascii.raw").read_bytes()
    start = data.index(b"Values:")
    value = data.index(b"e-", start)
    path = tmp_path / "bad.raw"
    path.write_bytes(data[:value] + b"x" + data[value + 1:])
    with pytest.raises(RawFileError):
        rawfile.read(path)


def test_spicelib_error_becomes_raw_file_error(run, tmp_path):
    # a point label out of sequence is found by spicelib only
    data = (run / "multi_ascii.raw").read_bytes()
    assert b"\n 7\t" in data
    path = tmp_path / "labels.raw"
    path.write_bytes(data.replace(b"\n 7\t", b"\n 8\t", 1))
    with pytest.raises(RawFileError) as caught:
        rawfile.read(path)
    assert isinstance(caught.value.__cause__, SpiceReadException)


def test_trailing_junk_fails(run, tmp_path):
    path = tmp_path / "junk.raw"
    path.write_bytes((run / "multi_binary.raw").read_bytes() + b"\x00\x01junk")
    with pytest.raises(RawFileError):
        rawfile.read(path)


def test_empty_and_missing_files_fail(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        rawfile.read(tmp_path / "empty.raw")
    with pytest.raises(RawFileError, match="cannot read"):
        rawfile.read(tmp_path / "absent.raw")
