#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# layout_bias.py   layout of ldo_bias from the kit's PCells
# ---------------------------------------------------------------------------
"""Draw build/gds/ldo_bias.gds.

    $PYTHON_EXE scripts/layout_bias.py [--png doc/img/ldo_bias_layout.png]
"""

import re
import sys

import gdstk

from layout_lib import (ROOT, METAL2, METAL3, METAL4, METAL5, VIA2, VIA3, VIA4, TOPVIA1, TOPMETAL1,
                        NWELL, TGO, VIA_W, TV1_W, WIRE, PITCH, SD_PITCH, ROW_GAP, TAP_W, Kit,
                        Drawing, fingers, draw_mos, tap_strip, read_subckts, um, block_main,
                        to_origin)

OUT = ROOT / "build" / "gds" / "ldo_bias.gds"
CELL = "ldo_bias"
PORTS = ["VIN", "EN", "VBP", "VBN", "ENA", "ENB", "VSS"]
PIN_TM1, TEXT_TM1 = (126, 2), (126, 25)

# Pads left to right: the bias lines at one end and the logic at the other,
# with the rails between them. The spine keeps the same order.
PAD_ORDER = ["VBN", "VBP", "VSS", "VIN", "EN", "ENA", "ENB"]
PAD        = 6.0        # TopMetal1 pad side
PAD_GAP    = 5.0        # between pads of one group
GROUP_GAP  = 12.0       # between the bias pads, the rails and the logic pads
FAN_PITCH  = 1.5        # Metal5 fan-out from the spine to the pads
FAN_WIDTH  = 0.6

BAR_PITCH  = 1.5        # resistor bars side by side: SalBlock 0.9 wide, Sal.b 0.42
BAR_GAP    = 3.0        # between the rppd and rhigh arrays
BAR_FOOT   = 0.61       # PCell head below the bar
LANE_GAP   = 1.0        # between two local nets that share a track
MIN_TRACKS = 2          # keeps the thick-oxide marks of two rows 0.86 um apart (TGO.e)

HALF_OF_RPPD = "LBLSLBLLBLSBL"      # rppd array, left half; the right half mirrors it

QUIET = ("VIN", "VSS")
TIMED = ("ENPD", "DLY")             # RC nodes of the kick window and the ready filter
LOGIC = {"EN", "ENN", "ENP", "SK", "RDYN", "RDYP", "RUNN", "GON", "VBNOK", "DLYN", "ENA", "ENB"}


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def flatten(subckts, cell, nets, prefix="", values=None):
    """Devices as (name, model, nets, params) with nets of the top level and
    the subcircuits' parameters (wp, wn) filled in."""
    words, lines = subckts[cell]
    ports = [word for word in words if "=" not in word]
    scope = dict(word.split("=") for word in words if "=" in word)
    scope.update(values or {})
    mapping = dict(zip(ports, nets))
    local = lambda net: mapping.get(net, prefix + net)
    fill = lambda text: re.sub(r"\{(\w+)\}", lambda m: scope[m[1]], text)
    devices = []
    for line in lines:
        params = {key: fill(value) for key, value in (word.split("=") for word in line if "=" in word)}
        plain = [word for word in line if "=" not in word]
        model = plain[-1]
        if model in subckts:
            devices += flatten(subckts, model, [local(n) for n in plain[1:-1]],
                               prefix + plain[0].lower() + ".", params)
        else:
            devices.append((prefix + plain[0].lower(), model, [local(n) for n in plain[1:-1]], params))
    return devices


def split(devices, name, parts):
    """Device `name` as `parts` equal units in parallel (merged by LVS)."""
    dev = devices[name]
    w = um(dev[3]["w"]) / parts
    return [(f"{name}_{k}", dev[1], dev[2], {**dev[3], "w": f"{w:.4g}u"}) for k in range(parts)]


def dummy(model, net, w="4u", l="4u"):
    return ("dummy", model, [net] * 4, {"w": w, "l": l})


def string_bars(devices, prefix):
    """The units of one series string in order, each as (name, model, w, l,
    bottom net, top net). Nodes alternate between the bottom and the top of
    the bars, so that every node of the string lies on one side only."""
    units = sorted((d for n, d in devices.items() if re.fullmatch(prefix + r"\d+", n)),
                   key=lambda d: int(re.search(r"\d+$", d[0])[0]))
    side = {units[0][2][0]: 0}
    bars = []
    for name, model, nets, params in units:
        a, b = nets[:2]
        if a in side:
            side[b] = 1 - side[a]
        else:
            side[a] = 1 - side[b]
        bottom, top = (a, b) if side[a] == 0 else (b, a)
        bars.append((name, model, um(params["w"]), um(params["l"]), bottom, top))
    return bars


