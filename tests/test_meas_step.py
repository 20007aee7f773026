# ---------------------------------------------------------------------------
# test_meas_step.py   checks of the load-step and start-up figures
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from meas import rawfile, step
from meas.figures import MeasurementError
import rawwrite
from meas_cli import parse_figures, run_case_deck, run_module


def step_knots(dip_rise, peak_rise, peak_fall, dip_fall):
    """Dip then rebound after the rising edge, peak then dip after the
    falling edge, all in mV. Levels are 1.2 V at no load, 1.19 V under load."""
    return ([0.0, 20e-6, 21e-6, 23e-6, 26e-6, 60e-6, 61e-6, 63e-6, 66e-6,
             100e-6],
            [1.2, 1.2, 1.2 - 1e-3 * dip_rise, 1.2 + 1e-3 * peak_rise, 1.19,
             1.19, 1.19 + 1e-3 * peak_fall, 1.19 - 1e-3 * dip_fall, 1.2,
             1.2])


STEP_KNOTS = step_knots(dip_rise=100, peak_rise=30, peak_fall=60, dip_fall=20)
STEP_TIMES = dict(rise=20e-6, fall=60e-6, edge=1e-6, window=20e-6)


def waveform(knots, stop, step_size=10e-9):
    times, values = knots
    grid = np.arange(0.0, stop + step_size / 2, step_size)
    time = np.unique(np.concatenate((grid, times)))
    return time, np.interp(time, times, values)


def run_deck(name, folder, edits=()):
    run_case_deck(name, folder, edits)


def run_cli(folder, *args):
    return run_module("meas.step", folder, *args)


LOADSTEP_ARGS = ("--rise", "20e-6", "--fall", "60e-6", "--edge", "1e-6",
                 "--window", "20e-6")
LOADSTEP_FIGURES = ["undershoot_mv", "overshoot_mv", "undershoot_rise_mv",
                    "undershoot_fall_mv", "overshoot_rise_mv",
                    "overshoot_fall_mv"]


def assert_figures(result, expected):
    assert list(result) == LOADSTEP_FIGURES
    for name, value in expected.items():
        assert result[name] == pytest.approx(value, abs=1e-6), name


# ---------------------------------------------------------------------------
# Load step
# ---------------------------------------------------------------------------

def test_step_figures_are_exact():
    time, vout = waveform(STEP_KNOTS, 100e-6)
    result = step.load_step(time, vout, **STEP_TIMES)
    assert_figures(result, {
        "undershoot_mv": 100.0, "overshoot_mv": 60.0,
        "undershoot_rise_mv": 100.0, "undershoot_fall_mv": 20.0,
        "overshoot_rise_mv": 30.0, "overshoot_fall_mv": 60.0})


@pytest.mark.parametrize("dip_fall, undershoot", [(150, 150.0), (70, 100.0)])
def test_dip_after_release_counts(dip_fall, undershoot):
    # A dip of 150 mV is 2.5 times the peak of 60 mV before it, and the rise
    # still crosses the quarter band first.
    knots = step_knots(dip_rise=100, peak_rise=30, peak_fall=60,
                       dip_fall=dip_fall)
    time, vout = waveform(knots, 100e-6)
    result = step.load_step(time, vout, **STEP_TIMES)
    assert_figures(result, {
        "undershoot_mv": undershoot, "overshoot_mv": 60.0,
        "undershoot_rise_mv": 100.0, "undershoot_fall_mv": dip_fall})


@pytest.mark.parametrize("peak_rise, overshoot", [(80, 80.0), (40, 60.0)])
def test_rebound_after_load_counts(peak_rise, overshoot):
    knots = step_knots(dip_rise=100, peak_rise=peak_rise, peak_fall=60,
                       dip_fall=20)
    time, vout = waveform(knots, 100e-6)
    result = step.load_step(time, vout, **STEP_TIMES)
    assert_figures(result, {
        "undershoot_mv": 100.0, "overshoot_mv": overshoot,
        "overshoot_rise_mv": peak_rise, "overshoot_fall_mv": 60.0})


