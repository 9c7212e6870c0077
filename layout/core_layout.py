"""Draws the core (four S2I registers on the copy bus) as build/gds/core.gds."""

import argparse
import math
import os
import subprocess
from pathlib import Path

import gdstk

# Device sizes, copied from spice/s2i_register.spice and spice/copy_bus.spice.
# name: (model, W, L, fingers, drain, gate, source); NMOS bodies are vss, PMOS bodies vdd.
REGISTER = {
    # phase drivers
    "xen1": ("nfet", 0.42, 0.15, 1, "enb", "en", "vss"),
    "xen2": ("pfet", 0.84, 0.15, 1, "enb", "en", "vdd"),
    "xen3": ("nfet", 0.42, 0.15, 1, "end", "enb", "vss"),
    "xen4": ("pfet", 0.84, 0.15, 1, "end", "enb", "vdd"),
    "xsc1": ("nfet", 0.42, 0.15, 1, "scb", "sc", "vss"),
    "xsc2": ("pfet", 0.84, 0.15, 1, "scb", "sc", "vdd"),
    "xsc3": ("nfet", 0.42, 0.15, 1, "scd", "scb", "vss"),
    "xsc4": ("pfet", 0.84, 0.15, 1, "scd", "scb", "vdd"),
    "xsf1": ("nfet", 0.42, 0.15, 1, "sfb", "sf", "vss"),
    "xsf2": ("pfet", 0.84, 0.15, 1, "sfb", "sf", "vdd"),
    "xsf3": ("nfet", 0.42, 0.15, 1, "sfd", "sfb", "vss"),
    "xsf4": ("pfet", 0.84, 0.15, 1, "sfd", "sfb", "vdd"),
    "xsr1": ("nfet", 0.42, 0.15, 1, "srb", "sr", "vss"),
    "xsr2": ("pfet", 0.84, 0.15, 1, "srb", "sr", "vdd"),
    "xsr3": ("nfet", 0.42, 0.15, 1, "srd", "srb", "vss"),
    "xsr4": ("pfet", 0.84, 0.15, 1, "srd", "srb", "vdd"),

    # cascode-gate transmission gate and pull-down
    "xcgn": ("nfet_lvt", 0.42, 0.15, 1, "ncg", "end", "vcasn"),
    "xcgp": ("pfet", 0.42, 0.15, 1, "ncg", "enb", "vcasn"),
    "xcgd": ("nfet", 0.42, 0.15, 1, "ncg", "enb", "vss"),

    # PMOS source and cascode
    "xmp": ("pfet_lvt", 1.2, 6, 1, "px", "vbp", "vdd"),
    "xmpc": ("pfet_lvt", 6, 1.5, 2, "x", "vcasp", "px"),

    # coarse and fine memory with cascodes
    "xmcc": ("nfet_lvt", 4, 1, 2, "x", "ncg", "dc"),
    "xmc": ("nfet_lvt", 1.5, 3, 1, "dc", "gc", "vss"),
    "xmfc": ("nfet_lvt", 0.6, 1, 1, "x", "ncg", "df"),
    "xmf": ("nfet_lvt", 1.5, 20, 1, "df", "gf", "vss"),

    # gate switches and their dummies
    "xssc": ("nfet_lvt", 0.84, 0.15, 1, "x", "scd", "gc"),
    "xdsc": ("nfet_lvt", 0.42, 0.15, 1, "gc", "scb", "gc"),
    "xssf": ("nfet_lvt", 0.84, 0.15, 1, "x", "sfd", "gf"),
    "xdsf": ("nfet_lvt", 0.42, 0.15, 1, "gf", "sfb", "gf"),
    "xssr": ("nfet_lvt", 0.84, 0.15, 1, "vref", "srd", "gf"),
    "xdsr": ("nfet_lvt", 0.42, 0.15, 1, "gf", "srb", "gf"),

    # kick cancel for vbp and vcasp
    "xcn1": ("nfet", 0.42, 0.15, 1, "cancel", "enb", "vss"),
    "xcn2": ("pfet", 0.84, 0.15, 1, "cancel", "enb", "vdd"),
    "xkp": ("pfet_lvt", 0.42, 6, 1, "cancel", "vbp", "cancel"),
    "xkc": ("pfet_lvt", 5.6, 1.5, 2, "cancel", "vcasp", "cancel"),

    # this register's bus switch and line drivers (xs0, xd0a to xd0d for register 0)
    "xs": ("nfet_lvt", 0.84, 0.15, 1, "x", "bd", "bus"),
    "xda": ("nfet", 0.42, 0.15, 1, "bb", "b", "vss"),
    "xdb": ("pfet", 0.84, 0.15, 1, "bb", "b", "vdd"),
    "xdc": ("nfet", 0.42, 0.15, 1, "bd", "bb", "vss"),
    "xdd": ("pfet", 0.84, 0.15, 1, "bd", "bb", "vdd"),
}