# ---------------------------------------------------------------------------
# Plan
# ---------------------------------------------------------------------------

def rppd_array(devices):
    """The 26 rppd units of Rs, the detector's string and R_L side by side.

    Each string's units lie mirror-symmetric about the centre of the array,
    so the ratios R_L/Rs and R_B/Rs hold against a gradient. R_L's three
    units below the hysteresis tap take a centre slot and a mirrored pair
    around it, off the centre by a sixth of a slot."""
    rs = string_bars(devices, "xrs")
    rb = string_bars(devices, "xrb")
    rl = string_bars(devices, "xrl")
    order = HALF_OF_RPPD + HALF_OF_RPPD[::-1]
    assert (order.count("S"), order.count("B"), order.count("L")) == (len(rs), len(rb), len(rl))
    centre = len(order) // 2
    low = {centre - 4: rl[-3], centre - 1: rl[-2], centre + 3: rl[-1]}
    assert all(order[slot] == "L" for slot in low)
    queues = {"S": list(rs), "B": list(rb), "L": rl[:-3]}
    slots = [low[k] if k in low else queues[kind].pop(0) for k, kind in enumerate(order)]
    end = ("dummy", "rppd", rs[0][2], rs[0][3], "VSS", "VSS")
    return [end, *slots, end]


def rhigh_array(devices):
    rk = string_bars(devices, "xrk")
    end = ("dummy", "rhigh", rk[0][2], rk[0][3], "VSS", "VSS")
    return [end, *rk, end]


def plan(devices):
    """The leak device's row, the stack of MOS rows (bottom to top) as
    (well net, finger limit in um, devices), and the resistor arrays."""
    take = lambda *names: [devices[n] for n in names]
    pick = lambda test: [d for n, d in devices.items() if test(n, d)]
    nmos_dummy = dummy("sg13_hv_nmos", "VSS")
    pmos_dummy = dummy("sg13_hv_pmos", "VIN")
    m3a, m3b = split(devices, "xm3", 2)
    m4a, m4b = split(devices, "xm4", 2)
    loop_a, loop_b = split(devices, "xmli", 2)
    nfa, nfb = split(devices, "xmnf", 2)

    # M1 in the middle with its two nearest copies (VBP feed, start-up
    # sense), then the eight M2 units mirrored about it, then the detector's
    # replica the same way
    m2 = take(*(f"xm2{c}" for c in "abcdefgh"))
    mb = take(*(f"xmb{c}" for c in "abcdefgh"))
    beta_n = [nmos_dummy, *mb[:4], *m2[:4], *take("xmpf", "xm1", "xms2"), *m2[4:], *mb[4:], nmos_dummy]

    # M3/M4 ABBA, with the VBN feed and the lockout's copy split around them
    beta_p = [pmos_dummy, *take("xmdc", "xmlp", "xmqp"), loop_a, nfa, m3a, m4a, m4b, m3b, nfb, loop_b,
              *take("xmpd", "xmbp"), pmos_dummy]

    # The gates lie at the left, and the disable switches and the single
    # analog devices at the right, where the tracks of their slow nodes are
    # short. The ready filter (XMDP, XMDN, XI6) ends each row, beside its
    # capacitor, because every femtofarad on DLY lengthens the filter.
    startup = ["xms1", "xmse"]
    analog_n = ["xmkr", "xms3a", "xms3b", "xmlh", "xmlw", "xmlon", "xmlc", "xmqn", "xmnd", "xmdn", "xi6.xn"]
    analog_p = ["xmle", "xmld", "xmlo", "xmdp", "xi6.xp"]
    kind = lambda d, k: d[1] == f"sg13_hv_{k}"
    gates = lambda k: pick(lambda n, d: "." in n and n not in analog_n + analog_p and kind(d, k))
    switches = lambda k: pick(lambda n, d: n.startswith("xsw") and kind(d, k))

    stack = [
        ("VSS", 4.1, gates("nmos") + switches("nmos") + take(*analog_n)),
        ("VIN", 4.1, gates("pmos") + switches("pmos") + beta_p + take(*analog_p)),
        ("VSS", 4.1, beta_n),
    ]
    return ("VIN", 4.1, take(*startup)), stack, [rppd_array(devices), rhigh_array(devices)]


