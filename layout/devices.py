"""SKY130 devices for the block layouts: MOSFETs, taps, guard rings,
res_high_po snakes and MIM capacitors, drawn with gdstk."""

import argparse
import math
import os
import subprocess
from pathlib import Path

import gdstk

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "polyres": (66, 13), "rpm": (86, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
GRID = 0.005

# res_high_po: strips keep this far apart, and a contact head is this long
RES_SPACE = 0.48
RES_HEAD = 2.16


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, x1, y0, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=LAYERS[layer][0], datatype=LAYERS[layer][1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, x + size / 2, y - size / 2, y + size / 2)


def label(cell, text, x, y, metal):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABELS[metal][0], texttype=LABELS[metal][1]))


def merge_spans(spans, gap):
    merged = []
    for start, end in sorted(spans):
        if merged and start - merged[-1][1] < gap:
            merged[-1][1] = max(merged[-1][1], end)
        else:
            merged.append([start, end])
    return merged


class Shapes:
    """Boxes and polygons in a frame of their own, placed into a cell later."""

    def __init__(self):
        self.shapes, self.polygons = [], []

    def add(self, layer, x0, x1, y0, y1):
        self.shapes.append((layer, x0, x1, y0, y1))

    def emit(self, cell, dx=0.0, dy=0.0):
        for layer, x0, x1, y0, y1 in self.shapes:
            box(cell, layer, x0 + dx, x1 + dx, y0 + dy, y1 + dy)
        for layer, shape in self.polygons:
            points = [(snap(x + dx), snap(y + dy)) for x, y in shape.points]
            cell.add(gdstk.Polygon(points, *LAYERS[layer]))


# Every drawing function below takes rect(layer, x0, x1, y0, y1), so that a
# caller can draw into its own frame, mirrored or not.

def contact_head(rect, x, y):
    """A poly pad with one contact and its local interconnect, npc left to the caller."""
    rect("poly", x - 0.165, x + 0.165, y - 0.165, y + 0.165)
    rect("licon", x - 0.085, x + 0.085, y - 0.085, y + 0.085)
    rect("li", x - 0.085, x + 0.085, y - 0.18, y + 0.18)


def diffusion(rect, length, width, columns):
    """Diffusion from (0, 0) with a contact column at each u of columns. Returns
    the lowest contact's lower edge and the top of the columns' li."""
    rect("diff", 0, length, 0, width)
    count = max(1, int((width - 0.29) / 0.34 + 1e-6) + 1)
    bottom = snap((width - 0.17 - (count - 1) * 0.34) / 2)
    top = bottom + 0.17 + (count - 1) * 0.34 + 0.095
    for u in columns:
        for i in range(count):
            y = bottom + 0.085 + i * 0.34
            rect("licon", u - 0.085, u + 0.085, y - 0.085, y + 0.085)
        rect("li", u - 0.085, u + 0.085, bottom - 0.095, top)
    return bottom, top


def finger_step(l, pitch):
    """Contact gap and finger step for a gate of length l at a contact pitch."""
    gap = max(0.055, math.ceil((pitch - 0.17 - l) / 2 / GRID - 1e-6) * GRID)
    return gap, 0.17 + 2 * gap + l


def transistor(cell, x, y, model, w, l, fingers=1, pitch=0.46, implant=True):
    """A MOSFET with its lower diffusion edge at y, source and drain columns
    alternating from the left (source first), and its fingers joined by a poly
    bar above the diffusion with one gate contact over the first finger.

    model is nfet, nfet_lvt, pfet or pfet_lvt. implant draws the select implant,
    lvtn and, for a PMOS, the n-well around the device alone; rows of devices
    draw their own instead. Returns the terminal positions: 'source' and 'drain'
    as lists of column x, 'gate' as (x, y) of the contact, and 'columns' as
    (bottom, top) of the column li, all in the cell's frame, with 'right', the
    device's right edge, and 'top', the gate bar's upper edge."""

    def rect(layer, x0, x1, y0, y1):
        box(cell, layer, x + x0, x + x1, y + y0, y + y1)

    finger = snap(w / fingers)
    gap, step = finger_step(l, pitch)
    length = 0.29 + fingers * step
    columns = [0.145 + k * step for k in range(fingers + 1)]
    bottom, top = diffusion(rect, length, finger, columns)

    first = 0.23 + gap
    head = finger + 0.33
    for k in range(fingers):
        u = first + k * step
        rect("poly", u, u + l, -0.13, head)
    rect("poly", first, first + (fingers - 1) * step + l, head - 0.165, head + 0.165)
    gate_x = first + l / 2
    contact_head(rect, gate_x, head)
    rect("npc", gate_x - 0.185, gate_x + 0.185, head - 0.185, head + 0.185)

    if implant:
        rect("psdm" if model.startswith("p") else "nsdm", -0.125, length + 0.125, -0.125, finger + 0.125)
        if model.endswith("lvt"):
            rect("lvtn", -0.18, length + 0.18, -0.18, finger + 0.18)
        if model.startswith("p"):
            grow = max(0.18, (0.84 - finger) / 2)
            rect("nwell", -0.18, length + 0.18, -grow, finger + grow)
    return {"source": [x + u for u in columns[0::2]], "drain": [x + u for u in columns[1::2]],
            "gate": (x + gate_x, y + head), "columns": (y + bottom - 0.095, y + top),
            "right": x + length, "top": y + head + 0.165}


