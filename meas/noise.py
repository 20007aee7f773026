# ---------------------------------------------------------------------------
# noise.py   sign check of every noise contribution
# ---------------------------------------------------------------------------
"""Sign check of the device contributions of a noise analysis.

Some compact models return a negative thermal noise in a bias they were not
fitted for (a fully-on switch, for example), and the output noise of the
whole circuit then reads low, or nan once ngspice takes the root. The bench
therefore writes the spectral plot of ``noise ... 1``, which holds every
generator of every device at every frequency, in squared units
(``set sqrnoise``), where such a contribution keeps its sign.
"""

import argparse

import numpy as np

from . import figures, rawfile
from .figures import MeasurementError

LISTED = 10


def contributions(plot):
    """Names and arrays of the per-generator output contributions."""
    if "^2" not in plot.plotname:
        raise MeasurementError(
            f"plot '{plot.plotname}' is not in squared units; the deck must "
            f"set sqrnoise before the noise analysis")
    pairs = [(name, array) for name, array in zip(plot.names, plot.arrays)
             if name.startswith("onoise_") and name != "onoise_spectrum"]
    if not pairs:
        raise MeasurementError(
            f"plot '{plot.plotname}' holds no device contributions; the noise "
            f"analysis needs a points-per-summary argument")
    return pairs


def negative_sources(plot):
    """Contributions that fall below zero, with their lowest value."""
    return [(name, float(array.min())) for name, array in contributions(plot)
            if np.any(array < 0.0)]


def check_file(path):
    plots = rawfile.read(path, unique_names=False)
    spectra = [plot for plot in plots if "frequency" in plot]
    if len(spectra) != 1:
        raise MeasurementError(f"{path}: expected one spectral plot, found "
                               f"{len(spectra)}")
    plot = spectra[0]
    negative = negative_sources(plot)
    if negative:
        lines = [f"  {name}: {value:.3e}" for name, value in negative[:LISTED]]
        if len(negative) > LISTED:
            lines.append(f"  and {len(negative) - LISTED} more")
        raise MeasurementError(
            f"{len(negative)} noise contributions are negative:\n"
            + "\n".join(lines))
    return len(contributions(plot))


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m meas.noise",
        description="Checks that no device contribution of a noise analysis "
                    "is negative.")
    parser.add_argument("--file", default="noise_sources.raw",
                        help="raw file in SIGNOFF_DIR (default "
                             "noise_sources.raw)")
    options = parser.parse_args(argv)

    def measure():
        count = check_file(figures.signoff_dir() / options.file)
        return [("noise_sources_checked", count)]

    figures.run(measure, "meas.noise")


if __name__ == "__main__":
    main()
