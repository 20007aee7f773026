#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# layout_divider.py   layout of ldo_divider
# ---------------------------------------------------------------------------
"""Draw build/gds/ldo_divider.gds.

    $PYTHON_EXE scripts/layout_divider.py [--png build/plots/ldo_divider_layout.png]
"""

import sys

import gdstk

from layout_lib import (ROOT, METAL1, METAL2, METAL3, METAL4, METAL5, VIA1, VIA2, VIA3, VIA4,
                        TOPVIA1, TOPMETAL1, VIA_W, TV1_W, Kit, Drawing, read_subckts, flatten, um,
                        block_main, to_origin)

CELL = "ldo_divider"
OUT = ROOT / "build" / "gds" / f"{CELL}.gds"

# Units along the row, left to right: A in the upper string (VOUT to VFB),
# B in the lower one (VFB to VSS) and D a dummy.
ORDER = "D A B B A A B B A D"

UNIT_PITCH = 3.0
HEAD = 0.28          # PCell: contact heads centred 0.28 um beyond the body
TRACK = 0.3
LEVEL = 0.8
PAD = 6.0
PAD_GAP = 3.0
PIN_TM1, TEXT_TM1 = (126, 2), (126, 25)


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def strings(devices, start, middle, end):
    """The two series strings of the netlist, each in order from its top end."""
    units = [device for device in devices if device[2][0] != device[2][1]]
    used = []

    def walk(net, stop):
        chain = []
        while net != stop:
            device = next(d for d in units if net in d[2][:2] and d not in used)
            used.append(device)
            chain.append(device)
            net = device[2][1] if device[2][0] == net else device[2][0]
        return chain

    return walk(start, middle), walk(middle, end)


def plan(devices, ports):
    """One (top net, bottom net, w, l, dummy) per place of ORDER.

    Each string alternates its units' ends, so its first unit has its top
    end on the top side. A unit beyond the netlist's string (an order that
    disagrees with it) is drawn at the size of the string's last device, so
    that LVS reports the difference instead of the script stopping."""
    top, tap, bottom = ports
    upper, lower = strings(devices, top, tap, bottom)
    dummies = [device for device in devices if device[2][0] == device[2][1]]
    letters = ORDER.split()
    ends = {"A": (top, tap, upper), "B": (tap, bottom, lower)}
    places, seen = [], {"A": 0, "B": 0, "D": 0}
    for letter in letters:
        index = seen[letter]
        seen[letter] += 1
        if letter == "D":
            params = dummies[min(index, len(dummies) - 1)][3]
            places.append((bottom, bottom, um(params["w"]), um(params["l"]), True))
            continue
        first, last, chain = ends[letter]
        count = letters.count(letter)
        nets = [first] + [f"{letter}{k}" for k in range(1, count)] + [last]
        params = chain[min(index, len(chain) - 1)][3]
        pair = (nets[index], nets[index + 1]) if index % 2 == 0 else (nets[index + 1], nets[index])
        places.append((*pair, um(params["w"]), um(params["l"]), False))
    return places


# ---------------------------------------------------------------------------
# Tracks
# ---------------------------------------------------------------------------

def levels(heads):
    """Metal2 track level of each net from its heads (x, net), fewest levels."""
    spans = {}
    for x, net in heads:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    ends, level_of = [], {}
    for net, (low, high) in sorted(spans.items(), key=lambda item: item[1]):
        level = next((k for k, end in enumerate(ends) if low - end > 1.2), len(ends))
        if level == len(ends):
            ends.append(high)
        ends[level] = high
        level_of[net] = level
    return spans, level_of


def channel(draw, heads, spans, level_of, y_of):
    """Metal1 stubs from the heads to their tracks, and the tracks."""
    for x, head_y, net in heads:
        y = y_of(level_of[net])
        reach = 0.245 if y > head_y else -0.245
        draw.rect(METAL1, x - TRACK / 2, head_y, x + TRACK / 2, y + reach)
        draw.square(VIA1, x, y, VIA_W)
    for net, (low, high) in spans.items():
        y = y_of(level_of[net])
        draw.rect(METAL2, low - 0.3, y - TRACK / 2, high + 0.3, y + TRACK / 2)


# ---------------------------------------------------------------------------
# Assembly
# ---------------------------------------------------------------------------

