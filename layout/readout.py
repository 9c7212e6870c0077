"""Draws the readout (input diode, NMOS to PMOS cascode mirror, res_high_po load) into build/gds/readout.gds."""


import gdstk

from devices import Shapes, box, contact_head, guard_ring, label, resistor, run, square, tap_rail, transistor

# Device sizes, copied from spice/readout.spice: model, W (um), L (um), fingers
SIZES = {
    # enable and cascode-gate switch
    "xen1": ("nfet", 0.42, 0.15, 1),
    "xen2": ("pfet", 0.84, 0.15, 1),
    "xen3": ("nfet", 0.42, 0.15, 1),
    "xen4": ("pfet", 0.84, 0.15, 1),
    "xcgn": ("nfet_lvt", 0.42, 0.15, 1),
    "xcgp": ("pfet", 0.42, 0.15, 1),
    "xcgd": ("nfet", 0.42, 0.15, 1),
    "xcn1": ("nfet", 0.42, 0.15, 1),
    "xcn2": ("pfet", 0.84, 0.15, 1),

    # input bias
    "xmj": ("pfet_lvt", 1.2, 5, 1),
    "xmjc": ("pfet_lvt", 6, 1.5, 1),

    # NMOS mirror and cascodes
    "xmic": ("nfet_lvt", 4, 1, 1),
    "xmi": ("nfet_lvt", 2, 3, 1),
    "xmoc": ("nfet_lvt", 4, 1, 1),
    "xmo": ("nfet_lvt", 2, 3, 1),

    # PMOS mirror and cascodes
    "xmpd": ("pfet_lvt", 2.4, 6, 1),
    "xmpdc": ("pfet_lvt", 6, 1.5, 1),
    "xmpo": ("pfet_lvt", 2.4, 6, 1),
    "xmpoc": ("pfet_lvt", 6, 1.5, 1),

    # kick cancel on vbr and vcasp
    "xkr": ("pfet_lvt", 0.42, 3.75, 1),
    "xkc": ("pfet_lvt", 7.6, 1.5, 2),
}

# Load resistor: W and L (um)
LOAD = (0.35, 140)

# Mirror halves share their source column, so each pair is drawn as one
# two-finger device: drains at the ends, source in the middle.
PAIRS = {"nmos": ("xmi", "xmo"), "pmos": ("xmpd", "xmpo")}
CASCODES = {"nmos": ("xmic", "xmoc"), "pmos": ("xmpdc", "xmpoc")}

# Standard contact and via pads; wires take the pad width of their layer
WIDTH = {"li": 0.17, "met1": 0.26, "met2": 0.28}
LEVELS = ["li", "met1", "met2"]

# Ring bars are 0.41 um wide. Devices keep 0.81 um from a ring's outer edge
# and 0.5 um from its bars vertically. Rows of a group are ROW_GAP apart, which
# leaves room for the lower row's gate contacts and its poly bar.
BAR = 0.41
INSET = 0.81
CLEAR = 0.5
ROW_GAP = 1.2
DUMMY_GAP = 0.3
# The logic devices use a wide contact pitch, so that a gate pad and a
# drain pad fit side by side on metal 1.
LOGIC_PITCH = 0.96
LOGIC_STEP = 2.0
MARGIN = 0.5


def rect_in(cell):
    return lambda layer, x0, x1, y0, y1: box(cell, layer, x0, x1, y0, y1)


def wire(cell, layer, x0, y0, x1, y1):
    """A straight wire between two points."""
    half = WIDTH[layer] / 2
    box(cell, layer, min(x0, x1) - half, max(x0, x1) + half, min(y0, y1) - half, max(y0, y1) + half)


def stack(cell, x, y, low, high):
    """Cuts and pads from layer low up to layer high at one point."""
    for level in range(LEVELS.index(low), LEVELS.index(high)):
        upper = LEVELS[level + 1]
        box(cell, "met1", x - 0.13, x + 0.13, y - 0.17, y + 0.17)
        if upper == "met1":
            square(cell, "mcon", x, y, 0.17)
        else:
            square(cell, "via1", x, y, 0.15)
            box(cell, "met2", x - 0.14, x + 0.14, y - 0.185, y + 0.185)