def row_width(well, most, row):
    width = 0.0
    for _, _, _, params in row:
        w, l = um(params["w"]), um(params["l"])
        width += fingers(w, most) * (l + SD_PITCH) + 0.3 + ROW_GAP
    return width


def arrays_width(arrays):
    return sum(len(group) * BAR_PITCH for group in arrays) + BAR_GAP * (len(arrays) - 1)


def channel_nets(startup, stack, arrays):
    """The nets of every channel, in the order the channels are drawn."""
    rows = [startup, *stack]
    mos = [{net for d in row for net in d[2][:3]} | {well} for well, _, row in rows]
    bars = [bar for group in arrays for bar in group]
    return [*mos, {bar[4] for bar in bars}, {bar[5] for bar in bars}]


def placed_names(rows, arrays):
    items = [item for _, _, row in rows for item in row] + [bar for group in arrays for bar in group]
    return {re.sub(r"_\d+$", "", item[0]) for item in items} - {"dummy"}


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

def draw_bar(kit, draw, x, y, model, w, l, bottom, top):
    """A resistor standing along y at (x, y); its bottom terminal falls to the
    channel below and its top terminal rises to the channel above."""
    cell = kit.cell(model, w=f"{w:.4g}u", l=f"{l:.4g}u")
    draw.top.add(gdstk.Reference(cell, (x, y + BAR_FOOT)))
    cx = x + w / 2
    draw.via1(cx, y + BAR_FOOT - 0.28)
    draw.sinkers.append((cx, y + BAR_FOOT - 0.28, bottom))
    draw.via1(cx, y + BAR_FOOT + l + 0.28)
    draw.risers.append((cx, y + BAR_FOOT + l + 0.28, top))
    return l + 2 * BAR_FOOT


def mos_row(kit, draw, x0, y, well, most, row):
    """A row of MOS over its tap strip; returns its top and its boxes of
    NWell and thick oxide."""
    y_dev = y + TAP_W + 1.0
    x, height = x0, 0.0
    for _, model, nets, params in row:
        x, h = draw_mos(kit, draw, x, y_dev, model, nets, um(params["w"]), um(params["l"]), most)
        x += ROW_GAP
        height = max(height, h)
    tap_strip(kit, draw, x0, x, y, well)
    top_y = y_dev + height + 0.6
    well_box = (x0 - 1.0, y - 1.0, x + 1.0, top_y + 0.1) if well == "VIN" else None
    return top_y, well_box, (x0 - 1.2, y - 1.2, x + 1.2, top_y + 0.3)


def is_logic(net):
    return net in LOGIC or "." in net


def spaced(nets):
    """Lines in order, None for an empty place: the analog nets with an empty
    place between any two, the timed ones first, then the rails, then the
    logic nets side by side."""
    analog = sorted((n for n in nets if n not in QUIET and not is_logic(n)), key=lambda n: (n not in TIMED, n))
    order = []
    for net in analog:
        order += [None, net] if order else [net]
    order += [None] if order else []
    order += [net for net in QUIET if net in nets]
    order += sorted(n for n in nets if is_logic(n))
    return order


def lanes(spans):
    """Local nets packed onto shared tracks: {net: lane}, first fit by left end."""
    ends, lane_of = [], {}
    for net, (x0, x1) in sorted(spans.items(), key=lambda item: item[1]):
        free = [k for k, end in enumerate(ends) if end + LANE_GAP < x0]
        k = free[0] if free else len(ends)
        ends[k:k + 1] = [x1]
        lane_of[net] = k
    return lane_of


def places(risers, spread):
    """Place of each net's track in a channel: one per net that reaches the
    spine, and shared ones for the nets that stay in the channel. Returns
    {net: place} and the number of places."""
    xs = {}
    for rx, _, net in risers:
        xs.setdefault(net, []).append(rx)
    order = spaced({net for net in xs if net in spread})
    place = {net: k for k, net in enumerate(order) if net is not None}
    local = lanes({net: (min(x), max(x)) for net, x in xs.items() if net not in spread})
    first = len(order) + (1 if order and local else 0)
    place.update({net: first + k for net, k in local.items()})
    return place, max(first + (max(local.values()) + 1 if local else 0), MIN_TRACKS)


