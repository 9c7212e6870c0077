"""Draws the input cell into build/gds/input_cell.gds."""

import functools

import gdstk

from devices import Shapes, box, contact_head, guard_ring, label, mim, resistor, run, snap, square, transistor

# Device sizes, copied from spice/input_cell.spice: model, W (um), L (um), fingers
SIZES = {
    # standing-current line and gate line sources
    "xmn1": ("pfet_lvt", 1.1, 20, 1),
    "xmn2": ("pfet_lvt", 1.1, 20, 1),
    "xmg1": ("pfet_lvt", 1.1, 20, 1),
    "xmg2": ("pfet_lvt", 1.1, 20, 1),

    # sinks and the standing-current diode
    "xms": ("nfet", 8, 2, 2),
    "xmnd": ("nfet", 4, 2, 1),
    "xmso": ("nfet", 8, 2, 2),

    # common-gate devices and their gate replica
    "xmcg": ("nfet_lvt", 16, 1, 4),
    "xmgr": ("nfet_lvt", 8, 1, 2),
    "xmco": ("nfet_lvt", 16, 1, 4),

    # PMOS mirror and its cascodes
    "xmd": ("pfet_lvt", 0.84, 4.2, 1),
    "xmo": ("pfet_lvt", 0.84, 4.2, 1),
    "xmdc": ("pfet_lvt", 6, 1.5, 2),
    "xmoc": ("pfet_lvt", 6, 1.5, 2),

    # output branch switch and its kick cancel on vcasp
    "xsw": ("pfet_lvt", 1.68, 0.35, 1),
    "xkc": ("pfet_lvt", 0.42, 1, 1),

    # output dump between loads
    "xld1": ("nfet", 0.42, 0.15, 1),
    "xld2": ("pfet", 0.84, 0.15, 1),
    "xdump": ("nfet", 0.42, 0.15, 1),
}

# res_high_po W and L, cap_mim_m3_1 W and L (um)
RFIX = (0.35, 480)
CVG = (40, 40)

# Matched rows: device x offsets (um) from the left edge of the device column,
# and the dummy gate length at both ends. The common-gate row sits 0.28 um left
# of the sink row, which puts the middle source column of xmcg over the drain
# of xms (icode) and that of xmco over xmso (so). Each cascode sits 0.46 um
# right of its mirror device, which puts its drain column over the mirror's gate
# contact (dn and out drop straight down from there).
ROWS = {
    "sinks": ({"xms": 2.79, "xmnd": 8.66, "xmso": 12.25}, 2),
    "gates": ({"xmcg": 2.51, "xmgr": 8.52, "xmco": 11.97}, 1),
    "mirror": ({"xmd": 5.53, "xmo": 11.3}, 2),
    "cascodes": ({"xmdc": 5.99, "xmoc": 11.76}, 1.5),
}

# The branch switch and the cancel capacitor stand beside the PMOS rows, inside
# their ring, at these x offsets from the mirror row's right end and heights
# from the ring's lower edge. Both stay between the li ties of the right dummies.
SWITCH = {"xsw": (0.35, 2.32), "xkc": (1.67, 4.7)}

# Clearances in a ring. Diffusion stands CLEAR above the bar below it, and the
# gate bar stays BAR_CLEAR under the bar above. A dummy gate keeps DUMMY_SPACE
# from the diffusion and RING_SPACE from the ring.
CLEAR = 0.42
BAR_CLEAR = 0.3
DUMMY_SPACE = 0.08
RING_SPACE = 0.3
RING = 0.41

# Resistor column on the left, devices in the middle, MIM on the right
RES_BOTTOM = 1.2
RES_SPAN = 36
DEVICE_GAP = 1.0
MIM_GAP = 2.2

# pitch of the 20 um source rows
ROW_PITCH = 2.1

# Wiring layers and pads
WIDTH = {"li": 0.17, "met1": 0.26, "met2": 0.3, "met3": 0.4, "met4": 0.5}
CUT = {"met1": ("mcon", 0.17), "met2": ("via1", 0.15), "met3": ("via2", 0.2), "met4": ("via3", 0.2)}
PAD = {"met1": 0.32, "met2": 0.37, "met3": 0.5, "met4": 0.5}
STACK = ["li", "met1", "met2", "met3", "met4"]


