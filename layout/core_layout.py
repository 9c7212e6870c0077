"""Draws the core (four S2I registers on the copy bus) into build/gds/core.gds."""


import gdstk

from devices import (LAYERS, Shapes, box, contact_head, diffusion, finger_step, label, merge_spans, mim,
                     resistor, run, snap, square, tap_bar, tap_rail)

# Device sizes, copied from spice/s2i_register.spice and spice/copy_bus.spice:
# model, W (um), L (um), fingers
SIZES = {
    # register phase drivers
    "xen1": ("nfet", 0.42, 0.15, 1),
    "xen2": ("pfet", 0.84, 0.15, 1),
    "xen3": ("nfet", 0.42, 0.15, 1),
    "xen4": ("pfet", 0.84, 0.15, 1),
    "xsc1": ("nfet", 0.42, 0.15, 1),
    "xsc2": ("pfet", 0.84, 0.15, 1),
    "xsc3": ("nfet", 0.42, 0.15, 1),
    "xsc4": ("pfet", 0.84, 0.15, 1),
    "xsf1": ("nfet", 0.42, 0.15, 1),
    "xsf2": ("pfet", 0.84, 0.15, 1),
    "xsf3": ("nfet", 0.42, 0.15, 1),
    "xsf4": ("pfet", 0.84, 0.15, 1),
    "xsr1": ("nfet", 0.42, 0.15, 1),
    "xsr2": ("pfet", 0.84, 0.15, 1),
    "xsr3": ("nfet", 0.42, 0.15, 1),
    "xsr4": ("pfet", 0.84, 0.15, 1),

    # cascode-gate transmission gate and pull-down
    "xcgn": ("nfet_lvt", 0.42, 0.15, 1),
    "xcgp": ("pfet", 0.42, 0.15, 1),
    "xcgd": ("nfet", 0.42, 0.15, 1),

    # PMOS source and cascode
    "xmp": ("pfet_lvt", 1.2, 6, 1),
    "xmpc": ("pfet_lvt", 6, 1.5, 2),

    # coarse and fine memory with their cascodes
    "xmcc": ("nfet", 4, 1, 2),
    "xmc": ("nfet_lvt", 5, 1, 4),
    "xmfc": ("nfet", 0.6, 1, 1),
    "xmf": ("nfet_lvt", 0.75, 1, 1),

    # fine gate capacitor, in the passive band
    "xcgm": ("nfet_lvt", 6.35, 6.35, 1),

    # gate switches and their dummies
    "xssc": ("nfet_lvt", 0.84, 0.15, 1),
    "xdsc": ("nfet_lvt", 0.525, 0.15, 1),
    "xssf": ("nfet_lvt", 0.84, 0.15, 1),
    "xdsf": ("nfet_lvt", 0.42, 0.15, 1),
    "xssr": ("nfet_lvt", 0.84, 0.15, 1),
    "xdsr": ("nfet_lvt", 0.42, 0.15, 1),

    # kick cancel for vbp and vcasp
    "xcn1": ("nfet", 0.42, 0.15, 1),
    "xcn2": ("pfet", 0.84, 0.15, 1),
    "xkp": ("pfet_lvt", 0.42, 6, 1),
    "xkc": ("pfet_lvt", 5.6, 1.5, 2),

    # bus switches and their line drivers (xs, xda to xdd stand for xs0, xd0a to xd0d of each register)
    "xs": ("nfet_lvt", 0.84, 0.15, 1),
    "xsl": ("nfet_lvt", 0.84, 0.15, 1),
    "xsr": ("nfet_lvt", 0.84, 0.15, 1),
    "xda": ("nfet", 0.42, 0.15, 1),
    "xdb": ("pfet", 0.84, 0.15, 1),
    "xdc": ("nfet", 0.42, 0.15, 1),
    "xdd": ("pfet", 0.84, 0.15, 1),
    "xdla": ("nfet", 0.42, 0.15, 1),
    "xdlb": ("pfet", 0.84, 0.15, 1),
    "xdlc": ("nfet", 0.42, 0.15, 1),
    "xdld": ("pfet", 0.84, 0.15, 1),
    "xdra": ("nfet", 0.42, 0.15, 1),
    "xdrb": ("pfet", 0.84, 0.15, 1),
    "xdrc": ("nfet", 0.42, 0.15, 1),
    "xdrd": ("pfet", 0.84, 0.15, 1),
}