def build():
    subckts = read_subckts([CELL])
    ports = subckts[CELL][0]
    places = plan(flatten(subckts, CELL, ports), ports)
    vss = ports[-1]

    kit = Kit("divider_")
    lib = gdstk.Library(CELL, unit=1e-6, precision=1e-9)
    top = lib.new_cell(CELL)
    draw = Drawing(top)

    # units
    top_heads, bottom_heads = [], []
    for k, (net_top, net_bottom, w, l, dummy) in enumerate(places):
        x = k * UNIT_PITCH
        top.add(gdstk.Reference(kit.cell("rppd", w=f"{w:.4g}u", l=f"{l:.4g}u"), (x, 0.0)))
        centre = x + w / 2
        top_heads.append((centre, l + HEAD, net_top, dummy))
        bottom_heads.append((centre, -HEAD, net_bottom, dummy))

    # Dummy heads join the VSS tracks on top, where the pad's riser starts,
    # and below only where a unit also ends on VSS there. Their straps reach
    # the tap on their own.
    low_vss = any(net == vss and not dummy for _, _, net, dummy in bottom_heads)
    top_heads = [(x, y, net) for x, y, net, _ in top_heads]
    bottom_heads = [(x, y, net) for x, y, net, dummy in bottom_heads if not dummy or low_vss]

    # channels above and below the row
    row_top = max(y for _, y, _ in top_heads)
    spans_top, level_top = levels([(x, net) for x, _, net in top_heads])
    spans_bottom, level_bottom = levels([(x, net) for x, _, net in bottom_heads])
    y_top = lambda level: row_top + 0.8 + level * LEVEL
    y_bottom = lambda level: -HEAD - 0.8 - level * LEVEL
    channel(draw, top_heads, spans_top, level_top, y_top)
    channel(draw, bottom_heads, spans_bottom, level_bottom, y_bottom)

    # substrate tap and dummy straps
    row_right = (len(places) - 1) * UNIT_PITCH + places[-1][2]
    tap_y = y_bottom(max(level_bottom.values(), default=0)) - 1.6
    top.add(gdstk.Reference(kit.cell("ptap1", w=f"{row_right:.3f}u", l="1u"), (0.0, tap_y)))
    for k, (_, _, w, l, dummy) in enumerate(places):
        if dummy:
            x = k * UNIT_PITCH
            draw.rect(METAL1, x + 0.02, tap_y + 0.5, x + w - 0.02, l + 0.43)

    # pads on TopMetal1 along the top edge, one Metal4 jog per port
    pad_y = y_top(max(level_top.values())) + 1.5
    step = max(PAD + PAD_GAP, (row_right - PAD) / (len(ports) - 1))
    for index, net in enumerate(ports):
        pad_x = PAD / 2 + index * step
        jog_y = pad_y + 1.0 + 2.0 * index
        riser_x = min((x for x, _, n in top_heads if n == net), key=lambda x: abs(x - pad_x))
        track_y = y_top(level_top[net])
        draw.square(VIA2, riser_x, track_y, VIA_W)
        draw.rect(METAL3, riser_x - TRACK / 2, track_y - 0.25, riser_x + TRACK / 2, jog_y + 0.25)
        draw.square(VIA3, riser_x, jog_y, VIA_W)
        draw.rect(METAL4, min(riser_x, pad_x) - 0.25, jog_y - TRACK / 2, max(riser_x, pad_x) + 0.25, jog_y + TRACK / 2)
        draw.square(VIA4, pad_x, jog_y, VIA_W)
        draw.square(METAL5, pad_x, jog_y, TV1_W + 0.2)
        draw.square(TOPVIA1, pad_x, jog_y, TV1_W)
        for layer in (TOPMETAL1, PIN_TM1):
            draw.rect(layer, pad_x - PAD / 2, pad_y, pad_x + PAD / 2, pad_y + PAD)
        top.add(gdstk.Label(net, (pad_x, pad_y + PAD / 2), layer=TEXT_TM1[0], texttype=TEXT_TM1[1]))

    to_origin(top)
    lib.add(*top.dependencies(True))
    return lib


def main(argv):
    return block_main(argv, __doc__.splitlines()[0], build, OUT)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