# load and read switches of the bus with their line drivers
BUS_END = {
    "xsl": ("nfet_lvt", 0.84, 0.15, 1, "xin", "ldd", "bus"),
    "xsr": ("nfet_lvt", 0.84, 0.15, 1, "xrd", "rdd", "bus"),
    "xdla": ("nfet", 0.42, 0.15, 1, "ldb", "ld", "vss"),
    "xdlb": ("pfet", 0.84, 0.15, 1, "ldb", "ld", "vdd"),
    "xdlc": ("nfet", 0.42, 0.15, 1, "ldd", "ldb", "vss"),
    "xdld": ("pfet", 0.84, 0.15, 1, "ldd", "ldb", "vdd"),
    "xdra": ("nfet", 0.42, 0.15, 1, "rdb", "rd", "vss"),
    "xdrb": ("pfet", 0.84, 0.15, 1, "rdb", "rd", "vdd"),
    "xdrc": ("nfet", 0.42, 0.15, 1, "rdd", "rdb", "vss"),
    "xdrd": ("pfet", 0.84, 0.15, 1, "rdd", "rdb", "vdd"),
}

# Rows from top to bottom, devices left to right; "~" mirrors a device.
# Channel A runs between the two digital rows, channel B between the analog ones.
REGISTER_ROWS = {
    "pdig": "xen2 xen4 xcgp xcn2 xsf2 xsf4 xsr2 xsr4 xsc2 xsc4 xdb xdd",
    "ndig": "xen1 xen3 xcgd xcn1 xsf1 xsf3 xsr1 xsr3 xsc1 xsc3 xda xdc - xcgn",
    "nana": "xmf xdsr xssr xdsf xssf xmfc xs xmcc ~xssc xdsc ~xmc",
    "pana": "xkp xkc xmp xmpc",
}
BUS_END_ROWS = {
    "pdig": "xdlb xdld xdrb xdrd",
    "ndig": "xdla xdlc xdra xdrc",
    "nana": "xsl xsr",
    "pana": "",
}
MEMORY = {"xmc", "xmf"}
STORAGE = {"gc", "gf"}
SWITCH_GAP = 0.35
PORTS = ["en", "sc", "sf", "sr", "b"]
# Bias lines and the bus span the slice, on fixed tracks above and below the others.
# The bias lines keep the switched lines off the storage gates, and empty tracks
# (None) keep the bus off vbp and vcasp, because a kick on them moves every
# register's source current.
BIAS = {"A": ([], [None, "vcasn"]), "B": (["vref", "vcasp", "vbp"], [None, None, "bus"])}
TRACK_ORDER = ["x", "df", "dc", "px", "cancel", "ncg"]

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
}
LABELS = {"met1": (68, 5), "met2": (69, 5)}
SUPPLY = {"vdd", "vss"}
GRID = 0.005
TRACK_PITCH = 0.46
DUMMY_L = 0.5
MARGIN = 0.5


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, x1, y0, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=LAYERS[layer][0], datatype=LAYERS[layer][1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, x + size / 2, y - size / 2, y + size / 2)


