#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# layout_pass.py   layout of ldo_pass, pass device and clamps
# ---------------------------------------------------------------------------
"""Draw build/gds/ldo_pass.gds.

    $PYTHON_EXE scripts/layout_pass.py [--png doc/img/ldo_pass_layout.png]
"""

import math
import sys

import gdstk

from layout_lib import (ROOT, GATPOLY, CONT, METAL1, METAL2, METAL3, METAL4, METAL5, VIA1, VIA2,
                        VIA3, VIA4, TOPVIA1, TOPMETAL1, NWELL, TGO, CONT_W, VIA_W, TV1_W, WIRE,
                        PITCH, SD_PITCH, ROW_GAP, TAP_W, Kit, Drawing, draw_mos, tap_strip,
                        read_subckts, flatten, um, block_main, to_origin)

OUT = ROOT / "build" / "gds" / "ldo_pass.gds"
PORTS = ["VIN", "GATE", "VOUT", "ENA", "VSS"]
PIN_TM1, TEXT_TM1 = (126, 2), (126, 25)


# ---------------------------------------------------------------------------
# Current density
# ---------------------------------------------------------------------------

# Limits of "SG13G2 Process Specification" Rev. 1.2, section 2.15 "Maximum
# Current Densities". The kit gives them for 11 years at 105 C only, so they
# are halved for 125 C (Black's law with n = 2 and Ea = 0.9 eV gives 0.50).
DERATE     = 0.5
J_TOP1     = 15.0 * DERATE      # mA/um, TopMetal1
I_VIA      = 0.4 * DERATE       # mA per Via1..Via4
I_TOPVIA1  = 1.4 * DERATE       # mA per TopVia1
LOAD       = 20.0               # mA
MARGIN     = 3.0

BAR_W      = math.ceil(MARGIN * LOAD / J_TOP1)      # um

# A strap carries at most the far half of its stripe's current, 0.11 mA,
# against 2 mA/um derated to 0.4 mA at this width.
STRAP_W    = 0.40


# ---------------------------------------------------------------------------
# Plan
# ---------------------------------------------------------------------------

QUAD_GAP   = 1.5         # Activ to Activ, room for a gate rung
RUNG_W     = 0.28        # under 0.3 um, so M1.e does not apply beside the stripes
TAP_GAP    = 1.0         # finger end to ntap
BAND_GAP   = 1.6         # VOUT bands to VIN bands
TOP_GAP    = 3.2         # between TopMetal1 pads
PAD        = 6.0
RES_PITCH  = 1.6
MIM_GAP    = 6.0         # between the two MIM plates
CHANNEL    = ["GATE", "VIN", "CLAMP", "ENA", "HOLD", "ENAN", "VOUT", "VSS"]


def grid(start, stop, step):
    count = int((stop - start) / step + 1e-9) + 1
    return [start + k * step for k in range(count)]


def spread(start, stop, step):
    """Points centred in [start, stop], step apart, on the 5 nm grid."""
    count = int((stop - start) / step + 1e-9) + 1
    offset = (stop - start - (count - 1) * step) / 2
    return [round((start + offset + k * step) * 200) / 200 for k in range(count)]


# ---------------------------------------------------------------------------
# Pass device
# ---------------------------------------------------------------------------