# Wiring as drain, gate, source; NMOS bodies are vss and PMOS bodies vdd
NETS = {
    "xen1": "enb en vss", "xen2": "enb en vdd", "xen3": "end enb vss", "xen4": "end enb vdd",
    "xsc1": "scb sc vss", "xsc2": "scb sc vdd", "xsc3": "scd scb vss", "xsc4": "scd scb vdd",
    "xsf1": "sfb sf vss", "xsf2": "sfb sf vdd", "xsf3": "sfd sfb vss", "xsf4": "sfd sfb vdd",
    "xsr1": "srb sr vss", "xsr2": "srb sr vdd", "xsr3": "srd srb vss", "xsr4": "srd srb vdd",
    "xcgn": "ncg end vcasn", "xcgp": "ncg enb vcasn", "xcgd": "ncg enb vss",
    "xmp": "px vbp vdd", "xmpc": "x vcasp px",
    "xmcc": "x ncg dc", "xmc": "dc gc sc_deg", "xmfc": "x ncg df", "xmf": "df gf sf_deg",
    "xcgm": "vss gf vss",
    "xssc": "x scd gc", "xdsc": "gc scb gc",
    "xssf": "x sfd gf", "xdsf": "gf sfb gf",
    "xssr": "vref srd gf", "xdsr": "gf srb gf",
    "xcn1": "cancel enb vss", "xcn2": "cancel enb vdd",
    "xkp": "cancel vbp cancel", "xkc": "cancel vcasp cancel",
    "xs": "x bd bus", "xda": "bb b vss", "xdb": "bb b vdd", "xdc": "bd bb vss", "xdd": "bd bb vdd",
    "xsl": "xin ldd bus", "xdla": "ldb ld vss", "xdlb": "ldb ld vdd", "xdlc": "ldd ldb vss", "xdld": "ldd ldb vdd",
    "xsr": "xrd rdd bus", "xdra": "rdb rd vss", "xdrb": "rdb rd vdd", "xdrc": "rdd rdb vss", "xdrd": "rdd rdb vdd",
}

# Rows from top to bottom, devices from left to right; "~" mirrors a device,
# "-" leaves a gap and "@19" moves on to x = 19 um. Channel A runs between the
# two digital rows and channel B between the two analog ones. The phase drivers
# sit over the two storage groups, which leaves the middle of the slice, between
# them, to the metal 3 crossings.
REGISTER_ROWS = {
    "pdig": "@2.6 xen2 xen4 xcn2 @21 xsr2 xsr4 xsf2 xsf4 @38.3 xdb xdd xsc2 xsc4",
    "ndig": "@2.6 xen1 xen3 xcn1 @21 xsr1 xsr3 xsf1 xsf3 @38.3 xda xdc xsc1 xsc3",
    "nana": "@18.45 xmf xdsr xssr xdsf xssf xs xmfc xcgn xcgd xmcc @39.1 ~xssc xdsc @42.1 ~xmc",
    "pana": "xkp xkc xmp xmpc @38.4 xcgp",
}
BUS_END_ROWS = {
    "pdig": "xdlb xdld xdrb xdrd",
    "ndig": "xdla xdlc xdra xdrc",
    "nana": "xsl xsr",
    "pana": "",
}
CHANNEL = {"pdig": "A", "ndig": "A", "nana": "B", "pana": "B"}

# Memory transistors get dummy gates and a guard ring. Storage nets stay in
# their row on metal 2 straps, because any coupling from x to a storage gate
# acts as output conductance: 0.03 fF from x to gc costs about 0.1 % of gain.
MEMORY = {"xmc", "xmf"}
STORAGE = {"gc", "gf"}
SWITCH_GAP = 0.35
DUMMY_L = 0.5

# Nets strapped along the top of the analog row, none of which enters channel
# B: the storage nets, the memories' degenerated sources, which rise to their
# resistors in the band, and the cascode gates. The crossings keep off the
# first two kinds.
DEGENERATED = {"sc_deg", "sf_deg"}
LOCAL = STORAGE | DEGENERATED | {"ncg"}

