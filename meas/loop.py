# ---------------------------------------------------------------------------
# loop.py   loop gain and phase margin from Tian's probe
# ---------------------------------------------------------------------------
"""Loop gain and phase margin from Tian's probe.

The method is the general two-injection method of M. Tian et al.,
"Striving for small-signal stability", IEEE Circuits and Devices Magazine,
2001. The loop is broken at one node and a probe is inserted there. The
side of the break that faces the driving output (the pass-device drain of
the LDO) is node ``drive``, and the side that continues into the loop (load
and feedback divider) is node ``vout``. The probe consists of exactly these
two elements::

    Vprobe  drive  vout   DC 0  AC 1
    Iprobe  0      drive  DC 0  AC 0

The positive terminal of Vprobe is on ``drive``, so v(drive) - v(vout)
equals the AC value of Vprobe, and i(vprobe) is the current that flows from
``drive`` through the probe into ``vout``. Iprobe pushes its current into
``drive`` (an ngspice current source drives current from its first node
through itself into its second node).

The AC analysis is run twice. Run 1 is voltage injection (Vprobe AC 1,
Iprobe AC 0) and run 2 is current injection (Vprobe AC 0, Iprobe AC 1),
for example with ``alter vprobe acmag=0`` and ``alter iprobe acmag=1``
between the two ``ac`` commands. Both plots are written into one file,
run 1 first. With

    A = i(vprobe), B = v(drive) in run 1,
    C = i(vprobe), D = v(drive) in run 2,

the loop gain is

    X = 2 (A D - B C) + B + C
    T = X / (1 - X) = -1 / (1 - 1/X)

For a network that presents the admittance matrix y to the two probe nodes
(port 1 on ``drive``, port 2 on ``vout``, currents into the network) this
gives T = (y12 + y21) / (y11 + y22), the loop gain of Tian et al. It equals
the return ratio of a unilateral loop, and 1 + T = 0 is the characteristic
equation of the closed loop. T is positive at low frequency for negative
feedback, and the phase margin is 180 deg plus the phase of T, unwrapped
from the lowest frequency of the sweep. The sweep must therefore start
where the phase of T is within 90 deg of zero.

T is symmetric in the two ports, so a probe that is mirrored as a whole
(both sources and the injection node moved to the other side together)
gives the same T. Reversing Vprobe or Iprobe alone, or swapping the runs,
gives a wrong T. The command line checks v(drive) - v(vout), which must be
1 in run 1 and 0 in run 2, so a reversed Vprobe and swapped runs are
refused. A reversed Iprobe leaves no trace in the saved vectors. It often
inverts the sign of T at low frequency, which margins() refuses, but not
in every circuit.
"""

import argparse
import re
from dataclasses import dataclass

import numpy as np

from . import figures, rawfile
from .figures import MeasurementError


# ---------------------------------------------------------------------------
# Loop gain
# ---------------------------------------------------------------------------

def tian(a, b, c, d):
    """Loop gain from the probe current a, c and probe voltage b, d."""
    x = 2.0 * (a * d - b * c) + b + c
    return x / (1.0 - x)


def loop_gain(run1, run2, source="vprobe", node="drive", other="vout"):
    """Frequency and loop gain from the two AC plots of one probe."""
    current = f"i({source.lower()})"
    voltage = f"v({node.lower()})"
    return_voltage = f"v({other.lower()})"

    for run, plot in (("run 1", run1), ("run 2", run2)):
        if not plot.is_complex:
            raise MeasurementError(f"{run} plot '{plot.plotname}' is not "
                                   f"an AC analysis")
        if plot.names[0] != "frequency":
            raise MeasurementError(f"{run} plot '{plot.plotname}' has scale "
                                   f"'{plot.names[0]}', not frequency")
    freq = run1.scale.real
    if run2.scale.shape != freq.shape or not np.allclose(
            run2.scale.real, freq, rtol=1e-12, atol=0.0):
        raise MeasurementError("the two runs have different frequency "
                               "points")

    # injection check
    for run, plot, expected in (("run 1", run1, 1.0), ("run 2", run2, 0.0)):
        across = plot[voltage] - plot[return_voltage]
        error = np.max(np.abs(across - expected))
        if error > 1e-6:
            raise MeasurementError(
                f"{run}: {voltage} - {return_voltage} should be {expected:g} "
                f"but is off by up to {error:.3g}; the probe source is "
                f"reversed, its AC value is wrong or the runs are swapped")

    gain = tian(run1[current], run1[voltage], run2[current], run2[voltage])
    return freq, gain


# ---------------------------------------------------------------------------
# Margins
# ---------------------------------------------------------------------------

