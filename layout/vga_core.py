"""vga_core: the I and Q steering arrays, drawn from the kit's sg13_lv_nmos PCells.

Run by `make layout` with $PYTHON_EXE; writes build/gds/vga_core.gds.

Floor plan (um; y = 0 is the array's axis of symmetry):
- One column per steering unit: 20 I and 20 Q units in one row, two dummy
  columns at each end. The column order is symmetric about the row's centre,
  so every bit group, and each array as a whole, has its centroid there, and
  I and Q alternate so that a gradient moves both alike.
- Each column holds the unit's four switches. The top half has xa (dp to outp)
  and xc (dp to outn), the bottom half their mirror images xb (dn to outn)
  and xd (dn to outp), so reflecting the drawing about y = 0 and exchanging
  p with n gives it back: the outp and outn buses, and the dp and dn buses,
  are mirror images.
- Between the two devices of each half runs a Metal2 bus channel: an out bus
  next to each device and, between them, the I and Q drain buses with a
  grounded shield between them, which keeps the I to Q coupling small.
- Gates: each switch's two fingers share a poly bar and contact, and a Metal3
  line takes it to a Metal2 gate track, in a channel above the array for the
  a and an gates and below it for b and bn.
"""

import os
import sys
import tempfile
from pathlib import Path

