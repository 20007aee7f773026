#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# layout_cout.py   layout of ldo_cout
# ---------------------------------------------------------------------------
"""Draw build/gds/ldo_cout.gds.

    $PYTHON_EXE scripts/layout_cout.py [--png build/plots/ldo_cout_layout.png]
"""

import math
import sys

import gdstk

from layout_lib import (ROOT, METAL2, METAL3, METAL4, METAL5, VIA1, VIA2, VIA3, VIA4,
                        TOPVIA1, TOPMETAL1, VIA_W, TV1_W, TAP_W, Kit, Drawing, read_subckts,
                        flatten, um, block_main, to_origin)

CELL = "ldo_cout"
OUT = ROOT / "build" / "gds" / f"{CELL}.gds"

COLUMNS = 4
GAP = 3.0            # between plates; MIM.b asks 0.6
M5_RIM = 0.6         # PCell: Metal5 beyond the MIM (MIM.c)
TM1_INSET = 0.33     # PCell: top plate's TopMetal1 inside the MIM
PAD_W = 20.0         # rail pads
PAD_H = 10.0
CLEAR = 3.5          # TopMetal1 round the pads
PIN_TM1, TEXT_TM1 = (126, 2), (126, 25)


def via_array(draw, layer, x0, y0, x1, y1, size, pitch):
    """Vias of one layer on a grid inside a box."""
    columns = int((x1 - x0 - size) / pitch) + 1
    rows = int((y1 - y0 - size) / pitch) + 1
    left = (x0 + x1) / 2 - (columns - 1) * pitch / 2
    bottom = (y0 + y1) / 2 - (rows - 1) * pitch / 2
    for i in range(columns):
        for j in range(rows):
            draw.square(layer, left + i * pitch, bottom + j * pitch, size)


def pad(draw, net, x0, y0, x1, y1):
    for layer in (TOPMETAL1, PIN_TM1):
        draw.rect(layer, x0, y0, x1, y1)
    draw.top.add(gdstk.Label(net, ((x0 + x1) / 2, (y0 + y1) / 2), layer=TEXT_TM1[0], texttype=TEXT_TM1[1]))


# ---------------------------------------------------------------------------
# Assembly
# ---------------------------------------------------------------------------

def build():
    subckts = read_subckts([CELL])
    ports = subckts[CELL][0]
    caps = [d for d in flatten(subckts, CELL, ports) if d[1] == "cap_cmim"]
    plate, rail = caps[0][2]
    pitch = max(max(um(p["w"]), um(p["l"])) for _, _, _, p in caps) + GAP
    rows = math.ceil(len(caps) / COLUMNS)
    width, height = COLUMNS * pitch - GAP, rows * pitch - GAP

    kit = Kit("cout_")
    lib = gdstk.Library(CELL, unit=1e-6, precision=1e-9)
    top = lib.new_cell(CELL)
    draw = Drawing(top)

    # plates, first row at the bottom
    for k, (_, _, nets, params) in enumerate(caps):
        assert nets == [plate, rail], f"{caps[k][0]} is not on {plate} and {rail}"
        cell = kit.cell("cmim", w=f"{um(params['w']):.4g}u", l=f"{um(params['l']):.4g}u")
        top.add(gdstk.Reference(cell, ((k % COLUMNS) * pitch, (k // COLUMNS) * pitch)))

    # Bottom plates are joined in one Metal5 sheet and top plates in one
    # TopMetal1 sheet. Off the MIM both are only the gaps, well under the
    # 30 um that would need slits (Slt.c).
    draw.rect(METAL5, -M5_RIM, -M5_RIM, width + M5_RIM, height + M5_RIM)
    draw.rect(TOPMETAL1, TM1_INSET, TM1_INSET, width - TM1_INSET, height - TM1_INSET)

    # pads above the array, clear of the top-plate sheet
    pad_y = height - TM1_INSET + CLEAR
    plate_x = width / 2 - CLEAR - PAD_W
    rail_x = width / 2 + CLEAR
    draw.rect(TOPMETAL1, plate_x, height - 1.0, plate_x + PAD_W, pad_y)
    pad(draw, plate, plate_x, pad_y, plate_x + PAD_W, pad_y + PAD_H)

    draw.rect(METAL5, rail_x, height, rail_x + PAD_W, pad_y + PAD_H)
    via_array(draw, TOPVIA1, rail_x + 0.6, pad_y + 0.6, rail_x + PAD_W - 0.6, pad_y + PAD_H - 0.6, TV1_W, 1.0)
    pad(draw, rail, rail_x, pad_y, rail_x + PAD_W, pad_y + PAD_H)

    # substrate tap under the rail's tab, stacked up to Metal5
    tap_x0, tap_x1 = rail_x + 1.0, rail_x + PAD_W - 1.0
    tap_y = height + M5_RIM + 0.5
    top.add(gdstk.Reference(kit.cell("ptap1", w=f"{tap_x1 - tap_x0:.3f}u", l=f"{TAP_W}u"), (tap_x0, tap_y)))
    for layer in (METAL2, METAL3, METAL4):
        draw.rect(layer, tap_x0 + 0.16, tap_y + 0.03, tap_x1 - 0.16, tap_y + 0.97)
    for layer in (VIA1, VIA2, VIA3, VIA4):
        via_array(draw, layer, tap_x0 + 0.3, tap_y + 0.1, tap_x1 - 0.3, tap_y + 0.9, VIA_W, 0.5)

    to_origin(top)
    lib.add(*top.dependencies(True))
    return lib


def main(argv):
    return block_main(argv, __doc__.splitlines()[0], build, OUT)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