def test_rebound_larger_than_dip_is_not_inverted():
    # The rebound of 180 mV is three times the first dip of 60 mV. The dip
    # crosses a quarter of 180 mV first, so the step still reads as a fall.
    knots = step_knots(dip_rise=60, peak_rise=180, peak_fall=60, dip_fall=20)
    time, vout = waveform(knots, 100e-6)
    result = step.load_step(time, vout, **STEP_TIMES)
    assert_figures(result, {
        "undershoot_mv": 60.0, "overshoot_mv": 180.0,
        "undershoot_rise_mv": 60.0, "overshoot_rise_mv": 180.0})


def test_missing_load_step_fails():
    time = np.linspace(0.0, 100e-6, 10001)
    with pytest.raises(MeasurementError, match="does not move"):
        step.load_step(time, np.full_like(time, 1.2), **STEP_TIMES)


def test_inverted_step_swaps_figures():
    time, vout = waveform(STEP_KNOTS, 100e-6)
    inverted = 2.4 - vout
    args = dict(window=20e-6, span=1e-6)
    assert step.undershoot_mv(time, inverted, 20e-6, **args) == pytest.approx(
        step.overshoot_mv(time, vout, 20e-6, **args), abs=1e-6)
    assert step.undershoot_mv(time, inverted, 20e-6, **args) == pytest.approx(
        30.0, abs=1e-6)
    assert step.overshoot_mv(time, inverted, 60e-6, **args) == pytest.approx(
        20.0, abs=1e-6)
    with pytest.raises(MeasurementError, match="inverted"):
        step.load_step(time, inverted, **STEP_TIMES)


def test_swapped_edges_fail():
    time, vout = waveform(STEP_KNOTS, 100e-6)
    with pytest.raises(MeasurementError, match="inverted"):
        step.load_step(time, vout, rise=60e-6, fall=20e-6, edge=1e-6,
                       window=20e-6)


def test_doubled_amplitude_is_caught():
    time, vout = waveform(STEP_KNOTS, 100e-6)
    doubled = step.load_step(time, 1.2 + 2 * (vout - 1.2), **STEP_TIMES)
    assert doubled["undershoot_mv"] != pytest.approx(100.0, abs=1e-6)
    assert doubled["undershoot_mv"] == pytest.approx(200.0, abs=1e-6)
    assert doubled["overshoot_mv"] == pytest.approx(120.0, abs=1e-6)


def test_unsettled_level_fails():
    time, vout = waveform(STEP_KNOTS, 100e-6)
    with pytest.raises(MeasurementError, match="not settled"):
        step.load_step(time, vout, rise=20e-6, fall=24e-6, edge=1e-6,
                       window=2e-6)


def test_window_outside_record_fails():
    time, vout = waveform(STEP_KNOTS, 100e-6)
    with pytest.raises(MeasurementError, match="not inside the record"):
        step.load_step(time, vout, rise=20e-6, fall=90e-6, edge=1e-6,
                       window=20e-6)


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------

def test_settling_of_piecewise_ramp_is_exact():
    knots = ([0.0, 5e-6, 15e-6, 25e-6, 200e-6], [0.0, 0.0, 1.3, 1.2, 1.2])
    time, vout = waveform(knots, 200e-6)
    result = step.startup(time, vout, start=5e-6, band=0.02)
    assert result["settle_us"] == pytest.approx(17.6, abs=1e-6)
    assert result["vout_peak_v"] == pytest.approx(1.3, abs=1e-12)


def test_settling_of_exponential():
    tau = 1e-6
    time = np.linspace(0.0, 40e-6, 400001)
    vout = 1.2 * (1 - np.exp(-np.clip(time - 2e-6, 0.0, None) / tau))
    result = step.startup(time, vout, start=2e-6, band=0.02)
    assert result["settle_us"] == pytest.approx(math.log(50), rel=1e-4)


def test_settled_from_start_gives_zero():
    time = np.linspace(0.0, 10e-6, 1001)
    vout = 1.2 + 0.001 * np.sin(time * 1e6)
    assert step.settling_time(time, vout, 1e-6, 0.02, 1.2) == 0.0


