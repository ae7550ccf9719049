# ==============================================================================
# apasync_mux.py               drawn layout of apasync_mux
# ==============================================================================
"""klayout -zz -r layout/apasync_mux.py, with KLAYOUT_PATH set to the kit's.

MUX_GDS names the GDS written (build/layout/apasync_mux.gds), and MUX_PNG,
when set, a picture of the whole layout.
"""

import math
import os

import pya


OUT = os.environ.get("MUX_GDS", "build/layout/apasync_mux.gds")

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("apasync_mux")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
    "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0),
    "tv1": (125, 0), "tm1": (126, 0),
}
PINS = {"m1": 8, "m2": 10, "m3": 30, "m4": 50, "m5": 67}
L = {name: ly.layer(*pair) for name, pair in LAYERS.items()}

VIA = {"v1": ("m1", "m2"), "v2": ("m2", "m3"), "v3": ("m3", "m4"), "v4": ("m4", "m5")}
UP = {"m1": "v1", "m2": "v2", "m3": "v3", "m4": "v4"}
WIRE = 0.26


# ------------------------------------------------------------------------------
# Shapes
# ------------------------------------------------------------------------------

class Frame:
    """Drawing frame of one half: u runs outwards from the axis, x = sign * u."""

    def __init__(self, sign):
        self.sign = sign

    def x(self, u):
        return self.sign * u


REAL = Frame(1)
WIRES = {"m3": [], "m4": [], "m5": []}


def box(f, layer, u1, y1, u2, y2):
    x1, x2 = sorted((f.x(u1), f.x(u2)))
    top.shapes(L[layer]).insert(pya.DBox(x1, min(y1, y2), x2, max(y1, y2)))


def via(f, name, u, y, pads=True, net=None):
    """One cut, with pads on both metals sized for the area rule."""
    box(f, name, u - 0.095, y - 0.095, u + 0.095, y + 0.095)
    if pads:
        for metal in VIA[name]:
            half = 0.15 if metal == "m1" else 0.19
            box(f, metal, u - half, y - half, u + half, y + half)
            if net and metal in WIRES:
                claim(metal, net, f.x(u) - half, y - half, f.x(u) + half, y + half)


def stack(f, low, high, u, y, net=None):
    names = ["m1", "m2", "m3", "m4", "m5"]
    for metal in names[names.index(low):names.index(high)]:
        via(f, UP[metal], u, y, True, net)


def bar_stack(f, low, high, u1, u2, y, net):
    """A row of via stacks at 0.5 um pitch on continuous bars of every metal."""
    names = ["m1", "m2", "m3", "m4", "m5"]
    count = max(1, int(round((u2 - u1) / 0.5)) + 1)
    for metal in names[names.index(low):names.index(high) + 1]:
        box(f, metal, u1 - 0.19, y - 0.19, u2 + 0.19, y + 0.19)
        if metal in WIRES:
            claim(metal, net, f.x(u1) - 0.19, y - 0.19, f.x(u2) + 0.19, y + 0.19)
    for metal in names[names.index(low):names.index(high)]:
        for k in range(count):
            u = u1 + k * (u2 - u1) / max(1, count - 1)
            box(f, UP[metal], u - 0.095, y - 0.095, u + 0.095, y + 0.095)


# Wire ends reach 0.15 past their end points, so a via there has its endcap.
def hwire(f, layer, y, u1, u2, width=WIRE):
    box(f, layer, min(u1, u2) - 0.15, y - width / 2, max(u1, u2) + 0.15, y + width / 2)


def vwire(f, layer, u, y1, y2, width=WIRE):
    box(f, layer, u - width / 2, min(y1, y2) - 0.15, u + width / 2, max(y1, y2) + 0.15)


def label(layer, text, x, y, pin=True):
    """Port or probe label in the top cell, with a pin shape under a port."""
    number = PINS[layer]
    if pin:
        top.shapes(ly.layer(number, 2)).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    top.shapes(ly.layer(number, 25)).insert(pya.DText(text, pya.DTrans(x, y)))


# ------------------------------------------------------------------------------
# Transistor with straps
# ------------------------------------------------------------------------------
# The kit's PCell with its fingers joined: a GatPoly bar and a Metal2 gate
# strap above the channel, sources on a Metal1 bus below, and drains through
# Via1 columns onto a Metal2 bus under that. Every terminal is reached from
# Metal3 through Via2 on a strap.

GATE_DY = 0.34    # gate strap centre over the top of the channel
SOURCE_DY = -0.47  # source bus centre under the bottom of the channel
DRAIN_DY = -1.10   # drain bus centre
TAP_DY = -1.78     # tap centre


class Mos:
    def __init__(self, f, kind, x0, y0, wf, length, nf, tie=False):
        self.f, self.kind, self.x0, self.y0, self.wf, self.l, self.nf = f, kind, x0, y0, wf, length, nf
        self.pitch = length + 0.38
        device = ly.create_cell("nmos" if kind == "n" else "pmos", "SG13_dev",
                                {"w": f"{wf * nf:.4g}u", "l": f"{length:.4g}u", "ng": str(nf)})
        mirror = pya.DTrans.M90 if f.sign < 0 else pya.DTrans.R0
        top.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(mirror, pya.DVector(f.x(x0), y0))))
        cell = f
        self.width = 0.68 + nf * length + (nf - 1) * 0.38
        self.gate_y = y0 + wf + GATE_DY
        self.source_y = y0 + SOURCE_DY
        self.drain_y = y0 + DRAIN_DY
        roof = y0 + wf

        # gate bar and strap
        centres = [self.finger(k) for k in range(nf)]
        box(cell, "poly", centres[0] - 0.15, roof + 0.10, centres[-1] + 0.15, roof + 0.48)
        for x in centres:
            box(cell, "cont", x - 0.08, roof + 0.25, x + 0.08, roof + 0.41)
        # a single finger gets straps long enough for the area rules
        reach = max(0.15, 0.25 - (centres[-1] - centres[0]) / 2)
        box(cell, "m1", centres[0] - reach, roof + 0.22, centres[-1] + reach, roof + 0.46)
        for x in centres:
            box(cell, "v1", x - 0.095, roof + 0.245, x + 0.095, roof + 0.435)
        box(cell, "m2", centres[0] - reach, roof + 0.195, centres[-1] + reach, roof + 0.485)
        self.gate_x = (centres[0], centres[-1])

        # sources, or every stripe when the device is tied
        sources = [self.stripe(k) for k in range(0, nf + 1, 1 if tie else 2)]
        for x in sources:
            box(cell, "m1", x - 0.08, y0 - 0.60, x + 0.08, y0 + 0.10)
        box(cell, "m1", sources[0] - 0.15, y0 - 0.60, sources[-1] + 0.15, y0 - 0.34)
        self.source_x = sources

        # drains
        self.drain_x = [self.stripe(k) for k in range(1, nf + 1, 2)]
        if not tie:
            for x in self.drain_x:
                box(cell, "m1", x - 0.125, y0, x + 0.125, roof)
                y = y0 + 0.10
                while y + 0.19 <= roof - 0.10 + 1e-6:
                    box(cell, "v1", x - 0.095, y, x + 0.095, y + 0.19)
                    y += 0.41
                box(cell, "m2", x - 0.125, y0 - 1.25, x + 0.125, roof - 0.05)
            box(cell, "m2", self.drain_x[0] - 0.125, y0 - 1.25, self.drain_x[-1] + 0.125, y0 - 0.95)

    def stripe(self, k):
        return self.x0 + 0.15 + k * self.pitch

    def finger(self, k):
        return self.x0 + 0.34 + k * self.pitch + self.l / 2

    @property
    def right(self):
        return self.x0 + self.width

    def source_pad(self, k):
        """Via1 and Via2 on the source bus at even stripe k, for a source that is no rail."""
        x, cell = self.stripe(k), self.f
        box(cell, "v1", x - 0.095, self.source_y - 0.095, x + 0.095, self.source_y + 0.095)
        box(cell, "m2", x - 0.145, self.y0 - 0.70, x + 0.145, self.y0 - 0.20)
        box(cell, "v2", x - 0.095, self.source_y - 0.095, x + 0.095, self.source_y + 0.095)
        return x, self.source_y

    def tie_source(self, every=2.0):
        """Metal1 links from the source bus down to the tap rail."""
        cell, last = self.f, None
        for k, xs in enumerate(self.source_x):
            if last is None or xs - last >= every or k == len(self.source_x) - 1:
                box(cell, "m1", xs - 0.08, self.y0 + TAP_DY, xs + 0.08, self.y0 - 0.34)
                last = xs


