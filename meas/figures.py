# ---------------------------------------------------------------------------
# figures.py   run folder, figure printing and error exit
# ---------------------------------------------------------------------------
"""Run folder, figure printing and error exit shared by the command lines."""

import math
import os
import re
import sys
from pathlib import Path


class MeasurementError(ValueError):
    """A figure that cannot be measured from the data at hand."""


_FIGURE_NAME = re.compile(r"[a-z][a-z0-9_]*")


def signoff_dir():
    """The folder named by SIGNOFF_DIR, where the deck wrote its raw files."""
    name = os.environ.get("SIGNOFF_DIR", "")
    if not name:
        raise MeasurementError("SIGNOFF_DIR is not set")
    folder = Path(name)
    if not folder.is_dir():
        raise MeasurementError(f"SIGNOFF_DIR {folder} is not a folder")
    return folder


def command_inputs():
    """Run folder, header and netlist that signoff gives a command bench."""
    folder = signoff_dir()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasurementError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    return folder, header, netlist


def format_figures(figures):
    """Lines ``name = value``. Every value is checked before any is printed."""
    lines = []
    for name, value in figures:
        if not _FIGURE_NAME.fullmatch(name):
            raise MeasurementError(f"figure name {name!r} is not valid")
        value = float(value)
        if not math.isfinite(value):
            raise MeasurementError(f"figure {name} is {value}")
        lines.append(f"{name} = {value:.7g}")
    if not lines:
        raise MeasurementError("no figures to print")
    return "\n".join(lines) + "\n"


def run(main, program):
    """Call main() and print its figures, or exit 1 with a message."""
    try:
        text = format_figures(main())
    except (ValueError, OSError) as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        sys.exit(1)
    except KeyError as error:
        print(f"{program}: error: {error.args[0]}", file=sys.stderr)
        sys.exit(1)
    sys.stdout.write(text)
