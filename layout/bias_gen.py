"""Draws the bias generator into build/gds/bias_gen.gds."""

import functools

import gdstk

from devices import Shapes, box, contact_head, guard_ring, label, mim, resistor, run, square, transistor

# Device sizes, copied from spice/bias_gen.spice: model, W (um), L (um), and
# the nets of drain, gate and source
SIZES = {
    # NMOS mirror row from the reference diode
    "xmn0": ("nfet", 1.5, 5, "iref iref s0"),
    "xmn1": ("nfet", 1.5, 5, "vbp iref s1"),
    "xmn2": ("nfet", 1.5, 10, "vcasp iref s2"),
    "xmn3": ("nfet", 1.5, 5, "vbr iref s3"),
    "xmn4": ("nfet", 1.5, 20, "ot iref s4"),

    # vref replica and the vcasn diode
    "xmfc": ("nfet", 2.4, 1, "vref vcasn df"),
    "xmf": ("nfet_lvt", 3, 1, "df vref sf_deg"),
    "xmnc": ("nfet", 0.84, 6, "vcasn vcasn vss"),
    "xmnr": ("nfet", 0.42, 12, "vcasn_ref vcasn_ref vss"),

    # OTA input pair
    "xmoa": ("nfet", 2, 2, "oa vcasn ot"),
    "xmob": ("nfet", 2, 2, "qg vcasn_ref ot"),

    # PMOS masters
    "xmp0": ("pfet_lvt", 1.2, 15, "p0 vbp vdd"),
    "xmpr": ("pfet_lvt", 1.2, 15, "pr vbr vdd"),
    "xmpf": ("pfet_lvt", 4.4, 20, "pf1 vbp vdd"),
    "xmpf2": ("pfet_lvt", 4.4, 20, "pf vbp pf1"),
    "xmpc": ("pfet_lvt", 0.42, 20, "vcasp vcasp vdd"),
    "xmrs1": ("pfet_lvt", 1.2, 15, "pq vbp vdd"),
    "xmrs2": ("pfet_lvt", 1.2, 15, "vcasn_ref vbp pq"),

    # PMOS cascodes
    "xmp0c": ("pfet_lvt", 2.4, 1.5, "vbp vcasp p0"),
    "xmprc": ("pfet_lvt", 2.4, 1.5, "vbr vcasp pr"),
    "xmpfc": ("pfet_lvt", 4.8, 1.5, "vref vcasp pf"),

    # vcasn source
    "xmqn0": ("pfet_lvt", 4, 1, "vcasn qg vdd"),
    "xmqn1": ("pfet_lvt", 4, 1, "vcasn qg vdd"),
    "xmqn2": ("pfet_lvt", 4, 1, "vcasn qg vdd"),
    "xmqn3": ("pfet_lvt", 4, 1, "vcasn qg vdd"),
    "xmqn4": ("pfet_lvt", 4, 1, "vcasn qg vdd"),
    "xmqn5": ("pfet_lvt", 4, 1, "vcasn qg vdd"),

    # OTA load
    "xmla": ("pfet_lvt", 1, 2, "oa oa vdd"),
    "xmlb": ("pfet_lvt", 1, 2, "qg oa vdd"),
}

# res_high_po: W, L (um) and the nets of the lower and upper end
RESISTORS = {
    "xrn0": (0.35, 164, "vss s0"),
    "xrn1": (0.35, 164, "vss s1"),
    "xrn2": (0.35, 240, "vss s2"),
    "xrn3": (0.35, 164, "vss s3"),
    "xrn4": (0.35, 480, "vss s4"),
    "xrf": (0.35, 42, "vss sf_deg"),
}

# cap_mim_m3_1: W, L (um), top and bottom plate
MIMS = {
    "xcbp1": (40, 40, "vbp vdd"),
    "xcbp2": (40, 40, "vbp vdd"),
    "xcbr": (20, 20, "vbr vdd"),
    "xcpc": (10, 10, "vcasp vdd"),
    "xcref1": (32, 32, "vref vss"),
    "xcref2": (32, 32, "vref vss"),
    "xcqg": (20, 20, "qg vcasn"),
}

# Groups, each in its own guard ring, left to right. A matched row carries a
# dummy gate at each end with the length of its neighbour.
NMOS_GROUPS = [(["xmn0", "xmn1", "xmn2", "xmn3", "xmn4"], True), (["xmfc", "xmf"], False),
               (["xmnc", "xmnr"], True), (["xmoa", "xmob"], True)]
PMOS_GROUPS = [(["xmp0", "xmpr", "xmpf", "xmpf2", "xmpc", "xmrs1", "xmrs2"], True),
               (["xmp0c", "xmprc", "xmpfc"], False),
               (["xmqn0", "xmqn1", "xmqn2", "xmqn3", "xmqn4", "xmqn5"], True), (["xmla", "xmlb"], True)]