def channel(draw, risers, base, spread):
    """Metal3 tracks from `base` up, each riser on Metal2 to its track.
    Returns the tracks as (net, y, [x]) and the top of the channel."""
    place, count = places(risers, spread)
    track_y = {net: base + 0.3 + k * PITCH for net, k in place.items()}
    for rx, ry, net in risers:
        ty = track_y[net]
        draw.rect(METAL2, rx - 0.1, min(ry, ty) - 0.145, rx + 0.1, max(ry, ty) + 0.145)
        draw.square(VIA2, rx, ty, VIA_W)
    tracks = [(net, ty, [rx for rx, _, n in risers if n == net]) for net, ty in track_y.items()]
    return tracks, base + 0.3 + count * PITCH


def pad(draw, net, x, y):
    """A TopMetal1 pad over a Metal5 landing with four TopVia1, labelled."""
    draw.rect(METAL5, x - 1.1, y - 1.1, x + 1.1, y + 1.1)
    for dx in (-0.42, 0.42):
        for dy in (-0.42, 0.42):
            draw.square(TOPVIA1, x + dx, y + dy, TV1_W)
    draw.square(TOPMETAL1, x, y, PAD)
    draw.square(PIN_TM1, x, y, PAD)
    draw.top.add(gdstk.Label(net, (x, y), layer=TEXT_TM1[0], texttype=TEXT_TM1[1]))


# ---------------------------------------------------------------------------
# Assembly
# ---------------------------------------------------------------------------

