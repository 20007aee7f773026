#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# wire_loads.py   wiring between the blocks, from the extractions
# ---------------------------------------------------------------------------
"""Print the capacitance of the macro's wiring between its blocks, one net a
line, as benches/ldo_reg.inc carries it.

    python3 scripts/wire_loads.py        (after make wires)

For each net of the macro's top level, the capacitance that Magic's
extraction of the whole macro attaches to it, less what the blocks' own
extractions attach to the ports on that net; capacitance to every other
net counts as capacitance to VSS."""

import collections
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from meas.netlist import number  # noqa: E402

EXTRACTED = ROOT / "build" / "extracted"


def capacitance(path):
    """Ports of the extraction, and the capacitance on each of its nets."""
    total, ports = collections.defaultdict(float), None
    for words in (line.split() for line in path.read_text().splitlines()):
        if words and words[0].lower() == ".subckt":
            ports = [port.lower() for port in words[2:]]
        elif words and words[0][0] in "Cc":
            for net in words[1:3]:
                total[net.lower()] += number(words[3])
    if ports is None:
        sys.exit(f"{path}: no subcircuit")
    return ports, total


def main():
    text = (ROOT / "cells" / "ldo.spice").read_text()
    instances = re.findall(r"^X\S+\s+(.*?)\s+(ldo_\w+)\s*$", text, re.M)
    _, top = capacitance(EXTRACTED / "ldo.spice")
    blocks = collections.defaultdict(float)
    nets = []
    for connections, cell in instances:
        ports, total = capacitance(EXTRACTED / f"{cell}.spice")
        for port, net in zip(ports, connections.lower().split()):
            blocks[net] += total.get(port, 0.0)
            nets += [net] if net not in nets and net != "vss" else []
    for net in nets:
        print(f"Cw_{net:<5s} {net.upper():<4s} VSS {(top[net] - blocks[net]) * 1e15:.0f}f")


if __name__ == "__main__":
    main()
