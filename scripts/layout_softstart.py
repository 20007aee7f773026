#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# layout_softstart.py   layout of ldo_softstart
# ---------------------------------------------------------------------------
"""Draw build/gds/ldo_softstart.gds.

    $PYTHON_EXE scripts/layout_softstart.py [--png build/plots/ldo_softstart_layout.png]
"""

import sys

import gdstk

from layout_lib import (ROOT, METAL1, METAL2, METAL3, METAL4, METAL5, VIA1, VIA2, VIA3, VIA4,
                        TOPVIA1, TOPMETAL1, TGO, VIA_W, TV1_W, TAP_W, Kit, Drawing, draw_mos,
                        read_subckts, flatten, um, block_main, to_origin)

CELL = "ldo_softstart"
OUT = ROOT / "build" / "gds" / f"{CELL}.gds"

HEAD = 0.28          # PCell: resistor heads centred 0.28 um beyond the body
WIRE = 0.3
PAD = 6.0
PAD_GAP = 3.5
PIN_TM1, TEXT_TM1 = (126, 2), (126, 25)


# ---------------------------------------------------------------------------
# Wiring
# ---------------------------------------------------------------------------

def to_pad(draw, x, y, jog_y, pad_x):
    """From Metal2 at (x, y) up on Metal3, across on Metal4 at jog_y and
    up to TopMetal1 under the pad at pad_x."""
    draw.square(VIA2, x, y, VIA_W)
    draw.rect(METAL3, x - WIRE / 2, y - 0.25, x + WIRE / 2, jog_y + 0.25)
    draw.square(VIA3, x, jog_y, VIA_W)
    draw.rect(METAL4, min(x, pad_x) - 0.3, jog_y - WIRE / 2, max(x, pad_x) + 0.3, jog_y + WIRE / 2)
    draw.square(VIA4, pad_x, jog_y, VIA_W)
    draw.square(METAL5, pad_x, jog_y, TV1_W + 0.2)
    draw.square(TOPVIA1, pad_x, jog_y, TV1_W)


def pad(draw, net, x0, y0, x1, y1):
    for layer in (TOPMETAL1, PIN_TM1):
        draw.rect(layer, x0, y0, x1, y1)
    draw.top.add(gdstk.Label(net, ((x0 + x1) / 2, (y0 + y1) / 2), layer=TEXT_TM1[0], texttype=TEXT_TM1[1]))


def via_array(draw, layer, x0, y0, x1, y1, size, pitch):
    """Vias of one layer on a grid inside a box."""
    columns = int((x1 - x0 - size) / pitch) + 1
    rows = int((y1 - y0 - size) / pitch) + 1
    left = (x0 + x1) / 2 - (columns - 1) * pitch / 2
    bottom = (y0 + y1) / 2 - (rows - 1) * pitch / 2
    for i in range(columns):
        for j in range(rows):
            draw.square(layer, left + i * pitch, bottom + j * pitch, size)


# ---------------------------------------------------------------------------
# Assembly
# ---------------------------------------------------------------------------