def tap(cell, kind, x1, x2, y0):
    """Well or substrate tie along a row, centred TAP_DY under the row's channel bottom y0."""
    y = y0 + TAP_DY
    box(cell, "activ", x1, y - 0.18, x2, y + 0.18)
    if kind == "p":
        box(cell, "psd", x1 - 0.10, y - 0.28, x2 + 0.10, y + 0.28)
    x = x1 + 0.10
    while x + 0.16 <= x2 - 0.10 + 1e-6:
        box(cell, "cont", x, y - 0.08, x + 0.16, y + 0.08)
        x += 0.50
    box(cell, "m1", x1, y - 0.22, x2, y + 0.22)
    return y


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------
# Metal3 runs vertically and Metal4 horizontally. Every wire is recorded with
# its net, and a wire that comes within 0.22 um of another net's wire on the
# same metal stops the script, so a slip in the tables below is caught here.
# KLayout swallows SystemExit, hence RuntimeError.

def claim(layer, net, x1, y1, x2, y2):
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    for other, ox1, oy1, ox2, oy2 in WIRES[layer]:
        if other != net and x1 < ox2 + 0.22 and ox1 < x2 + 0.22 and y1 < oy2 + 0.22 and oy1 < y2 + 0.22:
            raise RuntimeError(f"{layer}: {net} at ({x1:.2f}, {y1:.2f}) meets {other} at ({ox1:.2f}, {oy1:.2f})")
    WIRES[layer].append((net, x1, y1, x2, y2))


def wire3(f, net, u, y1, y2, width=WIRE):
    vwire(f, "m3", u, y1, y2, width)
    claim("m3", net, f.x(u) - width / 2, min(y1, y2) - 0.15, f.x(u) + width / 2, max(y1, y2) + 0.15)


def wire4(f, net, y, u1, u2, width=WIRE):
    hwire(f, "m4", y, u1, u2, width)
    xs = sorted((f.x(u1), f.x(u2)))
    claim("m4", net, xs[0] - 0.15, y - width / 2, xs[1] + 0.15, y + width / 2)


def wire5(f, net, u, y1, y2, width=1.0):
    vwire(f, "m5", u, y1, y2, width)
    claim("m5", net, f.x(u) - width / 2, min(y1, y2) - 0.15, f.x(u) + width / 2, max(y1, y2) + 0.15)


def drop(f, net, u, y_strap, y_track):
    """Via2 on a Metal2 strap, Metal3 to a Metal4 track and Via3 onto it."""
    via(f, "v2", u, y_strap, pads=False)
    wire3(f, net, u, y_strap, y_track)
    via(f, "v3", u, y_track, pads=False)


def jumper(f, net, u, y1, y2):
    """Metal3 between two Metal2 straps."""
    via(f, "v2", u, y1, pads=False)
    via(f, "v2", u, y2, pads=False)
    wire3(f, net, u, y1, y2)


# ==============================================================================
# Floorplan
# ==============================================================================
# The axis is x = 0. Side A (PHA, sub-DAC A) lies at x < 0 and side B is drawn
# by the same code as its mirror image. What crosses the axis is drawn once in
# real coordinates.

A, B = Frame(-1), Frame(1)
NAMES = {
    A: {"own": "pha", "dump": "phbd", "line": "phad", "wd": "wad", "np": "NAP", "nn": "NAN", "x": "xa", "y": "ya", "q": "qa",
        "na": "naa", "qa": "qaa", "en": "ena", "eno": "enb", "w": "wa", "side": "A"},
    B: {"own": "phb", "dump": "phad", "line": "phbd", "wd": "wbd", "np": "NBP", "nn": "NBN", "x": "xb", "y": "yb", "q": "qb",
        "na": "nab", "qa": "qab", "en": "enb", "eno": "ena", "w": "wb", "side": "B"},
}

PITCH = 28.0                      # commutator pair pitch
U_VSS, U_CVDD, U_DVDD = 61.5, 64.5, 97.0
U_VSS_OUT, U_CVDD_OUT = 112.0, 115.5

# row channel bottoms
Y_COMM = 60.0
Y_LAST_N, Y_LAST_P = 76.0, 82.0
Y_WORD_P = 84.0
Y_SYNC_N, Y_SYNC_P = 96.0, 103.0
Y_DIV_N, Y_DIV_P = 124.0, 140.0

# Metal4 tracks
TRACKS = {"OUTP": -3.5, "OUTN": -5.5, "DUMPP": -7.5, "DUMPN": -9.5, "np": -11.5, "nn": -13.5}
TRACK_W = 1.2
Y_PAIR = Y_COMM + 8.0
Y_TREE = {"pha": Y_COMM + 10.0, "phad": Y_COMM + 10.0, "phb": Y_COMM + 11.0, "phbd": Y_COMM + 11.0}
Y_PHASE_TAP = 77.5                # phase to the word clock tap
Y_WORD = 78.5
Y_X, Y_NODE = 90.0, 91.5
Y_Q = 104.0
Y_CKP, Y_EN = 109.5, {"ena": 108.5, "enb": 110.5}
Y_Y = 112.5