KLAYOUT_PYTHON = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
sys.path += [str(KLAYOUT_PYTHON), str(KLAYOUT_PYTHON / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db  # noqa: E402

# The kit's PCell library writes each preprocessed PCell module under a fixed name in
# the temporary folder and deletes it, so two drawings at once (a fault's copy beside
# the project's) delete each other's files; each drawing gets a folder of its own.
_PCELL_TMP = tempfile.TemporaryDirectory(prefix="vga_core_pcells_")
tempfile.tempdir = _PCELL_TMP.name

import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev PCells)

OUT = Path(__file__).resolve().parent.parent / "build" / "gds" / "vga_core.gds"

# GDS layers of the kit
ACTIV, GATPOLY, PSD, CONT = (1, 0), (5, 0), (14, 0), (6, 0)
M1, VIA1, M2, VIA2, M3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
M1_PIN, M2_PIN = (8, 2), (10, 2)
M1_TEXT, M2_TEXT = (8, 25), (10, 25)

# The units in the schematic's order: name, array, first gate line, fingers.
# A unit's gates are a, an, b, bn = lines first .. first+3 of its array.
UNITS = {f"{array}{n}": (array, first, 1 if n < 2 else 2)
         for array in "iq"
         for n, first in enumerate([0, 4, 8, 12, 16, 16, 20, 20, 24, 24, 24, 24, 28, 28, 28, 28, 32, 32, 36, 36])}

# Columns from the centre outwards on the right; the left side mirrors them
# with the other unit of each pair. Pairs are units of one bit group, or the
# two halves of bits 0 and 1, so every bit's centroid lies at the centre. The
# arrays alternate, and swap which comes nearer the centre at each rank.
PAIRS = [("8", "9"), ("0", "1"), ("12", "13"), ("4", "5"), ("16", "17"),
         ("2", "3"), ("10", "11"), ("6", "7"), ("18", "19"), ("14", "15")]
RIGHT, LEFT = [], []
for rank, (first, second) in enumerate(PAIRS):
    for array in ("iq" if rank % 2 == 0 else "qi"):
        RIGHT.append(array + first)
        LEFT.append(array + second)
DUMMIES = 2
COLUMNS = ["dummy"] * DUMMIES + LEFT[::-1] + RIGHT + ["dummy"] * DUMMIES

PITCH = 2.4            # column pitch: device, gate contact and two Metal3 tracks
FINGER_W = 1.3         # the unit's finger: 2.6 um in two fingers, 1.3 um for a half unit
STRIP = {"s1": 0.15, "d": 0.66, "s2": 1.17}   # centres of the PCell's Metal1 strips
FINGERS = (0.34, 0.85)                         # left edges of the 0.13 um gate fingers
TRACK = (1.55, 2.0)    # Metal3 gate lines: the outer device's gate, the inner one's

# y of the top half, each box (bottom, top); the bottom half is its reflection.
# Each out bus lies over its own device, so the source strips meet it without
# running beside a drain strip. The I drain bus runs between the two devices
# and the Q drain bus above the outer one, each between grounded shields: no
# drain bus runs beside an out bus (a few fF of imbalance there is a
# code-dependent phase error), and only the Q units' inner drain strips cross
# the I bus.
INNER_GATE = 0.75      # contact of the inner device's gate (xc)
INNER_ACTIV = 1.1      # xc's active area, to 2.4
OUTER_ACTIV = 5.5      # xa's active area, to 6.8
OUTER_GATE = 9.75      # contact of the outer device's gate (xa), past the Q drain bus
# 0.6 um out buses and 0.25 um drain buses, 0.6 to 0.95 um from their shields:
# the wiring adds to the output and steering-node poles
BUSES = [("out_inner", 1.45, 2.05), ("shield", 2.85, 3.15), ("d_inner", 3.75, 4.0),
         ("shield", 4.6, 4.9), ("out_outer", 5.85, 6.45), ("shield", 7.25, 7.55),
         ("d_outer", 8.15, 8.4), ("shield", 9.0, 9.3)]
TRACK_Y0, TRACK_PITCH, TRACK_W = 10.6, 0.5, 0.24   # gate tracks, 40 in each channel


class Drawing:
    """The top cell, with y reflected for the bottom half (side -1)."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("vga_core")
        # one PCell variant per finger count, each created once and placed many times
        self.devices = {n: self.layout.create_cell("nmos", "SG13_dev", {"w": f"{FINGER_W * n:.1f}u", "l": "0.13u", "ng": n})
                        for n in (1, 2)}
        self.side = 1

    def box(self, layer, x0, y0, x1, y1):
        y0, y1 = self.side * y0, self.side * y1
        self.top.shapes(self.layout.layer(*layer)).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, metal, text, x, y):
        pin, name = {1: (M1_PIN, M1_TEXT), 2: (M2_PIN, M2_TEXT)}[metal]
        self.square(pin, x, y, 0.1)
        self.top.shapes(self.layout.layer(*name)).insert(db.DText(text, x, self.side * y))

    def device(self, fingers, x, y):
        """A switch whose active area starts at (x, y) and runs FINGER_W away from the axis."""
        y = y if self.side > 0 else -y - FINGER_W
        self.top.insert(db.DCellInstArray(self.devices[fingers].cell_index(), db.DTrans(x, y)))

    def via1(self, x, y):
        self.square(VIA1, x, y, 0.095)
        self.square(M1, x, y, 0.155)
        self.square(M2, x, y, 0.2)   # 0.16 um2, over the Metal2 minimum area

    def via2(self, x, y, track=False):
        self.square(VIA2, x, y, 0.095)
        if track:   # on a gate track: as wide as the track, long enough for the Metal2 area
            self.box(M2, x - 0.32, y - TRACK_W / 2, x + 0.32, y + TRACK_W / 2)
        else:
            self.square(M2, x, y, 0.2)
        self.box(M3, x - 0.1, y - 0.155, x + 0.1, y + 0.155)

    def gate(self, x, fingers, y_bar, x_contact, edge, stack=True):
        """Join the fingers to a 0.3 um poly bar at y_bar, past the active edge at edge, and contact it at x_contact."""
        for left in FINGERS[:fingers]:
            self.box(GATPOLY, x + left, y_bar, x + left + 0.13, edge)
        self.box(GATPOLY, x + FINGERS[0], y_bar - 0.15, x_contact + 0.15, y_bar + 0.15)
        self.square(CONT, x_contact, y_bar, 0.08)
        self.square(M1, x_contact, y_bar, 0.155)
        if stack:
            self.via1(x_contact, y_bar)
            self.via2(x_contact, y_bar)


def draw():
    d = Drawing()
    x0 = -len(COLUMNS) / 2 * PITCH
    width = len(COLUMNS) * PITCH
    left, right = x0 - 4.0, x0 + width + 4.0
    bus = {name: (lo, hi) for name, lo, hi in BUSES}

    # gate tracks: the top channel carries a and an (lines first+0, first+1), the bottom one b and bn
    tracks = {}
    for side, offsets in ((1, (0, 1)), (-1, (2, 3))):
        names = [f"g{array}{first + k}" for array in "iq" for first in range(0, 40, 4) for k in offsets]
        tracks[side] = {net: TRACK_Y0 + n * TRACK_PITCH for n, net in enumerate(names)}

    # the top half holds dp: xa (dp to outp) outside, xc (dp to outn) inside; the bottom half
    # holds dn: xb (dn to outn) outside, xd (dn to outp) inside
    out_nets = {1: {"out_outer": "outp", "out_inner": "outn"}, -1: {"out_outer": "outn", "out_inner": "outp"}}
    drain_nets = {1: {"d_inner": "dip", "d_outer": "dqp"}, -1: {"d_inner": "din", "d_outer": "dqn"}}
    drain_line = {"i": "d_inner", "q": "d_outer"}

    for side in (1, -1):
        d.side = side
        for column, unit in enumerate(COLUMNS):
            x = x0 + column * PITCH
            dummy = unit == "dummy"
            array, first, fingers = (None, None, 2) if dummy else UNITS[unit]
            d.device(fingers, x, INNER_ACTIV)
            d.device(fingers, x, OUTER_ACTIV)
            inner_top = INNER_ACTIV + FINGER_W
            outer_top = OUTER_ACTIV + FINGER_W
            # the drain strip runs from the inner device through the channel to the outer one
            xd = x + STRIP["d"]
            line = sum(bus["shield" if dummy else drain_line[array]]) / 2
            d.box(M1, xd - 0.08, INNER_ACTIV, xd + 0.08, max(outer_top, line))
            d.via1(xd, line)
            # the source strips meet the out bus over their own device
            sources = [x + STRIP["s1"]] + ([x + STRIP["s2"]] if fingers == 2 else [])
            for xs in sources:
                if not dummy:
                    d.via1(xs, sum(bus["out_inner"]) / 2)
                    d.via1(xs, sum(bus["out_outer"]) / 2)
            # gates: the inner device's bar faces the axis, the outer one's faces the gate channel
            inner_gate = (INNER_GATE, x + TRACK[1])
            outer_gate = (OUTER_GATE, x + TRACK[0])
            d.gate(x, fingers, *inner_gate, INNER_ACTIV, stack=not dummy)
            d.gate(x, fingers, *outer_gate, outer_top, stack=not dummy)
            if dummy:
                # every terminal on the shield (vss): the sources strapped to the drain strip
                # along each device's far edge, the gates to the nearest source strip
                d.box(M1, sources[0] - 0.08, inner_top - 0.2, sources[-1] + 0.08, inner_top)
                d.box(M1, sources[0] - 0.08, OUTER_ACTIV, sources[-1] + 0.08, OUTER_ACTIV + 0.2)
                d.box(M1, sources[-1] - 0.08, INNER_GATE - 0.155, inner_gate[1] + 0.155, INNER_ACTIV + 0.2)
                d.box(M1, sources[-1] - 0.08, outer_top - 0.2, outer_gate[1] + 0.155, OUTER_GATE + 0.155)
            else:
                gates = {1: (first, first + 1), -1: (first + 2, first + 3)}[side]
                # outer device: a (top) or b (bottom); inner device: an (top) or bn (bottom)
                for (y_from, x_line), line in ((outer_gate, gates[0]), (inner_gate, gates[1])):
                    y_to = tracks[side][f"g{array}{line}"]
                    d.box(M3, x_line - 0.1, y_from, x_line + 0.1, y_to + 0.155)
                    d.via2(x_line, y_to, track=True)

        # buses across the array, labelled at the left end
        for name, lo, hi in BUSES:
            d.box(M2, left if name != "shield" else x0 - 2.0, lo, right if name != "shield" else x0 + width + 1.5, hi)
        for name, net in {**out_nets[side], **drain_nets[side]}.items():
            lo, hi = bus[name]
            d.label(2, net, left + 0.3, (lo + hi) / 2)
        for net, y in tracks[side].items():
            d.box(M2, left, y - TRACK_W / 2, right, y + TRACK_W / 2)
            d.label(2, net, left + 0.3, y)
        # substrate taps at both ends, joined to the shield and to the tap along the axis
        for xt in (x0 - 1.6, x0 + width + 0.6):
            d.box(ACTIV, xt, 0.0, xt + 0.5, OUTER_GATE + 0.3)
            d.box(PSD, xt - 0.03, 0.0, xt + 0.53, OUTER_GATE + 0.33)
            y = 0.5
            while y + 0.16 < OUTER_GATE + 0.1:
                d.box(CONT, xt + 0.17, y, xt + 0.33, y + 0.16)
                y += 0.34
            d.box(M1, xt + 0.12, 0.0, xt + 0.38, OUTER_GATE + 0.15)
            for name, lo, hi in BUSES:
                if name == "shield":
                    d.via1(xt + 0.25, (lo + hi) / 2)
        if side > 0:
            d.label(1, "vss", x0 - 1.35, 1.0)

    # a substrate tap along the axis, within the latch-up rule's 20 um of every switch
    d.side = 1
    d.box(ACTIV, x0 - 1.6, -0.15, x0 + width + 1.1, 0.15)
    d.box(PSD, x0 - 1.63, -0.18, x0 + width + 1.13, 0.18)
    d.box(M1, x0 - 1.6, -0.08, x0 + width + 1.1, 0.08)
    xc = x0 - 1.0
    while xc + 0.16 < x0 + width + 0.9:
        d.box(CONT, xc, -0.08, xc + 0.16, 0.08)
        xc += 0.36

    # the two buses of each out net, joined at both ends by Metal3 straps
    d.side = 1
    for xs, net in ((x0 - 2.6, "outp"), (x0 - 3.3, "outn"), (x0 + width + 2.4, "outn"), (x0 + width + 3.1, "outp")):
        if net == "outp":
            y_a, y_b = sum(bus["out_outer"]) / 2, -sum(bus["out_inner"]) / 2
        else:
            y_a, y_b = sum(bus["out_inner"]) / 2, -sum(bus["out_outer"]) / 2
        d.box(M3, xs - 0.2, y_b - 0.2, xs + 0.2, y_a + 0.2)
        for y in (y_a, y_b):
            d.square(VIA2, xs, y, 0.095)
    d.layout.write(str(OUT))


if __name__ == "__main__":
    OUT.parent.mkdir(parents=True, exist_ok=True)
    draw()