def draw_array(kit, draw, quads):
    """Quadrants side by side from x = 0, fingers from y = 0."""
    _, _, (drain, gate, source, _), params = quads[0]
    w, l, ng = um(params["w"]), um(params["l"]), int(params["ng"])
    finger = w / ng
    pitch = l + SD_PITCH
    width = ng * pitch + 0.3
    cell = kit.cell("pmosHV", w=f"{w:.4g}u", l=f"{l:.4g}u", ng=ng)
    origins = [k * (width + QUAD_GAP) for k in range(len(quads))]
    right = origins[-1] + width
    bottom_tap, top_tap = -TAP_GAP - TAP_W, finger + TAP_GAP
    half = finger / 2
    bands = {drain: (0.3, half - BAND_GAP / 2), source: (half + BAND_GAP / 2, finger - 0.3)}
    vias = {(net, layer): 0 for net in bands for layer in ("Via1", "Via2", "Via3", "Via4", "TopVia1")}

    for qx in origins:
        draw.top.add(gdstk.Reference(cell, (qx, 0)))

        # gate bars below and above the fingers
        gx0, gx1 = qx + 0.34, qx + (ng - 1) * pitch + 0.34 + l
        draw.rect(GATPOLY, gx0, finger + 0.10, gx1, finger + 0.51)
        draw.rect(GATPOLY, gx0, -0.51, gx1, -0.10)
        for k in range(ng):
            cx = qx + 0.34 + l / 2 + k * pitch
            draw.square(CONT, cx, finger + 0.345, CONT_W)
            draw.square(CONT, cx, -0.345, CONT_W)

        # straps over the stripes
        for k in range(ng + 1):
            sx = qx + 0.15 + k * pitch
            net = source if k % 2 == 0 else drain
            draw.rect(METAL1, sx - 0.105, 0, sx + 0.105, finger)
            for vy in grid(0.3, finger - 0.3, 0.5):
                draw.square(VIA1, sx, vy, VIA_W)
                vias[net, "Via1"] += 1
            if net == source:
                draw.rect(METAL2, sx - STRAP_W / 2, bottom_tap + 0.35, sx + STRAP_W / 2, top_tap + 0.65)
                draw.square(VIA1, sx, bottom_tap + 0.5, VIA_W)
                draw.square(VIA1, sx, top_tap + 0.5, VIA_W)
            else:
                draw.rect(METAL2, sx - STRAP_W / 2, 0, sx + STRAP_W / 2, finger)
            y0, y1 = bands[net]
            for vy in spread(y0 + 0.2, y1 - 0.2, 0.5):
                draw.square(VIA2, sx, vy, VIA_W)
                vias[net, "Via2"] += 1

    # gate bus
    rungs = [qx - QUAD_GAP / 2 for qx in origins] + [right + QUAD_GAP / 2]
    x0, x1 = rungs[0] - RUNG_W / 2, rungs[-1] + RUNG_W / 2
    draw.rect(METAL1, x0, finger + 0.20, x1, finger + 0.49)
    draw.rect(METAL1, x0, -0.49, x1, -0.20)
    for rx in rungs:
        draw.rect(METAL1, rx - RUNG_W / 2, -0.49, rx + RUNG_W / 2, finger + 0.49)

    # bands and bars
    bx0, bx1 = -0.3, right + 0.2
    bars = {}
    for net, (y0, y1) in bands.items():
        for layer in (METAL3, METAL4, METAL5):
            draw.rect(layer, bx0, y0, bx1, y1)
        for vx in spread(bx0 + 0.5, bx1 - 0.5, 2.0):
            for vy in spread(y0 + 0.5, y1 - 0.5, 1.6):
                draw.square(VIA3, vx, vy, VIA_W)
                draw.square(VIA4, vx, vy, VIA_W)
                vias[net, "Via3"] += 1
                vias[net, "Via4"] += 1
        ty0, ty1 = (y1 - BAR_W, y1) if net == source else (y0, y0 + BAR_W)
        draw.rect(TOPMETAL1, bx0, ty0, bx1, ty1)
        bars[net] = (bx0, ty0, bx1, ty1)
        for vx in spread(bx0 + 0.7, bx1 - 0.7, 2.0):
            for vy in spread(ty0 + 0.7, ty1 - 0.7, 1.7):
                draw.square(TOPVIA1, vx, vy, TV1_W)
                vias[net, "TopVia1"] += 1

    for (net, layer), count in vias.items():
        if count * (I_TOPVIA1 if layer == "TopVia1" else I_VIA) < MARGIN * LOAD:
            raise ValueError(f"{count} {layer} on {net} are too few")
    if bars[source][1] - bars[drain][3] < TOP_GAP:
        raise ValueError("the VIN and VOUT bars are too close")
    return {"right": right, "finger": finger, "rung": rungs[-1], "bands": bands, "bars": bars,
            "gate": gate, "source": source, "drain": drain, "taps": (bottom_tap, top_tap)}


# ---------------------------------------------------------------------------
# Resistor units and MIM
# ---------------------------------------------------------------------------

