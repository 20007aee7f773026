# ---------------------------------------------------------------------------
# step.py   load-step and start-up figures of a transient
# ---------------------------------------------------------------------------
"""Load-step and start-up figures of a transient.

Levels and final values are time-weighted means, because the time step of
a transient is not uniform. Each load edge is judged against the settled
level before it, over a window that starts with the edge. The undershoot is
the largest fall of VOUT below that level after either edge, and the
overshoot is the largest rise above it after either edge. Both are in mV and
positive for a regulator. The dip that follows the load release when the
pass device is driven off and the divider discharges VOUT therefore counts
as undershoot, and a rebound after the rising edge counts as overshoot.

The load-step command refuses a record in which VOUT leaves its level
upwards after the rising edge or downwards after the falling edge, because
a load step that is wired backwards would otherwise give plausible figures.
The direction is that of the first crossing of a band of a quarter of the
largest excursion in the window. A ringing rebound after the rising edge or
a dip after the release can therefore be up to four times the first move
and still be read correctly.

Settling time counts from a start time to the last moment VOUT is outside
a band around its final value, the band being a fraction of the final
value. The start-up command takes the final value as the mean of the last
2 % of the record.
"""

import argparse
import sys

import numpy as np

from . import figures, rawfile
from .figures import MeasurementError

TAIL_FRACTION = 0.02
DEPARTURE_FRACTION = 0.25


# ---------------------------------------------------------------------------
# Waveform checks
# ---------------------------------------------------------------------------

def _check_waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and VOUT must be matching arrays of two "
                               "points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0.0) or time[-1] <= time[0]:
        raise MeasurementError("time must be increasing")
    return time, value


def _check_span(time, start, stop, what):
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError(
            f"{what} {start:.4g} s to {stop:.4g} s is not inside the record "
            f"({time[0]:.4g} s to {time[-1]:.4g} s)")


# ---------------------------------------------------------------------------
# Levels
# ---------------------------------------------------------------------------

def time_mean(time, value, start, stop):
    """Mean of a sampled waveform over [start, stop], trapezoidal."""
    time, value = _check_waveform(time, value)
    _check_span(time, start, stop, "mean span")
    inside = (time > start) & (time < stop)
    knots = np.concatenate(([start], time[inside], [stop]))
    levels = np.interp(knots, time, value)
    area = np.sum(0.5 * (levels[1:] + levels[:-1]) * np.diff(knots))
    return float(area / (stop - start))


def final_value(time, value, fraction=TAIL_FRACTION):
    """Mean over the last fraction of the record."""
    time, value = _check_waveform(time, value)
    start = time[-1] - fraction * (time[-1] - time[0])
    return time_mean(time, value, start, time[-1])


def settled_level(time, value, edge_time, span, tolerance=None):
    """Mean over the span before an edge, optionally checked for flatness."""
    time, value = _check_waveform(time, value)
    _check_span(time, edge_time - span, edge_time, "level span")
    level = time_mean(time, value, edge_time - span, edge_time)
    if tolerance is not None:
        low, high = _extremes(time, value, edge_time - span, edge_time)
        if high - low > tolerance:
            raise MeasurementError(
                f"VOUT is not settled before the edge at {edge_time:.4g} s: "
                f"it moves {1e3 * (high - low):.3g} mV in the last "
                f"{span:.3g} s")
    return level


