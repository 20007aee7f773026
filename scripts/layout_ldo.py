#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# layout_ldo.py   the LDO hard macro: blocks, wiring, pins and LEF
# ---------------------------------------------------------------------------
"""Draw build/gds/ldo.gds and build/lef/ldo.lef from the drawn blocks.

    $PYTHON_EXE scripts/layout_ldo.py [--png doc/img/ldo_layout.png]

The blocks stand in two rows with a wiring channel between them. The lower
row (soft-start, divider, core, bias) faces the channel with its pads, and
the output capacitor above it is mirrored so that its pads face down. The
pass device stands in the upper row at the left, where VIN and VOUT leave
the macro on TopMetal2 bars laid over its own TopMetal1 bars.

Every block keeps TopMetal2 free. Each pad rises or falls on a TopMetal2
line to a TopMetal1 track of its net in the channel, one track a net, so
lines cross tracks but never each other; the script checks the spacing of
every pair of lines and stops on a conflict. Pins are TopMetal2, at the
left edge (VIN, VOUT, VSS, VREF) and the right edge (EN).
"""

import argparse
import sys
from pathlib import Path

import gdstk

from layout_lib import ROOT, picture

OUT = ROOT / "build" / "gds" / "ldo.gds"
LEF = ROOT / "build" / "lef" / "ldo.lef"

# GDS layers
TOPMETAL1, PIN_TM1, TEXT_TM1 = (126, 0), (126, 2), (126, 25)
TOPVIA2, TOPMETAL2, PIN_TM2, TEXT_TM2 = (133, 0), (134, 0), (134, 2), (134, 25)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal1": TOPMETAL1, "TopMetal2": TOPMETAL2}

# Rules (kit DRC deck, um)
TM_SPACE = 2.0          # TM2.b; TM1.b is 1.64
WIDE, WIDE_RUN, WIDE_SPACE = 2.5, 50.0, 5.0     # TM2.bR
TV2 = 0.90              # TV2.a
TV2_SPACE = 1.06        # TV2.b
TV2_ENCLOSURE = 0.50    # TV2.c, TV2.d

# ---------------------------------------------------------------------------
# Plan
# ---------------------------------------------------------------------------

GAP = 12.0              # between blocks
EDGE = 4.0              # from the outermost block to the macro's edge
PIN = 10.0              # length of a pin along its line, from the edge
SIGNAL = 3.0            # TopMetal1 track and TopMetal2 line of a signal
POWER = 10.0            # VIN, VOUT and VSS: 20 mA at 7.5 mA/um of TopMetal1
                        # (SG13G2 process specification, maximum current
                        # densities, halved for 125 C) with margin
POWER_NETS = ("VIN", "VOUT", "VSS")
LOWER = ("ldo_softstart", "ldo_divider", "ldo_core", "ldo_bias")
# tracks from the lower row up: the filtered reference and the feedback next
# to VSS and the quiet bias lines, GATE and the supply at the top beside the
# pass device
TRACKS = ("VREF", "REFF", "VSS", "VFB", "ENB", "EN", "VBN", "VBP", "ENA", "VOUT", "GATE", "VIN")
# the soft-start's REF port is the macro's VREF
RENAMED = {("ldo_softstart", "REF"): "VREF"}


def read_leaf(name):
    """The block's cells, renamed apart from every other block's, and its pads
    as {net: [box]} from the TopMetal1 pins labelled in its top cell."""
    lib = gdstk.read_gds(str(ROOT / "build" / "gds" / f"{name}.gds"))
    top = next(cell for cell in lib.cells if cell.name == name)
    for cell in lib.cells:
        if cell is not top:
            cell.name = f"{name}__{cell.name}"
    (x0, y0), _ = top.bounding_box()
    pads = {}
    pins = [p for p in top.polygons if (p.layer, p.datatype) == PIN_TM1]
    for label in top.labels:
        if (label.layer, label.texttype) != TEXT_TM1:
            continue
        box = next(p.bounding_box() for p in pins if p.contain(label.origin))
        net = RENAMED.get((name, label.text), label.text)
        pads.setdefault(net, []).append((box[0][0] - x0, box[0][1] - y0, box[1][0] - x0, box[1][1] - y0))
    return lib.cells, top, (x0, y0), pads