def merge_spans(spans, gap):
    merged = []
    for start, end in sorted(spans):
        if merged and start - merged[-1][1] < gap:
            merged[-1][1] = max(merged[-1][1], end)
        else:
            merged.append([start, end])
    return merged


class Row:
    """One row of devices drawn in its own frame: diffusion from y = 0 up, rail above,
    channel below. Rows that face up are mirrored when they are placed."""

    def __init__(self, kind, names, table, wmax=None):
        self.kind = kind
        self.stub = "met3" if kind == "p" else "met1"
        self.pitch = 0.66 if kind == "p" else 0.46
        self.items = names.split()
        self.table = table
        devices = [table[name.lstrip("~")] for name in self.items if name != "-"]
        self.wmax = wmax or max([snap(d[1] / d[3]) for d in devices], default=0.84)
        self.head = self.wmax + 0.33
        self.rail = self.wmax + 0.935
        self.shapes, self.pads, self.lvt, self.heads, self.guards = [], [], [], [], []
        self.local = {}
        self.width = self.place()

    def add(self, layer, x0, x1, y0, y1):
        self.shapes.append((layer, x0, x1, y0, y1))

    def contact_head(self, x, y=None):
        y = self.head if y is None else y
        self.add("poly", x - 0.165, x + 0.165, y - 0.165, y + 0.165)
        self.add("licon", x - 0.085, x + 0.085, y - 0.085, y + 0.085)
        self.add("li", x - 0.085, x + 0.085, y - 0.18, y + 0.18)
        self.heads.append((x, y))

    def to_rail(self, x, y):
        self.add("li", x - 0.085, x + 0.085, y, self.rail)

    def place(self):
        x = MARGIN
        for name in self.items:
            if name == "-":
                x += 0.6
                continue
            bare = name.lstrip("~")
            if bare in MEMORY:
                x = self.memory(x, bare, name.startswith("~"))
            else:
                x = self.device(x, bare, name.startswith("~")) + 0.4
        return x - 0.4 + MARGIN

    def device(self, x, name, mirror):
        model, w, l, fingers, drain, gate, source = self.table[name]
        finger = snap(w / fingers)
        nets = [source if k % 2 == 0 else drain for k in range(fingers + 1)]
        storage = [net in STORAGE for net in nets]
        gap = max(0.055, math.ceil((self.pitch - 0.17 - l) / 2 / GRID - 1e-6) * GRID)
        if any(storage) and not all(storage):
            gap = max(gap, SWITCH_GAP)
        step = 0.17 + 2 * gap + l
        diff_end = 0.29 + fingers * step
        first = 0.23 + gap
        last = first + (fingers - 1) * step + l

        # gate contact: on a long gate, else beside the device, or under the storage
        # side of a switch so that no gate line runs between the storage straps
        long_gate = step >= 2 * self.pitch and not any(storage)
        below = any(storage) and not long_gate
        if long_gate:
            head = 0.145 + step - self.pitch
        elif below:
            head = first + l / 2 if all(storage) else 0.145 + step * storage.index(True)
        else:
            head = diff_end - 0.145 + self.pitch
        head_y = -0.35 if below else self.head
        extent = max(diff_end, head + 0.165)

        def at(u):
            return x + (extent - u if mirror else u)

        def rect(layer, u0, u1, y0, y1):
            self.add(layer, at(u0), at(u1), y0, y1)

        rect("diff", 0, diff_end, 0, finger)
        count = max(1, int((finger - 0.29) / 0.34 + 1e-6) + 1)
        bottom = snap((finger - 0.17 - (count - 1) * 0.34) / 2)
        top = bottom + 0.17 + (count - 1) * 0.34 + 0.095
        for k, net in enumerate(nets):
            u = 0.145 + k * step
            for i in range(count):
                y = bottom + 0.085 + i * 0.34
                rect("licon", u - 0.085, u + 0.085, y - 0.085, y + 0.085)
            rect("li", u - 0.085, u + 0.085, bottom - 0.095, top)
            if net in SUPPLY:
                self.to_rail(at(u), bottom)
            elif net in STORAGE:
                rect("li", u - 0.085, u + 0.085, bottom, self.head + 0.18)
                self.local.setdefault(net, []).append(at(u))
            else:
                self.pads.append((at(u), bottom + 0.085, net))

        neck = long_gate and fingers == 1
        for k in range(fingers):
            u = first + k * step
            rect("poly", u, u + l, head_y if below else -0.13, finger + 0.13 if neck or below else self.head)
        if neck:
            rect("poly", head - 0.165, head + 0.165, finger, self.head)
        elif below:
            rect("poly", min(first, head - 0.165), max(last, head + 0.165), head_y - 0.165, head_y + 0.165)
            if not all(storage):
                # vss on local interconnect over the gate screens the storage side from x
                rect("li", first + l / 2 - 0.085, first + l / 2 + 0.085, 0, self.rail)
        else:
            rect("poly", first, last if long_gate else max(last, head + 0.165),
                 self.head - 0.165, self.head + 0.165)
        self.contact_head(at(head), head_y)
        if gate in STORAGE:
            self.local.setdefault(gate, []).append(at(head))
        else:
            self.pads.append((at(head), head_y, gate))
        if model.endswith("lvt"):
            low, high = sorted((at(0), at(diff_end)))
            self.lvt.append((low - 0.18, high + 0.18))
        return x + extent

    def memory(self, x, name, mirror):
        """A memory transistor with dummy gates at both ends, inside its own guard ring."""
        ring = x + 0.2
        left = ring + 0.41 + 0.4
        end = self.device(left + DUMMY_L + 0.3, name, mirror)
        right = end + 0.3
        for dummy in (left, right):
            self.add("poly", dummy, dummy + DUMMY_L, -0.13, self.head + 0.165)
            self.contact_head(dummy + DUMMY_L / 2)
            self.to_rail(dummy + DUMMY_L / 2, self.head)
        outer = right + DUMMY_L + 0.4 + 0.41
        self.guards.append((ring, outer))
        return outer + 0.6

    def guard(self, cell, ring, outer, frame):
        bottom, top = -0.86, self.wmax + 0.9
        for x0, x1, y0, y1 in ((ring, outer, bottom, bottom + 0.41),
                               (ring, ring + 0.41, bottom, top),
                               (outer - 0.41, outer, bottom, top)):
            frame("tap", x0, x1, y0, y1)
            frame("li", x0, x1, y0, y1)
            if x1 - x0 > y1 - y0:
                for i in range(int((x1 - x0 - 1.23) / 0.34) + 1):
                    frame("licon", x0 + 0.53 + i * 0.34, x0 + 0.7 + i * 0.34, y0 + 0.12, y0 + 0.29)
            else:
                for i in range(int((self.wmax + 0.4 - y0 - 0.29) / 0.34) + 1):
                    frame("licon", x0 + 0.12, x0 + 0.29, y0 + 0.12 + i * 0.34, y0 + 0.29 + i * 0.34)

    def emit(self, cell, origin, sign, width):
        def frame(layer, x0, x1, y0, y1):
            box(cell, layer, x0, x1, origin + sign * y0, origin + sign * y1)

        for shape in self.shapes:
            frame(*shape)
        for ring, outer in self.guards:
            self.guard(cell, ring, outer, frame)
        for level in {y for _, y in self.heads}:
            spans = [(x - 0.185, x + 0.185) for x, y in self.heads if y == level]
            for start, end in merge_spans(spans, 0.3):
                frame("npc", start, end, level - 0.185, level + 0.185)

        # storage straps on metal 2 along the gate contacts, away from the channel
        for xs in self.local.values():
            for x in xs:
                frame("mcon", x - 0.085, x + 0.085, self.head - 0.085, self.head + 0.085)
                frame("met1", x - 0.13, x + 0.13, self.head - 0.17, self.head + 0.17)
                frame("via1", x - 0.075, x + 0.075, self.head - 0.075, self.head + 0.075)
            frame("met2", min(xs) - 0.2, max(xs) + 0.2, self.head - 0.15, self.head + 0.15)
        for start, end in merge_spans([(a, b) for a, b in self.lvt], 0.4):
            frame("lvtn", start, end, -0.3, self.wmax + 0.3)

        # implants, well and rail
        device_implant, tap_implant = ("nsdm", "psdm") if self.kind == "n" else ("psdm", "nsdm")
        strip = gdstk.rectangle((0, -0.325), (width, self.wmax + 0.605))
        rings = [gdstk.rectangle((ring - 0.125, -0.985), (outer + 0.125, self.wmax + 0.7))
                 for ring, outer in self.guards]
        cores = [gdstk.rectangle((ring + 0.535, -0.325), (outer - 0.535, self.wmax + 0.605))
                 for ring, outer in self.guards]
        implant = gdstk.boolean(gdstk.boolean(strip, rings, "not"), cores, "or")
        for polygon in implant:
            points = [(x, origin + sign * y) for x, y in polygon.points]
            cell.add(gdstk.Polygon(points, *LAYERS[device_implant]))
        for ring, outer in self.guards:
            frame(tap_implant, ring - 0.125, outer + 0.125, -0.985, -0.325)
            frame(tap_implant, ring - 0.125, ring + 0.535, -0.985, self.wmax + 0.605)
            frame(tap_implant, outer - 0.535, outer + 0.125, -0.985, self.wmax + 0.605)
        if self.kind == "p":
            frame("nwell", 0, width, -0.3, self.wmax + 1.32)
        return frame