def via(cell, x, y, low, high):
    """Cuts and pads from layer low up to layer high at (x, y)."""
    for layer in STACK[STACK.index(low):STACK.index(high) + 1]:
        if layer in PAD:
            square(cell, layer, x, y, PAD[layer])
        if layer != high:
            cut, size = CUT[STACK[STACK.index(layer) + 1]]
            square(cell, cut, x, y, size)


def wire(cell, layer, *points):
    """A Manhattan wire through points, each segment a box that overlaps the next."""
    half = WIDTH[layer] / 2
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        box(cell, layer, min(x0, x1) - half, max(x0, x1) + half, min(y0, y1) - half, max(y0, y1) + half)


def strap(cell, x, device, *ys):
    """Metal 1 on the contact column at x of device, with mcons along it, run on to each y."""
    low, high = device["columns"]
    count = int((high - low - 0.29) / 0.36 + 1e-6) + 1
    start = (low + high) / 2 - (count - 1) * 0.18
    for i in range(count):
        square(cell, "mcon", x, start + i * 0.36, 0.17)
    ends = [low, high] + [y - 0.13 for y in ys] + [y + 0.13 for y in ys]
    box(cell, "met1", x - 0.13, x + 0.13, min(ends), max(ends))


def middle(device):
    return sum(device["columns"]) / 2


def dummy(cell, x, y, length, height, tie):
    """A dummy gate from x, beside diffusion standing at y, tied on li to a ring bar at tie."""
    rect = functools.partial(box, cell)
    head = y + height + 0.33
    center = x + length / 2
    box(cell, "poly", x, x + length, y - 0.13, head + 0.165)
    contact_head(rect, center, head)
    square(cell, "npc", center, head, 0.37)
    box(cell, "li", min(center, tie), max(center, tie), head - 0.085, head + 0.085)


def implant(cell, layer, devices, grow):
    """One implant box over a row's devices."""
    x0 = min(d["x"] for d in devices)
    x1 = max(d["right"] for d in devices)
    y0 = min(d["y"] for d in devices)
    y1 = max(d["y"] + d["w"] for d in devices)
    box(cell, layer, x0 - grow, x1 + grow, y0 - grow, y1 + grow)


def place(cell, name, x, y):
    """A device of SIZES standing at (x, y), its implants left to its row."""
    model, w, l, fingers = SIZES[name]
    device = transistor(cell, x, y, model, w, l, fingers, implant=False)
    device.update(x=x, y=y, w=snap(w / fingers))
    return device


def row(cell, key, dx, y):
    """A matched row with its diffusions standing at y. Returns its devices and
    where its dummy gates go."""
    offsets, length = ROWS[key]
    devices = {name: place(cell, name, dx + x, y) for name, x in offsets.items()}
    left = min(device["x"] for device in devices.values()) - DUMMY_SPACE - length
    right = max(device["right"] for device in devices.values()) + DUMMY_SPACE
    return {"devices": devices, "y": y, "height": max(device["w"] for device in devices.values()),
            "length": length, "dummies": (left, right), "span": (left, right + length)}


def dummies(cell, row, left, right):
    """The row's dummy gates, tied on li to the side bars of its ring from left to right."""
    for x, tie in zip(row["dummies"], (left + 0.3, right - 0.3)):
        dummy(cell, x, row["y"], row["length"], row["height"], tie)


def over(row):
    """Height of a row from its diffusion's lower edge to the top of its gate bar."""
    return row["height"] + 0.33 + 0.165