SUPPLY = {U_VSS: "VSS", U_CVDD: "cvdd_int", U_DVDD: "DVDD", U_VSS_OUT: "VSS", U_CVDD_OUT: "cvdd_int"}


def rail(f, kind, u1, u2, y0, spine):
    """Tap under a row, carried on Metal1 to its supply spine."""
    y = tap(f, kind, u1, u2, y0)
    stack(f, "m1", "m5", spine, y, SUPPLY[spine])
    return y


# ------------------------------------------------------------------------------
# Commutator
# ------------------------------------------------------------------------------
# Per side, from the axis out: the dump pair on the other side's dumping line,
# then this side's output pair, so the pairs interleave across the axis.

def commutator(f, n):
    for k, (drain, source) in enumerate((("DUMPP", "np"), ("DUMPN", "nn"), ("OUTP", "np"), ("OUTN", "nn"))):
        device = Mos(f, "n", k * PITCH + 1.1, Y_COMM, 5.0, 0.13, 50)
        for stripe in range(0, 51, 4):
            u, y = device.source_pad(stripe)
            wire3(f, n[source], u, y, Y_COMM + TRACKS[source])
            via(f, "v3", u, Y_COMM + TRACKS[source], pads=False)
        for stripe in range(1, 51, 4):
            drop(f, drain, device.stripe(stripe), device.drain_y, Y_COMM + TRACKS[drain])

        # gate risers to the pair strap, centre and both quarters
        phase = n["dump"] if k < 2 else n["own"]
        centre = k * PITCH + 14.0
        for u in (centre - 8.0, centre, centre + 8.0):
            drop(f, phase, u, device.gate_y, Y_PAIR)
    # The row's drops leave no room for a stack at the spine, so the tap is
    # picked up in the gaps between the switches.
    y = tap(f, "p", 0.8, 4 * PITCH - 0.8, Y_COMM)
    for u in (PITCH, 2 * PITCH, 3 * PITCH):
        stack(f, "m1", "m4", u, y, "VSS")
    wire4(f, "VSS", y, PITCH, 3 * PITCH)
    via(f, "v4", U_VSS, y, pads=False)
    for source in ("np", "nn"):
        wire4(f, n[source], Y_COMM + TRACKS[source], 1.0, 4 * PITCH - 0.6, TRACK_W)

    # phase trees, each pair strap fed from its centre
    wire4(f, n["dump"], Y_PAIR, 6.0, 50.0)
    wire4(f, n["own"], Y_PAIR, 62.0, 106.0)
    for u, phase in ((28.0, n["dump"]), (84.0, n["own"])):
        via(f, "v3", u, Y_PAIR, pads=False)
        wire3(f, phase, u, Y_PAIR, Y_TREE[phase])
        via(f, "v3", u, Y_TREE[phase], pads=False)


# Neutralizing capacitors under the switches, one from each node to the other
# output and one to the other dump line (see apasync_commutator.sp). The
# bottom plate on Metal5 takes its node track by a Via4 under it, and the top
# plate is brought out on TopMetal1 to a TopVia1 over the output or dump
# track. The dump line capacitors sit lower, clear of the DUMPN track.

NEUTRAL = (("np", "OUTN", 20.0, 5.36, 44.9), ("nn", "OUTP", 34.0, 5.68, 44.9),
           ("np", "DUMPN", 44.0, 4.28, 44.6), ("nn", "DUMPP", 68.0, 4.89, 42.0))


def neutralizer(f, n):
    mirror = pya.DTrans.M90 if f.sign < 0 else pya.DTrans.R0
    for node, out, u0, side, y0 in NEUTRAL:
        mim = ly.create_cell("cmim", "SG13_dev", {"w": f"{side:.4g}u", "l": f"{side:.4g}u"})
        top.insert(pya.DCellInstArray(mim.cell_index(), pya.DTrans(mirror, pya.DVector(f.x(u0), y0))))
        claim("m5", n[node], f.x(u0 - 0.6), y0 - 0.6, f.x(u0 + side + 0.6), y0 + side + 0.6)
        u = u0 + side / 2
        via(f, "v4", u, Y_COMM + TRACKS[node], pads=False)
        y_out = Y_COMM + TRACKS[out]
        box(f, "tm1", u - 0.82, y0 + side - 1.0, u + 0.82, y_out + 0.8)
        box(f, "m5", u - 0.6, y_out - 0.6, u + 0.6, y_out + 0.6)
        claim("m5", out, f.x(u - 0.6), y_out - 0.6, f.x(u + 0.6), y_out + 0.6)
        box(f, "tv1", u - 0.21, y_out - 0.21, u + 0.21, y_out + 0.21)
        via(f, "v4", u, y_out, pads=False)


# ------------------------------------------------------------------------------
# Inverter
# ------------------------------------------------------------------------------
# The nmos and pmos start at the same u unless x0p is given, which must lie an
# even number of stripes away. The gate is joined at finger 0 and the output
# at stripe 3 of the device that starts later.

def inverter(f, x0, wn, nn, wp, np_, out, gate, yn=Y_LAST_N, yp=Y_WORD_P, x0p=None):
    n = Mos(f, "n", x0, yn, wn, 0.13, nn)
    p = Mos(f, "p", x0 if x0p is None else x0p, yp, wp, 0.13, np_)
    n.tie_source()
    p.tie_source()
    later = p if p.x0 > n.x0 else n
    u_out = later.stripe(3)
    jumper(f, out, u_out, n.drain_y, p.drain_y)
    u_in = later.finger(0)
    jumper(f, gate, u_in, n.gate_y, p.gate_y)
    return n, p, u_in, u_out


# ------------------------------------------------------------------------------
# Last buffer and word clock tap
# ------------------------------------------------------------------------------

# Each side holds the half that dumps the other sub-DAC next to the axis and
# the half that connects its own further out. Both risers sit 42 um from the
# feed of their pair strap, so all four lines are alike up to the gates.

U_DUMP, U_CONNECT = 14.0, 42.0
U_TAP_COPY = 26.0


def buffer_half(f, n, line, centre):
    nmos = Mos(f, "n", centre - 2.19, Y_LAST_N, 3.0, 0.13, 8)
    pmos = Mos(f, "p", centre - 10.34, Y_LAST_P, 5.0, 0.13, 40)
    nmos.tie_source()
    pmos.tie_source()
    bar_stack(f, "m2", "m5", centre - 0.5, centre + 0.5, nmos.drain_y, line)
    bar_stack(f, "m2", "m5", centre - 0.5, centre + 0.5, pmos.drain_y, line)
    via(f, "v4", centre, Y_TREE[line], pads=False)
    wire5(f, line, centre, Y_TREE[line], pmos.drain_y + 0.05)

    # gate, from the synchronizing gate output
    for u in (centre - 1.5, centre + 1.5):
        jumper(f, n["x"], u, nmos.gate_y, pmos.gate_y)
        wire3(f, n["x"], u, pmos.gate_y, Y_X)
        via(f, "v3", u, Y_X, pads=False)