def rail(cell, y, width, kind):
    box(cell, "tap", 0.2, width - 0.2, y - 0.205, y + 0.205)
    box(cell, "psdm" if kind == "n" else "nsdm", 0, width, y - 0.33, y + 0.33)
    box(cell, "li", 0, width, y - 0.205, y + 0.205)
    box(cell, "met1", 0, width, y - 0.24, y + 0.24)
    for i in range(int((width - 0.8) / 0.34) + 1):
        square(cell, "licon", 0.4 + i * 0.34, y, 0.17)
    for i in range(int((width - 0.6) / 0.36) + 1):
        square(cell, "mcon", 0.3 + i * 0.36, y, 0.17)


def stub(cell, layer, x, y_pad, y_track):
    """Vertical wire from a pad to its track, with the vias at both ends."""
    sign = 1 if y_pad > y_track else -1
    square(cell, "mcon", x, y_pad, 0.17)
    if layer == "met1":
        box(cell, "met1", x - 0.13, x + 0.13, y_track - sign * 0.16, y_pad + sign * 0.145)
        square(cell, "via1", x, y_track, 0.15)
        return
    box(cell, "met1", x - 0.13, x + 0.13, y_pad - 0.17, y_pad + 0.17)
    square(cell, "via1", x, y_pad, 0.15)
    box(cell, "met2", x - 0.14, x + 0.14, y_pad - 0.185, y_pad + 0.185)
    square(cell, "via2", x, y_pad, 0.2)
    box(cell, "met3", x - 0.165, x + 0.165, y_track - sign * 0.165, y_pad + sign * 0.165)
    square(cell, "via2", x, y_track, 0.2)