def draw_resistors(kit, draw, x, units):
    """Units side by side from (x, 0), joined at the bottom and the top in
    turn; both ends of the chain rise from top heads."""
    # An odd count would leave the chain's last end at the bottom.
    if len(units) % 2:
        raise ValueError("the resistor needs an even number of units")
    for k in range(len(units) - 1):
        if units[k][2][1] != units[k + 1][2][0]:
            raise ValueError("the resistor units are not one series chain")
    for k, (_, _, nets, params) in enumerate(units):
        w, l = um(params["w"]), um(params["l"])
        ux = x + k * RES_PITCH
        draw.top.add(gdstk.Reference(kit.cell("rhigh", w=f"{w:.4g}u", l=f"{l:.4g}u"), (ux, 0)))
        if k + 1 < len(units):
            hy = -0.41 if k % 2 == 0 else l + 0.15
            draw.rect(METAL1, ux + 0.02, hy, ux + RES_PITCH + 0.48, hy + 0.26)
    l = um(units[0][3]["l"])
    for rx, net in ((x + 0.25, units[0][2][0]), (x + (len(units) - 1) * RES_PITCH + 0.25, units[-1][2][1])):
        draw.via1(rx, l + 0.28)
        draw.risers.append((rx, l + 0.28, net))
    return x + (len(units) - 1) * RES_PITCH + 0.7


def draw_mim(kit, draw, x, y, params):
    """A MIM at (x, y); returns the Via4 places of its top and bottom plate
    and the left edge of its TopMetal1."""
    w, l = um(params["w"]), um(params["l"])
    draw.top.add(gdstk.Reference(kit.cell("cmim", w=f"{w:.4g}u", l=f"{l:.4g}u"), (x, y)))
    # top plate out to a Metal5 landing clear of the bottom plate
    land, ly = x - 2.1, y + l - 2.6
    draw.rect(TOPMETAL1, land - 0.82, ly - 0.82, x + w / 2, ly + 0.82)
    draw.square(TOPVIA1, land, ly, TV1_W)
    draw.rect(METAL5, land - 1.2, ly - 0.31, land + 0.31, ly + 0.31)
    return (land - 0.9, ly), (x + 1.0, y + l + 0.3), land - 0.82


def pad_stack(draw, x, y):
    draw.square(VIA3, x, y, VIA_W)
    draw.square(METAL4, x, y, 0.9)
    draw.square(VIA4, x, y, VIA_W)
    draw.square(METAL5, x, y, 1.0)
    draw.square(TOPVIA1, x, y, TV1_W)


def label(top, net, box):
    x0, y0, x1, y1 = box
    top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=PIN_TM1[0], datatype=PIN_TM1[1]))
    top.add(gdstk.Label(net, ((x0 + x1) / 2, (y0 + y1) / 2), layer=TEXT_TM1[0], texttype=TEXT_TM1[1]))


# ---------------------------------------------------------------------------
# Assembly
# ---------------------------------------------------------------------------