def last_buffer(f, n):
    buffer_half(f, n, n["line"], U_DUMP)
    buffer_half(f, n, n["own"], U_CONNECT)

    # Copy of the word clock first stage on the dumping line. Its tap wire
    # runs past the gate to the length of the real tap.
    line = n["line"]
    nmos, _, u_in, _ = inverter(f, U_TAP_COPY, 2.0, 16, 4.0, 8, n["wd"], line, Y_LAST_N, Y_LAST_P)
    length = U_WORD + 0.405 - U_CONNECT
    via(f, "v4", U_DUMP, Y_PHASE_TAP, pads=False)
    wire4(f, line, Y_PHASE_TAP, U_DUMP, U_DUMP + length)
    via(f, "v3", u_in, Y_PHASE_TAP, pads=False)
    wire3(f, line, u_in, Y_PHASE_TAP, nmos.gate_y)

    rail(f, "p", U_DUMP - 2.5, U_VSS + 1.0, Y_LAST_N, U_VSS)
    rail(f, "n", U_DUMP - 10.6, U_CVDD + 1.0, Y_LAST_P, U_CVDD)
    box(f, "nwell", U_DUMP - 11.0, Y_LAST_P - 2.3, U_CVDD + 1.3, Y_LAST_P + 5.35)


# The pin drivers are far wider in the pmos row than in the nmos row, so each
# nmos is placed under its pmos, an even number of stripes in, and the rows
# are packed apart. Both sides hold one first stage at the same place.

U_WORD = 68.5
STRIPES = 2 * 0.51


def word_tap(f, n):
    own, w = n["own"], n["w"]

    # first stage on the phase
    n1, p1, u_in, u_out = inverter(f, U_WORD, 4.0, 8, 4.0, 8, w, own)
    via(f, "v4", U_CONNECT, Y_PHASE_TAP, pads=False)
    wire4(f, own, Y_PHASE_TAP, U_CONNECT, u_in)
    via(f, "v3", u_in, Y_PHASE_TAP, pads=False)
    wire3(f, own, u_in, Y_PHASE_TAP, n1.gate_y)

    # pin drivers by pin load, with the dummy on the CKB side
    if n["side"] == "A":
        drivers = ((4.0, 8, 4.0, 12, "CKB"), (4.0, 12, 4.0, 16, "wdum"))
    else:
        drivers = ((4.0, 16, 4.0, 26, "CKA"), (4.0, 4, 2.0, 4, "CKD"))
    outputs, gates, x0p, x0n = [], [], U_WORD + 4 * STRIPES, n1.right + 0.8
    for wn, nn, wp, np_, out in drivers:
        x0n = x0p + STRIPES * math.ceil(max(0.0, x0n - x0p) / STRIPES - 1e-6)
        nmos, pmos, gate, u = inverter(f, x0n, wn, nn, wp, np_, out, w, x0p=x0p)
        via(f, "v3", gate, Y_WORD, pads=False)
        wire3(f, w, gate, Y_WORD, nmos.gate_y)
        outputs.append((out, u))
        gates.append(gate)
        x0n = nmos.right + 0.8
        x0p = pmos.right + 0.8
    assert x0p < U_DVDD - 1.0, "the word clock drivers reach the DVDD spine"
    wire4(f, w, Y_WORD, u_out, max(gates))
    via(f, "v3", u_out, Y_WORD, pads=False)
    wire3(f, w, u_out, Y_WORD, n1.drain_y)

    rail(f, "p", U_VSS - 1.0, U_DVDD + 1.0, Y_LAST_N, U_VSS)
    rail(f, "n", U_WORD - 0.3, U_DVDD + 1.0, Y_WORD_P, U_DVDD)
    box(f, "nwell", U_WORD - 0.7, Y_WORD_P - 2.3, U_DVDD + 1.3, Y_WORD_P + 4.35)
    return outputs


# ------------------------------------------------------------------------------
# Synchronizing gate
# ------------------------------------------------------------------------------
# The slices of the schematic are parallel, so each device group is drawn as
# one multi-finger device.