# Resistors and MIM capacitors as W and L (um) with their two nets. A MIM's
# first net is its top plate.
RESISTORS = {"xrc": (0.35, 25), "xrf": (0.35, 167)}
MIMS = {"xcgc": (4.5, 4.5)}
TERMINALS = {"xrc": "sc_deg vss", "xrf": "sf_deg vss", "xcgc": "gc vss"}

# The passives sit in a band between the analog row's vss rail and a second
# one, in the notation of the rows: the fine resistor over Mf, the fine-gate
# capacitor over the fine switches, then a gap for the metal 3 crossings, the
# MIM over the coarse switches and the coarse resistor over Mc. gc, gf, sc_deg
# and sf_deg rise to them on metal 2, straight from their straps, and meet no
# other line on the way.
BAND = "@2.6 ~xrf xcgm @41.1 ~xcgc xrc"
BAND_HEIGHT = 9.5
BAND_GAP = 0.6

# Other metal 3 keeps this far from a MIM's bottom plate, more than the kit's
# 1.34 um from capm, because the crossings carry the phases. The MOS capacitor's
# gate is gf itself: a crossing 0.9 um from it put 0.37 fF on gf.
MIM_CLEARANCE = 1.6
CAP_CLEARANCE = 1.0

# Band geometry. Poly resistors keep 0.48 um from the rails' taps. The
# capacitor's gate contact and diffusion sit just above the lower rail, the
# MIM's landing well under capm.
RES_CLEAR = 0.7
CAP_GATE = 0.75
CAP_BOTTOM = 1.1
MIM_LANDING = 1.0

# Bias lines and the bus span the slice, on fixed tracks above and below the
# others. vbp and vcasp run beside the PMOS row that uses them, behind vref, the
# bus and empty tracks (None), because a kick on them moves every register's
# source current. vcasn stays in channel A, away from X, and crosses once.
BIAS = {"A": ([], [None, "vcasn"]),
        "B": ([], [None, None, "bus", None, "vref", "vcasp", "vbp"])}
GLOBAL = {"vcasn", "vref", "vcasp", "vbp", "bus"}

# Every fF on the cascode gates is charge that vcasn gives up when a register
# turns on, and the coarse memory feels the dip while it is sampled or read.
# The cascode-gate switch therefore sits in the analog rows between the two
# cascodes, so that ncg is a strap along their gate contacts with one riser
# from the PMOS. Among the en drivers it left 14 fF of wiring on ncg and 1.2 %
# of gain error at slow_cold.
TRACK_ORDER = ["x", "df", "dc", "px", "cancel"]
PORTS = ["en", "sc", "sf", "sr", "b"]

SUPPLY = {"vdd", "vss"}
TRACK_PITCH = 0.46
MARGIN = 0.5


