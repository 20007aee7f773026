# ---------------------------------------------------------------------------
# netlist.py   numbers of SPICE netlist lines
# ---------------------------------------------------------------------------
"""SPICE numbers with their scale suffix, as netlists and extractions write
them (20u, 3.8p, 1.5f, 100meg)."""

import re

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?")


def number(text):
    """The value of a SPICE number; ValueError for any other text."""
    match = NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise ValueError(f"unreadable SPICE number {text!r}")
    return float(match[1]) * SCALE.get(match[2], 1.0)
