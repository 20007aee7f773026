#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# layout_core.py   layout of ldo_core (ldo_ota, ldo_comp, ldo_slew)
# ---------------------------------------------------------------------------
"""Draw build/gds/ldo_core.gds.

    $PYTHON_EXE scripts/layout_core.py [--png doc/img/ldo_core_layout.png]

Devices come from the kit's PCells (klayout module, one at a time) with the
sizes of the cells' netlists, so the layout cannot drift from them; gdstk
places them and draws every wire. The plan is fixed and specific to this
block:

* Devices stand in rows, fingers vertical, NMOS rows over a ptap strip and
  PMOS rows in an NWell over an ntap strip. Each gate gets a poly bar above
  its fingers with a contact per finger.
* Above each row lies its channel: one Metal3 track per net of the row.
  Every source, drain and gate rises on its own Metal2 line to the track of
  its net, so no two nets can touch.
* At the right, one Metal4 line per net joins that net's tracks in all
  channels, and the MIM capacitors beside it reach their lines on Metal5.
* Matching: the input pair M1/M2 is a two-by-two common centroid with
  dummies, in its own NWell (the TAIL well) inside an ntap guard ring; MF and
  its twin, M3/M4 and M7/M8 are split in two and interdigitated (ABBA).
* The pass device's replicas (XMRT, XMRS, XMGD, XMHE, XMHU) have the pass
  array's L and fingers as close to its 20 um as their widths allow.
* The kick's floor cascode XMKC has an NWell of its own on its source K, in
  the bottom row under the floor string, so that it carries no body effect
  against its replica XKD.

Every port rises from its Metal4 line to a TopMetal1 pad above the rows,
labelled in the top cell.
"""

import sys

import gdstk

from layout_lib import (ROOT, METAL1, METAL2, METAL3, METAL4, METAL5, VIA2, VIA3, VIA4,
                        TOPVIA1, TOPMETAL1, NWELL, TGO, VIA_W, TV1_W, WIRE, PITCH, SD_PITCH,
                        ROW_GAP, TAP_W, Kit, Drawing, fingers, draw_mos, draw_res, tap_strip,
                        read_subckts, flatten, um, block_main)

OUT = ROOT / "build" / "gds" / "ldo_core.gds"
CELLS = ["ldo_core", "ldo_ota", "ldo_comp", "ldo_slew", "ldo_slew_drive"]
PORTS = ["VIN", "REFF", "VFB", "GATE", "VOUT", "VBP", "VBN", "ENA", "VSS"]


# ---------------------------------------------------------------------------
# Order of lines
# ---------------------------------------------------------------------------

# Nets that carry no signal in the regulator's loops: the rails and the logic
# of ldo_slew. Every other net has two empty places on each side, so that no
# line lies 0.26 um from a signal line. A first cut with the lines in name
# order coupled XA to XB by 144 fF; VSS shields between the lines then put
# 150 to 400 fF on XA, XB, B1 and B2 and cost 48 deg of phase margin at
# 20 mA (failure notes).
QUIET = {"VIN", "VSS", "ENA"} | {f"xslew.xdrv.{net}" for net in
                                 ("ENAN", "Q", "QN", "ENS", "ENSN", "HE", "HEN", "HU", "HUN", "HL", "KL", "FS",
                                  "T", "VD", "VF", *(f"RW{k}" for k in range(1, 9)),
                                  "FO", "LO", "LC", "LN1", "LN2")}


def spaced(nets):
    """Lines in order, None for an empty place: quiet nets, then each signal
    net after two empty places."""
    order = sorted(net for net in nets if net in QUIET)
    for net in sorted(net for net in nets if net not in QUIET):
        order += [None, None, net]
    return order


# ---------------------------------------------------------------------------
# Plan of rows
# ---------------------------------------------------------------------------

def split(devices, name, parts):
    """Device `name` as `parts` equal units in parallel (merged by LVS)."""
    dev = devices[name]
    w = um(dev[3]["w"]) / parts
    return [(f"{name}_{k}", dev[1], dev[2], {**dev[3], "w": f"{w:.4g}u"}) for k in range(parts)]


