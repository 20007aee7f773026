# ---------------------------------------------------------------------------
# test_meas_loop.py   checks of Tian's loop gain and the margins
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from meas import loop, rawfile
from meas.figures import MeasurementError
import rawwrite
from meas_cli import parse_figures, run_case_deck, run_module

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DECK = "meas_loop_ideal.cir"
NOMINAL_PROBE = ("Vprobe  drive  vout   DC 0  AC 1",
                 "Iprobe  0      drive  DC 0  AC 0")


def run_deck(folder, edits=()):
    result = run_case_deck(DECK, folder, edits)
    assert (folder / "loop_ideal.raw").is_file(), result.stdout
    return folder


def run_cli(folder, *args, signoff=True):
    return run_module("meas.loop", folder, *args, signoff=signoff)




def deck_params():
    params = {}
    for line in (CASES / DECK).read_text().splitlines():
        if line.startswith(".param"):
            name, value = line[len(".param"):].split("=")
            params[name.strip()] = float(value)
    return params


def two_pole_margin(a0, w1, w2):
    """Exact unity-gain frequency (Hz) and phase margin of a two-pole loop."""
    a, b = w1 ** 2, w2 ** 2
    s = 1 / a + 1 / b
    x = (-s + math.sqrt(s * s + 4 * (a0 ** 2 - 1) / (a * b))) * a * b / 2
    w = math.sqrt(x)
    return w / (2 * math.pi), 180 - math.degrees(math.atan(w / w1)
                                                 + math.atan(w / w2))


def ideal_loop_margin():
    p = deck_params()
    rp = p["r2"] * p["rl"] / (p["r2"] + p["rl"])
    a0 = p["gm1"] * p["r1"] * p["gm2"] * rp
    return two_pole_margin(a0, 1 / (p["r1"] * p["c1"]), 1 / (rp * p["c2"]))


def probe_runs(freq, y11, y12, y21, y22):
    """Both probe runs on a network of admittance matrix y, solved by nodes."""
    plots = []
    for vs, current in ((1.0, 0.0), (0.0, 1.0)):
        drive, vout, probe = [], [], []
        for k in range(len(freq)):
            matrix = np.array([[y11[k], y12[k], 1.0],
                               [y21[k], y22[k], -1.0],
                               [1.0, -1.0, 0.0]], dtype=complex)
            solution = np.linalg.solve(matrix, [current, 0.0, vs])
            drive.append(solution[0])
            vout.append(solution[1])
            probe.append(solution[2])
        plots.append(rawwrite.make_plot("AC Analysis", {
            "frequency": freq + 0j, "v(drive)": np.array(drive),
            "v(vout)": np.array(vout), "i(vprobe)": np.array(probe)}))
    return plots


def delay_loop(freq, a0, f1, pm):
    """One pole and a delay, with the delay set for an exact phase margin."""
    w1 = 2 * math.pi * f1
    wu = w1 * math.sqrt(a0 ** 2 - 1)
    lag = math.radians(180 - pm) - math.atan(wu / w1)
    s = 2j * np.pi * freq
    return a0 / (1 + s / w1) * np.exp(-s * lag / wu), wu / (2 * math.pi)


def write_loop_file(path, freq, gain):
    ones = np.ones_like(freq, dtype=complex)
    rawwrite.write(path, probe_runs(freq, ones, 2 * gain, 0 * ones, ones))


# ---------------------------------------------------------------------------
# Combination formula
# ---------------------------------------------------------------------------

def test_tian_formula_matches_bilateral_network():
    rng = np.random.default_rng(7)
    freq = np.logspace(0, 6, 13)
    y = [rng.normal(size=13) + 1j * rng.normal(size=13) for _ in range(4)]
    run1, run2 = probe_runs(freq, *y)
    _, gain = loop.loop_gain(run1, run2)
    assert np.allclose(gain, (y[1] + y[2]) / (y[0] + y[3]), rtol=1e-10)


def test_swapped_runs_are_refused():
    freq = np.logspace(0, 8, 401)
    gain, _ = delay_loop(freq, 1000.0, 1e3, 60.0)
    ones = np.ones_like(gain)
    run1, run2 = probe_runs(freq, ones, 2 * gain, 0 * ones, ones)
    with pytest.raises(MeasurementError, match="swapped"):
        loop.loop_gain(run2, run1)


# ---------------------------------------------------------------------------
# Margins
# ---------------------------------------------------------------------------