def sync_gate(f, n):
    x, q, en, eno = n["x"], n["q"], n["en"], n["eno"]
    yn, yp = Y_SYNC_N, Y_SYNC_P
    pull_down = Mos(f, "n", 3.0, yn, 2.5, 0.15, 24)
    enable = Mos(f, "n", 16.8, yn, 2.5, 0.15, 32)
    q_down = Mos(f, "n", 34.9, yn, 3.0, 0.15, 16)
    q_enable = Mos(f, "n", 44.5, yn, 2.5, 0.15, 16)
    keep_n = Mos(f, "n", 54.1, yn, 4.0, 0.13, 4)
    back_n = Mos(f, "n", 57.3, yn, 0.5, 0.13, 1)
    pull_up = Mos(f, "p", 3.0, yp, 2.5, 0.15, 32)
    q_clock = Mos(f, "p", 35.0, yp, 4.0, 0.13, 4)
    q_other = Mos(f, "p", 38.2, yp, 4.0, 0.13, 4)
    keep_p = Mos(f, "p", 54.1, yp, 4.0, 0.13, 8)
    back_p = Mos(f, "p", 59.3, yp, 1.0, 0.13, 1)
    for device in (enable, q_enable, keep_n, back_n, pull_up, q_clock, q_other, keep_p, back_p):
        device.tie_source()

    # gate output x, which the last buffer takes at u = 25 and 31
    drop(f, x, pull_down.stripe(11), pull_down.drain_y, Y_X)
    drop(f, x, pull_up.stripe(21), pull_up.drain_y, Y_X)
    drop(f, x, back_n.stripe(1), back_n.drain_y, Y_X)
    drop(f, x, back_p.stripe(1), back_p.drain_y, Y_X)
    u = keep_n.finger(0)
    jumper(f, x, u, keep_n.gate_y, keep_p.gate_y)
    drop(f, x, u, keep_n.gate_y, Y_X)
    wire4(f, x, Y_X, 8.98, back_p.stripe(1))

    # stack nodes
    for stripe in (2, 6, 18, 22):
        u, y = pull_down.source_pad(stripe)
        wire3(f, n["na"], u, y, Y_NODE)
        via(f, "v3", u, Y_NODE, pads=False)
    for stripe in (5, 13, 21, 29):
        drop(f, n["na"], enable.stripe(stripe), enable.drain_y, Y_NODE)
    wire4(f, n["na"], Y_NODE, pull_down.stripe(2), enable.stripe(29))
    for stripe in (2, 6, 10, 14):
        u, y = q_down.source_pad(stripe)
        wire3(f, n["qa"], u, y, Y_NODE)
        via(f, "v3", u, Y_NODE, pads=False)
    for stripe in (3, 7, 11, 15):
        drop(f, n["qa"], q_enable.stripe(stripe), q_enable.drain_y, Y_NODE)
    wire4(f, n["qa"], Y_NODE, q_down.stripe(2), q_enable.stripe(15))

    # pull-up gate q
    u = q_clock.stripe(3)
    jumper(f, q, u, q_down.drain_y, q_clock.drain_y)
    drop(f, q, u, q_clock.drain_y, Y_Q)
    drop(f, q, q_other.stripe(3), q_other.drain_y, Y_Q)
    drop(f, q, 19.5, pull_up.gate_y, Y_Q)
    wire4(f, q, Y_Q, 19.5, q_other.stripe(3))

    # clock and enables
    drop(f, "ckp", 5.0, pull_down.gate_y, Y_CKP)
    drop(f, "ckp", 42.5, q_down.gate_y, Y_CKP)
    drop(f, "ckp", 35.6, q_clock.gate_y, Y_CKP)
    drop(f, en, 26.0, enable.gate_y, Y_EN[en])
    drop(f, eno, 48.0, q_enable.gate_y, Y_EN[eno])
    drop(f, eno, 39.6, q_other.gate_y, Y_EN[eno])

    # keeper output y
    y = n["y"]
    u = keep_n.stripe(3)
    jumper(f, y, u, keep_n.drain_y, keep_p.drain_y)
    drop(f, y, u, keep_p.drain_y, Y_Y)
    drop(f, y, back_n.finger(0), back_n.gate_y, Y_Y)
    drop(f, y, back_p.finger(0), back_p.gate_y, Y_Y)

    rail(f, "p", 2.8, U_VSS + 1.0, yn, U_VSS)
    rail(f, "n", 2.8, U_CVDD + 1.0, yp, U_CVDD)
    box(f, "nwell", 2.4, yp - 2.3, U_CVDD + 1.3, yp + 4.4)


# ------------------------------------------------------------------------------
# Gate clusters
# ------------------------------------------------------------------------------
# Small gates sit in one nmos and one pmos row. Gates leave upwards and drains
# and sources downwards, each onto a Metal4 track of its net in the zone next
# to its row. A net in more than one zone, or one that leaves the cluster, is
# joined by a Metal3 link column beyond the devices.

class Cluster:
    def __init__(self, f, yn, yp, fixed=None):
        self.f, self.yn, self.yp = f, yn, yp
        self.zones = {"nb": (yn - 2.4, -0.6), "na": (yn + 5.0, 0.6), "pb": (yp - 2.4, -0.6), "pa": (yp + 5.0, 0.6)}
        self.tracks = {zone: dict(fixed.get(zone, {})) if fixed else {} for zone in self.zones}
        self.fixed = {(zone, net) for zone in self.tracks for net in self.tracks[zone]}
        self.ends = {}

    def track(self, zone, net):
        if net not in self.tracks[zone]:
            base, step = self.zones[zone]
            taken = set(self.tracks[zone].values())
            y = base
            while any(abs(y - other) < 0.3 for other in taken):
                y += step
            self.tracks[zone][net] = y
        return self.tracks[zone][net]

    def reach(self, zone, net, u):
        low, high = self.ends.get((zone, net), (u, u))
        self.ends[zone, net] = (min(low, u), max(high, u))

    def add(self, kind, x0, wf, length, nf, gate, drain, source=None):
        y0 = self.yn if kind == "n" else self.yp
        device = Mos(self.f, kind, x0, y0, wf, length, nf)
        if source is None:
            device.tie_source()
        up, down = kind + "a", kind + "b"
        u = device.finger(0)
        drop(self.f, gate, u, device.gate_y, self.track(up, gate))
        self.reach(up, gate, u)
        u = device.stripe(1)
        drop(self.f, drain, u, device.drain_y, self.track(down, drain))
        self.reach(down, drain, u)
        if source is not None:
            u, y = device.source_pad(0)
            wire3(self.f, source, u, y, self.track(down, source))
            via(self.f, "v3", u, self.track(down, source), pads=False)
            self.reach(down, source, u)
        return device

    def finish(self, u_link, outside=None, placed=None, step=0.6):
        """Tracks and link columns; outside gives nets that leave, with the y they go to,
        and placed the link column of a net that must run at a given u."""
        outside, placed = outside or {}, placed or {}
        nets = sorted({net for _, net in self.ends} | set(outside))
        column, columns = u_link, {}
        for net in nets:
            zones = [zone for zone in self.zones if (zone, net) in self.ends]
            local = [zone for zone in zones if (zone, net) not in self.fixed]
            linked = len(zones) > 1 or net in outside
            here = placed.get(net, column)
            for zone in zones:
                low, high = self.ends[zone, net]
                if (zone, net) in self.fixed:
                    continue
                if linked:
                    low, high = min(low, here), max(high, here)
                wire4(self.f, net, self.tracks[zone][net], low, high)
            if not linked:
                continue
            ys = [self.tracks[zone][net] for zone in local] + list(outside.get(net, ()))
            ys += [self.tracks[zone][net] for zone in zones if (zone, net) in self.fixed and net in outside]
            if len(ys) < 2:
                continue
            wire3(self.f, net, here, min(ys), max(ys))
            for y in ys:
                via(self.f, "v3", here, y, pads=False)
            columns[net] = here
            if net not in placed:
                column += step
        return columns


# ------------------------------------------------------------------------------
# Divider half
# ------------------------------------------------------------------------------
# The master of this side's enable, and the NAND and NOR that each keeper
# output drives. The gate that feeds the other side's master sits nearer the
# axis on both sides, so the two crossing nets have the same length.

GLOBAL_TRACKS = {
    "na": {"ckpb": Y_DIV_N + 5.0, "rsts": Y_DIV_N + 5.6, "rst": Y_DIV_N + 6.2, "ua": Y_DIV_N + 6.8, "ub": Y_DIV_N + 7.4},
    "pa": {"ckm": Y_DIV_P + 5.0, "rsts": Y_DIV_P + 5.6, "rst": Y_DIV_P + 6.2, "ua": Y_DIV_P + 6.8, "ub": Y_DIV_P + 7.4},
}