def plan(devices):
    take = lambda *names: [devices[n] for n in names]
    m3a, m3b = split(devices, "xota.xm3", 2)
    m4a, m4b = split(devices, "xota.xm4", 2)
    m7a, m7b = split(devices, "xota.xm7", 2)
    m8a, m8b = split(devices, "xota.xm8", 2)
    mfa, mfb = split(devices, "xcomp.xmf", 2)
    mta, mtb = split(devices, "xcomp.xmt", 2)
    dummy = lambda: ("dummy", "sg13_hv_pmos", ["TAIL_D", "TAIL_D", "TAIL_D", "TAIL_D"], {"w": "10u", "l": "1u"})
    # XMGD, the no-load replica, has a row of its own with two 24 um fingers.
    # The other replicas (XMRT, XMRS, XMHE, XMHU) stay single fingers of
    # their whole width in shorter rows: in the 24 um row their gate risers
    # ran beside their own source and drain up to the channel, and GATE
    # gained 25 fF.
    # the level comparator of VOUT in rows of its own beside the input pair,
    # which shares its inputs, so that the slew rows keep their width; its
    # inputs have a well of their own on their sources, and its tail and
    # inverter stand in the slew rows
    comparator = [d for n, d in devices.items() if n.startswith("xslew.xdrv.xl")]
    comp_p = [d for d in comparator if "pmos" in d[1] and d[2][3] != "VIN"]
    comp_n = [d for d in comparator if "nmos" in d[1]]
    slew = [d for n, d in devices.items() if n.startswith("xslew.xdrv.") and d[1].startswith("sg13")
            and n not in ("xslew.xdrv.xmgd", "xslew.xdrv.xmkc") and (d not in comparator or d[2][3] == "VIN")]
    # the drivers' gates and detectors at the right, next to the spine: their
    # nets are the ones whose capacitance the transient path feels
    fast = {f"xslew.xdrv.{net}" for net in ("B", "D", "DM", "K", "KD")} | {"xslew.A", "xslew.C"}
    late = lambda d: sum(net in fast for net in d[2][:3])
    slew_n = sorted((d for d in slew if "nmos" in d[1]), key=late)
    slew_p = sorted((d for d in slew if "pmos" in d[1]), key=late)
    half = lambda items: (items[: len(items) // 2], items[len(items) // 2:])
    n3, n4 = half(slew_n)
    p2, p3 = half(slew_p)
    resistors = take("xcomp.xrt", "xcomp.xrf", "xota.xr1", "xota.xr2")
    # the kick's floor string, three units a row so that no row is wider
    # than the slew rows
    string = [d for n, d in devices.items() if n.startswith("xslew.xdrv.xrw")]
    string_rows = [("RES", 0, string[k:k + 3]) for k in range(0, len(string), 3)]
    # (well net, finger limit in um, devices), bottom to top
    # Rows in groups, so that each high-impedance net has short lines: the
    # kick cascode and the floor string, the rows of ldo_slew together (A,
    # C, B, D) with the no-load replica, then
    # the amplifier's PMOS row next to the resistors (T1, T2), the boosters
    # and cascodes next to them (B1, B2), the input pair (XA, XB), and on top
    # the level comparator, whose inputs are the pair's.
    # Rows end at the spine.
    return [
        ("OWN", 4, take("xslew.xdrv.xmkc")),
        *string_rows,
        ("VSS", 4, n3),
        ("VSS", 4, n4),
        ("VIN", 4, p2),
        ("VIN", 4, p3),
        ("VIN", 24, take("xslew.xdrv.xmgd")),
        ("VIN", 10, [devices["xota.xm0"], *take("xota.xmrt", "xota.xmrs"),
                     m7a, m8a, m8b, m7b, *take("xota.xm13a", "xota.xm13b")]),
        ("RES", 0, resistors),
        ("VSS", 8, take("xota.xmad1", "xota.xmad2", "xota.xmad3", "xota.xmad4",
                        "xota.xmaa1", "xota.xmaa2", "xota.xmaa3",
                        "xota.xmab1", "xota.xmab2", "xota.xmab3",
                        "xota.xm5", "xota.xm6", "xota.xm11", "xota.xm12")),
        ("VSS", 8, [mfa, mta, mtb, mfb, m3a, m4a, m4b, m3b]),
        ("TAIL", 10, [dummy(), *take("xota.xm1", "xota.xm2"), dummy()]),
        ("TAIL", 10, [dummy(), *take("xota.xm2b", "xota.xm1b"), dummy()]),
        ("OWN", 4, comp_p),
        ("VSS", 4, comp_n),
    ]


def row_width(well, most, row):
    """Width of a row as draw_mos and draw_res advance along it."""
    if well == "RES":
        return sum(um(params["l"]) + 1.22 + 2.0 for _, _, _, params in row)
    width = 0.0
    for _, _, _, params in row:
        w, l = um(params["w"]), um(params["l"])
        width += fingers(w, most) * (l + SD_PITCH) + 0.3 + ROW_GAP
    return width


# ---------------------------------------------------------------------------
# Assembly
# ---------------------------------------------------------------------------

def build():
    subckts = read_subckts(CELLS)
    flat = flatten(subckts, "ldo_core", PORTS)
    devices = {name: (name, model, nets, params) for name, model, nets, params in flat}
    # the tallest plate at the top of the column, so that the pad band,
    # which must clear the highest strap, lies low
    caps = [d for d in flat if d[1] == "cap_cmim"]
    tallest = max(um(cap[3]["l"]) for cap in caps)
    caps.sort(key=lambda cap: um(cap[3]["l"]) == tallest)
    rows = plan(devices)

    kit = Kit("core_")
    lib = gdstk.Library("ldo_core", unit=1e-6, precision=1e-9)
    top = lib.new_cell("ldo_core")
    draw = Drawing(top)
    tail_net = "xota.TAIL"

    y = 0.0
    x_right = 2.0 + max(row_width(*row) for row in rows)
    channels = []                   # (tracks, x_right)
    wells = {"VIN": [], "TAIL": []}
    ring = None                     # extent of the TAIL rows, for the guard ring
    for index, (well, most, row) in enumerate(rows):
        x0 = x_right - row_width(well, most, row)
        # a row of its own well takes its device's bulk net
        if well == "OWN":
            well = f"OWN{index}"
            wells[well] = []
        if well == "TAIL" and ring is None:
            y += 3.0                # room for the ring and the well spacing
            ring = [y, y, x0, x0]
        if (well == "VIN" or well.startswith("OWN")) and ring is not None and ring[1] == y:
            y += 5.0                # past the ring, its well and the well spacing
        first = len(draw.risers)
        net_of_well = row[0][2][3] if well.startswith("OWN") else \
            {"VSS": "VSS", "VIN": "VIN", "TAIL": tail_net, "RES": None}[well]
        if well == "RES":
            x, height = x0, 0.0
            for _, model, nets, params in row:
                x, h = draw_res(kit, draw, x, y, model, nets, um(params["w"]), um(params["l"]))
                x += 2.0
                height = max(height, h)
            top_y = y + height
        else:
            tap_y = y
            y_dev = y + TAP_W + 1.0
            x, height = x0, 0.0
            for _, model, nets, params in row:
                nets = [tail_net if n == "TAIL_D" else n for n in nets]
                x, h = draw_mos(kit, draw, x, y_dev, model, nets, um(params["w"]), um(params["l"]), most)
                x += ROW_GAP
                height = max(height, h)
            tap_strip(kit, draw, x0, x, tap_y, net_of_well)
            if well == "TAIL":
                # the row's tap joins the ring on the left
                draw.rect(METAL1, x0 - 2.2, tap_y + 0.2, x0 - 0.6, tap_y + 0.8)
            top_y = y_dev + height + 0.6
            if well != "VSS":
                wells[well].append((x0 - 1.0, tap_y - 1.0, x + 1.0, top_y + 0.1))
            draw.rect(TGO, x0 - 1.2, tap_y - 1.2, x + 1.2, top_y + 0.3)
        # channel: one Metal3 track per net of this row, each from its first
        # riser to the spine
        row_risers = draw.risers[first:]
        nets = spaced({net for _, _, net in row_risers})
        base = top_y + 0.6
        tracks = [(net, base + 0.3 + k * PITCH, min(rx for rx, _, n in row_risers if n == net))
                  for k, net in enumerate(nets) if net is not None]
        track_y = {net: ty for net, ty, _ in tracks}
        for rx, ry, net in row_risers:
            draw.rect(METAL2, rx - 0.1, ry - 0.145, rx + 0.1, track_y[net] + 0.145)
            draw.square(VIA2, rx, track_y[net], VIA_W)
        channels.append((tracks, x))
        y = base + 0.3 + len(nets) * PITCH + 0.6
        draw.risers = draw.risers[:first]
        if well == "TAIL":
            ring[1], ring[2], ring[3] = y, max(ring[2], x), min(ring[3], x0)

    # guard ring of ntap round the input pair, tied to TAIL through the row taps
    y_lo, y_hi, x_hi, x_lo = ring
    left, right = x_lo - 3.0, x_hi + 2.0
    for rx0, ry0, rx1, ry1 in ((left, y_lo - 2.0, right + 1.0, y_lo - 1.0),
                               (left, y_hi, right + 1.0, y_hi + 1.0),
                               (left, y_lo - 0.7, left + 1.0, y_hi - 0.3),
                               (right, y_lo - 0.7, right + 1.0, y_hi - 0.3)):
        # the sides stop 0.3 um short of the top and bottom, so that the
        # contacts of two taps never meet at a corner (Cnt.b)
        cell = kit.cell("ntap1", w=f"{rx1 - rx0:.3f}u", l=f"{ry1 - ry0:.3f}u")
        draw.top.add(gdstk.Reference(cell, (rx0, ry0)))
    # one Metal1 frame over the four taps, so that no notch is left at a corner
    for rx0, ry0, rx1, ry1 in ((left, y_lo - 2.0, right + 1.0, y_lo - 1.0),
                               (left, y_hi, right + 1.0, y_hi + 1.0),
                               (left, y_lo - 2.0, left + 1.0, y_hi + 1.0),
                               (right, y_lo - 2.0, right + 1.0, y_hi + 1.0)):
        draw.rect(METAL1, rx0 + 0.05, ry0 + 0.05, rx1 - 0.05, ry1 - 0.05)
    wells["TAIL"].append((left - 1.0, y_lo - 3.0, right + 2.0, y_hi + 2.0))

    # NWells: one over the VIN rows, one over the TAIL rows with its ring,
    # and one for each row of its own
    for well, boxes in wells.items():
        bx0 = min(b[0] for b in boxes); by0 = min(b[1] for b in boxes)
        bx1 = max(b[2] for b in boxes); by1 = max(b[3] for b in boxes)
        draw.rect(NWELL, bx0, by0, bx1, by1)

    # spine: one Metal4 line per net right of the rows, spaced as the tracks
    nets = spaced({net for tracks, _ in channels for net, _, _ in tracks} | {n for c in caps for n in c[2]})
    spine_x0 = max(c[1] for c in channels) + 3.0
    lines = [(net, spine_x0 + k * PITCH, []) for k, net in enumerate(nets) if net is not None]
    spine = {net: x for net, x, _ in lines}
    points = {net: p for net, _, p in lines}
    for tracks, _ in channels:
        for net, ty, left in tracks:
            draw.rect(METAL3, left - 0.145, ty - WIRE / 2, spine[net] + 0.145, ty + WIRE / 2)
            draw.square(VIA3, spine[net], ty, VIA_W)
            points[net].append(ty)

    # MIM capacitors in a column right of the spine; plates to their lines on Metal5
    cx = spine_x0 + len(nets) * PITCH + 6.0
    cy = 0.0
    straps = []
    for name, _, (plate_top, plate_bottom), params in caps:
        w, l = um(params["w"]), um(params["l"])
        cell = kit.cell("cmim", w=f"{w:.4g}u", l=f"{l:.4g}u")
        draw.top.add(gdstk.Reference(cell, (cx, cy + 2.0)))
        # bottom plate: Metal5 strap from the plate's left edge
        yb = cy + 2.0 + 1.0
        draw.rect(METAL5, spine[plate_bottom] - 0.3, yb - 0.3, cx, yb + 0.3)
        draw.square(VIA4, spine[plate_bottom], yb, VIA_W)
        points[plate_bottom].append(yb)
        # top plate: TopMetal1 out to a Metal5 landing clear of the bottom plate
        yt = cy + 2.0 + l / 2
        land = cx - 0.6 - 1.5
        draw.rect(TOPMETAL1, land - 0.82, yt - 0.82, cx + w / 2, yt + 0.82)
        draw.square(TOPVIA1, land, yt, TV1_W)
        draw.rect(METAL5, spine[plate_top] - 0.3, yt - 0.31, land + 0.31, yt + 0.31)
        draw.square(VIA4, spine[plate_top], yt, VIA_W)
        points[plate_top].append(yt)
        straps += [yb, yt]
        cy += l + 2.0 + 4.0
    lib.add(*top.dependencies(True))

    # the pad band rises above the highest strap of the MIM column, so that
    # no lane crosses one, and above the rows
    lift = max(0.0, max(straps) + 5.0 - LANE_Y, y + 2.0 - (PAD_Y - PAD / 2))

    for net, lx, ys in lines:
        y0, y1 = min(ys), max(ys)
        y1 = max(y1, y0 + 1.0)
        draw.rect(METAL4, lx - WIRE / 2, y0 - 0.145, lx + WIRE / 2, y1 + 0.145)
    port_pads(draw, [(net, lx, max(ys)) for net, lx, ys in lines if net in PORTS], lift)
    return lib


# ---------------------------------------------------------------------------
# Port pads
# ---------------------------------------------------------------------------

PAD = 8.0
PAD_PITCH = 16.0
PAD_Y = 336.0       # pad centres, in the empty band above the rows
LANE_Y = 344.0      # lowest Metal5 lane, above the MIM column
# both are raised together where the rows or the column reach higher
LANE_PITCH = 2.3    # 2 um of space: 0.6 um lanes side by side put 32 fF from GATE on REFF
# Pads from left to right. Adjacent pads have adjacent lanes: the filtered
# reference and the feedback lie at one end, apart from the bias lines and
# GATE by the VSS lane, and GATE, which carries the supply ripple, lies
# next to VOUT only.
PAD_ORDER = ("VFB", "REFF", "VSS", "VBP", "VBN", "ENA", "VIN", "VOUT", "GATE")


def port_pads(draw, ports, lift=0.0):
    """Each port's spine line rises to a Metal5 lane that runs left to its
    TopMetal1 pad above the rows. The leftmost pad takes the highest lane,
    so that no pad's drop crosses another lane."""
    ports = sorted(ports, key=lambda port: PAD_ORDER.index(port[0]))
    pad_y, lane_y = PAD_Y + lift, LANE_Y + lift
    lanes = {}
    for k, (net, lx, y_end) in enumerate(ports):
        px = 10.0 + k * PAD_PITCH
        lane = lane_y + (len(ports) - 1 - k) * LANE_PITCH
        draw.rect(METAL4, lx - WIRE / 2, y_end, lx + WIRE / 2, lane + 0.15)
        draw.square(VIA4, lx, lane, VIA_W)
        draw.rect(METAL5, px - 0.15, lane - 0.15, lx + 0.15, lane + 0.15)
        draw.rect(METAL5, px - 0.15, pad_y, px + 0.15, lane + 0.15)
        draw.port_pad(net, px, pad_y, PAD)
        lanes[net] = (lx, y_end, lane)

    # VSS shields on both sides of REFF's riser and between VBP and VFB,
    # where the risers run side by side for 100 um or more, each on an empty
    # place of the spine and fed from the VSS lane carried right. Unshielded,
    # GATE, VBN and VBP, which all follow the supply, put 1.7 to 6 fF each on
    # REFF and VFB and cost 1.4 dB of rejection at 100 kHz.
    vss_x, _, vss_lane = lanes["VSS"]
    pairs = [("GATE", "REFF"), ("REFF", "VBN"), ("VBP", "VFB")]
    shields = [((lanes[a][0] + lanes[b][0]) / 2, min(lanes[a][1], lanes[b][1])) for a, b in pairs]
    draw.rect(METAL5, vss_x - 0.15, vss_lane - 0.15, max(x for x, _ in shields) + 0.15, vss_lane + 0.15)
    for x, bottom in shields:
        draw.square(VIA4, x, vss_lane, VIA_W)
        draw.rect(METAL4, x - WIRE / 2, bottom, x + WIRE / 2, vss_lane + 0.15)


def main(argv):
    return block_main(argv, __doc__.splitlines()[0], build, OUT)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