class Row:
    """A row of devices in its own frame: diffusion from y = 0 up, gate contacts
    and rail above it, channel below. Rows whose channel lies above are placed
    mirrored. PMOS rows reach their channel on metal 3, NMOS rows on metal 1."""

    def __init__(self, kind, names, wmax=None):
        self.kind = kind
        self.stub = "met3" if kind == "p" else "met1"
        self.pitch = 0.66 if kind == "p" else 0.46
        self.items = names.split()
        sizes = [SIZES[name.lstrip("~")] for name in self.items if name[0] not in "-@"]
        self.wmax = wmax or max([snap(w / fingers) for _, w, _, fingers in sizes], default=0.84)
        self.head = self.wmax + 0.33
        self.rail = self.wmax + 0.935
        self.shapes, self.pads, self.lvt, self.heads, self.guards = [], [], [], [], []
        self.local, self.reach = {}, {}
        x = MARGIN
        for name in self.items:
            if name == "-":
                x += 0.6
            elif name.startswith("@"):
                x = max(x, float(name[1:]))
            elif name.lstrip("~") in MEMORY:
                x = self.memory(x, name.lstrip("~"), name.startswith("~")) + 0.6
            else:
                x = self.device(x, name.lstrip("~"), name.startswith("~")) + 0.4
        self.width = x - 0.4 + MARGIN

    def add(self, layer, x0, x1, y0, y1):
        self.shapes.append((layer, x0, x1, y0, y1))

    def contact_head(self, x, y):
        contact_head(self.add, x, y)
        self.heads.append((x, y))

    def to_rail(self, x, y):
        self.add("li", x - 0.085, x + 0.085, y, self.rail)

    def device(self, x, name, mirror, memory=False):
        model, w, l, fingers = SIZES[name]
        drain, gate, source = NETS[name].split()
        finger = snap(w / fingers)
        nets = [source if k % 2 == 0 else drain for k in range(fingers + 1)]
        if memory:
            # drains at the ends, so that the gate contact beyond them keeps the
            # storage strap clear of the sources, which rise to the band
            nets = [drain if (fingers - k) % 2 == 0 else source for k in range(fingers + 1)]
        storage = [net in STORAGE for net in nets]
        gap, step = finger_step(l, self.pitch)
        if any(storage) and not all(storage):
            gap = max(gap, SWITCH_GAP)
            step = 0.17 + 2 * gap + l
        diff_end = 0.29 + fingers * step
        first = 0.23 + gap
        last = first + (fingers - 1) * step + l

        # gate contact: on a long gate, else beside the device, or for a switch
        # under its storage side, so that no gate line runs among the straps
        long_gate = step >= 2 * self.pitch and not any(storage)
        below = any(storage) and not long_gate
        if memory:
            head = diff_end - 0.145 + self.pitch
        elif long_gate:
            head = 0.145 + step - self.pitch
        elif below:
            head = first + l / 2 if all(storage) else 0.145 + step * storage.index(True)
        else:
            head = diff_end - 0.145 + self.pitch
        extent = max(diff_end, head + 0.165)

        def at(u):
            return x + (extent - u if mirror else u)

        def rect(layer, u0, u1, y0, y1):
            self.add(layer, at(u0), at(u1), y0, y1)

        # diffusion and its contacts
        bottom, _ = diffusion(rect, diff_end, finger, [0.145 + k * step for k in range(fingers + 1)])
        # a gate head below the device keeps li spacing (0.17 um) from the
        # contacts' li, which reaches 0.095 um under the lowest contact row
        head_y = min(-0.35, snap(bottom - 0.095 - 0.17 - 0.18)) if below else self.head
        for k, net in enumerate(nets):
            u = 0.145 + k * step
            if net in SUPPLY:
                self.to_rail(at(u), bottom)
            elif net in LOCAL and self.kind == "n":
                rect("li", u - 0.085, u + 0.085, bottom, self.head + 0.18)
                self.local.setdefault(net, []).append(at(u))
            else:
                self.pads.append((at(u), bottom + 0.085, net))

        # gate fingers and their contact
        neck = long_gate and fingers == 1 and not memory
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
            rect("poly", first, last if long_gate and not memory else max(last, head + 0.165),
                 self.head - 0.165, self.head + 0.165)
        self.contact_head(at(head), head_y)
        if gate in LOCAL and self.kind == "n":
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
        left = ring + 0.81
        right = self.device(left + DUMMY_L + 0.3, name, mirror, memory=True) + 0.3
        for dummy in (left, right):
            self.add("poly", dummy, dummy + DUMMY_L, -0.13, self.head + 0.165)
            self.contact_head(dummy + DUMMY_L / 2, self.head)
            self.to_rail(dummy + DUMMY_L / 2, self.head)
        outer = right + DUMMY_L + 0.81
        self.guards.append((ring, outer))
        return outer

    def emit(self, cell, origin, sign, width):
        def frame(layer, x0, x1, y0, y1):
            box(cell, layer, x0, x1, origin + sign * y0, origin + sign * y1)

        for shape in self.shapes:
            frame(*shape)
        for level in {y for _, y in self.heads}:
            spans = [(x - 0.185, x + 0.185) for x, y in self.heads if y == level]
            for start, end in merge_spans(spans, 0.3):
                frame("npc", start, end, level - 0.185, level + 0.185)
        for start, end in merge_spans(self.lvt, 0.4):
            frame("lvtn", start, end, -0.3, self.wmax + 0.3)

        # storage straps along the gate contacts, away from the channel, out to
        # where their lines leave for the band
        for net, xs in self.local.items():
            for x in xs:
                frame("mcon", x - 0.085, x + 0.085, self.head - 0.085, self.head + 0.085)
                frame("met1", x - 0.13, x + 0.13, self.head - 0.17, self.head + 0.17)
                frame("via1", x - 0.075, x + 0.075, self.head - 0.075, self.head + 0.075)
            reach = xs + self.reach.get(net, [])
            frame("met2", min(reach) - 0.2, max(reach) + 0.2, self.head - 0.15, self.head + 0.15)

        # guard rings, their bottom bars on the channel side
        bottom, top = -0.86, self.wmax + 0.9
        for ring, outer in self.guards:
            for bar in ((ring, outer, bottom, bottom + 0.41),
                        (ring, ring + 0.41, bottom, top),
                        (outer - 0.41, outer, bottom, top)):
                tap_bar(frame, *bar)

        # implants and well; the rings cut the device implant
        device_implant, tap_implant = ("nsdm", "psdm") if self.kind == "n" else ("psdm", "nsdm")
        strip = gdstk.rectangle((0, -0.325), (width, self.wmax + 0.605))
        rings = [gdstk.rectangle((ring - 0.125, -0.985), (outer + 0.125, self.wmax + 0.7))
                 for ring, outer in self.guards]
        cores = [gdstk.rectangle((ring + 0.535, -0.325), (outer - 0.535, self.wmax + 0.605))
                 for ring, outer in self.guards]
        for polygon in gdstk.boolean(gdstk.boolean(strip, rings, "not"), cores, "or"):
            points = [(x, origin + sign * y) for x, y in polygon.points]
            cell.add(gdstk.Polygon(points, *LAYERS[device_implant]))
        for ring, outer in self.guards:
            frame(tap_implant, ring - 0.125, outer + 0.125, -0.985, -0.325)
            frame(tap_implant, ring - 0.125, ring + 0.535, -0.985, self.wmax + 0.605)
            frame(tap_implant, outer - 0.535, outer + 0.125, -0.985, self.wmax + 0.605)
        if self.kind == "p":
            frame("nwell", 0, width, -0.3, self.wmax + 1.32)