def build():
    subckts = read_subckts([CELL])
    ports = subckts[CELL][0]
    devices = flatten(subckts, CELL, ports)
    one = lambda model: next(d for d in devices if d[1] == model)
    _, _, res_nets, res_params = one("rhigh")
    _, _, (reff, vss), cap_params = one("cap_cmim")
    _, mos_model, mos_nets, mos_params = one("sg13_hv_nmos")
    ref = next(net for net in res_nets[:2] if net != reff)
    enb = mos_nets[1]

    kit = Kit("softstart_")
    lib = gdstk.Library(CELL, unit=1e-6, precision=1e-9)
    top = lib.new_cell(CELL)
    draw = Drawing(top)

    # reset NMOS over its tap, in thick oxide
    xm, ym = 0.0, 0.0
    right, _ = draw_mos(kit, draw, xm, ym, mos_model, mos_nets, um(mos_params["w"]), um(mos_params["l"]), 10)
    tap_y = ym - TAP_W - 1.0
    top.add(gdstk.Reference(kit.cell("ptap1", w=f"{right - xm + 1.0:.3f}u", l=f"{TAP_W}u"), (xm - 0.5, tap_y)))
    draw.rect(TGO, xm - 1.2, tap_y - 1.2, right + 1.2, ym + um(mos_params["w"]) + 0.9)
    drain_y = ym + um(mos_params["w"]) - 0.3

    # source down to the tap on Metal1
    draw.rect(METAL1, xm + 0.05, tap_y + 0.5, xm + 0.25, ym + 0.2)
    draw.square(METAL2, xm + 0.15, drain_y, 0.4)      # unused riser of draw_mos, widened for M2.d

    # The rhigh runs in one piece up the capacitor's side, where its 66 um
    # fit the plate's height.
    rw, rl = um(res_params["w"]), um(res_params["l"])
    xr, yr = xm + 4.2, drain_y + HEAD
    top.add(gdstk.Reference(kit.cell("rhigh", w=f"{rw:.4g}u", l=f"{rl:.4g}u"), (xr, yr)))
    head_x = xr + rw / 2
    for y in (yr - HEAD, yr + rl + HEAD):
        draw.via1(head_x, y)
    draw.square(METAL2, head_x, yr + rl + HEAD, 0.4)

    # capacitor, its top plate out to a landing on the left
    cw, cl = um(cap_params["w"]), um(cap_params["l"])
    xc, yc = xm + 10.0, drain_y - 2.0
    top.add(gdstk.Reference(kit.cell("cmim", w=f"{cw:.4g}u", l=f"{cl:.4g}u"), (xc, yc)))
    land = xc - 2.1
    stack = land - 1.2
    draw.rect(TOPMETAL1, land - 0.82, drain_y - 0.82, xc + 10.0, drain_y + 0.82)
    draw.square(TOPVIA1, land, drain_y, TV1_W)
    draw.rect(METAL5, stack - 0.25, drain_y - 0.31, land + 0.31, drain_y + 0.31)
    for layer in (VIA2, VIA3, VIA4):
        draw.square(layer, stack, drain_y, VIA_W)
    for layer in (METAL3, METAL4):
        draw.square(layer, stack, drain_y, 0.4)

    # REFF: drain, resistor foot and landing on one short Metal2 line
    draw.rect(METAL2, xm + 1.43, drain_y - WIRE / 2, stack + 0.25, drain_y + WIRE / 2)

    # VSS: tap along Metal1 to a stack under a tab of the bottom plate
    tab_x0, tab_x1 = xc + 5.0, xc + 11.0
    draw.rect(METAL1, xm + 1.5, tap_y + 0.03, tab_x1, tap_y + 0.97)
    for layer in (METAL2, METAL3, METAL4):
        draw.rect(layer, tab_x0, tap_y + 0.03, tab_x1, tap_y + 0.97)
    draw.rect(METAL5, tab_x0, tap_y + 0.03, tab_x1, yc)
    for layer in (VIA1, VIA2, VIA3, VIA4):
        via_array(draw, layer, tab_x0 + 0.1, tap_y + 0.1, tab_x1 - 0.1, tap_y + 0.9, VIA_W, 0.5)

    # pads along the top edge, clear of the top plate
    pad_y = yc + cl - 0.33 + PAD_GAP
    enb_x = xm - 1.5
    ref_x = enb_x + PAD + PAD_GAP
    vss_x = ref_x + PAD + PAD_GAP
    reff_x = vss_x + PAD + PAD_GAP

    # ENB from the gate out to the left edge, away from REFF
    gate_x, gate_y = xm + 0.34 + um(mos_params["l"]) / 2, ym + um(mos_params["w"]) + 0.345
    draw.rect(METAL2, gate_x - 0.1, gate_y, gate_x + 0.1, gate_y + 1.0)
    draw.rect(METAL2, enb_x - 0.1, gate_y + 0.8, gate_x + 0.1, gate_y + 1.1)
    to_pad(draw, enb_x, gate_y + 0.95, pad_y + 1.5, enb_x)

    # REF from the resistor's top head
    to_pad(draw, head_x, yr + rl + HEAD, pad_y + 3.0, ref_x)

    # VSS on a tab of the bottom plate, REFF on a tab of the top plate
    draw.rect(METAL5, vss_x - PAD / 2, yc + cl, vss_x + PAD / 2, pad_y + PAD)
    via_array(draw, TOPVIA1, vss_x - PAD / 2 + 0.6, pad_y + 0.6, vss_x + PAD / 2 - 0.6, pad_y + PAD - 0.6, TV1_W, 1.0)

    for net, x in ((enb, enb_x), (ref, ref_x), (vss, vss_x)):
        pad(draw, net, x - PAD / 2, pad_y, x + PAD / 2, pad_y + PAD)
    draw.rect(TOPMETAL1, reff_x - PAD / 2, yc + cl - 1.0, reff_x + PAD / 2, pad_y)
    pad(draw, reff, reff_x - PAD / 2, pad_y, reff_x + PAD / 2, pad_y + PAD)

    to_origin(top)
    lib.add(*top.dependencies(True))
    return lib


def main(argv):
    return block_main(argv, __doc__.splitlines()[0], build, OUT)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