# Channel between the NMOS and PMOS bands, one metal 2 track a net, the nets
# of the NMOS band alone lowest. vcasn dips by tens of mV when a register
# turns on, so it runs on the top track between qg (which follows it) and the
# PMOS ring, with a vss track between qg and the other bias lines. Coupling
# from vcasn to vref and vbp moved the gain figure by up to 0.05 %.
TRACKS = ["iref", "df", "ot", "vbr", "vcasp", "vcasn_ref", "oa", "vref", "vbp", "p0", "pr", "pf1", "pf", "pq",
          "vss", "qg", "vcasn"]
PORTS = ["iref", "vbp", "vcasp", "vcasn", "vref", "vbr", "vcasn_ref"]
TRACK_PITCH = 1.0

# Ring bars are 0.41 um wide. Devices keep INSET from a ring's outer edge,
# CLEAR from a bar vertically, and GAP from each other in a row.
BAR = 0.41
INSET = 0.81
CLEAR = 0.5
GAP = 1.0
DUMMY_GAP = 0.3
GROUP_GAP = 1.0
RES_SPAN = 12.0
RES_GAP = 1.0
# res_high_po keeps 0.48 um from the ring's tap
RES_CLEAR = 0.8
MIM_GAP = 3.0
MARGIN = 0.5

MET1_SPACE = 0.14
MET3_SPACE = 0.3


class Layout:
    def __init__(self):
        self.cell = gdstk.Cell("bias_gen")
        self.rect = functools.partial(box, self.cell)
        self.taps = {net: [] for net in TRACKS}
        self.segments = {"met1": [], "met3": []}

    # wires
    def vertical(self, layer, net, x, y0, y1, half):
        low, high = min(y0, y1), max(y0, y1)
        self.rect(layer, x - half, x + half, low, high)
        self.segments[layer].append((net, x, half, low, high))

    def met1(self, net, x, y0, y1):
        self.vertical("met1", net, x, y0, y1, 0.13)

    def via1(self, x, y):
        self.rect("met1", x - 0.13, x + 0.13, y - 0.17, y + 0.17)
        square(self.cell, "via1", x, y, 0.15)
        self.rect("met2", x - 0.14, x + 0.14, y - 0.185, y + 0.185)

    def via2(self, x, y):
        self.rect("met2", x - 0.14, x + 0.14, y - 0.185, y + 0.185)
        square(self.cell, "via2", x, y, 0.2)
        self.rect("met3", x - 0.165, x + 0.165, y - 0.165, y + 0.165)

    def to_track(self, net, x, y):
        """Metal 1 from (x, y) to the net's track."""
        track = self.track[net]
        self.met1(net, x, y, track + (0.17 if track > y else -0.17))
        self.via1(x, track)
        self.taps[net].append(x)

    def column(self, device, key, net, y_to):
        """Contacts along a source or drain column, and metal 1 from it to the
        net's track or to y_to."""
        x = device[key][0]
        low, high = device["columns"]
        y = low + 0.095 + 0.085
        while y + 0.085 <= high:
            square(self.cell, "mcon", x, y, 0.17)
            y += 0.68
        if net in self.track:
            self.met1(net, x, low, high)
            self.to_track(net, x, (low + high) / 2)
        else:
            self.met1(net, x, min(low, y_to), max(high, y_to))

    def gate(self, device, net):
        x, y = device["gate"]
        square(self.cell, "mcon", x, y, 0.17)
        self.rect("met1", x - 0.13, x + 0.13, y - 0.17, y + 0.17)
        self.to_track(net, x, y)

    def li_tie(self, x, y0, y1):
        self.rect("li", x - 0.085, x + 0.085, min(y0, y1), max(y0, y1))

    def check(self):
        """Fails on two nets' vertical wires closer than the metal's spacing."""
        for layer, space in (("met1", MET1_SPACE), ("met3", MET3_SPACE)):
            items = sorted(self.segments[layer], key=lambda item: item[1])
            for i, (net, x, half, low, high) in enumerate(items):
                for other, u, other_half, other_low, other_high in items[i + 1:]:
                    if u - x >= half + other_half + space:
                        break
                    if other != net and low < other_high + space and other_low < high + space:
                        raise ValueError(f"{layer}: {net} at x = {x:.3f} meets {other} at x = {u:.3f}")

    # devices
    def row(self, names, matched, x0, y, kind):
        """One group of devices on one baseline in a guard ring from x0, with a
        dummy gate at each end of a matched row. Returns the devices and the
        ring's right edge."""
        devices = {}
        x = x0 + INSET
        if matched:
            x += SIZES[names[0]][2] + DUMMY_GAP
        left = x
        for name in names:
            model, w, l, _ = SIZES[name]
            devices[name] = transistor(self.cell, x, y, model, w, l)
            x = devices[name]["right"] + GAP
        right = x - GAP
        x1 = right + INSET + (SIZES[names[-1]][2] + DUMMY_GAP if matched else 0)
        top = max(device["top"] for device in devices.values()) + 0.4 + BAR
        y0 = y - CLEAR - BAR
        guard_ring(self.cell, x0, x1, y0, top, kind)
        for device in devices.values():
            device["ring"] = (x0, x1, y0, top)
        if matched:
            first, last = SIZES[names[0]], SIZES[names[-1]]
            self.dummy(left - DUMMY_GAP - first[2], first[2], y, first[1], x0 + BAR)
            self.dummy(right + DUMMY_GAP, last[2], y, last[1], x1 - BAR)
        return devices, x1

    def dummy(self, x, l, y, w, bar):
        head = y + w + 0.33
        center = x + l / 2
        self.rect("poly", x, x + l, y - 0.13, head + 0.165)
        contact_head(self.rect, center, head)
        square(self.cell, "npc", center, head, 0.37)
        self.rect("li", min(center, bar), max(center, bar), head - 0.085, head + 0.085)