def nand(cell, x0n, x0p, a, b, out, inner):
    first = cell.add("p", x0p, 4.0, 0.13, 5, a, out)
    cell.add("p", first.right + 0.8, 4.0, 0.13, 5, b, out)
    first = cell.add("n", x0n, 4.0, 0.13, 8, a, out, inner)
    cell.add("n", first.right + 0.8, 4.0, 0.13, 8, b, inner)


def nor(cell, x0n, x0p, a, b, out, inner):
    first = cell.add("p", x0p, 4.0, 0.13, 10, a, out, inner)
    cell.add("p", first.right + 0.8, 4.0, 0.13, 10, b, inner)
    first = cell.add("n", x0n, 4.0, 0.13, 5, a, out)
    cell.add("n", first.right + 0.8, 4.0, 0.13, 5, b, out)


def divider(f, n):
    en, y, tag = n["en"], n["y"], n["side"].lower()
    cell = Cluster(f, Y_DIV_N, Y_DIV_P, GLOBAL_TRACKS)
    master_in = "ua" if tag == "a" else "ub"

    # master
    cell.add("p", 3.0, 4.0, 0.13, 16, "ckm", en, "p1m" + tag)
    cell.add("p", 12.3, 4.0, 0.13, 16, master_in, "p1m" + tag)
    cell.add("n", 3.0, 4.0, 0.13, 8, "ckpb", en, "n1m" + tag)
    cell.add("n", 8.2, 4.0, 0.13, 8, master_in, "n1m" + tag)

    # keeper of the enable line
    cell.add("n", 13.4, 0.5, 0.13, 1, en, "mb" + tag)
    cell.add("n", 15.0, 0.5, 0.3, 1, "mb" + tag, en)
    cell.add("p", 21.6, 1.0, 0.13, 1, en, "mb" + tag)
    cell.add("p", 23.2, 0.5, 0.3, 1, "mb" + tag, en)

    # real gate nearer the axis, dummy outside
    if tag == "a":
        nor(cell, 17.0, 25.5, y, "rst", "ub", "p1ga")
        nand(cell, 29.0, 38.0, y, "rsts", "uad", "n1ga")
        real = "ub"
    else:
        nand(cell, 17.0, 25.5, y, "rsts", "ua", "n1gb")
        nor(cell, 29.0, 38.0, y, "rst", "ubd", "p1gb")
        real = "ua"

    # The enable and the crossing master input leave next to the axis,
    # where their lines are shortest.
    columns = cell.finish(51.0, {en: (Y_EN[en],), y: (Y_Y,), real: (GLOBAL_TRACKS["na"][real], GLOBAL_TRACKS["pa"][real])},
                          {en: 1.9, real: 2.5})
    wire4(f, y, Y_Y, columns[y], 59.705)
    rail(f, "p", 2.8, U_VSS + 1.0, Y_DIV_N, U_VSS)
    rail(f, "n", 2.8, U_CVDD + 1.0, Y_DIV_P, U_CVDD)
    box(f, "nwell", 2.4, Y_DIV_P - 2.3, U_CVDD + 1.3, Y_DIV_P + 4.4)
    return cell


# ------------------------------------------------------------------------------
# Clock trunk and reset synchronizer
# ------------------------------------------------------------------------------
# The trunk sits on the axis and sends the array clock down it. The reset
# synchronizer sits above, clear of the axis.

Y_TRUNK_N, Y_TRUNK_P = 156.0, 167.0
Y_RESET_N, Y_RESET_P = 184.0, 202.0
U_RST, U_RSTS = 62.6, 63.2


def trunk():
    cell = Cluster(REAL, Y_TRUNK_N, Y_TRUNK_P)
    cell.add("n", -8.0, 4.0, 0.13, 6, "CK", "ckn")
    cell.add("n", -3.8, 4.0, 0.13, 12, "ckn", "ckp")
    cell.add("n", 3.4, 4.0, 0.13, 1, "ckp", "ckpb")
    cell.add("n", 5.0, 4.0, 0.13, 4, "ckn", "ckm")
    cell.add("p", -13.0, 4.0, 0.13, 12, "CK", "ckn")
    cell.add("p", -5.8, 4.0, 0.13, 24, "ckn", "ckp")
    cell.add("p", 7.5, 4.0, 0.13, 2, "ckp", "ckpb")
    cell.add("p", 9.6, 4.0, 0.13, 8, "ckn", "ckm")
    cell.finish(15.0, {"ckp": (Y_CKP,), "ckm": (GLOBAL_TRACKS["pa"]["ckm"],), "ckpb": (GLOBAL_TRACKS["na"]["ckpb"],)},
                {"ckp": 0.0, "ckpb": -0.6, "ckm": -1.2})
    rail(REAL, "p", -14.0, U_VSS + 1.0, Y_TRUNK_N, U_VSS)
    rail(REAL, "n", -14.0, U_CVDD + 1.0, Y_TRUNK_P, U_CVDD)
    box(REAL, "nwell", -14.4, Y_TRUNK_P - 2.3, U_CVDD + 1.3, Y_TRUNK_P + 4.4)
    return cell


class Row:
    """Running places in the two rows of a cluster."""

    def __init__(self, cell, x):
        self.cell, self.at = cell, {"n": x, "p": x}

    def add(self, kind, wf, length, nf, gate, drain, source=None):
        device = self.cell.add(kind, self.at[kind], wf, length, nf, gate, drain, source)
        self.at[kind] = device.right + 0.8
        return device

    def gap(self, count):
        """Link columns between the devices of both rows, clear of every device."""
        start = max(self.at.values()) + 0.2
        self.at = {kind: start + 0.6 * count + 0.2 for kind in self.at}
        return [start + 0.6 * k for k in range(count)]

    def inverter(self, gate, out, wn=1.0, nn=1, wp=2.0, np_=1):
        self.add("n", wn, 0.13, nn, gate, out)
        self.add("p", wp, 0.13, np_, gate, out)

    def clocked(self, a, y, en, enb, tag):
        self.add("p", 2.0, 0.13, 2, a, "p1" + tag)
        self.add("p", 2.0, 0.13, 2, enb, y, "p1" + tag)
        self.add("n", 2.0, 0.13, 1, en, y, "n1" + tag)
        self.add("n", 2.0, 0.13, 1, a, "n1" + tag)


# The synchronizer is three clusters side by side, one for each flip-flop and
# one for the rest, so the zones stay thin and the latch nodes short. Lines
# that pass between them run on bus tracks in the gate zones.

BUS = ("ckp", "ckr", "RSTN", "rs1", "rsq")
BUS_TRACKS = {zone: {net: (Y_RESET_N + 5.0 if zone == "na" else Y_RESET_P + 5.0) + 0.6 * k for k, net in enumerate(BUS)}
              for zone in ("na", "pa")}