class Band(Shapes):
    """Passive devices in their own frame, the lower vss rail at y = 0 and the
    upper one at y = height. Terminals are where a metal 2 line from below lands."""

    def __init__(self, names, height):
        super().__init__()
        self.height = height
        self.terminals, self.keepout = [], []
        x = MARGIN
        for name in names.split():
            if name.startswith("@"):
                x = max(x, float(name[1:]))
                continue
            base, mirror = name.lstrip("~"), name.startswith("~")
            start, margin = x, 0
            if base in RESISTORS:
                x = self.resistor(x, base, mirror)
            elif base in MIMS:
                x = self.mim(x, base, mirror)
                margin = MIM_CLEARANCE
            else:
                x = self.mos_capacitor(x, base)
                margin = CAP_CLEARANCE
            self.keepout.append((start - margin, x + margin))
            x += BAND_GAP
        self.width = x - BAND_GAP + MARGIN

    def landing(self, net, x, y):
        """mcon, met1 and via1 on local interconnect, for a metal 2 line from below."""
        self.add("mcon", x - 0.085, x + 0.085, y - 0.085, y + 0.085)
        self.add("met1", x - 0.13, x + 0.13, y - 0.17, y + 0.17)
        self.add("via1", x - 0.075, x + 0.075, y - 0.075, y + 0.075)
        self.terminals.append((net, x, y))

    def resistor(self, x, name, mirror):
        """A res_high_po snake standing on the band, its first net landed at the
        bottom, its last net and its dummies tied to the rails."""
        w, length = RESISTORS[name]
        first_net, last_net = TERMINALS[name].split()
        assert last_net == "vss"
        bottom = RES_CLEAR
        snake = resistor(self, x, w, length, bottom, self.height - 2 * RES_CLEAR, mirror, (0, self.height))
        top = snake["top"]
        self.landing(first_net, snake["first"] + w / 2, bottom + 0.3)
        last = snake["last"]
        if snake["end_at_top"]:
            self.add("li", last, last + w, top, self.height)
        else:
            self.add("li", last, last + w, 0, bottom)
        for strip in (snake["strips"][0], snake["strips"][-1]):
            self.add("li", strip, strip + w, 0, bottom)
            self.add("li", strip, strip + w, top, self.height)
        return snake["right"]

    def mos_capacitor(self, x, name):
        """An NMOS with drain and source on the upper rail and its gate contact below."""
        model, w, l, _ = SIZES[name]
        drain, gate, source = NETS[name].split()
        assert drain in SUPPLY and source in SUPPLY
        diff_end = 0.29 + 0.28 + l
        x0, y0 = x + 0.18, CAP_BOTTOM
        columns = (0.145, diff_end - 0.145)
        low, top = diffusion(lambda layer, u0, u1, v0, v1: self.add(layer, x0 + u0, x0 + u1, y0 + v0, y0 + v1),
                             diff_end, w, columns)
        count = int((w - 0.29) / 0.34 + 1e-6) + 1
        for u in columns:
            self.add("li", x0 + u - 0.085, x0 + u + 0.085, y0 + top, self.height)

        # gate, its contact under the diffusion
        center = x0 + 0.285 + l / 2
        self.add("poly", x0 + 0.285, x0 + 0.285 + l, CAP_GATE - 0.165, y0 + w + 0.13)
        self.add("licon", center - 0.085, center + 0.085, CAP_GATE - 0.085, CAP_GATE + 0.085)
        self.add("li", center - 0.18, center + 0.18, CAP_GATE - 0.085, CAP_GATE + 0.085)
        self.add("npc", center - 0.185, center + 0.185, CAP_GATE - 0.185, CAP_GATE + 0.185)
        self.landing(gate, center, CAP_GATE)

        # A vss plate on metal 1 screens the gate from the crossings. It meets
        # vss through the contact columns and stays off the rail, because a wide
        # plate must keep 0.28 um from the rail's neighbours.
        self.add("met1", x0, x0 + diff_end, y0 + 0.2, y0 + w)
        for u in (0.145, diff_end - 0.145):
            for i in range(1, count - 1, 2):
                y = y0 + low + 0.085 + i * 0.34
                self.add("mcon", x0 + u - 0.085, x0 + u + 0.085, y - 0.085, y + 0.085)

        self.add("nsdm", x0 - 0.125, x0 + diff_end + 0.125, y0 - 0.125, y0 + w + 0.125)
        if model.endswith("lvt"):
            self.add("lvtn", x0 - 0.18, x0 + diff_end + 0.18, y0 - 0.18, y0 + w + 0.18)
        return x0 + diff_end + 0.18

    def mim(self, x, name, mirror):
        """A cap_mim_m3_1 whose metal 3 plate reaches over the upper rail, where it
        drops to vss. The top plate leaves on metal 4 for a landing below it."""
        w, l = MIMS[name]
        top_net, bottom_net = TERMINALS[name].split()
        assert bottom_net == "vss"
        x0, y1 = x + 0.2, self.height - 0.35
        y0 = y1 - l
        mim(self.add, x0, y0, w, l)
        self.add("met3", x, x0 + w + 0.2, y0 - 0.2, self.height + 0.2)

        # bottom plate to the rail
        for i in range(int((w - 0.2) / 0.6) + 1):
            u = x + 0.5 + i * 0.6
            self.add("via2", u - 0.1, u + 0.1, self.height - 0.1, self.height + 0.1)
            self.add("met2", u - 0.14, u + 0.14, self.height - 0.185, self.height + 0.185)
            self.add("via1", u - 0.075, u + 0.075, self.height - 0.075, self.height + 0.075)

        # top plate down to its landing
        u = x + 0.5 if mirror else x0 + w - 0.3
        self.add("met4", u - 0.25, u + 0.25, MIM_LANDING - 0.25, y0 + 0.5)
        self.add("via3", u - 0.1, u + 0.1, MIM_LANDING - 0.1, MIM_LANDING + 0.1)
        self.add("met3", u - 0.25, u + 0.25, MIM_LANDING - 0.25, MIM_LANDING + 0.25)
        self.add("via2", u - 0.1, u + 0.1, MIM_LANDING - 0.1, MIM_LANDING + 0.1)
        self.add("met2", u - 0.14, u + 0.14, MIM_LANDING - 0.185, MIM_LANDING + 0.185)
        self.terminals.append((top_net, u, MIM_LANDING))
        return x0 + w + 0.2

