# ---------------------------------------------------------------------------
# test_meas_noise.py   checks of the noise contribution sign check
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from meas import noise, rawfile
from meas.figures import MeasurementError
import rawwrite
from meas_cli import parse_figures, run_case_deck, run_module

SQUARED = "Noise Spectral Density Curves - (V^2 or A^2)/Hz"


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("noise")
    run_case_deck("meas_noise.cir", folder)
    return folder


def summary(folder, contributions, plotname=SQUARED):
    """Write a spectral plot with the given (name, values) contributions."""
    frequency = np.logspace(1, 5, 5)
    names = ["frequency", "inoise_spectrum"]
    arrays = [frequency, np.full(5, 1e-16)]
    for name, values in contributions:
        names.append(name)
        arrays.append(np.asarray(values, dtype=float))
    names.append("onoise_spectrum")
    arrays.append(np.full(5, 1e-14))
    types = ["frequency"] + ["notype"] * (len(names) - 1)
    plot = rawfile.Plot(title="generated", plotname=plotname, flags=("real",),
                        names=names, types=types, arrays=arrays, points=5)
    path = folder / "noise_sources.raw"
    rawwrite.write(path, [plot])
    return path


# ---------------------------------------------------------------------------
# Files written by ngspice
# ---------------------------------------------------------------------------

def test_divider_passes(run):
    result = run_module("meas.noise", run)
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout) == {"noise_sources_checked": 6}


def test_root_units_fail(run):
    result = run_module("meas.noise", run, "--file", "noise_roots.raw")
    assert result.returncode == 1
    assert "sqrnoise" in result.stderr
    assert result.stdout == ""


# ---------------------------------------------------------------------------
# Generated files
# ---------------------------------------------------------------------------

def test_repeated_and_spaced_names_are_read(tmp_path):
    # PSP repeats its flicker generator name; OSDI generator names hold spaces
    flicker = "onoise_n.xm.nsg13_hv_nmos_flicker"
    body = "onoise_n.xr.nr1_body thermal noise"
    path = summary(tmp_path, [(flicker, np.full(5, 1e-18)),
                              (flicker, np.full(5, 2e-18)),
                              (body, np.full(5, 3e-18))])
    with pytest.raises(rawfile.RawFileError, match="listed twice"):
        rawfile.read(path)
    plot = rawfile.read(path, unique_names=False)[0]
    assert body in plot.names
    assert plot[flicker][0] == 1e-18
    assert noise.check_file(path) == 3


def test_negative_contribution_fails(tmp_path):
    switch = np.full(5, 1e-18)
    switch[2] = -4e-18
    summary(tmp_path, [("onoise_n.xsw.nsg13_hv_nmos_idid", switch),
                       ("onoise_rload_thermal", np.full(5, 1e-18))])
    result = run_module("meas.noise", tmp_path)
    assert result.returncode == 1
    assert "1 noise contributions are negative" in result.stderr
    assert "onoise_n.xsw.nsg13_hv_nmos_idid: -4.000e-18" in result.stderr
    assert result.stdout == ""


def test_nan_contribution_fails(tmp_path):
    switch = np.full(5, 1e-18)
    switch[4] = np.nan
    summary(tmp_path, [("onoise_n.xsw.nsg13_hv_nmos_idid", switch)])
    result = run_module("meas.noise", tmp_path)
    assert result.returncode == 1
    assert "not a finite number" in result.stderr


def test_summary_without_devices_fails(tmp_path):
    path = summary(tmp_path, [])
    with pytest.raises(MeasurementError, match="no device contributions"):
        noise.check_file(path)


def test_missing_file_fails(tmp_path):
    result = run_module("meas.noise", tmp_path)
    assert result.returncode == 1
    assert "cannot read" in result.stderr