def test_two_pole_margin_is_exact():
    a0, f1, f2 = 1000.0, 1e3, 2e6
    freq = np.logspace(0, 9, 9 * 50 + 1)
    s = 2j * np.pi * freq
    gain = a0 / ((1 + s / (2 * np.pi * f1)) * (1 + s / (2 * np.pi * f2)))
    ugf, pm = two_pole_margin(a0, 2 * np.pi * f1, 2 * np.pi * f2)
    result = loop.margins(freq, gain)
    assert len(result.crossings) == 1
    assert result.crossings[0].falling
    assert result.phase_margin == pytest.approx(pm, abs=0.02)
    assert result.unity_gain_frequency == pytest.approx(ugf, rel=1e-3)
    assert pm == pytest.approx(65.59, abs=0.01)


def test_gain_margin_of_three_poles():
    a0, f1 = 4.0, 1e4
    freq = np.logspace(1, 7, 601)
    gain = a0 / (1 + 1j * freq / f1) ** 3
    result = loop.margins(freq, gain)
    x = math.sqrt(a0 ** (2 / 3) - 1)
    assert result.phase_margin == pytest.approx(
        180 - 3 * math.degrees(math.atan(x)), abs=0.02)
    assert result.unity_gain_frequency == pytest.approx(x * f1, rel=1e-3)
    (frequency, margin), = result.gain_margins
    assert frequency == pytest.approx(math.sqrt(3) * f1, rel=1e-3)
    assert margin == pytest.approx(20 * math.log10(8 / a0), abs=0.01)


def test_every_crossing_is_reported():
    x = np.round(np.arange(0.0, 7.0 + 1e-9, 0.01), 10)
    level = np.interp(x, [0.0, 2.5, 3.5, 7.0], [40.0, -10.0, 10.0, -60.0])
    phase = -10.0 - 30.0 * x
    gain = 10 ** (level / 20) * np.exp(1j * np.radians(phase))
    result = loop.margins(10 ** x, gain)
    assert [c.falling for c in result.crossings] == [True, False, True]
    assert [c.frequency for c in result.crossings] == pytest.approx(
        [1e2, 1e3, 1e4], rel=1e-9)
    assert [c.phase_margin for c in result.crossings] == pytest.approx(
        [110.0, 80.0, 50.0], abs=1e-9)
    assert result.phase_margin == pytest.approx(50.0, abs=1e-9)
    assert result.unity_gain_frequency == pytest.approx(1e4, rel=1e-9)


def test_no_crossing_fails():
    freq = np.logspace(0, 6, 61)
    with pytest.raises(MeasurementError, match="no falling"):
        loop.margins(freq, 0.5 / (1 + 1j * freq / 1e3))
    with pytest.raises(MeasurementError, match="top of the sweep"):
        loop.margins(freq, 1e9 / (1 + 1j * freq / 1e3))


def test_positive_feedback_fails():
    freq = np.logspace(0, 6, 61)
    with pytest.raises(MeasurementError, match="not negative feedback"):
        loop.margins(freq, -1000 / (1 + 1j * freq / 1e3))


def test_worst_case_in_either_order():
    assert loop.worst_case({"a": 60.0, "b": 40.0}) == ("b", 40.0)
    assert loop.worst_case({"a": 40.0, "b": 60.0}) == ("a", 40.0)