def build():
    subckts = read_subckts([CELL])
    flat = flatten(subckts, CELL, PORTS)
    devices = {d[0]: d for d in flat}
    caps = [d for d in flat if d[1] == "cap_cmim"]
    startup, stack, arrays = plan(devices)
    missing = set(devices) - placed_names([startup, *stack], arrays) - {d[0] for d in caps}
    assert not missing, f"devices left out of the plan: {sorted(missing)}"

    # nets in more than one channel, the ports and the plates reach the spine
    count = {}
    for nets in channel_nets(startup, stack, arrays):
        for net in nets:
            count[net] = count.get(net, 0) + 1
    cap_nets = {net for cap in caps for net in cap[2]}
    spread = {net for net, n in count.items() if n > 1} | set(PORTS) | cap_nets

    kit = Kit("bias_")
    lib = gdstk.Library(CELL, unit=1e-6, precision=1e-9)
    top = lib.new_cell(CELL)
    draw = Drawing(top)
    draw.sinkers = []
    channels, wells, oxide = [], [], []

    # Floor plan: the leak device alone along the bottom, because its 250 um
    # set the width. Above it, from the left, the resistor arrays, the stack
    # of MOS rows and the MIM column, which ends at the spine. The stack's
    # tracks pass under the MIM column, and the arrays' channels lie below
    # and above that band, across its whole width.
    stack_width = max(row_width(*row) for row in stack)
    cap_column = max(um(c[3]["w"]) for c in caps) + 6.0
    x_right = 2.0 + max(row_width(*startup), arrays_width(arrays) + 4.0 + stack_width + cap_column)
    stack_right = x_right - cap_column

    # leak device and its switch
    top_y, well_box, oxide_box = mos_row(kit, draw, x_right - row_width(*startup), 0.0, *startup)
    wells.append(well_box)
    oxide.append(oxide_box)
    tracks, y = channel(draw, draw.risers, top_y + 0.6, spread)
    channels.append(tracks)
    draw.risers = []

    # resistor arrays over their lower channel
    bars_x = stack_right - stack_width - 4.0 - arrays_width(arrays)
    x, bars = bars_x, []
    for group in arrays:
        for _, model, w, l, bottom, top_net in group:
            bars.append((x, model, w, l, bottom, top_net))
            x += BAR_PITCH
        x += BAR_GAP - BAR_PITCH
    _, below = places([(bx + w / 2, 0.0, bottom) for bx, _, w, _, bottom, _ in bars], spread)
    band_y = y + 0.6 + 0.3 + below * PITCH + 0.6
    bars_top = band_y
    for bx, model, w, l, bottom, top_net in bars:
        bars_top = max(bars_top, band_y + draw_bar(kit, draw, bx, band_y, model, w, l, bottom, top_net))
    tracks, _ = channel(draw, draw.sinkers, y + 0.6, spread)
    channels.append(tracks)
    bar_tops, draw.risers = draw.risers, []

    # stack of MOS rows, each with its channel
    y = band_y + 1.2
    for well, most, row in stack:
        top_y, well_box, oxide_box = mos_row(kit, draw, stack_right - row_width(well, most, row), y, well, most, row)
        wells.append(well_box)
        oxide.append(oxide_box)
        tracks, y = channel(draw, draw.risers, top_y + 0.6, spread)
        channels.append(tracks)
        draw.risers = []
        y += 0.6

    # the arrays' upper channel, above the stack
    tracks, rows_top = channel(draw, bar_tops, max(y, bars_top + 0.6), spread)
    channels.append(tracks)

    for box in wells:
        if box is not None:
            draw.rect(NWELL, *box)
    for box in oxide:
        draw.rect(TGO, *box)

    # spine, in the pads' order: the bias lines, the analog nets, the rails,
    # the logic nets and the logic ports
    inner = spread - set(PORTS)
    analog = spaced({net for net in inner if not is_logic(net)})
    logic = sorted(net for net in inner if is_logic(net))
    order = ["VBN", None, "VBP", None, *analog, None, "VSS", "VIN", *logic, "EN", "ENA", "ENB"]
    spine_x0 = x_right + 3.0
    spine = {net: spine_x0 + k * PITCH for k, net in enumerate(order) if net is not None}
    points = {net: [] for net in spine}
    for tracks in channels:
        for net, ty, xs in tracks:
            right = spine[net] if net in spine else max(xs)
            draw.rect(METAL3, min(xs) - 0.145, ty - WIRE / 2, right + 0.145, ty + WIRE / 2)
            if net in spine:
                draw.square(VIA3, spine[net], ty, VIA_W)
                points[net].append(ty)

    # MIM capacitors in a column beside the spine; plates to their lines on Metal5
    cx, cy = stack_right + 1.0, band_y
    for _, _, (plate_top, plate_bottom), params in caps:
        w, l = um(params["w"]), um(params["l"])
        cell = kit.cell("cmim", w=f"{w:.4g}u", l=f"{l:.4g}u")
        top.add(gdstk.Reference(cell, (cx, cy + 0.6)))
        yb = cy + 0.6 + 1.0
        draw.rect(METAL5, cx + w, yb - 0.3, spine[plate_bottom] + 0.3, yb + 0.3)
        draw.square(VIA4, spine[plate_bottom], yb, VIA_W)
        points[plate_bottom].append(yb)
        # top plate out on TopMetal1 to a landing right of the cap
        yt = cy + 0.6 + l / 2
        land = cx + w + 0.6 + 1.5
        draw.rect(TOPMETAL1, cx + w / 2, yt - 0.82, land + 0.82, yt + 0.82)
        draw.square(TOPVIA1, land, yt, TV1_W)
        draw.rect(METAL5, land - 0.31, yt - 0.31, spine[plate_top] + 0.3, yt + 0.31)
        draw.square(VIA4, spine[plate_top], yt, VIA_W)
        points[plate_top].append(yt)
        cy += l + 1.2 + 4.0

    # pads on the top edge, reached from the spine by a Metal5 fan-out
    centres, x = {}, max(spine.values()) + 1.0
    for k, net in reversed(list(enumerate(PAD_ORDER))):
        x -= PAD / 2
        centres[net] = x
        x -= PAD / 2 + (GROUP_GAP if k in (2, 4) else PAD_GAP)
    # A port whose pad lies left of its line turns lower than the ports to
    # its right, and one whose pad lies right turns lower than those to its
    # left, so that no two Metal5 legs cross.
    going_left = [net for net in PAD_ORDER if centres[net] < spine[net]]
    going_right = [net for net in PAD_ORDER if centres[net] >= spine[net]]
    turns = going_left + going_right[::-1]
    fan_y0 = rows_top + 1.0
    pad_y = fan_y0 + len(turns) * FAN_PITCH + 2.0 + PAD / 2
    for k, net in enumerate(turns):
        h = fan_y0 + k * FAN_PITCH
        lx, px = spine[net], centres[net]
        points[net].append(h)
        draw.square(VIA4, lx, h, VIA_W)
        draw.rect(METAL5, min(lx, px) - FAN_WIDTH / 2, h - FAN_WIDTH / 2, max(lx, px) + FAN_WIDTH / 2, h + FAN_WIDTH / 2)
        draw.rect(METAL5, px - FAN_WIDTH / 2, h - FAN_WIDTH / 2, px + FAN_WIDTH / 2, pad_y)
        pad(draw, net, px, pad_y)

    for net, lx in spine.items():
        ys = points[net]
        y0, y1 = min(ys), max(max(ys), min(ys) + 1.0)
        draw.rect(METAL4, lx - WIRE / 2, y0 - 0.145, lx + WIRE / 2, y1 + 0.145)

    to_origin(top)
    lib.add(*top.dependencies(True))
    return lib


def main(argv):
    return block_main(argv, __doc__.splitlines()[0], build, OUT)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
