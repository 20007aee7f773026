#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# layout_lib.py   device, via and netlist helpers of the block layouts
# ---------------------------------------------------------------------------
"""Helpers that every block script shares: the kit's PCells through the
klayout module (one at a time), gdstk rectangles and vias, MOS devices with
a poly gate bar and Metal2 risers, resistors, tap strips, the cells'
netlists flattened to one block, and a PNG of a layout."""

import argparse
import math
import re
import sys
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
PDK_KLAYOUT = Path("/opt/pdk/ihp-sg13g2/libs.tech/klayout")

# GDS layers of SG13G2 (layer, datatype)
ACTIV, GATPOLY, CONT, NSD, METAL1, PSD = (1, 0), (5, 0), (6, 0), (7, 0), (8, 0), (14, 0)
METAL2, VIA1, METAL3, VIA2, NWELL, TGO = (10, 0), (19, 0), (30, 0), (29, 0), (31, 0), (44, 0)
METAL4, VIA3, METAL5, VIA4, TOPVIA1, TOPMETAL1 = (50, 0), (49, 0), (67, 0), (66, 0), (125, 0), (126, 0)
PIN4, TEXT4 = (50, 2), (50, 25)
PIN_TM1, TEXT_TM1 = (126, 2), (126, 25)

# Rules that the drawing leans on (kit DRC deck, um)
CONT_W = 0.16        # Cnt.a
VIA_W = 0.19         # V1.a, Vn.a
TV1_W = 0.42         # TV1.a
WIRE = 0.24          # Metal2..4 lines: Mn.a 0.20 plus margin
PITCH = 0.50         # tracks and lines: WIRE + Mn.b 0.21 + margin
SD_PITCH = 0.38      # PCell: stripe pitch is L + 0.38
ROW_GAP = 1.2        # between devices in a row: Act.b, Gat.b, M1.b with margin
TAP_W = 1.0          # tap strips 1 um wide (NBL.a on the ntap)

# ---------------------------------------------------------------------------
# Netlist: the cells' subcircuits, flattened to one block
# ---------------------------------------------------------------------------

def read_subckts(names):
    """The subcircuits of the cells' files, as (ports, device lines)."""
    subckts = {}
    for name in names:
        text = (ROOT / "cells" / f"{name}.spice").read_text()
        for match in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\.ends", text, re.M | re.S):
            lines = [line.split() for line in match[3].splitlines() if line.strip() and not line.startswith("*")]
            subckts[match[1]] = (match[2].split(), lines)
    return subckts


def flatten(subckts, cell, nets, prefix=""):
    """Devices as (name, model, nets, params) with nets of the top level."""
    ports, lines = subckts[cell]
    mapping = dict(zip(ports, nets))
    local = lambda net: mapping.get(net, prefix + net)
    devices = []
    for words in lines:
        params = dict(word.split("=") for word in words if "=" in word)
        plain = [word for word in words if "=" not in word]
        model = plain[-1]
        if model in subckts:
            devices += flatten(subckts, model, [local(n) for n in plain[1:-1]], prefix + plain[0].lower() + ".")
        else:
            devices.append((prefix + plain[0].lower(), model, [local(n) for n in plain[1:-1]], params))
    return devices


def um(text):
    return float(text.rstrip("u"))


# ---------------------------------------------------------------------------
# Kit PCells, made by the klayout module and read into gdstk
# ---------------------------------------------------------------------------

class Kit:
    """The kit's PCells; `prefix` keeps the cell names of one block apart
    from those of another in the macro's GDS."""

    def __init__(self, prefix=""):
        self.prefix = prefix
        sys.path += [str(PDK_KLAYOUT / "python"), str(PDK_KLAYOUT / "python/pycell4klayout-api/source/python")]
        import klayout.db as db
        self.db = db
        self.cache = {}
        self.folder = tempfile.TemporaryDirectory()

        # The kit's PCell library writes and removes files of fixed names in
        # the temporary folder at import, so two builds at once break each
        # other; it is pointed at this build's own folder while it loads.
        saved, tempfile.tempdir = tempfile.tempdir, self.folder.name
        try:
            import sg13g2_pycell_lib  # noqa: F401  (registers the SG13_dev library)
        finally:
            tempfile.tempdir = saved

    def cell(self, pcell, **params):
        key = (pcell, tuple(sorted(params.items())))
        if key not in self.cache:
            layout = self.db.Layout()
            layout.dbu = 0.001
            made = layout.create_cell(pcell, "SG13_dev", params)
            name = f"{self.prefix}{pcell}_{len(self.cache)}"
            top = layout.create_cell(name)
            top.insert(self.db.CellInstArray(made.cell_index(), self.db.Trans()))
            top.flatten(True)
            path = Path(self.folder.name) / f"{name}.gds"
            layout.write(str(path), self.db.SaveLayoutOptions())
            cells = {c.name: c for c in gdstk.read_gds(str(path)).cells}
            self.cache[key] = cells[name]
        return self.cache[key]


# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