def stub(cell, layer, x, y_pad, y_track):
    """A vertical wire from a pad to its track, with the vias at both ends."""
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
    """Metal 3 between tracks of the two channels, or between two met1 rails."""
    for y in (y0, y1):
        square(cell, "via2", x, y, 0.2)
        if rails:
            square(cell, "via1", x, y, 0.15)
            box(cell, "met2", x - 0.14, x + 0.14, y - 0.185, y + 0.185)
    box(cell, "met3", x - 0.165, x + 0.165, min(y0, y1) - 0.165, max(y0, y1) + 0.165)


def free_column(want, taken, blocked, rings, low, high):
    """The metal 3 column nearest to want that clears the PMOS stubs, the storage
    straps and the memory transistors, reached without a track under a memory
    transistor that want is not already under."""
    rings = [(a, b) for a, b in rings if not a <= want <= b]
    for offset in (0.05 * k for k in range(4000)):
        for x in (want + offset, want - offset):
            if (low <= x <= high and all(abs(x - t) >= 0.66 for t in taken)
                    and not any(a - 0.6 < x < b + 0.6 for a, b in blocked + rings)
                    and not any(max(a, min(x, want)) < min(b, max(x, want)) for a, b in rings)):
                return snap(x)
    raise ValueError("no free column for a strap")