def draw():
    cell = gdstk.Cell("input_cell")

    # resistor column
    shapes = Shapes()
    w, length = RFIX
    snake = resistor(shapes, 0, w, length, RES_BOTTOM, RES_SPAN, mirror=True)
    shapes.emit(cell)
    dx = snap(snake["right"] + DEVICE_GAP)

    # sinks under the common-gate row, one ring each, sharing the bar between them
    sink_row = row(cell, "sinks", dx, RING + CLEAR)
    shared = snap(sink_row["y"] + over(sink_row) + BAR_CLEAR)
    gate_row = row(cell, "gates", dx, shared + RING + CLEAR)
    cg_top = snap(gate_row["y"] + over(gate_row) + BAR_CLEAR)
    ring_right = snap(sink_row["span"][1] + RING_SPACE + RING)
    guard_ring(cell, dx, ring_right, 0, shared + RING, "n")
    guard_ring(cell, dx, ring_right, shared, cg_top + RING, "n")
    for nmos in (sink_row, gate_row):
        dummies(cell, nmos, dx, ring_right)
        implant(cell, "nsdm", nmos["devices"].values(), 0.125)
    implant(cell, "lvtn", gate_row["devices"].values(), 0.18)
    sinks, gates = sink_row["devices"], gate_row["devices"]

    # PMOS mirror and its cascodes above it, in one ring
    y0 = snap(cg_top + RING + 0.54)
    lower = row(cell, "mirror", dx, y0 + RING + CLEAR)
    upper = row(cell, "cascodes", dx, snap(lower["y"] + over(lower) + 0.54))
    mirror_top = snap(upper["y"] + over(upper) + BAR_CLEAR + RING)
    side = {name: place(cell, name, snap(lower["span"][1] + x), snap(y0 + y)) for name, (x, y) in SWITCH.items()}
    x0 = snap(min(lower["span"][0], upper["span"][0]) - RING_SPACE - RING)
    x1 = snap(max(device["right"] for device in side.values()) + RING_SPACE + RING)
    guard_ring(cell, x0, x1, y0, mirror_top, "p")
    pmos = list(lower["devices"].values()) + list(upper["devices"].values()) + list(side.values())
    for layer, grow in (("psdm", 0.125), ("lvtn", 0.18)):
        implant(cell, layer, pmos, grow)
    for pair in (lower, upper):
        dummies(cell, pair, x0, x1)
    mirror, cascodes = lower["devices"], upper["devices"]

    # The four 20 um sources stand in a ring of their own, xmn2, xmn1, xmg2 and
    # xmg1 from the bottom, so that n1 and g1 are short links at the row ends.
    long_y0 = snap(mirror_top + 0.3)
    long_x = dx + RING + 0.4
    rows = {name: place(cell, name, long_x, long_y0 + RING + CLEAR + k * ROW_PITCH)
            for k, name in enumerate(("xmn2", "xmn1", "xmg2", "xmg1"))}
    long_x1 = snap(rows["xmg1"]["right"] + 0.4 + RING)
    long_top = snap(rows["xmg1"]["top"] + BAR_CLEAR + RING)
    guard_ring(cell, dx, long_x1, long_y0, long_top, "p")
    implant(cell, "psdm", rows.values(), 0.125)
    implant(cell, "lvtn", rows.values(), 0.18)

    # output dump beside the NMOS rings, its inverter's PMOS in the well
    outer = max(ring_right, x1)
    load_x = outer + 1.11
    dump = {"xld1": place(cell, "xld1", load_x, 7.0), "xdump": place(cell, "xdump", load_x, 9.0),
            "xld2": place(cell, "xld2", load_x, 15.0)}
    for name in ("xld1", "xdump"):
        implant(cell, "nsdm", [dump[name]], 0.125)
    implant(cell, "psdm", [dump["xld2"]], 0.125)
    box(cell, "nwell", x1, load_x + 0.95, y0 - 0.18, long_y0 + 0.2)

    # tap implant between the two PMOS rings, which would otherwise sit too close
    box(cell, "nsdm", x0 - 0.125, x1 + 0.125, mirror_top - RING - 0.125, long_y0 + RING + 0.125)
    for bar in (x0, x1 - RING):
        box(cell, "li", bar, bar + RING, mirror_top - RING, long_y0 + RING)

    # MIM, its bottom plate dropping to the vss rail along its lower edge
    landing = load_x + 1.8
    mim_x = landing + MIM_GAP
    cap_w, cap_l = CVG
    mim(functools.partial(box, cell), mim_x, 0.6, cap_w, cap_l)
    box(cell, "met3", mim_x - 0.2, mim_x + cap_w + 0.2, 0, cap_l + 0.8)
    width = mim_x + cap_w + 0.2
    for i in range(int((cap_w - 0.2) / 0.6) + 1):
        x = mim_x + 0.3 + i * 0.6
        square(cell, "via2", x, 0.205, 0.2)
        box(cell, "met2", x - 0.14, x + 0.14, 0.02, 0.39)
        square(cell, "via1", x, 0.205, 0.15)

    # vss rail along the bottom, on the sink ring's lower bar
    box(cell, "met1", 0, width, 0, RING)
    for i in range(int((ring_right - dx - 0.6) / 0.36) + 1):
        square(cell, "mcon", dx + 0.3 + i * 0.36, RING / 2, 0.17)

    # sr lands on the resistor's first strip, and its last strip and both ends
    # of each dummy drop to vss
    head = RES_BOTTOM + 0.3
    first = snake["first"] + w / 2
    via(cell, first, head, "li", "met2")
    via(cell, snake["last"] + w / 2, head, "li", "met1")
    wire(cell, "met1", (snake["last"] + w / 2, head), (snake["last"] + w / 2, RING / 2))
    for x in (snake["strips"][0] + w / 2, snake["strips"][-1] + w / 2):
        via(cell, x, head, "li", "met1")
        via(cell, x, snake["top"] - 0.3, "li", "met1")
        wire(cell, "met1", (x, snake["top"] - 0.3), (x, RING / 2))

    # sink row: sources into the ring, ns on a li line along the gate contacts
    low_comb = shared + RING / 2
    ns_y = sinks["xms"]["gate"][1]
    for device in sinks.values():
        for x in device["source"]:
            box(cell, "li", x - 0.085, x + 0.085, RING - 0.1, device["columns"][0] + 0.2)
    wire(cell, "li", sinks["xms"]["gate"], sinks["xmso"]["gate"])
    box(cell, "li", sinks["xmnd"]["drain"][0] - 0.085, sinks["xmnd"]["drain"][0] + 0.085,
        sinks["xmnd"]["columns"][1] - 0.2, ns_y)
    strap(cell, sinks["xms"]["drain"][0], sinks["xms"], low_comb)
    strap(cell, sinks["xmso"]["drain"][0], sinks["xmso"], low_comb)

    # common-gate row: source combs over the shared bar, drain combs over the
    # top bar and vg on a li line along the gate contacts
    high_comb = cg_top + RING / 2
    vg_line = gates["xmcg"]["gate"][1]
    for device in gates.values():
        for x in device["source"]:
            strap(cell, x, device, low_comb)
        wire(cell, "met1", (device["source"][0], low_comb), (device["source"][-1], low_comb))
    for name in ("xmcg", "xmco"):
        for x in gates[name]["drain"]:
            strap(cell, x, gates[name], high_comb)
    wire(cell, "li", gates["xmcg"]["gate"], gates["xmco"]["gate"])
    box(cell, "li", gates["xmgr"]["drain"][0] - 0.085, gates["xmgr"]["drain"][0] + 0.085,
        gates["xmgr"]["columns"][1] - 0.2, vg_line)

    # mirror row: sources into the ring, dn on a li line along the gate contacts
    mirror_line = mirror["xmd"]["gate"][1]
    for device in mirror.values():
        x = device["source"][0]
        box(cell, "li", x - 0.085, x + 0.085, y0 + RING - 0.1, device["columns"][0] + 0.2)
    wire(cell, "li", mirror["xmd"]["gate"], mirror["xmo"]["gate"])

    # Cascode sources join in a comb over the top bar. On the diode side the
    # comb drops to the mirror drain, on the output side it runs on to the
    # switch, whose source takes xmo's drain (po). The cascode drains drop to
    # the common-gate combs, and dn meets the mirror's gate line on the way.
    top_comb = mirror_top - RING / 2
    jog = mirror_line + 0.4
    switch, cancel = side["xsw"], side["xkc"]
    for name, cascode in (("xmd", "xmdc"), ("xmo", "xmoc")):
        source, drain = cascodes[cascode]["source"], cascodes[cascode]["drain"][0]
        strap(cell, mirror[name]["drain"][0], mirror[name], jog)
        strap(cell, source[0], cascodes[cascode], top_comb)
        strap(cell, drain, cascodes[cascode], high_comb)
        if name == "xmd":
            wire(cell, "met1", (mirror[name]["drain"][0], jog), (source[-1], jog))
            strap(cell, source[-1], cascodes[cascode], jog, top_comb)
            wire(cell, "met1", (source[0], top_comb), (source[-1], top_comb))
        else:
            wire(cell, "met1", (mirror[name]["drain"][0], jog), (switch["source"][0], jog))
            strap(cell, source[-1], cascodes[cascode], top_comb)
            wire(cell, "met1", (source[0], top_comb), (switch["drain"][0], top_comb))
    strap(cell, switch["source"][0], switch, jog)
    strap(cell, switch["drain"][0], switch, top_comb)
    dn = cascodes["xmdc"]["drain"][0]
    square(cell, "mcon", dn, mirror_line, 0.17)
    wire(cell, "met1", (gates["xmcg"]["drain"][0], high_comb), (dn, high_comb))
    wire(cell, "met1", (gates["xmco"]["drain"][0], high_comb), (gates["xmco"]["drain"][-1], high_comb))

    # vcasp on a li line along the cascode gates, out through the top
    vcasp_x, top_port = (cascodes["xmdc"]["right"] + cascodes["xmoc"]["x"]) / 2, long_top + 0.5
    vbr_x = rows["xmn2"]["gate"][0]
    cascode_line = cascodes["xmdc"]["gate"][1]
    wire(cell, "li", cascodes["xmdc"]["gate"], cascodes["xmoc"]["gate"])
    via(cell, vcasp_x, cascode_line, "li", "met1")
    wire(cell, "met1", (vcasp_x, cascode_line), (vcasp_x, long_y0 + 0.2))
    via(cell, vcasp_x, long_y0 + 0.2, "met1", "met2")
    wire(cell, "met2", (vcasp_x, long_y0 + 0.2), (vbr_x - 1.5, long_y0 + 0.2), (vbr_x - 1.5, top_port))
    wire(cell, "met2", (vcasp_x, long_y0 + 0.2), (cancel["gate"][0], long_y0 + 0.2), cancel["gate"])
    via(cell, *cancel["gate"], "li", "met2")

    # sources: n1 and g1 links at the row ends, vdd into the ring, vbr up the gate contacts
    n2, n1, g2, g1 = (rows[name] for name in ("xmn2", "xmn1", "xmg2", "xmg1"))
    for below, above, x in ((n2, n1, n2["drain"][0]), (g2, g1, g2["source"][0])):
        box(cell, "li", x - 0.085, x + 0.085, below["columns"][1] - 0.2, above["columns"][0] + 0.2)
    wire(cell, "li", (dx + 0.2, middle(n1)), (n1["source"][0], middle(n1)))
    wire(cell, "li", (g1["drain"][0], middle(g1)), (long_x1 - 0.2, middle(g1)))
    for device in rows.values():
        via(cell, *device["gate"], "li", "met1")
    wire(cell, "met1", n2["gate"], g1["gate"])
    via(cell, *g1["gate"], "met1", "met2")
    wire(cell, "met2", g1["gate"], (vbr_x, top_port))

    # vdd rail on the top bar
    box(cell, "met1", dx, long_x1, long_top - RING, long_top)
    for i in range(int((long_x1 - dx - 0.6) / 0.36) + 1):
        square(cell, "mcon", dx + 0.3 + i * 0.36, long_top - RING / 2, 0.17)

    # ns from the sinks' gate line up the left side to xmn2
    ns_x = n2["source"][0]
    via(cell, sinks["xmnd"]["gate"][0], ns_y, "li", "met2")
    wire(cell, "met2", (sinks["xmnd"]["gate"][0], ns_y), (ns_x, ns_y))
    via(cell, ns_x, ns_y, "met2", "met3")
    wire(cell, "met3", (ns_x, ns_y), (ns_x, middle(n2)))
    via(cell, ns_x, middle(n2), "li", "met3")

    # sr from the replica's source comb to the resistor
    sr_x = gates["xmgr"]["source"][0]
    via(cell, sr_x, low_comb, "met1", "met2")
    wire(cell, "met2", (sr_x, low_comb), (first, low_comb), (first, head))

    # vg from the common-gate line and from xmg2 to the MIM's top plate
    riser, vg_y, vg_x = (gates["xmgr"]["right"] + gates["xmco"]["x"]) / 2, high_comb + 0.45, outer + 0.56
    via(cell, riser, vg_line, "li", "met1")
    wire(cell, "met1", (riser, vg_line), (riser, vg_y))
    via(cell, riser, vg_y, "met1", "met2")
    wire(cell, "met2", (riser, vg_y), (vg_x, vg_y), (vg_x, middle(g2)))
    via(cell, vg_x, middle(g2), "met1", "met2")
    square(cell, "mcon", g2["drain"][0], middle(g2), 0.17)
    wire(cell, "met1", (min(vg_x, g2["drain"][0] - 0.1), middle(g2)), (landing, middle(g2)))
    via(cell, landing, middle(g2), "met1", "met4")
    wire(cell, "met4", (landing, middle(g2)), (mim_x + 1.0, middle(g2)))

    # output dump: sources to the ring, ldb on metal 2 beside the devices, ld down on metal 3
    ld1, xdump, ld2 = dump["xld1"], dump["xdump"], dump["xld2"]
    for device, bar in ((ld1, ring_right - 0.3), (xdump, ring_right - 0.3), (ld2, x1 - 0.3)):
        wire(cell, "li", (bar, middle(device)), (device["source"][0], middle(device)))
    ldb_x, out_x, ld_x = load_x + 1.1, load_x + 1.7, ld1["gate"][0]
    for device in (ld1, ld2):
        strap(cell, device["drain"][0], device, middle(device))
        wire(cell, "met1", (device["drain"][0], middle(device)), (ldb_x, middle(device)))
        via(cell, ldb_x, middle(device), "met1", "met2")
        via(cell, *device["gate"], "li", "met3")
    # ldb on to the switch gate and both plates of the cancel capacitor
    plate_y = middle(cancel)
    wire(cell, "li", switch["gate"], (cancel["source"][0], switch["gate"][1]), (cancel["source"][0], plate_y))
    for x in (cancel["source"][0], cancel["drain"][0]):
        strap(cell, x, cancel, plate_y)
    wire(cell, "met1", (cancel["source"][0], plate_y), (ldb_x, plate_y))
    via(cell, ldb_x, plate_y, "met1", "met2")
    wire(cell, "met2", (ldb_x, middle(ld1)), (ldb_x, plate_y))
    via(cell, *xdump["gate"], "li", "met1")
    wire(cell, "met1", xdump["gate"], (ldb_x, xdump["gate"][1]))
    via(cell, ldb_x, xdump["gate"][1], "met1", "met2")
    wire(cell, "met3", (ld_x, 0.25), ld2["gate"])
    strap(cell, xdump["drain"][0], xdump, middle(xdump))
    wire(cell, "met1", (gates["xmco"]["drain"][-1], high_comb), (out_x, high_comb), (out_x, middle(xdump)),
         (xdump["drain"][0], middle(xdump)))

    # ports
    label(cell, "vss", (dx + ring_right) / 2, RING / 2, "met1")
    label(cell, "vdd", (dx + ring_right) / 2, long_top - RING / 2, "met1")
    label(cell, "vbr", vbr_x, top_port, "met2")
    label(cell, "vcasp", vbr_x - 1.5, top_port, "met2")
    label(cell, "icode", sinks["xms"]["drain"][0], low_comb, "met1")
    label(cell, "out", gates["xmco"]["drain"][0], high_comb, "met1")
    label(cell, "ld", ld_x, 0.25, "met3")
    return cell


if __name__ == "__main__":
    run(__doc__, draw, "basalt_input_cell", "build/gds/input_cell.gds", 410)