def odd_span(length, limit):
    """The longest strip span up to limit that gives an odd number of strips,
    so a snake that starts at the bottom ends at the top."""
    span = limit
    while True:
        probe = resistor(Shapes(), 0, 0.35, length, 0, span)
        if probe["end_at_top"]:
            return span
        span -= 0.25


def draw(shift=0.0):
    lay = Layout()
    cell = lay.cell
    rect = lay.rect

    # heights from the vss rail up: resistors, jogs, NMOS band, channel, PMOS band
    res_y0 = 0.9
    res_bottom = res_y0 + BAR + RES_CLEAR
    res_y1 = res_bottom + RES_SPAN + RES_CLEAR + BAR
    jogs = [res_y1 + 0.8 + k * TRACK_PITCH for k in range(len(RESISTORS))]
    n_y0 = jogs[-1] + 0.8
    n_row = n_y0 + BAR + CLEAR

    devices = {}
    x = MARGIN
    n_rings = []
    for names, matched in NMOS_GROUPS:
        group, x1 = lay.row(names, matched, x, n_row, "n")
        devices.update(group)
        n_rings.append(next(iter(group.values()))["ring"])
        x = x1 + GROUP_GAP
    n_top = max(ring[3] for ring in n_rings)

    lay.track = {net: n_top + 0.9 + k * TRACK_PITCH for k, net in enumerate(TRACKS)}
    p_y0 = lay.track[TRACKS[-1]] + 0.9
    p_row = p_y0 + BAR + CLEAR
    x = MARGIN + shift
    p_rings = []
    for names, matched in PMOS_GROUPS:
        group, x1 = lay.row(names, matched, x, p_row, "p")
        devices.update(group)
        p_rings.append(next(iter(group.values()))["ring"])
        x = x1 + GROUP_GAP
    p_right = x - GROUP_GAP
    p_top = max(ring[3] for ring in p_rings)
    rect("nwell", MARGIN + shift - 0.18, p_right + 0.18, p_y0 - 0.18, p_top + 0.18)

    vdd_y = p_top + 0.6

    # resistors under the mirror row
    snakes = {}
    x = MARGIN + BAR + RES_CLEAR - 0.2
    implant = (res_y0 + BAR - 0.1, res_y1 - BAR + 0.1)
    for name, (w, l, _) in RESISTORS.items():
        shapes = Shapes()
        snakes[name] = resistor(shapes, x, w, l, res_bottom, odd_span(l, RES_SPAN), implant=implant)
        shapes.emit(cell)
        x = snakes[name]["right"] + RES_GAP
    res_x1 = x - RES_GAP + RES_CLEAR + BAR
    guard_ring(cell, MARGIN, res_x1, res_y0, res_y1, "n")

    # MIM row over the vdd rail; top plates land below their bottom plates
    landing = vdd_y + 0.48 + 1.0
    mim_y0 = landing + 2.0
    x = MARGIN
    plates = {}
    for name, (w, l, _) in MIMS.items():
        mim(rect, x + 0.2, mim_y0 + 0.2, w, l)
        rect("met3", x, x + w + 0.4, mim_y0, mim_y0 + l + 0.4)
        plates[name] = (x, x + w + 0.4)
        x += w + 0.4 + MIM_GAP
    width = max(x - MIM_GAP, res_x1, p_right) + MARGIN

    # rails
    rect("met1", 0, width, 0, 0.48)
    rect("met1", 0, width, vdd_y, vdd_y + 0.48)
    vss_rail, vdd_rail = 0.24, vdd_y + 0.24

    # rings to the rails: NMOS and resistor rings down to vss, PMOS rings up to vdd
    for x0, x1, y0, y1 in n_rings + [(MARGIN, res_x1, res_y0, res_y1)]:
        u = x0 + 0.205
        square(cell, "mcon", u, y0 + 0.205, 0.17)
        lay.met1("vss", u, vss_rail, y0 + 0.375)

    # shield track from the NMOS rings
    for x0, x1, y0, y1 in n_rings:
        u = x1 - 0.205
        square(cell, "mcon", u, y1 - 0.205, 0.17)
        lay.to_track("vss", u, y1 - 0.375)
    for x0, x1, y0, y1 in p_rings:
        for u in (x0 + 1.0, x1 - 1.0):
            square(cell, "mcon", u, y1 - 0.205, 0.17)
            lay.met1("vdd", u, y1 - 0.375, vdd_rail)

    # resistor ends: vss end and dummies to the ring, upper end to its source over a jog
    for k, (name, (w, l, nets)) in enumerate(RESISTORS.items()):
        snake = snakes[name]
        strips = snake["strips"]
        for u in (strips[0], snake["first"], strips[-1]):
            rect("li", u, u + w, res_y0 + BAR - 0.01, res_bottom + 0.1)
        for u in (strips[0], strips[-1]):
            rect("li", u, u + w, snake["top"] - 0.1, res_y1 - BAR + 0.01)
        net = nets.split()[1]
        head_x, head_y = snake["last"] + w / 2, snake["top"] - 0.3
        square(cell, "mcon", head_x, head_y, 0.17)
        lay.met1(net, head_x, head_y - 0.17, jogs[k] + 0.17)
        lay.via1(head_x, jogs[k])
        owner = next(n for n, size in SIZES.items() if size[3].split()[2] == net)
        u = devices[owner]["source"][0]
        rect("met2", min(head_x, u) - 0.14, max(head_x, u) + 0.14, jogs[k] - 0.14, jogs[k] + 0.14)
        lay.via1(u, jogs[k])
        lay.column(devices[owner], "source", net, jogs[k] - 0.17)

    # transistor terminals
    for name, device in devices.items():
        drain, gate, source = SIZES[name][3].split()
        low, high = device["columns"]
        x0, x1, y0, y1 = device["ring"]
        for key, net in (("drain", drain), ("source", source)):
            if net == "vdd":
                lay.li_tie(device[key][0], high, y1 - BAR + 0.01)
            elif net == "vss":
                lay.li_tie(device[key][0], low, y0 + BAR - 0.01)
            elif net in lay.track:
                lay.column(device, key, net, None)
        lay.gate(device, gate)

    # MIM plates: top plates down to their tracks, bottom plates to a rail or track
    for name, (w, l, nets) in MIMS.items():
        top, bottom = nets.split()
        x0, x1 = plates[name]
        u = x0 + 1.2
        rect("met4", u - 0.25, u + 0.25, landing - 0.25, mim_y0 + 0.7)
        square(cell, "via3", u, landing, 0.2)
        rect("met3", u - 0.25, u + 0.25, landing - 0.25, landing + 0.25)
        lay.vertical("met3", top, u, landing, lay.track[top], 0.165)
        lay.via2(u, lay.track[top])
        lay.taps[top].append(u)
        u = x1 - 0.6
        if bottom in lay.track:
            lay.vertical("met3", bottom, u, mim_y0 + 0.3, lay.track[bottom], 0.165)
            lay.via2(u, lay.track[bottom])
            lay.taps[bottom].append(u)
        else:
            rail = vss_rail if bottom == "vss" else vdd_rail
            lay.vertical("met3", bottom, u, mim_y0 + 0.3, rail, 0.165)
            lay.via2(u, rail)
            lay.via1(u, rail)

    # channel tracks and ports
    lay.taps["vss"] += [min(lay.taps["vcasn"]), max(lay.taps["vcasn"])]
    for net, taps in lay.taps.items():
        y = lay.track[net]
        rect("met2", min(taps) - 0.2, max(taps) + 0.2, y - 0.14, y + 0.14)
    for net in PORTS:
        label(cell, net, (min(lay.taps[net]) + max(lay.taps[net])) / 2, lay.track[net], "met2")
    label(cell, "vdd", width / 2, vdd_rail, "met1")
    label(cell, "vss", width / 2, vss_rail, "met1")

    lay.check()
    return cell


def draw_clear():
    """The drawing with the PMOS band shifted right by the least step that keeps
    its metal 1 drops clear of those of the NMOS band."""
    for step in range(200):
        try:
            return draw(step * 0.05)
        except ValueError:
            continue
    raise ValueError("no shift of the PMOS band clears the channel")


if __name__ == "__main__":
    run(__doc__, draw_clear, "basalt_bias_gen", "build/gds/bias_gen.gds", 300)