def assign_tracks(spans, fixed):
    """Left-edge packing: each net takes the first track where its span fits."""
    tracks, used = {}, {}
    order = sorted(spans, key=lambda n: (TRACK_ORDER.index(n) if n in TRACK_ORDER else len(TRACK_ORDER),
                                         spans[n][0]))
    for net in order:
        if net in fixed:
            continue
        start, end = spans[net]
        index = 0
        while any(start < e + 0.4 and s < end + 0.4 for s, e in used.get(index, [])):
            index += 1
        used.setdefault(index, []).append((start, end))
        tracks[net] = index
    return tracks, len(used)


def build(name, row_names, band_names, register=None):
    """One slice of the core. The bus end takes its rows, channels and bias tracks
    from the register, so that rails and tracks run on across the core."""
    rows = {key: Row("p" if key[0] == "p" else "n", row_names[key],
                     register and register["rows"][key].wmax) for key in row_names}
    band = Band(band_names, BAND_HEIGHT)
    width = snap(max([row.width for row in rows.values()] + [band.width]))

    # storage and degeneration straps run on to the band's terminals
    analog = rows["nana"]
    for net, x, _ in band.terminals:
        assert net in analog.local, f"{name}: {net} has no strap in the analog row"
        analog.reach.setdefault(net, []).append(x)

    # nets of each channel; those in both cross on metal 3
    pads = {"A": {}, "B": {}}
    risers = [(x, y, net) for x, y, net in rows["pana"].pads if net in LOCAL]
    for key, row in rows.items():
        for x, _, net in row.pads:
            if net not in LOCAL:
                pads[CHANNEL[key]].setdefault(net, []).append(x)
    for x, _, net in risers:
        analog.reach.setdefault(net, []).append(x)
    taken = [x for key in ("pdig", "pana") for x, _, _ in rows[key].pads]
    blocked = [(min(xs + analog.reach.get(net, [])), max(xs + analog.reach.get(net, [])))
               for net, xs in analog.local.items() if net in STORAGE | DEGENERATED]
    blocked += band.keepout
    rings = analog.guards
    columns = {}
    # a fixed track of channel A counts as a pad there
    for net in BIAS["A"][0] + BIAS["A"][1]:
        if net in pads["B"]:
            pads["A"].setdefault(net, [])
    for net in sorted(set(pads["A"]) & set(pads["B"])):
        columns[net] = free_column(sum(pads["B"][net]) / len(pads["B"][net]), taken, blocked, rings,
                                   MARGIN, width - MARGIN)
        taken.append(columns[net])
    vdd_strap = None
    if register is None:
        vdd_strap = free_column(width / 2, taken, blocked, [], MARGIN, width - MARGIN)

    # tracks, packed between the fixed ones
    tracks, count, used = {}, {}, {}
    for side in "AB":
        spans = {}
        for net, xs in pads[side].items():
            xs = xs + ([columns[net]] if net in columns else [])
            spans[net] = (min(xs) - 0.25, max(max(xs) + 0.25, min(xs) + 0.7))
        above, below = BIAS[side]
        fixed = [net for net in above + below if net]
        local, used[side] = assign_tracks(spans, fixed)
        if register:
            assert used[side] <= register["used"][side], f"{name}: channel {side} is full"
            count[side] = register["count"][side]
        else:
            count[side] = len(above) + used[side] + len(below)
        tracks[side] = {net: len(above) + index for net, index in local.items()}
        tracks[side].update({net: index for index, net in enumerate(above) if net in spans})
        tracks[side].update({net: count[side] - len(below) + index
                             for index, net in enumerate(below) if net in spans})
        for net in set(fixed) & GLOBAL:
            spans[net] = (0, width)
        tracks[side] = {net: (index, spans[net]) for net, index in tracks[side].items()}

    # rows, rails and channels from the bottom up
    wmax = {key: row.wmax for key, row in rows.items()}
    origin = {"pana": wmax["pana"] + 0.935}
    origin["nana"] = origin["pana"] + 0.9 + (count["B"] - 1) * TRACK_PITCH
    vss_rail = origin["nana"] + wmax["nana"] + 0.935
    band_rail = vss_rail + band.height
    origin["ndig"] = band_rail + wmax["ndig"] + 0.935
    origin["pdig"] = origin["ndig"] + 0.9 + (count["A"] - 1) * TRACK_PITCH
    vdd_rail = origin["pdig"] + wmax["pdig"] + 0.935
    sign = {"pdig": 1, "ndig": -1, "nana": 1, "pana": -1}

    def track_y(side, net):
        top = origin["pdig"] if side == "A" else origin["nana"]
        return top - 0.45 - tracks[side][net][0] * TRACK_PITCH

    cell = gdstk.Cell(name)
    for key, row in rows.items():
        row.emit(cell, origin[key], sign[key], width)
    tap_rail(cell, 0, width, "p")
    tap_rail(cell, vss_rail, width, "n")
    tap_rail(cell, band_rail, width, "n")
    tap_rail(cell, vdd_rail, width, "p")
    band.emit(cell, 0, vss_rail)
    for x in (0, width - 0.4):
        box(cell, "met1", x, x + 0.4, vss_rail, band_rail)
    for net, x, y in band.terminals:
        box(cell, "met2", x - 0.14, x + 0.14, origin["nana"] + analog.head - 0.15, vss_rail + y + 0.185)
    for side in "AB":
        for net, (_, (start, end)) in tracks[side].items():
            y = track_y(side, net)
            box(cell, "met2", max(start, 0), min(end, width), y - 0.15, y + 0.15)
    for key, row in rows.items():
        for x, y, net in row.pads:
            if net not in LOCAL:
                stub(cell, row.stub, x, origin[key] + sign[key] * y, track_y(CHANNEL[key], net))
    for x, y, net in risers:
        stub(cell, "met3", x, origin["pana"] - y, origin["nana"] + analog.head)
    for net, x in columns.items():
        strap(cell, x, track_y("A", net), track_y("B", net))
    if vdd_strap:
        strap(cell, vdd_strap, 0, vdd_rail, rails=True)

    # a net on both sides is labelled on its fixed track
    labels = {net: (sum(tracks[side][net][1]) / 2, track_y(side, net))
              for side in "AB" for net in tracks[side]}
    labels.update({net: (width / 2, track_y(side, net)) for side in "AB"
                   for net in BIAS[side][0] + BIAS[side][1] if net in tracks[side]})
    labels.update(vdd=(width / 2, vdd_rail), vss=(width / 2, vss_rail))
    return cell, {"rows": rows, "count": count, "used": used, "width": width, "labels": labels}


def draw():
    register, slice_ = build("s2i_register", REGISTER_ROWS, BAND)
    bus_end, end = build("copy_bus_end", BUS_END_ROWS, "", slice_)
    core = gdstk.Cell("core")
    pitch = slice_["width"]
    for k in range(4):
        core.add(gdstk.Reference(register, (k * pitch, 0)))
    core.add(gdstk.Reference(bus_end, (4 * pitch, 0)))

    # ports, labelled on the metal that they name
    for k in range(4):
        for port in PORTS:
            x, y = slice_["labels"][port]
            label(core, f"{port}{k}", k * pitch + x, y, "met2")
    for net in ("vbp", "vcasp", "vcasn", "vref"):
        label(core, net, 1.0, slice_["labels"][net][1], "met2")
    for net in ("ld", "rd", "xin", "xrd"):
        x, y = end["labels"][net]
        label(core, net, 4 * pitch + x, y, "met2")
    for net in ("vdd", "vss"):
        label(core, net, 1.0, slice_["labels"][net][1], "met1")
    return core, register, bus_end


if __name__ == "__main__":
    run(__doc__, draw, "basalt_core", "build/gds/core.gds", 230)