def tap_bar(rect, x0, x1, y0, y1):
    """A bar of tap with local interconnect and a row of contacts along it. A
    vertical bar keeps its contacts 0.5 um clear of its upper end, where a rail
    or a crossing bar lies."""
    rect("tap", x0, x1, y0, y1)
    rect("li", x0, x1, y0, y1)
    if x1 - x0 > y1 - y0:
        for i in range(int((x1 - x0 - 1.23) / 0.34) + 1):
            rect("licon", x0 + 0.53 + i * 0.34, x0 + 0.7 + i * 0.34, y0 + 0.12, y0 + 0.29)
    else:
        for i in range(int((y1 - y0 - 0.79) / 0.34) + 1):
            rect("licon", x0 + 0.12, x0 + 0.29, y0 + 0.12 + i * 0.34, y0 + 0.29 + i * 0.34)


def tap_rail(cell, y, width, kind):
    """A supply rail on metal 1 over a tap strip: kind n is the p-tap of an NMOS
    row (vss), kind p the n-tap of a PMOS row (vdd), whose n-well the row draws."""
    box(cell, "tap", 0.2, width - 0.2, y - 0.205, y + 0.205)
    box(cell, "psdm" if kind == "n" else "nsdm", 0, width, y - 0.33, y + 0.33)
    box(cell, "li", 0, width, y - 0.205, y + 0.205)
    box(cell, "met1", 0, width, y - 0.24, y + 0.24)
    for i in range(int((width - 0.8) / 0.34) + 1):
        square(cell, "licon", 0.4 + i * 0.34, y, 0.17)
    for i in range(int((width - 0.6) / 0.36) + 1):
        square(cell, "mcon", 0.3 + i * 0.36, y, 0.17)


def guard_ring(cell, x0, x1, y0, y1, kind):
    """A closed guard ring of 0.41 um tap with its implant: kind n rings an NMOS
    group with p-tap (vss), kind p a PMOS group with n-tap (vdd) and n-well.
    The ring's li is the contact for the caller's supply strap."""

    def rect(layer, u0, u1, v0, v1):
        box(cell, layer, u0, u1, v0, v1)

    for bar in ((x0, x1, y0, y0 + 0.41), (x0, x1, y1 - 0.41, y1)):
        tap_bar(rect, *bar)
    for bar in ((x0, x0 + 0.41, y0 + 0.41, y1 - 0.41), (x1 - 0.41, x1, y0 + 0.41, y1 - 0.41)):
        tap_bar(rect, *bar)
    implant = "psdm" if kind == "n" else "nsdm"
    for u0, u1, v0, v1 in ((x0, x1, y0, y0 + 0.41), (x0, x1, y1 - 0.41, y1),
                           (x0, x0 + 0.41, y0, y1), (x1 - 0.41, x1, y0, y1)):
        rect(implant, u0 - 0.125, u1 + 0.125, v0 - 0.125, v1 + 0.125)
    if kind == "p":
        rect("nwell", x0 - 0.18, x1 + 0.18, y0 - 0.18, y1 + 0.18)