def strap(cell, device, x, y0=None, y1=None):
    """Metal 1 over a source or drain column, with a contact on every other
    row of the column, stretched to y0 and y1 where it runs on."""
    low, high = device["columns"]
    y = low + 0.095 + 0.085
    while y + 0.085 <= high:
        square(cell, "mcon", x, y, 0.17)
        y += 0.68
    bottom = low if y0 is None else min(low, y0)
    top = high if y1 is None else max(high, y1)
    box(cell, "met1", x - 0.13, x + 0.13, bottom, top)


def li_tie(cell, x, y0, y1):
    """Local interconnect from a column or head to a ring bar."""
    box(cell, "li", x - 0.085, x + 0.085, min(y0, y1), max(y0, y1))


def dummy(cell, x, l, y0, y1, bar):
    """A dummy gate from y0 to y1, tied to the ring's side bar at x = bar."""
    box(cell, "poly", x, x + l, y0, y1)
    center, middle = x + l / 2, (y0 + y1) / 2
    contact_head(rect_in(cell), center, middle)
    box(cell, "npc", center - 0.185, center + 0.185, middle - 0.185, middle + 0.185)
    box(cell, "li", min(center, bar), max(center, bar), middle - 0.085, middle + 0.085)


def ring(cell, x0, x1, y0, y1, kind, implant=None, lvt=False):
    """A guard ring with the select implant (and lvtn) over its whole inside."""
    guard_ring(cell, x0, x1, y0, y1, kind)
    inner = (x0 + BAR + 0.125, x1 - BAR - 0.125, y0 + BAR + 0.125, y1 - BAR - 0.125)
    box(cell, implant or ("nsdm" if kind == "n" else "psdm"), *inner)
    if lvt:
        box(cell, "lvtn", *inner)


def extent(model, w, l, fingers):
    """Length of a device's diffusion as transistor() draws it."""
    return transistor(gdstk.Cell("scratch"), 0, 0, model, w, l, fingers)["right"]


def device(cell, name, x, y, pitch=0.46):
    model, w, l, fingers = SIZES[name]
    return transistor(cell, x, y, model, w, l, fingers, pitch=pitch, implant=False)


def pair(cell, key, x, y):
    """Both halves of a mirror as one two-finger device."""
    first, second = PAIRS[key]
    assert SIZES[first] == SIZES[second]
    model, w, l, _ = SIZES[first]
    return transistor(cell, x, y, model, 2 * w, l, 2, implant=False)


def mirror_group(cell, key, x0, row, cascode_row, y0, y1, pair_length, length):
    """A mirror pair with its two cascodes under its ends, dummy gates at both
    ends of both rows, in one guard ring from x0. Returns the pair, the two
    cascodes and the ring's right edge."""
    first, second = PAIRS[key]
    cascodes = CASCODES[key]
    l_pair, l_cascode = SIZES[first][2], SIZES[cascodes[0]][2]
    x = x0 + INSET + l_pair + DUMMY_GAP
    mirror = pair(cell, key, x, row)
    end = x + pair_length[key]
    left = device(cell, cascodes[0], x, cascode_row)
    right = device(cell, cascodes[1], end - length[cascodes[1]], cascode_row)
    x1 = end + DUMMY_GAP + l_pair + INSET
    kind = "p" if key == "pmos" else "n"
    ring(cell, x0, x1, y0, y1, kind, lvt=True)
    for x_dummy, l, y, w in ((x - DUMMY_GAP - l_pair, l_pair, row, SIZES[first][1]),
                             (end + DUMMY_GAP, l_pair, row, SIZES[first][1]),
                             (x - DUMMY_GAP - l_cascode, l_cascode, cascode_row, SIZES[cascodes[0]][1]),
                             (end + DUMMY_GAP, l_cascode, cascode_row, SIZES[cascodes[0]][1])):
        bar = x0 + BAR if x_dummy < x else x1 - BAR
        dummy(cell, x_dummy, l, y - 0.13, y + w + 0.13, bar)
    return mirror, left, right, x1


