# ---------------------------------------------------------------------------
# test_meas_slew.py   checks of the transient-path loop margin
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from meas import slew
from meas.figures import MeasurementError

FREQ = np.logspace(2, 9, 2801)


def one_pole(gain, pole_hz):
    return gain / (1 + 1j * FREQ / pole_hz)


def test_one_pole_margin_is_exact():
    margins, peak = slew.crossing_margins(FREQ, one_pole(10.0, 1e5))
    assert len(margins) == 1
    assert margins[0] == pytest.approx(180 - math.degrees(math.atan(math.sqrt(99))), abs=0.05)
    assert peak == pytest.approx(20.0, abs=1e-3)


def test_inverted_loop_has_almost_no_margin():
    # positive feedback at low frequency sits next to the critical point
    margins, _ = slew.crossing_margins(FREQ, one_pole(-10.0, 1e5))
    assert margins[0] == pytest.approx(math.degrees(math.atan(math.sqrt(99))), abs=0.05)
    assert margins[0] < 90


def test_derivative_loop_below_unity_has_no_crossing():
    s = 1j * FREQ
    gain = 0.5 * s / (s + 1e6)
    margins, peak = slew.crossing_margins(FREQ, gain)
    assert margins == []
    assert peak == pytest.approx(20 * math.log10(0.5), abs=0.01)


def test_band_pass_loop_crosses_twice():
    # rising through 0 dB near 2.6 kHz with +90 deg, falling near 17 MHz
    # where the double pole leaves 60 deg
    s = 1j * FREQ
    gain = 4.0 * s / (s + 2 * math.pi * 1e4) / (1 + s / (2 * math.pi * 1e7)) ** 2
    margins, _ = slew.crossing_margins(FREQ, gain)
    assert len(margins) == 2
    assert margins[0] == pytest.approx(180 - 75.5, abs=1.0)
    assert margins[1] == pytest.approx(60.0, abs=0.5)


def test_gain_above_unity_at_the_top_fails():
    with pytest.raises(MeasurementError, match="top of the sweep"):
        slew.crossing_margins(FREQ, np.full(FREQ.shape, 2.0 + 0j))


def test_garbled_input_fails():
    gain = one_pole(10.0, 1e5)
    gain[100] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        slew.crossing_margins(FREQ, gain)
    with pytest.raises(MeasurementError, match="increasing"):
        slew.crossing_margins(FREQ[::-1], one_pole(10.0, 1e5))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no loop file"):
        slew.measure_folder(tmp_path, ["0", "20m"])