def strap(cell, x, y0, y1, rails=False):
    """Metal 3 between two tracks, or between two met1 rails."""
    for y in (y0, y1):
        square(cell, "via2", x, y, 0.2)
        if rails:
            square(cell, "via1", x, y, 0.15)
            box(cell, "met2", x - 0.14, x + 0.14, y - 0.185, y + 0.185)
    box(cell, "met3", x - 0.165, x + 0.165, min(y0, y1) - 0.165, max(y0, y1) + 0.165)


def free_column(want, taken, blocked, low, high):
    for offset in (0.05 * k for k in range(4000)):
        for x in (want + offset, want - offset):
            if (low <= x <= high and all(abs(x - t) >= 0.66 for t in taken)
                    and not any(a - 0.6 < x < b + 0.6 for a, b in blocked)):
                return snap(x)
    raise ValueError("no free column")


def assign_tracks(spans, order, fixed):
    tracks = {}
    used = {}
    nets = sorted(spans, key=lambda n: (order.index(n) if n in order else len(order), spans[n][0]))
    for net in nets:
        if net in fixed:
            continue
        start, end = spans[net]
        index = 0
        while any(start < e + 0.4 and s < end + 0.4 for s, e in used.get(index, [])):
            index += 1
        used.setdefault(index, []).append((start, end))
        tracks[net] = index
    return tracks, (max(tracks.values()) + 1 if tracks else 0)