def resistor(shapes, x, w, length, bottom, span_max, mirror=False, implant=None):
    """A res_high_po snake of width w and length length between two dummy
    strips, under one rpm, its strips standing from y = bottom and at most
    span_max long. The first finger starts at the bottom. Draws into a Shapes.

    Magic reports the length between the contact cuts and counts each corner of
    a bend as half a square, so the fingers are cut to give exactly length.
    Returns the strips' x (dummies first and last), the first and last strip of
    the snake, whether the snake ends at the top, the top of the strips and the
    right edge; the caller ties the dummy heads and lands the two ends. The
    p implant spans implant (y0, y1), by default the strips with 0.11 um."""
    pitch = w + RES_SPACE

    def reported(fingers, span):
        return fingers * span + (fingers - 1) * (pitch - 2 * w) - 2 * RES_HEAD + 2 * 0.08

    fingers = 1
    while reported(fingers, span_max) < length:
        fingers += 1
    span = snap((length - reported(fingers, 0)) / fingers)
    top = bottom + span

    def left(column):
        return x + 0.2 + column * pitch

    def head(column, end, direction):
        """Contact head of a strip at its end y = end, running into it along direction."""
        x0 = left(column)
        inner = end + direction * (RES_HEAD - 0.08)
        shapes.add("licon", x0 + (w - 0.19) / 2, x0 + (w + 0.19) / 2, end + direction * 0.08, inner)
        shapes.add("li", x0, x0 + w, end, end + direction * RES_HEAD)
        return gdstk.rectangle((x0, min(end, inner)), (x0 + w, max(end, inner)))

    # snake, dummies and their heads
    poly, heads = [], []
    columns = [fingers - k if mirror else k + 1 for k in range(fingers)]
    for k, column in enumerate(columns):
        poly.append(gdstk.rectangle((left(column), bottom), (left(column) + w, top)))
        if k + 1 < fingers:
            link = (top - w, top) if k % 2 == 0 else (bottom, bottom + w)
            low, high = sorted((left(column), left(columns[k + 1])))
            poly.append(gdstk.rectangle((low, link[0]), (high + w, link[1])))
    heads.append(head(columns[0], bottom, 1))
    end_at_top = fingers % 2 == 1
    heads.append(head(columns[-1], top if end_at_top else bottom, -1 if end_at_top else 1))
    for column in (0, fingers + 1):
        poly.append(gdstk.rectangle((left(column), bottom), (left(column) + w, top)))
        heads.append(head(column, bottom, 1))
        heads.append(head(column, top, -1))
    poly = gdstk.boolean(poly, [], "or")
    shapes.polygons += [("poly", shape) for shape in poly]
    shapes.polygons += [("polyres", shape) for shape in gdstk.boolean(poly, heads, "not")]

    # implant and markers
    right = left(fingers + 1) + w
    low, high = implant or (bottom - 0.11, top + 0.11)
    shapes.add("psdm", x + 0.2 - 0.11, right + 0.11, low, high)
    shapes.add("npc", x + 0.2 - 0.095, right + 0.095, bottom - 0.095, top + 0.095)
    shapes.add("rpm", x, right + 0.2, bottom - 0.2, top + 0.2)
    return {"strips": [left(column) for column in range(fingers + 2)], "first": left(columns[0]),
            "last": left(columns[-1]), "end_at_top": end_at_top, "top": top, "right": right + 0.2}


def mim(rect, x0, y0, w, l):
    """The plates of a cap_mim_m3_1 of w by l with its lower left corner at
    (x0, y0): capm, the via 3 array and the metal 4 top plate. The caller
    draws the metal 3 bottom plate around it."""
    rect("capm", x0, x0 + w, y0, y0 + l)
    count = [int((size - 0.8) / 0.4 + 1e-6) + 1 for size in (w, l)]
    start = [origin + (size - 0.2 - (n - 1) * 0.4) / 2 for origin, size, n in zip((x0, y0), (w, l), count)]
    for i in range(count[0]):
        for j in range(count[1]):
            u, v = start[0] + i * 0.4, start[1] + j * 0.4
            rect("via3", u, u + 0.2, v, v + 0.2)
    rect("met4", x0 + 0.195, x0 + w - 0.195, y0 + 0.195, y0 + l - 0.195)


# runs in $PYTHON_EXE, which has KLayout's module
PLOT = """
import sys
import klayout.lay as lay
view = lay.LayoutView()
view.load_layout(sys.argv[1])
view.load_layer_props(sys.argv[3])
view.max_hier()
view.zoom_fit()
view.save_image(sys.argv[2], int(sys.argv[4]), int(sys.argv[5]))
"""


def run(description, draw, library_name, default_out, height):
    """Command line of a block's script: draw() returns the top cell first,
    then any cells it references. --png renders a picture height pixels high."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--out", default=default_out)
    parser.add_argument("--png", help="also render the layout into this PNG")
    args = parser.parse_args()

    cells = draw()
    cells = cells if isinstance(cells, (list, tuple)) else [cells]
    library = gdstk.Library(library_name, unit=1e-6, precision=1e-9)
    library.add(*cells)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    if args.png:
        (x0, y0), (x1, y1) = cells[0].bounding_box()
        width = round(height * (x1 - x0) / (y1 - y0))
        layers = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
        subprocess.run([os.environ.get("PYTHON_EXE", "python3"), "-c", PLOT, args.out, args.png, str(layers),
                        str(width), str(height)], check=True)