def draw():
    cell = gdstk.Cell("readout")
    length = {name: extent(*SIZES[name]) for name in SIZES}
    pair_length = {key: extent(SIZES[first][0], 2 * SIZES[first][1], SIZES[first][2], 2)
                   for key, (first, _) in PAIRS.items()}

    # heights: NMOS band on the vss rail, a channel, PMOS band under the vdd rail
    n_y0 = 0.205
    n1 = n_y0 + BAR + CLEAR
    n2 = n1 + SIZES["xmi"][1] + ROW_GAP
    n_y1 = n2 + SIZES["xmic"][1] + 0.495 + 0.4 + BAR
    track = n_y1 + 0.6
    p_y0 = n_y1 + 1.4
    p2 = p_y0 + BAR + CLEAR
    p1 = p2 + SIZES["xmpdc"][1] + ROW_GAP
    p_y1 = p1 + SIZES["xmpd"][1] + 0.495 + 0.4 + BAR
    vdd_y = p_y1 + 0.205

    # input bias group: xmj over xmjc, left
    b_x0 = MARGIN
    xb = b_x0 + INSET
    b_x1 = xb + length["xmj"] + INSET
    mj = device(cell, "xmj", xb, p1)
    mjc = device(cell, "xmjc", xb, p2)
    ring(cell, b_x0, b_x1, p_y0, p_y1, "p", lvt=True)

    # PMOS mirror group, sharing the bias group's right bar
    mp, mpdc, mpoc, p_x1 = mirror_group(cell, "pmos", b_x1 - BAR, p1, p2, p_y0, p_y1, pair_length, length)

    # kick cancel group, sharing the PMOS mirror group's right bar
    c_x0 = p_x1 - BAR
    xc = c_x0 + INSET
    kr = device(cell, "xkr", xc, p1)
    kc = device(cell, "xkc", xc, p2)
    c_x1 = max(kr["right"], kc["right"]) + INSET
    ring(cell, c_x0, c_x1, p_y0, p_y1, "p", lvt=True)

    # NMOS mirror group, left, under the bias group
    mn, mic, moc, n_x1 = mirror_group(cell, "nmos", MARGIN, n1, n2, n_y0, n_y1, pair_length, length)

    # load resistor in its own ring beside the NMOS group
    r_x0 = n_x1 - BAR
    w, l = LOAD
    bottom = n_y0 + BAR + CLEAR
    snake_shapes = Shapes()
    snake = resistor(snake_shapes, r_x0 + BAR + CLEAR - 0.2, w, l, bottom, n_y1 - BAR - CLEAR - bottom)
    assert snake["end_at_top"]
    snake_shapes.emit(cell)
    r_x1 = snake["right"] - 0.2 + CLEAR + BAR
    ring(cell, r_x0, r_x1, n_y0, n_y1, "n", implant="psdm")

    # logic: NMOS ring on the rail, PMOS ring above it
    g_x0 = r_x1 + 0.8
    xg = g_x0 + INSET
    g1 = n_y0 + BAR + CLEAR
    lower = {name: device(cell, name, xg + k * LOGIC_STEP, g1, LOGIC_PITCH)
             for k, name in enumerate(("xen1", "xen3", "xcgn", "xcgd", "xcn1"))}
    g_x1 = lower["xcn1"]["right"] + INSET
    gn_y1 = g1 + 0.42 + 0.495 + 0.4 + BAR
    gp_y0 = gn_y1 + 0.8
    g2 = gp_y0 + BAR + CLEAR
    upper = {name: device(cell, name, xg + k * LOGIC_STEP, g2, LOGIC_PITCH)
             for k, name in enumerate(("xen2", "xen4", "xcgp"))}
    upper["xcn2"] = device(cell, "xcn2", xg + 4 * LOGIC_STEP, g2, LOGIC_PITCH)
    gp_y1 = g2 + 0.84 + 0.495 + 0.4 + BAR
    ring(cell, g_x0, g_x1, n_y0, gn_y1, "n")
    ring(cell, g_x0, g_x1, gp_y0, gp_y1, "p")
    xcgn = lower["xcgn"]
    x = xg + 2 * LOGIC_STEP
    box(cell, "lvtn", x - 0.18, xcgn["right"] + 0.18, g1 - 0.18, g1 + SIZES["xcgn"][1] + 0.18)

    # rails and well
    width = g_x1 + MARGIN
    tap_rail(cell, 0, width, "n")
    tap_rail(cell, vdd_y, width, "p")
    box(cell, "nwell", 0, c_x1 + 0.18, p_y0 - 0.18, vdd_y + 0.385)
    box(cell, "nwell", 0, width, vdd_y - 0.5, vdd_y + 0.385)

    # supplies
    li_tie(cell, mn["drain"][0], mn["columns"][0], n_y0 + BAR)
    li_tie(cell, mp["drain"][0], mp["columns"][1], p_y1 - BAR)
    li_tie(cell, mj["drain"][0], mj["columns"][1], p_y1 - BAR)

    # cancel: every column onto one metal 2 bar under xkc, vbr over the vdd rail
    cancel_y = p_y0 + BAR + 0.17
    columns = kc["source"] + kc["drain"] + kr["drain"]
    strap(cell, kr, kr["source"][0], y0=cancel_y)
    strap(cell, kr, kr["drain"][0], y0=cancel_y)
    for x in kc["source"] + kc["drain"]:
        strap(cell, kc, x, y0=cancel_y)
    for x in columns:
        stack(cell, x, cancel_y, "met1", "met2")
    stack(cell, *kc["gate"], "li", "met2")
    wire(cell, "met2", kc["gate"][0], kc["gate"][1], kc["gate"][0], mjc["gate"][1])
    stack(cell, *kr["gate"], "li", "met2")
    for (x0, y0), (x1, y1) in ((mj["gate"], (mj["gate"][0], vdd_y)), ((mj["gate"][0], vdd_y), (kr["gate"][0], vdd_y)),
                               ((kr["gate"][0], vdd_y), kr["gate"])):
        wire(cell, "met2", x0, y0, x1, y1)

    # NMOS mirror: di and dn straight up, in down to the pair's gate
    di, dn = mn["source"]
    strap(cell, mn, di, y1=mic["columns"][1])
    strap(cell, mic, di)
    strap(cell, mn, dn, y1=moc["columns"][1])
    strap(cell, moc, dn)
    x_in = mic["drain"][0]
    gate_x, gate_y = mn["gate"]
    strap(cell, mic, x_in, y0=gate_y - 0.17)
    stack(cell, gate_x, gate_y, "li", "met1")
    box(cell, "met1", x_in - 0.13, gate_x + 0.13, gate_y - 0.17, gate_y + 0.17)

    # PMOS mirror: pm and po straight down, pn up to the pair's gate
    pm, po = mp["source"]
    strap(cell, mp, pm, y0=mpdc["columns"][0])
    strap(cell, mpdc, pm)
    strap(cell, mp, po, y0=mpoc["columns"][0])
    strap(cell, mpoc, po)
    x_pn = mpdc["drain"][0]
    gate_x, gate_y = mp["gate"]
    strap(cell, mpdc, x_pn, y1=gate_y + 0.17)
    stack(cell, gate_x, gate_y, "li", "met1")
    box(cell, "met1", x_pn - 0.13, gate_x + 0.13, gate_y - 0.17, gate_y + 0.17)

    # input bias: pj between the two devices
    pj = mj["source"][0]
    strap(cell, mj, pj, y0=mjc["columns"][0])
    strap(cell, mjc, pj)

    # channel between the bands: in, pn and vout on one metal 2 track
    strap(cell, mjc, mjc["drain"][0])
    strap(cell, moc, moc["source"][0])
    strap(cell, mpoc, mpoc["source"][0])
    n_via = mic["columns"][1] - 0.2
    p_via = p2 + 0.2
    landing = (snake["last"] + w / 2, snake["top"] - 1.8)
    for (x0, y0), (x1, y1) in (((x_in, n_via), (mjc["drain"][0], p_via)),
                               ((moc["source"][0], n_via), (x_pn, p_via)),
                               ((mpoc["source"][0], p_via), landing)):
        wire(cell, "met2", x0, y0, x0, track)
        wire(cell, "met2", x0, track, x1, track)
        wire(cell, "met2", x1, track, x1, y1)
    for x, y in ((x_in, n_via), (mjc["drain"][0], p_via), (moc["source"][0], n_via), (x_pn, p_via),
                 (mpoc["source"][0], p_via)):
        stack(cell, x, y, "met1", "met2")
    stack(cell, *landing, "li", "met2")

    # cascode gates: vcasp and vbr on metal 2 to the left edge, ncg on metal 1 to the logic
    vcasp_y = mjc["gate"][1]
    for mos in (mjc, mpdc, mpoc):
        stack(cell, *mos["gate"], "li", "met2")
    wire(cell, "met2", 0.3, vcasp_y, kc["gate"][0], vcasp_y)
    stack(cell, *mj["gate"], "li", "met2")
    wire(cell, "met2", 0.3, mj["gate"][1], mj["gate"][0], mj["gate"][1])
    ncg_y = mic["gate"][1]
    ncg_drop = g_x0 - 0.4
    for mos in (mic, moc):
        stack(cell, *mos["gate"], "li", "met1")
    wire(cell, "met1", mic["gate"][0], ncg_y, ncg_drop, ncg_y)

    # load: vss end and dummies tied to the ring, vout landed from the channel
    strips = snake["strips"]
    for x in (strips[0], snake["first"], strips[-1]):
        box(cell, "li", x, x + w, n_y0 + BAR, bottom + 0.1)
    for x in (strips[0], strips[-1]):
        box(cell, "li", x, x + w, snake["top"] - 0.1, n_y1 - BAR)

    # logic columns, tied straight up where the two rows share a net
    xen1, xen3, xcgd = lower["xen1"], lower["xen3"], lower["xcgd"]
    xen2, xen4, xcgp = upper["xen2"], upper["xen4"], upper["xcgp"]
    for mos in (xen1, xen3, xcgd):
        li_tie(cell, mos["source"][0], mos["columns"][0], n_y0 + BAR)
    for mos in (xen2, xen4):
        li_tie(cell, mos["source"][0], mos["columns"][0], gp_y0 + BAR)
    xcn1, xcn2 = lower["xcn1"], upper["xcn2"]
    li_tie(cell, xcn1["source"][0], xcn1["columns"][0], n_y0 + BAR)
    li_tie(cell, xcn2["source"][0], xcn2["columns"][0], gp_y0 + BAR)
    for low, high in ((xen1, xen2), (xen3, xen4), (xcn1, xcn2)):
        stack(cell, *low["gate"], "li", "met1")
        stack(cell, *high["gate"], "li", "met1")
        wire(cell, "met1", low["gate"][0], low["gate"][1], high["gate"][0], high["gate"][1])
    for low, high in ((xen1, xen2), (xen3, xen4), (xcgn, xcgp), (xcn1, xcn2)):
        strap(cell, low, low["drain"][0], y1=high["columns"][1])
        strap(cell, high, high["drain"][0])
    strap(cell, xcgn, xcgn["source"][0], y1=xcgp["columns"][1])
    strap(cell, xcgp, xcgp["source"][0])

    # logic tracks between the rows: metal 1 from a gate or the ncg line ends
    # on its track, columns that pass it (None) take a via
    for mos in (xcgn, xcgp, xcgd):
        stack(cell, *mos["gate"], "li", "met1")
    tracks = {"end": gn_y1 - 0.4, "ncg": gn_y1 + 0.2, "enb": gn_y1 + 0.8}
    strap(cell, xcgd, xcgd["drain"][0], y1=tracks["ncg"])
    taps = {"end": [(xen3["drain"][0], None), xcgn["gate"]],
            "ncg": [(ncg_drop, ncg_y), (xcgn["drain"][0], None), (xcgd["drain"][0], None)],
            "enb": [(xen1["drain"][0], None), (xen3["gate"][0], None), xcgp["gate"], xcgd["gate"],
                    (xcn1["gate"][0], None)]}
    for net, points in taps.items():
        y = tracks[net]
        wire(cell, "met2", min(x for x, _ in points), y, max(x for x, _ in points), y)
        for x, start in points:
            if start is not None:
                wire(cell, "met1", x, start, x, y)
            stack(cell, x, y, "met1", "met2")

    # cancel up from the inverter to the bar under xkc
    x = xcn2["drain"][0]
    stack(cell, x, xcn2["columns"][1] - 0.17, "met1", "met2")
    wire(cell, "met2", x, xcn2["columns"][1] - 0.17, x, cancel_y)
    wire(cell, "met2", min(columns), cancel_y, x, cancel_y)

    # upper logic ring to the vdd rail
    x = g_x1 - 0.6
    stack(cell, x, gp_y1 - 0.205, "li", "met1")
    wire(cell, "met1", x, gp_y1 - 0.205, x, vdd_y)

    # ports; en and vcasn where their columns cross the logic's gap
    gap_y = tracks["ncg"]
    for text, x, y, metal in (("in", (x_in + mjc["drain"][0]) / 2, track, "met2"),
                              ("vout", (mpoc["source"][0] + landing[0]) / 2, track, "met2"),
                              ("vbr", 0.5, mj["gate"][1], "met2"), ("vcasp", 0.5, vcasp_y, "met2"),
                              ("vcasn", xcgn["source"][0], gap_y, "met1"),
                              ("en", xen1["gate"][0], gap_y, "met1"),
                              ("vdd", width / 2, vdd_y, "met1"), ("vss", width / 2, 0, "met1")):
        label(cell, text, x, y, metal)
    return cell


if __name__ == "__main__":
    run(__doc__, draw, "basalt_readout", "build/gds/readout.gds", 400)