def checked(freq, gain):
    """Frequency and loop gain as arrays, or an error for a garbled sweep."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or freq.shape != gain.shape or freq.size < 2:
        raise MeasurementError("loop gain needs matching frequency and gain "
                               "arrays of two points or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))):
        raise MeasurementError("loop gain holds a value that is not finite")
    if freq[0] <= 0.0 or np.any(np.diff(freq) <= 0.0):
        raise MeasurementError("frequency must be positive and increasing")
    if np.any(gain == 0.0):
        raise MeasurementError("loop gain is exactly zero at some frequency")
    return freq, gain


@dataclass
class Crossing:
    """One 0 dB crossing of the loop gain."""

    frequency:    float
    phase_margin: float
    falling:      bool


@dataclass
class Margins:
    """Every 0 dB crossing, the worst of them and the gain margins."""

    crossings:    list
    worst:        Crossing
    gain_margins: list

    @property
    def phase_margin(self):
        return self.worst.phase_margin

    @property
    def unity_gain_frequency(self):
        return self.worst.frequency


def margins(freq, gain):
    """Phase margin at every 0 dB crossing, interpolated in log f.

    The worst crossing is the one with the smallest phase margin. Gain
    margins are taken where the phase first falls through -180 deg, as
    (frequency, margin in dB) pairs.
    """
    freq, gain = checked(freq, gain)

    logf = np.log10(freq)
    level = 20.0 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    margin = 180.0 + phase

    # A loop that is not negative feedback at the bottom of the sweep has no
    # meaningful phase margin, and a wrongly built probe usually shows here.
    if abs(phase[0]) >= 90.0:
        raise MeasurementError(
            f"loop gain phase is {phase[0]:.1f} deg at the bottom of the "
            f"sweep ({freq[0]:.4g} Hz), not negative feedback; the probe is "
            f"wrong or the sweep starts above the second pole")

    # gain crossings
    above = level > 0.0
    if above[-1]:
        raise MeasurementError(
            f"loop gain is still {level[-1]:.3g} dB at the top of the sweep "
            f"({freq[-1]:.4g} Hz)")
    crossings = []
    for k in np.flatnonzero(above[:-1] != above[1:]):
        share = level[k] / (level[k] - level[k + 1])
        crossings.append(Crossing(
            frequency=float(10.0 ** (logf[k] + share * (logf[k + 1] - logf[k]))),
            phase_margin=float(margin[k] + share * (margin[k + 1] - margin[k])),
            falling=bool(above[k])))
    if not any(crossing.falling for crossing in crossings):
        raise MeasurementError("loop gain has no falling 0 dB crossing in "
                               f"the sweep ({freq[0]:.4g} to {freq[-1]:.4g} Hz)")
    worst = min(crossings, key=lambda crossing: crossing.phase_margin)

    # phase crossings
    gain_margins = []
    for k in np.flatnonzero((margin[:-1] > 0.0) & (margin[1:] <= 0.0)):
        share = margin[k] / (margin[k] - margin[k + 1])
        gain_margins.append((
            float(10.0 ** (logf[k] + share * (logf[k + 1] - logf[k]))),
            float(-(level[k] + share * (level[k + 1] - level[k])))))
    return Margins(crossings=crossings, worst=worst, gain_margins=gain_margins)


def worst_case(values):
    """Label and value of the smallest entry of a label-to-value mapping."""
    if not values:
        raise MeasurementError("no values to take the worst case of")
    label = min(values, key=lambda key: values[key])
    return label, values[label]


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

_LABEL = re.compile(r"[a-z0-9_]+")


def measure_folder(folder, source="vprobe", node="drive", other="vout",
                   expect=None):
    """Margins of every loop_<label>.raw in a folder, by label.

    When expect lists labels, exactly those files must be present, so that
    a load which the deck left out cannot drop out of the worst case.
    """
    paths = sorted(folder.glob("loop_*.raw"))
    if not paths:
        raise MeasurementError(f"no loop_*.raw files in {folder}")
    if expect is not None:
        found = {path.stem[len("loop_"):] for path in paths}
        missing = [label for label in expect if label not in found]
        extra = sorted(found - set(expect))
        if missing:
            raise MeasurementError(
                f"no loop file for load {', '.join(missing)} in {folder}")
        if extra:
            raise MeasurementError(
                f"unexpected loop file for load {', '.join(extra)} in "
                f"{folder}")
    results = {}
    for path in paths:
        label = path.stem[len("loop_"):]
        if not _LABEL.fullmatch(label):
            raise MeasurementError(f"{path.name}: load label {label!r} must "
                                   f"be lower-case letters, digits or _")
        plots = rawfile.read(path)
        if len(plots) != 2:
            raise MeasurementError(f"{path.name}: holds {len(plots)} plots, "
                                   f"the two probe runs are expected")
        try:
            freq, gain = loop_gain(plots[0], plots[1], source, node, other)
            results[label] = margins(freq, gain)
        except MeasurementError as error:
            raise MeasurementError(f"{path.name}: {error}") from None
        except KeyError as error:
            raise MeasurementError(f"{path.name}: {error.args[0]}") from None
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m meas.loop",
        description="Phase margin of every loop_<label>.raw in SIGNOFF_DIR.")
    parser.add_argument("--source", default="vprobe",
                        help="probe voltage source (default vprobe)")
    parser.add_argument("--node", default="drive",
                        help="probe node on the driving side (default drive)")
    parser.add_argument("--return-node", default="vout",
                        help="probe node on the loop side (default vout)")
    parser.add_argument("--expect", default=None,
                        help="comma-separated load labels that must all be "
                             "present, and no others")
    options = parser.parse_args(argv)
    expect = None
    if options.expect is not None:
        expect = [label.strip() for label in options.expect.split(",")]
        if not all(expect):
            parser.error("--expect holds an empty label")

    def measure():
        results = measure_folder(figures.signoff_dir(), options.source,
                                 options.node, options.return_node, expect)
        label, worst = worst_case({label: result.phase_margin
                                   for label, result in results.items()})
        lines = [("pm_min_deg", worst)]
        for label, result in results.items():
            lines.append((f"pm_{label}_deg", result.phase_margin))
            lines.append((f"ugf_{label}_hz", result.unity_gain_frequency))
        return lines

    figures.run(measure, "meas.loop")


if __name__ == "__main__":
    main()