def flip_flop(x0, d, q, k):
    cell = Cluster(REAL, Y_RESET_N, Y_RESET_P, BUS_TRACKS)
    row = Row(cell, x0)
    m, mb, sl = f"m{k}", f"mb{k}", f"s{k}"
    placed = {}
    row.clocked(d, m, "ckr", "ckp", f"a{k}")
    row.inverter(m, mb, 2.0, 1, 2.0, 2)
    placed[m], placed[mb] = row.gap(2)
    row.clocked(mb, m, "ckp", "ckr", f"b{k}")
    row.clocked(mb, sl, "ckp", "ckr", f"c{k}")
    row.inverter(sl, q, 2.0, 2, 4.0, 2)
    placed[sl], placed[q] = row.gap(2)
    row.clocked(q, sl, "ckr", "ckp", f"d{k}")
    cell.finish(0.0, {q: (BUS_TRACKS["na"][q], BUS_TRACKS["pa"][q])}, placed)
    return max(row.at.values())


def reset(trunk_cell):
    right = flip_flop(-26.0, "RSTN", "rs1", 1)
    assert right < -1.0, "the first flip-flop reaches the axis"
    right = flip_flop(1.5, "rs1", "rsq", 2)

    cell = Cluster(REAL, Y_RESET_N, Y_RESET_P, BUS_TRACKS)
    row = Row(cell, right + 1.0)
    placed = {"rst": U_RST, "rsts": U_RSTS}
    row.inverter("ckp", "ckr", 4.0, 2, 4.0, 4)
    placed["ckr"], placed["RSTN"] = row.gap(2)
    row.inverter("rsq", "rsb", 4.0, 1, 4.0, 2)
    row.inverter("rsb", "rsd", 4.0, 1, 4.0, 2)
    placed["rsb"], placed["rsd"] = row.gap(2)
    row.add("p", 4.0, 0.13, 5, "rsd", "rst")
    row.add("p", 4.0, 0.13, 5, "RSTN", "rst")
    row.add("n", 4.0, 0.13, 8, "rsd", "rst", "n1r")
    row.add("n", 4.0, 0.13, 8, "RSTN", "n1r")
    row.inverter("RSTN", "rstnb", 1.0, 1, 2.0, 1)
    placed["rstnb"], = row.gap(1)
    row.add("p", 4.0, 0.13, 7, "rsb", "rsts", "p1s")
    row.add("p", 4.0, 0.13, 7, "rstnb", "p1s")
    row.add("n", 4.0, 0.13, 4, "rsb", "rsts")
    row.add("n", 4.0, 0.13, 4, "rstnb", "rsts")
    cell.finish(0.0, {"ckr": (BUS_TRACKS["na"]["ckr"], BUS_TRACKS["pa"]["ckr"]),
                      "RSTN": (BUS_TRACKS["na"]["RSTN"], BUS_TRACKS["pa"]["RSTN"]),
                      "rst": (GLOBAL_TRACKS["na"]["rst"], GLOBAL_TRACKS["pa"]["rst"]),
                      "rsts": (GLOBAL_TRACKS["na"]["rsts"], GLOBAL_TRACKS["pa"]["rsts"])}, placed)
    assert max(row.at.values()) < U_VSS - 1.5, f"the synchronizer reaches the supply spines at {max(row.at.values()):.2f}"

    # bus tracks, and the array clock up the axis from the trunk
    for zone, nets in BUS_TRACKS.items():
        for net, y in nets.items():
            wire4(REAL, net, y, -26.0, max(row.at.values()))
    top_ckp = max(trunk_cell.tracks[zone]["ckp"] for zone in trunk_cell.zones if "ckp" in trunk_cell.tracks[zone])
    wire3(REAL, "ckp", 0.0, top_ckp, BUS_TRACKS["pa"]["ckp"])
    for zone in ("na", "pa"):
        via(REAL, "v3", 0.0, BUS_TRACKS[zone]["ckp"], pads=False)

    rail(REAL, "p", -26.2, U_VSS + 1.0, Y_RESET_N, U_VSS)
    rail(REAL, "n", -26.2, U_CVDD + 1.0, Y_RESET_P, U_CVDD)
    box(REAL, "nwell", -26.6, Y_RESET_P - 2.3, U_CVDD + 1.3, Y_RESET_P + 4.4)
    return cell


def side(f):
    n = NAMES[f]
    commutator(f, n)
    neutralizer(f, n)
    last_buffer(f, n)
    sync_gate(f, n)
    DIVIDERS[f] = divider(f, n)
    return word_tap(f, n)


DIVIDERS = {}
WORD_PINS = side(A) + side(B)
for net in ("OUTP", "OUTN", "DUMPP", "DUMPN"):
    wire4(REAL, net, Y_COMM + TRACKS[net], -4 * PITCH + 0.6, 4 * PITCH - 0.6, TRACK_W)
wire4(REAL, "pha", Y_TREE["pha"], -84.0, -U_CONNECT)
wire4(REAL, "phad", Y_TREE["phad"], -U_DUMP, 28.0)
wire4(REAL, "phb", Y_TREE["phb"], U_CONNECT, 84.0)
wire4(REAL, "phbd", Y_TREE["phbd"], -28.0, U_DUMP)

# array clock, enables and divider lines across the axis
wire4(REAL, "ckp", Y_CKP, -42.5, 42.5)
wire4(REAL, "ena", Y_EN["ena"], -26.0, 48.0)
wire4(REAL, "enb", Y_EN["enb"], -48.0, 26.0)

# Divider lines across the axis, each as long as its gates and links need.
SPAN = {"rst": U_RST, "rsts": U_RSTS, "ckm": 1.2, "ckpb": 0.6, "ua": 2.5, "ub": 2.5}
for zone, nets in GLOBAL_TRACKS.items():
    for net, y in nets.items():
        reach = [f.x(u) for f in (A, B) for u in DIVIDERS[f].ends.get((zone, net), ())]
        reach += {"ua": [2.5], "ub": [-2.5], "ckm": [-1.2], "ckpb": [-0.6]}.get(net, [SPAN[net], -SPAN[net]])
        wire4(REAL, net, y, min(reach), max(reach))
TRUNK = trunk()
RESET = reset(TRUNK)


# ------------------------------------------------------------------------------
# CVDD decoupling, damping resistor and supplies
# ------------------------------------------------------------------------------
# The decoupling devices are drawn as 40 devices of 40/10 um in parallel, which
# together hold the schematic's 1600 um of 10 um gate. Inner spines feed the
# core rows, outer spines the decoupling, and bars on Metal4 join them.

Y_BOTTOM_ROWS = (-9.0, 3.8, 16.6, 29.4)
Y_RES = -16.0
Y_BAR = {"VSS": 41.5, "cvdd_int": 43.5}
Y_TOP_BAR = {"VSS": 236.0, "cvdd_int": 238.0}
Y_DVDD_BAR = 89.0