def build(name, table, row_names, frame=None):
    """Draws one slice of the core. frame, from the register, fixes rows, tracks and width."""
    rows = {key: Row("p" if key[0] == "p" else "n", row_names[key], table,
                     frame and frame["rows"][key].wmax) for key in row_names}
    width = snap(max(row.width for row in rows.values()))
    channel = {"pdig": "A", "ndig": "A", "nana": "B", "pana": "B"}

    # nets of each channel, and the ones that cross between them
    pads = {"A": {}, "B": {}}
    for key, row in rows.items():
        for x, y, net in row.pads:
            pads[channel[key]].setdefault(net, []).append((key, x, y))
    crossing = sorted(set(pads["A"]) & set(pads["B"]))
    taken = [x for key in ("pdig", "pana") for x, _, _ in rows[key].pads]
    blocked = [(min(xs), max(xs)) for xs in rows["nana"].local.values()]
    vdd_strap = None
    if frame is None:
        vdd_strap = free_column(width - 2, taken, blocked, MARGIN, width - MARGIN)
        taken.append(vdd_strap)
    columns = {}
    for net in crossing:
        want = sum(x for _, x, _ in pads["B"][net]) / len(pads["B"][net])
        columns[net] = free_column(want, taken, blocked, MARGIN, width - MARGIN)
        taken.append(columns[net])

    # tracks, left-edge packed between the fixed ones
    tracks, count, used = {}, {}, {}
    for side in "AB":
        spans = {}
        for net, where in pads[side].items():
            xs = [x for _, x, _ in where] + ([columns[net]] if net in columns else [])
            spans[net] = (min(xs) - 0.25, max(max(xs) + 0.25, min(xs) + 0.7))
        above, below = BIAS[side]
        fixed = [net for net in above + below if net]
        local, used[side] = assign_tracks(spans, TRACK_ORDER, fixed)
        if frame:
            assert used[side] <= frame["used"][side], f"{name}: channel {side} is full"
            count[side] = frame["count"][side]
        else:
            count[side] = len(above) + used[side] + len(below)
        first_below = count[side] - len(below)
        tracks[side] = {net: len(above) + index for net, index in local.items()}
        tracks[side].update({net: index for index, net in enumerate(above) if net in spans})
        tracks[side].update({net: first_below + index for index, net in enumerate(below) if net in spans})
        for net in fixed:
            spans[net] = (0, width)
        tracks[side] = {net: (index, spans[net]) for net, index in tracks[side].items()}

    # vertical positions, from the bottom rail up
    wmax = {key: row.wmax for key, row in rows.items()}
    top_b = wmax["pana"] + 0.935 + 0.9 + (count["B"] - 1) * TRACK_PITCH
    origin = {"pana": wmax["pana"] + 0.935}
    origin["nana"] = top_b
    vss_rail = origin["nana"] + wmax["nana"] + 0.935
    origin["ndig"] = vss_rail + wmax["ndig"] + 0.935
    origin["pdig"] = origin["ndig"] + 0.9 + (count["A"] - 1) * TRACK_PITCH
    vdd_rail = origin["pdig"] + wmax["pdig"] + 0.935
    sign = {"pdig": 1, "ndig": -1, "nana": 1, "pana": -1}

    def track_y(side, index):
        top = origin["pdig"] if side == "A" else origin["nana"]
        return top - 0.45 - index * TRACK_PITCH

    cell = gdstk.Cell(name)
    for key, row in rows.items():
        row.emit(cell, origin[key], sign[key], width)
    rail(cell, 0, width, "p")
    rail(cell, vss_rail, width, "n")
    rail(cell, vdd_rail, width, "p")
    for side in "AB":
        for net, (index, (start, end)) in tracks[side].items():
            y = track_y(side, index)
            box(cell, "met2", max(start, 0), min(end, width), y - 0.15, y + 0.15)
    for key, row in rows.items():
        side = channel[key]
        for x, y, net in row.pads:
            stub(cell, row.stub, x, origin[key] + sign[key] * y, track_y(side, tracks[side][net][0]))
    for net, x in columns.items():
        strap(cell, x, track_y("A", tracks["A"][net][0]), track_y("B", tracks["B"][net][0]))
    if vdd_strap:
        strap(cell, vdd_strap, 0, vdd_rail, rails=True)

    labels = {net: (sum(tracks[side][net][1]) / 2, track_y(side, tracks[side][net][0]))
              for side in "AB" for net in tracks[side]}
    labels.update(vdd=(width / 2, vdd_rail), vss=(width / 2, vss_rail))
    return cell, {"rows": rows, "count": count, "used": used,
                  "width": width, "labels": labels, "height": vdd_rail + 0.5}