def build():
    subckts = read_subckts(["ldo_pass"])
    flat = flatten(subckts, "ldo_pass", PORTS)
    devices = {name: (name, model, nets, params) for name, model, nets, params in flat}
    quads = [devices[name] for name in ("xmpa", "xmpb", "xmpc", "xmpd")]
    units = sorted((d for d in flat if d[1] == "rhigh"), key=lambda d: int(d[0][3:]))
    mims = {name: d for name, d in devices.items() if d[1] == "cap_cmim"}

    kit = Kit("pass_")
    lib = gdstk.Library("ldo_pass", unit=1e-6, precision=1e-9)
    top = lib.new_cell("ldo_pass")
    draw = Drawing(top)

    array = draw_array(kit, draw, quads)
    finger, right, rung = array["finger"], array["right"], array["rung"]
    bottom_tap, top_tap = array["taps"]
    draw.via1(rung, finger + 0.345)
    draw.risers.append((rung, finger + 0.345, array["gate"]))

    # clamp, pull-up and inverter PMOS in the array's well
    x = right + 3.3
    for name in ("xmpu", "xmce", "xmch", "xidp"):
        _, model, nets, params = devices[name]
        x, _ = draw_mos(kit, draw, x, 0, model, nets, um(params["w"]), um(params["l"]), finger)
        x += ROW_GAP
    well_right = x - ROW_GAP + 1.2
    for ty in (bottom_tap, top_tap):
        tap = kit.cell("ntap1", w=f"{well_right + 0.4:.3f}u", l=f"{TAP_W}u")
        draw.top.add(gdstk.Reference(tap, (-1.2, ty)))
    draw.rect(NWELL, -2.0, bottom_tap - 1.0, well_right, top_tap + TAP_W + 1.0)

    # discharge NMOS
    n0 = x = well_right + 1.5
    for name in ("xidn", "xmds"):
        _, model, nets, params = devices[name]
        x, _ = draw_mos(kit, draw, x, 0, model, nets, um(params["w"]), um(params["l"]), finger)
        x += ROW_GAP
    n1 = x - ROW_GAP
    tap_strip(kit, draw, n0, n1, bottom_tap, "VSS")
    draw.rect(TGO, -2.2, bottom_tap - 1.2, n1 + 1.2, top_tap + TAP_W + 1.2)

    # hold resistor and capacitor
    cx = draw_resistors(kit, draw, n1 + 2.5, units) + 2.0
    hold_via, vss_via, mim_left = draw_mim(kit, draw, cx, bottom_tap - 0.4, mims["xch"][3])
    # Miller capacitor beside it; the gap leaves its top plate's Metal5
    # landing clear of the hold capacitor's bottom plate
    mx = cx + um(mims["xch"][3]["w"]) + MIM_GAP
    gate_via, vout_via, _ = draw_mim(kit, draw, mx, bottom_tap - 0.4, mims["xcm"][3])

    # channel: a Metal3 track per net, every riser on Metal2 to its track
    base = top_tap + TAP_W + 1.8
    track = {net: base + k * PITCH for k, net in enumerate(CHANNEL)}
    reach = {net: [rx for rx, _, n in draw.risers if n == net] for net in CHANNEL}
    for rx, ry, net in draw.risers:
        draw.rect(METAL2, rx - 0.1, ry - 0.145, rx + 0.1, track[net] + 0.145)
        draw.square(VIA2, rx, track[net], VIA_W)

    # VIN rises from its band on Metal3 at the array's end, VOUT on Metal4
    # round the end of the VIN bands
    vin_x, vout_x = right - 0.3, right + 1.7
    _, y1 = array["bands"][array["source"]]
    draw.rect(METAL3, vin_x - 0.5, y1 - 0.5, vin_x + 0.5, track["VIN"] + WIRE / 2)
    reach["VIN"].append(vin_x)
    y0, y1 = array["bands"][array["drain"]]
    draw.rect(METAL4, right, y0, vout_x + 0.3, y1)
    draw.rect(METAL4, vout_x - 0.3, y0, vout_x + 0.3, track["VOUT"] + 0.3)
    draw.square(VIA3, vout_x, track["VOUT"], VIA_W)
    reach["VOUT"].append(vout_x)

    # MIM plates
    for (jx, jy), net in ((hold_via, "HOLD"), (vss_via, "VSS"), (gate_via, "GATE"), (vout_via, "VOUT")):
        draw.square(VIA4, jx, jy, VIA_W)
        draw.rect(METAL4, jx - 0.3, jy - 0.3, jx + 0.3, track[net] + 0.3)
        draw.square(VIA3, jx, track[net], VIA_W)
        reach[net].append(jx)

    # pads on the top edge, each over its own track
    pad_y0 = array["bars"][array["source"]][3] + TOP_GAP
    pads, px = {}, vout_x + 1.0
    for net in ("GATE", "ENA", "VSS"):
        pads[net] = (px, pad_y0, px + PAD, pad_y0 + PAD)
        sx = min(max(px + PAD / 2, min(reach[net]) + 0.5), max(reach[net]) - 0.5)
        if not px + 0.7 < sx < px + PAD - 0.7:
            raise ValueError(f"the {net} track does not reach under its pad")
        pad_stack(draw, sx, track[net])
        draw.rect(TOPMETAL1, *pads[net])
        reach[net].append(sx)
        px += PAD + TOP_GAP
    if px > mim_left:
        raise ValueError("the VSS pad is too close to the MIM")

    # The well reaches up under the GATE track and pad, so that they face VIN
    # rather than the substrate.
    draw.rect(NWELL, right, top_tap, pads["GATE"][2] + 1.0, pad_y0 + PAD)

    for net, xs in reach.items():
        ty = track[net]
        draw.rect(METAL3, min(xs) - 0.145, ty - WIRE / 2, max(xs) + 0.145, ty + WIRE / 2)

    # labels
    for net in (array["source"], array["drain"]):
        label(top, net, array["bars"][net])
    for net, box in pads.items():
        label(top, net, box)

    to_origin(top)
    lib.add(*top.dependencies(True))
    return lib


def main(argv):
    return block_main(argv, __doc__.splitlines()[0], build, OUT)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