@pytest.mark.parametrize("first, second", [(60.0, 40.0), (40.0, 60.0)])
def test_cli_takes_worst_load(tmp_path, first, second):
    freq = np.logspace(0, 8, 8 * 50 + 1)
    ugfs = {}
    for label, pm in (("0", first), ("20m", second)):
        gain, ugfs[label] = delay_loop(freq, 1000.0, 1e3, pm)
        write_loop_file(tmp_path / f"loop_{label}.raw", freq, gain)
    result = run_cli(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert list(figures) == ["pm_min_deg", "pm_0_deg", "ugf_0_hz",
                             "pm_20m_deg", "ugf_20m_hz"]
    assert figures["pm_min_deg"] == pytest.approx(40.0, abs=0.05)
    assert figures["pm_0_deg"] == pytest.approx(first, abs=0.05)
    assert figures["pm_20m_deg"] == pytest.approx(second, abs=0.05)
    assert figures["ugf_0_hz"] == pytest.approx(ugfs["0"], rel=1e-3)


# ---------------------------------------------------------------------------
# ngspice probe on an ideal loop
# ---------------------------------------------------------------------------

def test_ideal_loop_end_to_end(tmp_path):
    run_deck(tmp_path)
    ugf, pm = ideal_loop_margin()
    result = run_cli(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["pm_min_deg"] == pytest.approx(pm, abs=0.05)
    assert figures["pm_ideal_deg"] == pytest.approx(pm, abs=0.05)
    assert figures["ugf_ideal_hz"] == pytest.approx(ugf, rel=5e-3)

    # the load on the vout side makes voltage injection alone wrong
    run1, _ = rawfile.read(tmp_path / "loop_ideal.raw")
    voltage_only = -run1["v(drive)"] / run1["v(vout)"]
    naive = loop.margins(run1["frequency"].real, voltage_only)
    assert abs(naive.unity_gain_frequency / ugf - 1) > 0.2


def test_mirrored_probe_gives_same_margin(tmp_path):
    run_deck(tmp_path, zip(NOMINAL_PROBE, (
        "Vprobe  vout   drive  DC 0  AC 1",
        "Iprobe  0      vout   DC 0  AC 0")))
    ugf, pm = ideal_loop_margin()
    result = run_cli(tmp_path, "--node", "vout", "--return-node", "drive")
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["pm_min_deg"] == pytest.approx(
        pm, abs=0.05)
    refused = run_cli(tmp_path)
    assert refused.returncode != 0 and refused.stdout == ""


@pytest.mark.parametrize("probe", [
    ("Vprobe  vout   drive  DC 0  AC 1", NOMINAL_PROBE[1]),
    (NOMINAL_PROBE[0], "Iprobe  drive  0      DC 0  AC 0"),
    (NOMINAL_PROBE[0], "Iprobe  0      vout   DC 0  AC 0"),
], ids=["vprobe_reversed", "iprobe_reversed", "iprobe_on_vout"])
def test_reversed_probe_is_not_silent(tmp_path, probe):
    run_deck(tmp_path, zip(NOMINAL_PROBE, probe))
    _, pm = ideal_loop_margin()
    result = run_cli(tmp_path)
    if result.returncode == 0:
        assert abs(parse_figures(result.stdout)["pm_min_deg"] - pm) > 5.0
    else:
        assert result.stdout == ""
        assert "meas.loop: error:" in result.stderr


def test_swapped_runs_in_deck_fail(tmp_path):
    run_deck(tmp_path, [("write loop_ideal.raw ac1.all ac2.all",
                         "write loop_ideal.raw ac2.all ac1.all")])
    result = run_cli(tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "swapped" in result.stderr


# ---------------------------------------------------------------------------
# Missing and damaged input
# ---------------------------------------------------------------------------

def test_empty_folder_fails(tmp_path):
    result = run_cli(tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "no loop_*.raw" in result.stderr


def test_unset_signoff_dir_fails(tmp_path):
    result = run_cli(tmp_path, signoff=False)
    assert result.returncode != 0 and result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr


def test_damaged_loop_file_fails(tmp_path):
    freq = np.logspace(0, 8, 401)
    gain, _ = delay_loop(freq, 1000.0, 1e3, 60.0)
    write_loop_file(tmp_path / "loop_0.raw", freq, gain)
    data = (tmp_path / "loop_0.raw").read_bytes()

    (tmp_path / "loop_0.raw").write_bytes(data[:-100])
    result = run_cli(tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "cut short" in result.stderr

    (tmp_path / "loop_0.raw").write_bytes(data[:data.index(b"Title:", 1)])
    result = run_cli(tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "two probe runs" in result.stderr


def test_missing_vector_fails(tmp_path):
    freq = np.logspace(0, 8, 401)
    gain, _ = delay_loop(freq, 1000.0, 1e3, 60.0)
    write_loop_file(tmp_path / "loop_0.raw", freq, gain)
    result = run_cli(tmp_path, "--node", "probe")
    assert result.returncode != 0 and result.stdout == ""
    assert "v(probe)" in result.stderr


def test_expected_load_missing_fails(tmp_path):
    freq = np.logspace(0, 8, 401)
    gain, _ = delay_loop(freq, 1000.0, 1e3, 60.0)
    for label in ("0", "20m"):
        write_loop_file(tmp_path / f"loop_{label}.raw", freq, gain)
    assert run_cli(tmp_path, "--expect", "0,20m").returncode == 0
    for expect in ("0,10m,20m", "0"):
        result = run_cli(tmp_path, "--expect", expect)
        assert result.returncode != 0 and result.stdout == ""
        assert "loop file for load" in result.stderr