class Macro:
    def __init__(self):
        self.lib = gdstk.Library("ldo", unit=1e-6, precision=1e-9)
        self.top = self.lib.new_cell("ldo")
        self.lines = []         # (net, x0, y0, x1, y1) TopMetal2 lines
        self.pins = []          # (net, box)
        self.lengths = {}       # net: um of track and lines, for the estimated loads

    def rect(self, layer, x0, y0, x1, y1):
        self.top.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                     layer=layer[0], datatype=layer[1]))

    def vias(self, x0, y0, x1, y1):
        """TopVia2 at the densest pitch inside the overlap of a line and a pad."""
        pitch = TV2 + TV2_SPACE
        for lo, hi, axis in ((x0, x1, "x"), (y0, y1, "y")):
            if hi - lo < TV2 + 2 * TV2_ENCLOSURE - 1e-6:
                raise SystemExit(f"no room for TopVia2 in {x0:.2f},{y0:.2f} {x1:.2f},{y1:.2f}")
        nx = int((x1 - x0 - 2 * TV2_ENCLOSURE - TV2) // pitch) + 1
        ny = int((y1 - y0 - 2 * TV2_ENCLOSURE - TV2) // pitch) + 1
        cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
        for i in range(nx):
            for j in range(ny):
                x = cx + (i - (nx - 1) / 2) * pitch
                y = cy + (j - (ny - 1) / 2) * pitch
                self.rect(TOPVIA2, x - TV2 / 2, y - TV2 / 2, x + TV2 / 2, y + TV2 / 2)

    def line(self, net, x0, y0, x1, y1):
        self.rect(TOPMETAL2, x0, y0, x1, y1)
        self.lines.append((net, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def check(self):
        """Every pair of TopMetal2 lines of different nets is apart by TM2.b,
        or by TM2.bR where one is wide and they run side by side for long."""
        for k, (net, *a) in enumerate(self.lines):
            for other, *b in self.lines[k + 1:]:
                run = max(min(a[2], b[2]) - max(a[0], b[0]), min(a[3], b[3]) - max(a[1], b[1]))
                wide = max(min(a[2] - a[0], a[3] - a[1]), min(b[2] - b[0], b[3] - b[1])) > WIDE
                space = WIDE_SPACE if wide and run > WIDE_RUN else TM_SPACE
                if net != other and a[0] < b[2] + space and b[0] < a[2] + space \
                        and a[1] < b[3] + space and b[1] < a[3] + space:
                    raise SystemExit(f"TopMetal2 of {net} and {other} too close: {a} {b}")


def build():
    macro = Macro()
    leaves = {name: read_leaf(name) for name in ("ldo_core", "ldo_pass", "ldo_cout", "ldo_divider",
                                                   "ldo_bias", "ldo_softstart")}
    size = {}
    for name, (cells, top, _, _) in leaves.items():
        (x0, y0), (x1, y1) = top.bounding_box()
        size[name] = (x1 - x0, y1 - y0)
        macro.lib.add(*cells)

    place, pads = {}, []          # name: (x, y, mirrored); (net, box, facing)
    # lower row, pads up, the blocks' tops in line so that their pad lines
    # are short
    lower_top = EDGE + max(size[name][1] for name in LOWER)
    x = PIN + TM_SPACE + GAP
    for name in LOWER:
        place[name] = (x, lower_top - size[name][1], False)
        x += size[name][0] + GAP
    for name in LOWER:
        px, py, _ = place[name]
        pads += [(net, (px + a, py + b, px + c, py + d), "up")
                 for net, boxes in leaves[name][3].items() for a, b, c, d in boxes]

    # channel
    pitch = SIGNAL + TM_SPACE
    track_y, y = {}, lower_top + GAP
    for net in TRACKS:
        width = POWER if net in POWER_NETS else SIGNAL
        track_y[net] = (y, y + width)
        y += width + TM_SPACE
    channel_top = y - TM_SPACE + GAP

    # upper row: the pass device at the left, clear of the lower row's pad
    # lines, and the output capacitor mirrored beside it
    pass_pads = leaves["ldo_pass"][3]
    small = [box for net in ("GATE", "ENA", "VSS") for box in pass_pads[net]]
    taken = [(box[0], box[2]) for _, box, _ in pads]
    pass_x = EDGE
    while any(a < pass_x + box[2] + TM_SPACE + 1 and pass_x + box[0] < b + TM_SPACE + 1
              for box in small for a, b in taken):
        pass_x += 0.5
    place["ldo_pass"] = (pass_x, channel_top, False)
    place["ldo_cout"] = (pass_x + size["ldo_pass"][0] + GAP, channel_top, True)
    for name in ("ldo_pass", "ldo_cout"):
        px, py, mirrored = place[name]
        height = size[name][1]
        for net, boxes in leaves[name][3].items():
            for a, b, c, d in boxes:
                box = (px + a, py + height - d, px + c, py + height - b) if mirrored else (px + a, py + b, px + c, py + d)
                if name == "ldo_pass" and net in ("VIN", "VOUT"):
                    continue
                pads.append((net, box, "down"))

    # instances
    for name, (x, y, mirrored) in place.items():
        x0, y0 = leaves[name][2]
        if mirrored:
            macro.top.add(gdstk.Reference(leaves[name][1], (x - x0, y + size[name][1] + y0), x_reflection=True))
        else:
            macro.top.add(gdstk.Reference(leaves[name][1], (x - x0, y - y0)))

    # pad lines to the tracks
    reach = {}
    for net, (x0, y0, x1, y1), facing in pads:
        t0, t1 = track_y[net]
        # rails at their pad's width where a block draws them wide for its
        # current; a small block's rail pad takes a signal line
        width = x1 - x0 if net in POWER_NETS and x1 - x0 >= 8.0 else SIGNAL
        cx = (x0 + x1) / 2
        macro.rect(TOPMETAL2, x0, y0, x1, y1)
        macro.vias(x0, y0, x1, y1)
        if facing == "up":
            macro.line(net, cx - width / 2, y0, cx + width / 2, t1)
        else:
            macro.line(net, cx - width / 2, t0, cx + width / 2, y1)
        macro.lines.append((net, x0, y0, x1, y1))
        macro.vias(cx - width / 2, t0, cx + width / 2, t1)
        reach.setdefault(net, []).extend([cx - width / 2, cx + width / 2])

    # VIN and VOUT of the pass device: TopMetal2 bars over its TopMetal1 bars,
    # out to the left edge, each with one drop to its track. The VOUT bar
    # ends before the VIN drop, which passes over the pass device's own
    # TopMetal1 VOUT bar only.
    px, py, _ = place["ldo_pass"]
    (vx0, vy0, vx1, vy1), = pass_pads["VOUT"]
    (ix0, iy0, ix1, iy1), = pass_pads["VIN"]
    # the two TopMetal2 bars are narrowed on their facing sides to the 5 um
    # that TM2.bR asks of wide lines side by side
    trim = max(0.0, (WIDE_SPACE - (iy0 - vy1)) / 2)
    vy1, iy0 = vy1 - trim, iy0 + trim
    vout_drop = px + vx0 + POWER / 2 + GAP
    vin_drop = vout_drop + POWER + 3 * TM_SPACE
    macro.line("VOUT", 0, py + vy0, vout_drop + POWER / 2, py + vy1)
    macro.vias(px + vx0, py + vy0, vout_drop + POWER / 2, py + vy1)
    macro.line("VOUT", vout_drop - POWER / 2, track_y["VOUT"][0], vout_drop + POWER / 2, py + vy1)
    macro.vias(vout_drop - POWER / 2, track_y["VOUT"][0], vout_drop + POWER / 2, track_y["VOUT"][1])
    macro.line("VIN", 0, py + iy0, vin_drop + SIGNAL / 2, py + iy1)
    macro.vias(px + ix0, py + iy0, vin_drop + SIGNAL / 2, py + iy1)
    macro.line("VIN", vin_drop - SIGNAL / 2, track_y["VIN"][0], vin_drop + SIGNAL / 2, py + iy0 + 1)
    macro.vias(vin_drop - SIGNAL / 2, track_y["VIN"][0], vin_drop + SIGNAL / 2, track_y["VIN"][1])
    reach["VOUT"] += [vout_drop - POWER / 2, vout_drop + POWER / 2]
    reach["VIN"] += [vin_drop - SIGNAL / 2, vin_drop + SIGNAL / 2]
    macro.pins += [("VOUT", (0, py + vy0, PIN, py + vy1)), ("VIN", (0, py + iy0, PIN, py + iy1))]

    # tracks, and the pins on the channel's ends
    width = max(place[name][0] + size[name][0] for name in place) + EDGE
    for net in ("VSS", "VREF"):
        reach[net].append(0)
    reach["EN"].append(width)
    for net, (t0, t1) in track_y.items():
        macro.rect(TOPMETAL1, min(reach[net]), t0, max(reach[net]), t1)
    for net, edge in (("VSS", 0), ("VREF", 0), ("EN", width)):
        t0, t1 = track_y[net]
        x0, x1 = (edge, edge + PIN) if edge == 0 else (edge - PIN, edge)
        macro.line(net, x0, t0, x1, t1)
        macro.vias(x0, t0, x1, t1)
        macro.pins.append((net, (x0, t0, x1, t1)))
    macro.check()
    for net, (t0, t1) in track_y.items():
        macro.lengths[net] = max(reach[net]) - min(reach[net]) + sum(
            max(x1 - x0, y1 - y0) for other, x0, y0, x1, y1 in macro.lines if other == net)

    for net, (x0, y0, x1, y1) in macro.pins:
        macro.rect(PIN_TM2, x0, y0, x1, y1)
        macro.top.add(gdstk.Label(net, ((x0 + x1) / 2, (y0 + y1) / 2), layer=TEXT_TM2[0], texttype=TEXT_TM2[1]))
    height = max(place[name][1] + size[name][1] for name in place) + EDGE
    return macro, (width, height), place


# ---------------------------------------------------------------------------
# LEF abstract
# ---------------------------------------------------------------------------

def lef(macro, outline):
    """Size, pins on TopMetal2, and an obstruction over the whole outline on
    every metal below TopMetal2; on TopMetal2 the lines that are no pin."""
    width, height = outline
    text = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", "MACRO ldo",
            "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", f"  SIZE {width:.3f} BY {height:.3f} ;"]
    uses = {"VIN": "POWER", "VSS": "GROUND", "VOUT": "POWER"}
    directions = {"VIN": "INOUT", "VSS": "INOUT", "VOUT": "OUTPUT", "VREF": "INPUT", "EN": "INPUT"}
    for net, (x0, y0, x1, y1) in macro.pins:
        text += [f"  PIN {net}", f"    DIRECTION {directions[net]} ;", f"    USE {uses.get(net, 'SIGNAL')} ;",
                 "    PORT", "      LAYER TopMetal2 ;", f"        RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;",
                 "    END", f"  END {net}"]
    text.append("  OBS")
    for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"):
        text += [f"    LAYER {name} ;", f"      RECT 0.000 0.000 {width:.3f} {height:.3f} ;"]
    text.append("    LAYER TopMetal2 ;")
    for net, x0, y0, x1, y1 in macro.lines:
        text.append(f"      RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;")
    text += ["  END", "END ldo", "", "END LIBRARY", ""]
    return "\n".join(text)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--lef", default=str(LEF))
    parser.add_argument("--png", help="also write a PNG of the layout")
    args = parser.parse_args(argv)
    macro, outline, place = build()
    for path, write in ((Path(args.out), lambda p: macro.lib.write_gds(str(p))),
                        (Path(args.lef), lambda p: p.write_text(lef(macro, outline)))):
        path.parent.mkdir(parents=True, exist_ok=True)
        write(path)
    print(f"{args.out}: {outline[0]:.1f} x {outline[1]:.1f} um; " +
          ", ".join(f"{name} at ({x:.1f}, {y:.1f})" for name, (x, y, _) in place.items()))
    print("wiring between blocks, um of TopMetal1 and TopMetal2: " +
          ", ".join(f"{net} {length:.0f}" for net, length in sorted(macro.lengths.items())))
    if args.png:
        picture(Path(args.out), Path(args.png))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