def _extremes(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    ends = np.interp([start, stop], time, value)
    window = np.concatenate((ends, value[inside]))
    return float(window.min()), float(window.max())


# ---------------------------------------------------------------------------
# Step figures
# ---------------------------------------------------------------------------

def undershoot_mv(time, value, edge_time, window, span, tolerance=None):
    """Settled level before the edge minus the minimum in the window, mV."""
    time, value = _check_waveform(time, value)
    level = settled_level(time, value, edge_time, span, tolerance)
    _check_span(time, edge_time, edge_time + window, "window")
    low, _ = _extremes(time, value, edge_time, edge_time + window)
    return 1e3 * (level - low)


def overshoot_mv(time, value, edge_time, window, span, tolerance=None):
    """Maximum in the window minus the settled level before the edge, mV."""
    time, value = _check_waveform(time, value)
    level = settled_level(time, value, edge_time, span, tolerance)
    _check_span(time, edge_time, edge_time + window, "window")
    _, high = _extremes(time, value, edge_time, edge_time + window)
    return 1e3 * (high - level)


def departure(time, value, level, start, stop):
    """Sign of the first excursion past a share of the largest, or 0."""
    time, value = _check_waveform(time, value)
    _check_span(time, start, stop, "window")
    inside = (time > start) & (time < stop)
    knots = np.concatenate(([start], time[inside], [stop]))
    offset = np.interp(knots, time, value) - level
    largest = np.abs(offset).max()
    if largest == 0.0:
        return 0
    first = np.argmax(np.abs(offset) > DEPARTURE_FRACTION * largest)
    return int(np.sign(offset[first]))


def load_step(time, value, rise, fall, edge, window, span=None,
              tolerance=1e-3):
    """Worst dip and peak over both load edges, then the four parts, mV."""
    time, value = _check_waveform(time, value)
    span = edge if span is None else span
    if window < edge:
        raise MeasurementError(f"window {window:.3g} s is shorter than the "
                               f"edge {edge:.3g} s")
    first, second = sorted((rise, fall))
    if first + window > second - span:
        raise MeasurementError("the window after one edge runs into the "
                               "level span of the other")

    parts = {}
    edges = (("rise", "rising", rise, -1, "fall"),
             ("fall", "falling", fall, 1, "rise"))
    for name, label, edge_time, expected, move in edges:
        level = settled_level(time, value, edge_time, span, tolerance)
        _check_span(time, edge_time, edge_time + window, "window")
        low, high = _extremes(time, value, edge_time, edge_time + window)
        parts[f"undershoot_{name}_mv"] = 1e3 * (level - low)
        parts[f"overshoot_{name}_mv"] = 1e3 * (high - level)

        sense = departure(time, value, level, edge_time, edge_time + window)
        if sense == 0:
            raise MeasurementError(
                f"VOUT does not move after the {label} load edge at "
                f"{edge_time:.4g} s; the load step may be missing or "
                f"inverted")
        if sense != expected:
            raise MeasurementError(
                f"VOUT does not {move} first after the {label} load edge at "
                f"{edge_time:.4g} s (down {1e3 * (level - low):.3g} mV, up "
                f"{1e3 * (high - level):.3g} mV); the load step may be "
                f"inverted")

    return {
        "undershoot_mv": max(parts["undershoot_rise_mv"],
                             parts["undershoot_fall_mv"]),
        "overshoot_mv": max(parts["overshoot_rise_mv"],
                            parts["overshoot_fall_mv"]),
        "undershoot_rise_mv": parts["undershoot_rise_mv"],
        "undershoot_fall_mv": parts["undershoot_fall_mv"],
        "overshoot_rise_mv": parts["overshoot_rise_mv"],
        "overshoot_fall_mv": parts["overshoot_fall_mv"],
    }


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------

def settling_time(time, value, start, band, final):
    """Time from start until the waveform stays within band * |final|."""
    time, value = _check_waveform(time, value)
    if not 0.0 < band < 1.0:
        raise MeasurementError(f"band {band:g} must lie between 0 and 1")
    _check_span(time, start, time[-1], "settling span")
    limit = band * abs(final)
    if limit == 0.0:
        raise MeasurementError("final value is zero, the band is empty")

    knots = np.concatenate(([start], time[time > start]))
    excess = np.abs(np.interp(knots, time, value) - final) - limit
    if excess[-1] > 0.0:
        raise MeasurementError(
            f"VOUT is still outside the {100 * band:g} % band at the end of "
            f"the record ({time[-1]:.4g} s)")
    outside = np.flatnonzero(excess > 0.0)
    if outside.size == 0:
        return 0.0
    k = outside[-1]
    share = excess[k] / (excess[k] - excess[k + 1])
    return float(knots[k] + share * (knots[k + 1] - knots[k]) - start)


def startup(time, value, start, band):
    """Settling time from start and the highest VOUT of the record."""
    time, value = _check_waveform(time, value)
    final = final_value(time, value)
    settle = settling_time(time, value, start, band, final)
    return {"settle_us": 1e6 * settle, "vout_peak_v": float(value.max())}


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def _transient(path, vector):
    plots = rawfile.read(path)
    if len(plots) != 1:
        raise MeasurementError(f"{path.name}: holds {len(plots)} plots, one "
                               f"transient is expected")
    plot = plots[0]
    if plot.is_complex or plot.names[0] != "time":
        raise MeasurementError(f"{path.name}: plot '{plot.plotname}' is not "
                               f"a transient")
    try:
        return plot.scale, plot[vector]
    except KeyError as error:
        raise MeasurementError(f"{path.name}: {error.args[0]}") from None


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["settle"]:
        command, argv = "settle", argv[1:]
    elif argv[:1] == ["loadstep"]:
        command, argv = "loadstep", argv[1:]
    else:
        command = "loadstep"

    parser = argparse.ArgumentParser(prog=f"python3 -m meas.step {command}")
    parser.add_argument("--vector", default="v(vout)",
                        help="output vector (default v(vout))")
    if command == "loadstep":
        parser.description = ("Undershoot and overshoot of loadstep.raw "
                              "over both load edges.")
        parser.add_argument("--file", default="loadstep.raw",
                            help="raw file in SIGNOFF_DIR (default "
                                 "loadstep.raw)")
        parser.add_argument("--rise", type=float, required=True,
                            help="start of the rising load edge, s")
        parser.add_argument("--fall", type=float, required=True,
                            help="start of the falling load edge, s")
        parser.add_argument("--edge", type=float, required=True,
                            help="edge duration, s")
        parser.add_argument("--window", type=float, required=True,
                            help="window after each edge start, s")
        parser.add_argument("--level-span", type=float, default=None,
                            help="span before an edge for the settled level, "
                                 "s (default the edge duration)")
        parser.add_argument("--settled-tol", type=float, default=1e-3,
                            help="largest VOUT movement in the level span, "
                                 "V (default 1e-3)")
    else:
        parser.description = "Settling time and peak of startup.raw."
        parser.add_argument("--file", default="startup.raw",
                            help="raw file in SIGNOFF_DIR (default "
                                 "startup.raw)")
        parser.add_argument("--start", type=float, required=True,
                            help="time from which settling counts, s")
        parser.add_argument("--band", type=float, default=0.02,
                            help="band as a fraction of the final value "
                                 "(default 0.02)")
    options = parser.parse_args(argv)

    def measure():
        path = figures.signoff_dir() / options.file
        time, value = _transient(path, options.vector)
        if command == "loadstep":
            result = load_step(time, value, options.rise, options.fall,
                               options.edge, options.window,
                               options.level_span, options.settled_tol)
        else:
            result = startup(time, value, options.start, options.band)
        return list(result.items())

    figures.run(measure, "meas.step")


if __name__ == "__main__":
    main()