class Drawing:
    def __init__(self, top):
        self.top = top
        self.risers = []            # (x, y_from, net) Metal2 lines that rise to a track
        self.spine_points = {}      # net: [y] where a line of that net meets its spine

    def rect(self, layer, x0, y0, x1, y1):
        self.top.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                     layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via1(self, x, y):
        """Via1 with end caps of 0.05 um above and below (V1.c1, Vn.c1), so
        that its Metal2 is no wider than a riser."""
        self.square(VIA1, x, y, VIA_W)
        self.rect(METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        self.rect(METAL2, x - 0.1, y - 0.145, x + 0.1, y + 0.145)


    def port_pad(self, net, x, y, size):
        """A square TopMetal1 port pad centred at (x, y) on a Metal5 pad of
        the same size, joined by TopVia1 at the densest pitch (TV1.a, TV1.b,
        TV1.d), with the port's pin and label in this cell."""
        self.rect(METAL5, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        self.rect(TOPMETAL1, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        self.rect(PIN_TM1, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        count = int((size - 2 * 0.42 + 0.42) // 0.84)
        start = -(count - 1) * 0.84 / 2
        for i in range(count):
            for j in range(count):
                self.square(TOPVIA1, x + start + i * 0.84, y + start + j * 0.84, TV1_W)
        self.top.add(gdstk.Label(net, (x, y), layer=TEXT_TM1[0], texttype=TEXT_TM1[1]))

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

def fingers(width, most):
    """Fewest fingers of at most `most` um, each a multiple of 10 nm."""
    for count in range(max(1, math.ceil(width / most - 1e-9)), 200):
        finger = width / count
        if abs(finger * 100 - round(finger * 100)) < 1e-6 and finger >= 0.3:
            return count
    raise ValueError(f"no finger count for w = {width}")


def draw_mos(kit, draw, x, y, model, nets, w, l, most):
    """One MOS at (x, y), fingers vertical; returns its right edge."""
    drain, gate, source, _ = nets
    ng = fingers(w, most)
    wf = w / ng
    pcell = "nmosHV" if "nmos" in model else "pmosHV"
    cell = kit.cell(pcell, w=f"{w:.4g}u", l=f"{l:.4g}u", ng=ng)
    draw.top.add(gdstk.Reference(cell, (x, y)))
    pitch = l + SD_PITCH
    # poly bar over the fingers, contact per finger (Cnt.d 0.07, Cnt.e 0.14)
    gx0, gx1 = x + 0.34, x + (ng - 1) * pitch + 0.34 + l
    draw.rect(GATPOLY, gx0, y + wf + 0.10, gx1, y + wf + 0.51)
    draw.rect(METAL1, gx0, y + wf + 0.20, gx1, y + wf + 0.49)
    for k in range(ng):
        cx = x + k * pitch + 0.34 + l / 2
        draw.square(CONT, cx, y + wf + 0.345, CONT_W)
    # risers: sources on even stripes, drains on odd ones, the gate over finger 0
    for k in range(ng + 1):
        sx = x + k * pitch + 0.15
        sy = y + max(wf - 0.3, 0.2)
        draw.via1(sx, sy)
        draw.risers.append((sx, sy, source if k % 2 == 0 else drain))
    gx = x + 0.34 + l / 2
    draw.via1(gx, y + wf + 0.345)
    draw.risers.append((gx, y + wf + 0.345, gate))
    return x + ng * pitch + 0.3, wf


def draw_res(kit, draw, x, y, model, nets, w, l):
    """A resistor lying along x at (x, y); returns its right edge."""
    pcell = "rppd" if model == "rppd" else "rhigh"
    cell = kit.cell(pcell, w=f"{w:.4g}u", l=f"{l:.4g}u")
    # rotated by 90 degrees: the PCell's bottom contact lands at the right
    ox = x + l + 0.61
    draw.top.add(gdstk.Reference(cell, (ox, y + 0.2), rotation=math.pi / 2))
    # terminal centres after rotation: (x, y) -> (-y, x)
    for net, ty in ((nets[0], -0.28), (nets[1], l + 0.28)):
        tx = ox - ty
        draw.via1(tx, y + 0.2 + w / 2)
        draw.risers.append((tx, y + 0.2 + w / 2, net))
    return ox + 0.61, w + 0.4


def tap_strip(kit, draw, x0, x1, y, well_net):
    """A ptap (VSS) or ntap strip along a row, 1 um wide; rises at its left end."""
    pcell = "ntap1" if well_net != "VSS" else "ptap1"
    cell = kit.cell(pcell, w=f"{x1 - x0:.3f}u", l=f"{TAP_W}u")
    draw.top.add(gdstk.Reference(cell, (x0, y)))
    rx = x0 - 0.6
    draw.rect(METAL1, rx - 0.145, y + 0.2, x0 + 0.5, y + 0.8)
    draw.via1(rx, y + 0.5)
    draw.risers.append((rx, y + 0.5, well_net))




def picture(gds, png):
    """PNG of the layout in the kit's layer colours, by KLayout."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(PDK_KLAYOUT / "tech" / "sg13g2.lyp"))
    view.set_config("text-visible", "false")     # the PCells' own labels
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), 900, 700)
    print(f"plot written to {png}")


def to_origin(cell):
    """Move the cell's contents so that its lower-left corner is at (0, 0)."""
    (x0, y0), _ = cell.bounding_box()
    for polygon in cell.polygons:
        polygon.translate(-x0, -y0)
    for item in cell.references + cell.labels:
        item.origin = (item.origin[0] - x0, item.origin[1] - y0)


def block_main(argv, description, build, out):
    """Command line of a block's script: write the GDS, print its size, and
    draw a PNG on request."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--out", default=str(out))
    parser.add_argument("--png", help="also write a PNG of the layout")
    args = parser.parse_args(argv)
    lib = build()
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out))
    (x0, y0), (x1, y1) = lib.top_level()[0].bounding_box()
    print(f"{out}: {x1 - x0:.1f} x {y1 - y0:.1f} um")
    if args.png:
        picture(out, Path(args.png))
    return 0
