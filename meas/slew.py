# ---------------------------------------------------------------------------
# slew.py   margin of the transient-path loop
# ---------------------------------------------------------------------------
"""Margin of the ldo_slew loop from Tian's probe at its coupling capacitors.

The transient path senses VOUT through capacitors, so its loop gain rises
from zero at low frequency instead of starting from a DC gain, and it may
stay below 0 dB everywhere. Each file holds the two probe runs at one load
(loop_idle_<load>.raw). For every 0 dB
crossing the margin is 180 deg less the magnitude of the loop-gain phase,
wrapped to (-180, 180], which is the distance from the critical point that
the phase margin measures. A loop that stays below 0 dB cannot ring, and
its margin is the distance of its peak from 0 dB.

Figures: slew_gain_peak_db, the highest loop gain of all files,
slew_crossings, the number of 0 dB crossings over all files, and, only when
there is one, slew_pm_min_deg, the smallest margin over them.
"""

import argparse
import re

import numpy as np

from . import figures, rawfile
from .figures import MeasurementError
from .loop import checked, loop_gain

_NAME = re.compile(r"loop_idle_([a-z0-9]+)")


def crossing_margins(freq, gain):
    """Margins at every 0 dB crossing and the peak loop gain in dB."""
    freq, gain = checked(freq, gain)

    level = 20.0 * np.log10(np.abs(gain))
    if level[-1] > 0.0:
        raise MeasurementError(f"loop gain is still {level[-1]:.3g} dB at "
                               f"the top of the sweep ({freq[-1]:.4g} Hz)")
    phase = np.degrees(np.angle(gain))
    margins = []
    for k in np.flatnonzero((level[:-1] > 0.0) != (level[1:] > 0.0)):
        share = level[k] / (level[k] - level[k + 1])
        # interpolate the phasor, not the wrapped angle
        point = gain[k] + share * (gain[k + 1] - gain[k])
        margins.append(180.0 - abs(float(np.degrees(np.angle(point)))))
    return margins, float(level.max())


def measure_folder(folder, expect):
    """Peak gain and margins of every expected load."""
    paths = sorted(folder.glob("loop_*.raw"))
    found = {}
    for path in paths:
        match = _NAME.fullmatch(path.stem)
        if not match:
            raise MeasurementError(f"{path.name}: name is not "
                                   f"loop_idle_<load>")
        found[match.group(1)] = path
    wanted = list(expect)
    missing = [label for label in wanted if label not in found]
    extra = sorted(set(found) - set(wanted))
    if missing:
        raise MeasurementError(f"no loop file for {', '.join(missing)}")
    if extra:
        raise MeasurementError(f"unexpected loop file for {', '.join(extra)}")

    results = {}
    for label in wanted:
        path = found[label]
        plots = rawfile.read(path)
        if len(plots) != 2:
            raise MeasurementError(f"{path.name}: holds {len(plots)} plots, "
                                   f"the two probe runs are expected")
        try:
            freq, gain = loop_gain(plots[0], plots[1], "vslew", "vout",
                                   "sense")
            results[label] = crossing_margins(freq, gain)
        except (MeasurementError, KeyError) as error:
            text = error.args[0] if isinstance(error, KeyError) else error
            raise MeasurementError(f"{path.name}: {text}") from None
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m meas.slew",
        description="Margin of the ldo_slew loop from loop_idle_*.raw in "
                    "SIGNOFF_DIR.")
    parser.add_argument("--expect", required=True,
                        help="comma-separated load labels that must all be "
                             "present, and no others")
    options = parser.parse_args(argv)
    expect = [label.strip() for label in options.expect.split(",")]
    if not all(expect):
        parser.error("--expect holds an empty label")

    def measure():
        results = measure_folder(figures.signoff_dir(), expect)
        peak = max(result[1] for result in results.values())
        margins = [m for result in results.values() for m in result[0]]
        lines = [("slew_gain_peak_db", peak), ("slew_crossings", len(margins))]
        if margins:
            lines.append(("slew_pm_min_deg", min(margins)))
        for label, (crossings, level) in results.items():
            lines.append((f"slew_peak_{label}_db", level))
        return lines

    figures.run(measure, "meas.slew")


if __name__ == "__main__":
    main()