def decap(f, x0, y0):
    device = Mos(f, "n", x0, y0, 10.0, 10.0, 4, tie=True)
    device.tie_source()
    return device


def decoupling():
    for f in (A, B):
        for k in range(11):
            y0 = 94.0 + 12.8 * k
            device = decap(f, 70.0, y0)
            rail(f, "p", 69.8, U_VSS_OUT + 1.0, y0, U_VSS_OUT)
            box(f, "m2", device.gate_x[1], device.gate_y - 0.145, U_CVDD_OUT + 0.2, device.gate_y + 0.145)
            stack(f, "m2", "m5", U_CVDD_OUT, device.gate_y, "cvdd_int")
    for k, y0 in enumerate(Y_BOTTOM_ROWS):
        places = range(1, 4) if k == 3 else range(5)
        for j in places:
            device = decap(REAL, -107.0 + 42.8 * j, y0)
        tap(REAL, "p", -116.0, 116.0, y0)
        box(REAL, "m2", -U_CVDD_OUT - 0.2, device.gate_y - 0.145, U_CVDD_OUT + 0.2, device.gate_y + 0.145)
        for f in (A, B):
            stack(f, "m1", "m5", U_VSS_OUT, y0 + TAP_DY, "VSS")
            stack(f, "m2", "m5", U_CVDD_OUT, device.gate_y, "cvdd_int")

    # damping resistor, CVDD on its lower contact bar
    resistor = ly.create_cell("rppd", "SG13_dev", {"w": "200u", "l": "0.5u", "b": "0"})
    top.insert(pya.DCellInstArray(resistor.cell_index(), pya.DTrans(-100.0, Y_RES)))
    y = Y_RES + 0.78
    for x in range(-96, 97, 8):
        stack(REAL, "m1", "m4", x, y, "cvdd_int")
    wire4(REAL, "cvdd_int", y, -U_CVDD_OUT, U_CVDD_OUT, 0.6)
    for f in (A, B):
        for u in (U_CVDD, U_CVDD_OUT):
            via(f, "v4", u, y, pads=False)

    # spines and bars
    for f in (A, B):
        for u, net in ((U_VSS, "VSS"), (U_CVDD, "cvdd_int"), (U_VSS_OUT, "VSS"), (U_CVDD_OUT, "cvdd_int")):
            wire5(f, net, u, Y_RES, Y_TOP_BAR["cvdd_int"], 2.0)
        wire5(f, "DVDD", U_DVDD, Y_LAST_N - 2.0, Y_DVDD_BAR, 2.0)
        via(f, "v4", U_DVDD, Y_DVDD_BAR, pads=False)
    for bars in (Y_BAR, Y_TOP_BAR):
        for net, y in bars.items():
            wire4(REAL, net, y, -U_CVDD_OUT, U_CVDD_OUT, 1.2)
            spines = (U_VSS, U_VSS_OUT) if net == "VSS" else (U_CVDD, U_CVDD_OUT)
            for f in (A, B):
                for u in spines:
                    via(f, "v4", u, y, pads=False)
    wire4(REAL, "DVDD", Y_DVDD_BAR, -U_DVDD, U_DVDD, 0.6)


# ------------------------------------------------------------------------------
# CKD pin load on the CKB side
# ------------------------------------------------------------------------------
# Bottom plate on VSS, top plate brought out through TopVia1 to Metal5.

def dummy_load(u_out):
    x0, y0 = -106.8, 77.0
    mim = ly.create_cell("cmim", "SG13_dev", {"w": "5.8u", "l": "5.8u"})
    top.insert(pya.DCellInstArray(mim.cell_index(), pya.DTrans(x0, y0)))
    box(REAL, "m5", x0 - 0.6, y0 + 2.0, -U_VSS_OUT, y0 + 3.8)
    box(REAL, "tm1", -104.72, y0 + 5.0, -103.08, y0 + 9.6)
    box(REAL, "m5", -104.5, y0 + 8.0, -103.3, y0 + 9.2)
    box(REAL, "tv1", -104.11, y0 + 8.39, -103.69, y0 + 8.81)
    via(REAL, "v4", -103.9, y0 + 8.6, pads=False)
    box(REAL, "m4", -104.5, y0 + 8.0, -103.3, y0 + 9.2)
    wire4(REAL, "wdum", y0 + 8.6, -103.9, -u_out)
    wire3(A, "wdum", u_out, Y_WORD_P + DRAIN_DY, y0 + 8.6)
    via(A, "v3", u_out, y0 + 8.6, pads=False)


decoupling()
dummy_load(dict(WORD_PINS)["wdum"])


# ------------------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------------------

def track_end(cell, net):
    zone = next(zone for zone in ("pa", "na") if net in cell.tracks[zone])
    return cell.ends[zone, net][0], cell.tracks[zone][net]


label("m4", "CK", *track_end(TRUNK, "CK"))
label("m4", "RSTN", *track_end(RESET, "RSTN"))
for f in (A, B):
    n = NAMES[f]
    label("m4", n["np"], f.x(100.0), Y_COMM + TRACKS["np"])
    label("m4", n["nn"], f.x(100.0), Y_COMM + TRACKS["nn"])
for net in ("OUTP", "OUTN", "DUMPP", "DUMPN"):
    label("m4", net, 0.0, Y_COMM + TRACKS[net])
for (net, u), f in zip(WORD_PINS, (A, A, B, B)):
    if net != "wdum":
        label("m3", net, f.x(u), Y_LAST_N - 0.5)
label("m1", "CVDD", 0.0, Y_RES - 0.28)
label("m5", "DVDD", -U_DVDD, Y_LAST_N)
label("m5", "VSS", -U_VSS, 30.0)

# nets the benches probe
label("m4", "pha", -50.0, Y_TREE["pha"], pin=False)
label("m4", "phb", 50.0, Y_TREE["phb"], pin=False)
label("m4", "phad", 5.0, Y_TREE["phad"], pin=False)
label("m4", "phbd", -5.0, Y_TREE["phbd"], pin=False)
label("m4", "xa", -40.0, Y_X, pin=False)
label("m4", "xb", 40.0, Y_X, pin=False)
label("m4", "ena", 0.0, Y_EN["ena"], pin=False)
label("m4", "enb", 0.0, Y_EN["enb"], pin=False)
label("m4", "ckp", 20.0, Y_CKP, pin=False)
label("m5", "cvdd_int", -U_CVDD, 100.0, pin=False)


# ==============================================================================
# Output
# ==============================================================================

os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)

if os.environ.get("MUX_PNG"):
    view = pya.LayoutView()
    view.load_layout(OUT, True)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(os.environ["MUX_PNG"], 720, 780)