def test_still_ringing_at_end_fails():
    time = np.linspace(0.0, 10e-6, 10001)
    vout = 1.2 + 0.1 * np.sin(2 * np.pi * time * 3e6)
    with pytest.raises(MeasurementError, match="still outside"):
        step.startup(time, vout, start=1e-6, band=0.02)


def test_start_outside_record_fails():
    time = np.linspace(0.0, 10e-6, 1001)
    with pytest.raises(MeasurementError, match="not inside the record"):
        step.startup(time, np.full_like(time, 1.2), start=12e-6, band=0.02)


# ---------------------------------------------------------------------------
# Command line on ngspice output
# ---------------------------------------------------------------------------

def test_loadstep_cli(tmp_path):
    run_deck("meas_loadstep.cir", tmp_path)
    result = run_cli(tmp_path, *LOADSTEP_ARGS)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert list(figures) == LOADSTEP_FIGURES
    assert figures["undershoot_mv"] == pytest.approx(100.0, rel=1e-3)
    assert figures["overshoot_mv"] == pytest.approx(100.0, rel=1e-3)
    assert figures["undershoot_rise_mv"] == pytest.approx(100.0, rel=1e-3)
    assert figures["overshoot_fall_mv"] == pytest.approx(100.0, rel=1e-3)
    assert figures["undershoot_fall_mv"] == pytest.approx(0.0, abs=1e-3)
    assert figures["overshoot_rise_mv"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("sink, dip_fall, undershoot",
                         [("30m", 50.0, 100.0), ("50m", 150.0, 150.0)])
def test_loadstep_cli_dip_after_release(tmp_path, sink, dip_fall, undershoot):
    run_deck("meas_loadstep_release.cir", tmp_path,
             [("62.1u 30m 64u 30m", f"62.1u {sink} 64u {sink}")])
    result = run_cli(tmp_path, *LOADSTEP_ARGS)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert list(figures) == LOADSTEP_FIGURES
    assert figures["undershoot_mv"] == pytest.approx(undershoot, rel=1e-3)
    assert figures["undershoot_fall_mv"] == pytest.approx(dip_fall, rel=1e-3)
    assert figures["undershoot_rise_mv"] == pytest.approx(100.0, rel=1e-3)
    assert figures["overshoot_mv"] == pytest.approx(100.0, rel=1e-3)


def test_loadstep_cli_refuses_inverted_load(tmp_path):
    run_deck("meas_loadstep.cir", tmp_path,
             [("Iload   vout   0", "Iload   0      vout")])
    result = run_cli(tmp_path, *LOADSTEP_ARGS)
    assert result.returncode != 0 and result.stdout == ""
    assert "inverted" in result.stderr


def test_startup_cli(tmp_path):
    run_deck("meas_startup.cir", tmp_path)
    result = run_cli(tmp_path, "settle", "--start", "5e-6", "--band", "0.02")
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert list(figures) == ["settle_us", "vout_peak_v"]
    assert figures["settle_us"] == pytest.approx(math.log(50) + 0.0005,
                                                 rel=1e-3)
    assert figures["vout_peak_v"] == pytest.approx(1.2, abs=1e-6)


def test_cli_missing_file_fails(tmp_path):
    for args in (LOADSTEP_ARGS, ("settle", "--start", "5e-6")):
        result = run_cli(tmp_path, *args)
        assert result.returncode != 0 and result.stdout == ""
        assert "meas.step: error:" in result.stderr


def test_cli_truncated_file_fails(tmp_path):
    time, vout = waveform(STEP_KNOTS, 100e-6)
    plot = rawwrite.make_plot("Transient Analysis",
                             {"time": time, "v(vout)": vout})
    rawwrite.write(tmp_path / "loadstep.raw", [plot])
    result = run_cli(tmp_path, *LOADSTEP_ARGS)
    assert result.returncode == 0, result.stderr

    data = (tmp_path / "loadstep.raw").read_bytes()
    (tmp_path / "loadstep.raw").write_bytes(data[:-8])
    result = run_cli(tmp_path, *LOADSTEP_ARGS)
    assert result.returncode != 0 and result.stdout == ""
    assert "cut short" in result.stderr