def draw():
    register, frame = build("s2i_register", REGISTER, REGISTER_ROWS)
    bus_end, end_frame = build("copy_bus_end", BUS_END, BUS_END_ROWS, frame)
    core = gdstk.Cell("core")
    pitch = frame["width"]
    for k in range(4):
        core.add(gdstk.Reference(register, (k * pitch, 0)))
    core.add(gdstk.Reference(bus_end, (4 * pitch, 0)))

    # port labels, on the metal they name
    def label(text, x, y, layer="met2"):
        core.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABELS[layer][0],
                             texttype=LABELS[layer][1]))

    for k in range(4):
        for port in PORTS:
            x, y = frame["labels"][port]
            label(f"{port}{k}", k * pitch + x, y)
    for net in ("vbp", "vcasp", "vcasn", "vref"):
        label(net, 1.0, frame["labels"][net][1])
    for net in ("ld", "rd", "xin", "xrd"):
        x, y = end_frame["labels"][net]
        label(net, 4 * pitch + x, y)
    for net in ("vdd", "vss"):
        label(net, 1.0, frame["labels"][net][1], "met1")
    return core, register, bus_end


PLOT = """
import sys
import klayout.lay as lay
view = lay.LayoutView()
view.load_layout(sys.argv[1])
view.load_layer_props(sys.argv[3])
view.max_hier()
view.zoom_fit()
view.save_image(sys.argv[2], 1600, 320)
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/core.gds")
    parser.add_argument("--png", help="also render the layout to this PNG")
    args = parser.parse_args()

    library = gdstk.Library("basalt_core", unit=1e-6, precision=1e-9)
    library.add(*draw())
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    if args.png:
        layers = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
        subprocess.run([os.environ.get("PYTHON_EXE", "python3"), "-c", PLOT, args.out, args.png,
                        str(layers)], check=True)


if __name__ == "__main__":
    main()
