#!/usr/bin/env python3
# Gyrator layout

import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/layout/gyrator.gds"

# Device sizes in um
PAIR_W, PAIR_L = 150.0, 1.0
LOAD_W, LOAD_L = 150.0, 1.0
SENSE_W, SENSE_L = 56.25, 1.0
REF_W, REF_L = 133.5, 1.0
MIRROR_W, MIRROR_L = 112.5, 1.0
DIODE_W, DIODE_L = 112.5, 1.0
TRIM_W, TRIM_L = 24.0, 6.0              # XTSP XTSN XTRP XTRN
TRIM_MIRROR_W, TRIM_MIRROR_L = 16.8, 4.0
TRIM_SINK_W, TRIM_SINK_L = 84.0, 4.0
TRIM_CAP_W, TRIM_CAP_L = 10.0, 10.0
HOLD = {                                # XHS XHSN XHC XHR XHV XHD XHP XHN, one finger each
    "XHS": ("h release t t", "pfet_01v8_lvt", 10.0, 0.6),
    "XHSN": ("h wait t vss", "nfet_01v8_lvt", 10.0, 0.6),
    "XHC": ("wait vdd wait wait", "pfet_01v8_lvt", 8.0, 8.0),
    "XHR": ("wait vcm vdd vdd", "pfet_01v8_lvt", 0.5, 16.0),
    "XHV": ("wait vcm hm vss", "nfet_01v8_lvt", 16.0, 0.6),
    "XHD": ("hm t vss vss", "nfet_01v8_lvt", 8.0, 1.0),
    "XHP": ("release wait vdd vdd", "pfet_01v8_lvt", 0.5, 4.0),
    "XHN": ("release wait vss vss", "nfet_01v8_lvt", 2.0, 0.6),
}
CLX_SIDE = 10.87

# Finger counts
PAIR_FINGERS = 6            # a half, so 12 a side
LOAD_FINGERS = 8            # a quarter, so 16 a side
SENSE_FINGERS = 3           # a half
REF_FINGERS = 20            # both reference pfets share one well and one strip
MIRROR_FINGERS = 12
TRIM_SINK_FINGERS = 5       # at the trim mirror's width
DUMMY_W = PAIR_W / 2 / PAIR_FINGERS

# Core wiring (inp inn outp outn vcn)
CORES = {
    "XA1": ("an", "ap", "xp", "xn", "vcnx_fb"),
    "XA3": ("bp", "bn", "xp", "xn", "vcnx_fb"),
    "XB1": ("xp", "xn", "ap", "an", "vcn1_fb"),
    "XB3": ("xp", "xn", "bn", "bp", "vcn3_fb"),
}
CMFBS = {
    "XC1": ("ap", "an", "vcn1"),
    "XCX": ("xp", "xn", "vcnx"),
    "XC3": ("bp", "bn", "vcn3"),
}
CLX = {"XCL1": "xp", "XCL2": "xn"}

# Floorplan rows, top first
ROWS = ["XCX", "CLX", ("XA1", "XA3"), ("XB1", "XB3"), "XC1", "XC3"]
TRUNKS = ["ap", None, "an", "vcnx", "vcnx_fb", "vbp", None, "xp", None, "vdd", "vss", None, "xn", None, "vcm", None,
          "bp", None, "bn"]
PORTS = ["ap", "an", "bp", "bn", "vbp", "vcm", "vdd", "vss",
         "vcn1", "vcn1_fb", "vcnx", "vcnx_fb", "vcn3", "vcn3_fb"]

# GDS layers
NWELL, DIFF, TAP, POLY = (64, 20), (65, 20), (65, 44), (66, 20)
LICON, NPC, NSDM, PSDM = (66, 44), (95, 20), (93, 44), (94, 20)
LI, MCON, M1, VIA1 = (67, 20), (67, 44), (68, 20), (68, 44)
M2, VIA2, M3, VIA3, M4 = (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
CAPM, LVTN, M1_LABEL = (89, 44), (125, 44), (68, 5)

# Rules in use (um)
SD = 0.29                   # source or drain length
ENDCAP = 0.15
BAR_GAP, BAR_H = 0.35, 0.40
TAP_W, TAP_GAP = 0.41, 0.35
WELL_ENC, WELL_SPACE = 0.18, 1.27
RING_GAP = 0.40
STRIP_GAP = 0.40
LONG_WELL = 13.5            # a tap at each end beyond this (LU.3)
STRIPE = 0.29               # met1 over a contact column
LOCAL = {"hm"}              # nets inside a strip pair, joined without a bus
CONTACT_END = 1.0
BUS, TALL_BUS, BUS_SPACE = 0.32, 0.75, 0.80
TRUNK, TRUNK_PITCH = 0.40, 1.00
CHANNEL = 20.0
ROW_GAP = 1.5
STUB = 1.0


def check_netlist():
    """Stop where a cell's devices differ from those drawn (LVS checks the wiring between cells)"""
    # Expected devices and sizes
    expected = {
        "gm_core": {
            "XMP": ("outp vbp vdd inp", "pfet_01v8_lvt", PAIR_W, PAIR_L),
            "XMN": ("outn vbp vdd inn", "pfet_01v8_lvt", PAIR_W, PAIR_L),
            "XLP": ("outp vcn vss vss", "nfet_01v8_lvt", LOAD_W, LOAD_L),
            "XLN": ("outn vcn vss vss", "nfet_01v8_lvt", LOAD_W, LOAD_L),
        },
        "cmfb": {
            "XSP": ("ns vbp vdd outp", "pfet_01v8_lvt", SENSE_W, SENSE_L),
            "XSN": ("ns vbp vdd outn", "pfet_01v8_lvt", SENSE_W, SENSE_L),
            "XRP": ("vcn vbp vdd vcm", "pfet_01v8_lvt", REF_W, REF_L),
            "XRN": ("vcn vbp vdd vcm", "pfet_01v8_lvt", REF_W, REF_L),
            "XM1": ("ns ns vss vss", "nfet_01v8_lvt", MIRROR_W, MIRROR_L),
            "XM2": ("vcn ns vss vss", "nfet_01v8_lvt", MIRROR_W, MIRROR_L),
            "XMD": ("vcn vcn vss vss", "nfet_01v8_lvt", DIODE_W, DIODE_L),
            "XTSP": ("h vbp vdd outp", "pfet_01v8_lvt", TRIM_W, TRIM_L),
            "XTSN": ("h vbp vdd outn", "pfet_01v8_lvt", TRIM_W, TRIM_L),
            "XTRP": ("t vbp vdd vcm", "pfet_01v8_lvt", TRIM_W, TRIM_L),
            "XTRN": ("t vbp vdd vcm", "pfet_01v8_lvt", TRIM_W, TRIM_L),
            "XTD": ("t t vss vss", "nfet_01v8_lvt", TRIM_MIRROR_W, TRIM_MIRROR_L),
            "XTM": ("h t vss vss", "nfet_01v8_lvt", TRIM_MIRROR_W, TRIM_MIRROR_L),
            "XMT": ("vcn h vss vss", "nfet_01v8_lvt", TRIM_SINK_W, TRIM_SINK_L),
            "XCT": ("t h t t", "pfet_01v8_lvt", TRIM_CAP_W, TRIM_CAP_L),
            **HOLD,
        },
        "gyrator": {
            "XCL1": ("xp vcnx", "cap_mim_m3_1", CLX_SIDE, CLX_SIDE),
            "XCL2": ("xn vcnx", "cap_mim_m3_1", CLX_SIDE, CLX_SIDE),
        },
    }

    # Read each cell's netlist
    found = {}
    for cell in expected:
        devices = found[cell] = {}
        for line in (ROOT / f"cells/{cell}.spice").read_text().splitlines():
            words = line.split()
            model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
            if not model or words[0].startswith("*"):
                continue
            size = dict(re.findall(r"(\w+)=([\d.]+)", line))
            nodes = " ".join(words[1:words.index(model)])
            devices[words[0]] = (nodes, model.removeprefix("sky130_fd_pr__"),
                                 float(size["w"]), float(size["l"]))

    # Compare both ways
    wrong = [f"{cell} {name}: drawn {want}, netlist {found[cell].get(name)}"
             for cell, devices in expected.items() for name, want in devices.items()
             if found[cell].get(name) != want]
    wrong += [f"{cell} {name}: in the netlist, not drawn"
              for cell, devices in found.items() for name in devices if name not in expected[cell]]
    if wrong:
        sys.exit("layout/gyrator.py does not match the netlist:\n  " + "\n  ".join(wrong))


class Drawing:
    """Shapes of one cell, in um"""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def region(self, layer, region):
        self.cell.shapes(self.layout.layer(*layer)).insert(region)

    def square(self, layer, x, y, side):
        x, y = snap(x), snap(y)
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def column(self, layer, x, y0, y1, side, pitch, margin):
        """A column of cuts centred in [y0, y1], returning the span that the cuts take"""
        count = int((y1 - y0 - 2 * margin - side) / pitch + 1e-6) + 1
        start = snap((y0 + y1) / 2 - (count - 1) * pitch / 2)
        for index in range(count):
            self.square(layer, x, start + index * pitch, side)
        return start - side / 2, start + (count - 1) * pitch + side / 2

    def contacts(self, x, y0, y1, end):
        """Licons and li1 along a vertical strip of diffusion or tap, with mcons and met1 only over its
        last micron at end (+1 top, -1 bottom), because met1 along the strip would couple to the gates"""
        low, high = self.column(LICON, x, y0, y1, 0.17, 0.34, 0.06)
        self.box(LI, x - 0.085, low - 0.08, x + 0.085, high + 0.08)
        low, high = (max(high - CONTACT_END, low), high) if end > 0 else (low, min(low + CONTACT_END, high))
        low, high = self.column(MCON, x, low, high, 0.17, 0.36, 0)
        self.box(M1, x - STRIPE / 2, low - 0.06, x + STRIPE / 2, high + 0.06)
        return (low + high) / 2

    def via1(self, x, y):
        self.square(VIA1, x, y, 0.15)

    def text(self, name, x, y):
        self.cell.shapes(self.layout.layer(*M1_LABEL)).insert(db.DText(name, db.DTrans(db.DVector(x, y))))

    def row(self, layer, y, x0, x1, side, pitch, margin):
        """A row of cuts centred in [x0, x1]"""
        count = int((x1 - x0 - 2 * margin - side) / pitch + 1e-6) + 1
        start = snap((x0 + x1) / 2 - (count - 1) * pitch / 2)
        for index in range(count):
            self.square(layer, start + index * pitch, y, side)

    def via_stack(self, x, y, top):
        """Cuts from met1 up to met2 or met3 at one point"""
        self.via1(x, y)
        self.square(M2, x, y, 0.40)
        if top == M3:
            self.square(VIA2, x, y, 0.20)

    def place(self, block, x, y):
        self.cell.insert(db.DCellInstArray(block.cell.cell_index(), db.DTrans(db.DVector(x, y))))


class Block(Drawing):
    """A row of pfets, each group in its own well, over a ringed row of nfets, with met2 buses between"""

    def __init__(self, layout, name, buses, pfets, nfets, nfet_x=None, low_bus=None, shared=()):
        super().__init__(layout, name)
        wells = [well_width(row_length(strips)) for _, strips in pfets]
        nfet_w = max(strip[0] for strip in nfets)
        nfet_length = row_length(nfets)
        self.width = snap(max(sum(wells) + WELL_SPACE * (len(wells) - 1), nfet_length + 2 * (RING_GAP + TAP_W)))

        # Stack the heights, bottom up
        self.vss_rail = (-0.10, 0.51)
        self.well_area = {}
        self.buses = {}
        # A low bus takes the nfet gates away from the outputs.
        if low_bus:
            self.buses[low_bus] = (self.vss_rail[1] + 0.40, self.vss_rail[1] + 0.40 + BUS)
            self.nfet_y = self.buses[low_bus][1] + 0.40 + BAR_H + BAR_GAP
            self.ring_top = self.nfet_y + nfet_w + RING_GAP
        else:
            self.nfet_y = TAP_W + RING_GAP
            self.ring_top = self.nfet_y + nfet_w + BAR_GAP + BAR_H + 0.35
        self.nfet_bar = -1 if low_bus else 1
        # A net that both rows reach gets a bus on each side (net+ above, net- below) and a met1 jumper,
        # so no pfet stripe and nfet stripe ever share a height
        self.shared = shared
        buses = buses + [(net + "+", False) for net in shared] + [(net + "-", False) for net in shared]
        y = self.ring_top + TAP_W + 0.40
        for role, tall in reversed(buses):
            self.buses[role] = (y, y + (TALL_BUS if tall else BUS))
            y += (TALL_BUS if tall else BUS) + BUS_SPACE
        self.pfet_y = y - BUS_SPACE + 0.40 + BAR_H + BAR_GAP
        top = self.pfet_y + max(strip[0] for _, strips in pfets for strip in strips) + 0.30
        self.vdd_rail = (top, top + 0.90)
        self.height = self.vdd_rail[1]

        # Draw the rails
        self.box(M1, 0, self.vss_rail[0], self.width, self.vss_rail[1])
        self.box(M1, 0, self.vdd_rail[0], self.width, self.vdd_rail[1])
        self.span = {}

        # Jumpers at the right edge
        for index, net in enumerate(shared):
            x = self.width - 0.6 - index * 0.7
            (_, low), (high, _) = self.buses[net + "-"], self.buses[net + "+"]
            self.box(M1, x - STRIPE / 2, low - 0.29, x + STRIPE / 2, high + 0.29)
            self.via1(x, low - 0.13)
            self.via1(x, high + 0.13)
            self.reach(net + "-", x)
            self.reach(net + "+", x)

        # Draw the pfet wells
        x = snap((self.width - sum(wells) - WELL_SPACE * (len(wells) - 1)) / 2)
        for net, strips in pfets:
            x = self.pfet_well(x, net, strips) + WELL_SPACE

        # Draw the nfet strip
        x = snap((self.width - nfet_length) / 2) if nfet_x is None else nfet_x
        self.nfet_row(x, nfets)

        # Draw the buses and shields
        self.span = {role: self.span.get(role, (0.3, self.width - 0.3)) for role in self.buses}
        self.span = {role: (x0 - 0.3, x1 + 0.3) for role, (x0, x1) in self.span.items()}
        for role, (x0, x1) in self.span.items():
            self.box(M2, x0, self.buses[role][0], x1, self.buses[role][1])

    def reach(self, role, x):
        x0, x1 = self.span.get(role, (x, x))
        self.span[role] = (min(x0, x), max(x1, x))

    def role(self, net, y):
        """The bus that a stripe from height y takes to net"""
        if net in self.shared:
            return net + ("+" if y > self.buses[net + "+"][1] else "-")
        return net

    def bus(self, net, y):
        return self.buses[self.role(net, y)]

    def toward(self, net, y):
        """+1 where the net's rail or bus lies above y, else -1"""
        if net in ("vdd", "vss"):
            return 1 if net == "vdd" else -1
        return 1 if self.bus(net, y)[0] > y else -1

    def route(self, net, x, y):
        """Carry met1 from (x, y) to the net's rail or bus"""
        if net == "vdd":
            self.box(M1, x - STRIPE / 2, y, x + STRIPE / 2, self.vdd_rail[1])
        elif net == "vss":
            self.box(M1, x - STRIPE / 2, self.vss_rail[0], x + STRIPE / 2, y)
        else:
            y0, y1 = self.bus(net, y)
            via = y1 - 0.13 if y > y1 else y0 + 0.13
            self.box(M1, x - STRIPE / 2, y, x + STRIPE / 2, via - 0.16 if y > y1 else via + 0.16)
            self.via1(x, via)
            self.reach(self.role(net, y), x)

    def strip(self, x, y, w, l, regions, gates, bar):
        """Fingers with shared sources and drains, gates joined by a poly bar above (+1) or below (-1)"""
        if abs(snap(w) - w) > 1e-9:
            sys.exit(f"layout/gyrator.py: a finger of {w} um is off the 5 nm grid")
        length = strip_length(l, regions, gates)
        self.box(DIFF, x, y, x + length, y + w)

        # Contact the sources and drains
        for index, net in enumerate(regions):
            cx = x + index * (l + SD) + SD / 2
            if net in LOCAL:
                self.joints.setdefault(net, []).append((cx, self.contacts(cx, y, y + w, -1)))
                continue
            self.route(net, cx, self.contacts(cx, y, y + w, self.toward(net, y)))

        # Draw the gates and bars
        bar_y = y + w + BAR_GAP + BAR_H / 2 if bar > 0 else y - BAR_GAP - BAR_H / 2
        for index, net in enumerate(gates):
            gx = x + SD + index * (l + SD)
            self.box(POLY, gx, y - ENDCAP if bar > 0 else bar_y, gx + l, bar_y if bar > 0 else y + w + ENDCAP)
            cx = gx + l / 2
            self.square(LICON, cx, bar_y, 0.17)
            self.square(NPC, cx, bar_y, 0.37)
            self.box(LI, cx - 0.115, bar_y - 0.165, cx + 0.115, bar_y + 0.165)
            self.square(MCON, cx, bar_y, 0.17)
            self.square(M1, cx, bar_y, STRIPE)
            self.route(net, cx, bar_y)

        # Join the gate bars
        start = 0
        for index in range(1, len(gates) + 1):
            if index == len(gates) or gates[index] != gates[start]:
                x0 = x + SD + start * (l + SD)
                self.box(POLY, x0, bar_y - BAR_H / 2, x0 + (index - start) * (l + SD) - SD, bar_y + BAR_H / 2)
                start = index
        return length

    def strips(self, x, y, strips, bar):
        """Strips side by side from x under one lvtn, returning their length"""
        start = x
        self.joints = {}
        for w, l, regions, gates in strips:
            x += self.strip(x, y, w, l, regions, gates, bar) + STRIP_GAP

        # Join a stack's middle node across the gap between its strips, low on met1
        for net, points in self.joints.items():
            if len(points) < 2:
                sys.exit(f"layout/gyrator.py: local net {net} has one end only")
            xs, ys = [p[0] for p in points], [p[1] for p in points]
            self.box(M1, min(xs) - STRIPE / 2, min(ys) - STRIPE / 2, max(xs) + STRIPE / 2, max(ys) + STRIPE / 2)
        height = max(strip[0] for strip in strips)
        self.box(LVTN, start - 0.18, y - 0.18, x - STRIP_GAP + 0.18, y + height + 0.18)
        return x - STRIP_GAP - start

    def pfet_well(self, x, net, strips):
        """One n-well with its tap on the left, and on the right too where it is long. A dummy
        (well at vdd) has its gate bar under the vdd rail."""
        y = self.pfet_y
        w = max(strip[0] for strip in strips)
        length = row_length(strips)
        diff = x + WELL_ENC + TAP_W + TAP_GAP
        self.strips(diff, y, strips, 1 if net == "vdd" else -1)
        right = x + well_width(length)
        self.box(NWELL, x, y - WELL_ENC, right, y + w + WELL_ENC)
        self.well_area[net] = self.well_area.get(net, 0) + (right - x) * (w + 2 * WELL_ENC)
        self.box(PSDM, diff - TAP_GAP / 2, y - 0.125, diff + length + 0.125, y + w + 0.125)

        # Left tap, right if long
        taps = [(x + WELL_ENC, -1)] + ([(right - WELL_ENC - TAP_W, 1)] if length > LONG_WELL else [])
        for tap, side in taps:
            self.box(TAP, tap, y, tap + TAP_W, y + w)
            inner = tap + TAP_W + TAP_GAP / 2 if side < 0 else tap - TAP_GAP / 2
            self.box(NSDM, tap - 0.125 if side < 0 else tap + TAP_W + 0.125, y - 0.125, inner, y + w + 0.125)
            self.route(net, tap + TAP_W / 2, self.contacts(tap + TAP_W / 2, y, y + w, self.toward(net, y)))
        if length > LONG_WELL:
            self.box(PSDM, diff + length + 0.125, y - 0.125, diff + length + TAP_GAP / 2, y + w + 0.125)
        return right

    def nfet_row(self, x, strips):
        """The nfets inside a p-tap ring at vss, whose bottom side lies under the vss rail"""
        y = self.nfet_y
        w = max(strip[0] for strip in strips)
        length = self.strips(x, y, strips, self.nfet_bar)
        self.box(NSDM, x - 0.20, y - 0.20, x + length + 0.20, y + w + 0.20)

        # Draw the p-tap ring
        inner = db.DBox(x - RING_GAP, TAP_W, x + length + RING_GAP, self.ring_top)
        outer = inner.enlarged(TAP_W, TAP_W)
        ring = self.to_region(outer) - self.to_region(inner)
        self.region(TAP, ring)
        self.region(LI, ring)
        self.region(PSDM, self.to_region(outer.enlarged(0.125, 0.125)) - self.to_region(inner.enlarged(-0.20, -0.20)))

        # Contact the ring
        # Mcons go on the bottom side only, so that met1 can cross the other three.
        half = TAP_W / 2
        self.row(LICON, outer.bottom + half, outer.left, outer.right, 0.17, 0.34, 0.12)
        self.row(MCON, outer.bottom + half, outer.left, outer.right, 0.17, 0.36, 0.12)
        self.row(LICON, outer.top - half, outer.left, outer.right, 0.17, 0.34, 0.12)
        self.column(LICON, outer.left + half, inner.bottom, inner.top, 0.17, 0.34, 0.12)
        self.column(LICON, outer.right - half, inner.bottom, inner.top, 0.17, 0.34, 0.12)

    def to_region(self, box):
        return db.Region(box.to_itype(self.layout.dbu))


def well_width(length):
    taps = 2 if length > LONG_WELL else 1
    return 2 * WELL_ENC + taps * (TAP_W + TAP_GAP) + length


def snap(value):
    return round(value / 0.005) * 0.005


def strip_length(l, regions, gates):
    return len(gates) * l + len(regions) * SD


def row_length(strips):
    return sum(strip_length(*strip[1:]) for strip in strips) + STRIP_GAP * (len(strips) - 1)


def fingers(count, source, drain):
    """Regions of an even count of fingers that start and end on a source"""
    return [source if index % 2 == 0 else drain for index in range(count + 1)]


def abba(source, a, b, count):
    """Regions of a strip of four groups of count fingers, A B B A, sharing sources"""
    regions = []
    for drain in (a, b, b, a):
        regions += fingers(count, source, drain)[:-1]
    return regions + [source]


def hold_strip(name):
    """One finger of a start-up hold device"""
    drain, gate, source, _ = HOLD[name][0].split()
    _, _, w, l = HOLD[name]
    return (w, l, [drain, source], [gate])


def core_block(layout):
    half_w = PAIR_W / 2 / PAIR_FINGERS
    pair = lambda net, out: (net, [(half_w, PAIR_L, fingers(PAIR_FINGERS, "vdd", out), ["vbp"] * PAIR_FINGERS)])
    dummy = ("vdd", [(DUMMY_W, PAIR_L, ["vdd", "vdd"], ["vdd"])])
    load_w = LOAD_W / 2 / LOAD_FINGERS
    return Block(
        layout, "gyrator_gm_core",
        buses=[("inp", False), ("vbp", False), ("inn", False), ("shield", False), ("outn", True), ("outp", True)],
        pfets=[dummy, pair("inp", "outp"), pair("inn", "outn"), pair("inn", "outn"), pair("inp", "outp"), dummy],
        nfets=[(load_w, LOAD_L, abba("vss", "outp", "outn", LOAD_FINGERS), ["vcn"] * 4 * LOAD_FINGERS)],
        low_bus="vcn",
    )


def cmfb_block(layout):
    sense_w = SENSE_W / 2 / SENSE_FINGERS
    trim = (TRIM_W / 2, TRIM_L, ["vdd", "h"], ["vbp"])
    sense = lambda net: (net, [(sense_w, SENSE_L, fingers(SENSE_FINGERS, "vdd", "ns"), ["vbp"] * SENSE_FINGERS), trim])
    reference = ("vcm", [(2 * REF_W / REF_FINGERS, REF_L, fingers(REF_FINGERS, "vdd", "vcn"), ["vbp"] * REF_FINGERS)])
    # Draw the trim reference in fingers of the sense halves' width. The kit bins its models by
    # finger width, and a 14 um finger carries 30% less a micron than a 3.5 um one at L = 6.
    trim_reference = ("vcm", [(TRIM_W / 2, TRIM_L, fingers(4, "vdd", "t"), ["vbp"] * 4)])
    trim_cap = ("t", [(TRIM_CAP_W, TRIM_CAP_L, ["t", "t"], ["h"]), hold_strip("XHS")])
    hold = ("vdd", [hold_strip(name) for name in ("XHR", "XHP")])
    hold_cap = ("wait", [hold_strip("XHC")])
    dummy = ("vdd", [(DUMMY_W, SENSE_L, ["vdd", "vdd"], ["vdd"])])
    # Right edge clear for jumpers
    end = ("vdd", [(DUMMY_W, SENSE_L, fingers(4, "vdd", "vdd"), ["vdd"] * 4)])

    # Mirror halves around their output
    width = MIRROR_W / MIRROR_FINGERS
    assert DIODE_W / MIRROR_FINGERS == width and DIODE_L == MIRROR_L
    half = MIRROR_FINGERS // 2
    regions = (fingers(half, "vss", "ns")[:-1] + fingers(MIRROR_FINGERS, "vss", "vcn")[:-1]
               + fingers(half, "vss", "ns")[:-1] + fingers(MIRROR_FINGERS, "vss", "vcn"))
    gates = ["ns"] * 2 * MIRROR_FINGERS + ["vcn"] * MIRROR_FINGERS

    # Trim mirror and sink
    trim_w = TRIM_SINK_W / TRIM_SINK_FINGERS
    assert trim_w == TRIM_MIRROR_W and TRIM_SINK_L == TRIM_MIRROR_L

    # Build the block
    return Block(
        layout, "gyrator_cmfb",
        buses=[("outp", False), ("vbp", False), ("outn", False)],
        shared=["ns", "vcn", "h", "t", "wait", "release", "vcm"],
        pfets=[dummy, sense("outp"), sense("outn"), sense("outn"), sense("outp"), dummy,
               reference, trim_reference, trim_cap, hold, hold_cap, end],
        nfets=[(width, MIRROR_L, regions, gates),
               (trim_w, TRIM_MIRROR_L, ["t", "vss", "h"], ["t", "t"]),
               (trim_w, TRIM_SINK_L, fingers(TRIM_SINK_FINGERS, "vss", "vcn"), ["h"] * TRIM_SINK_FINGERS),
               hold_strip("XHV"), hold_strip("XHD"), hold_strip("XHN"), hold_strip("XHSN")],
        nfet_x=RING_GAP + TAP_W + 0.2,
    )


def build():
    check_netlist()

    # Blocks and top cell
    layout = db.Layout()
    layout.dbu = 0.001
    core = core_block(layout)
    cmfb = cmfb_block(layout)
    top = Drawing(layout, "gyrator")

    # Trunks along the channel
    trunk_x = {net: (index - (len(TRUNKS) - 1) / 2) * TRUNK_PITCH for index, net in enumerate(TRUNKS) if net}
    reach = {net: [] for net in trunk_x}
    labelled = set()

    # Place the blocks, bottom first
    placed = []
    y = 0.0
    for row in reversed(ROWS):
        if row == "CLX":
            clx_y = y
            y += CLX_SIDE + 1.6 + ROW_GAP
            continue
        if isinstance(row, tuple):
            block = core if row[0] in CORES else cmfb
            placed.append((row[0], block, -CHANNEL / 2 - block.width, y, -1))
            placed.append((row[1], block, CHANNEL / 2, y, 1))
        else:
            block = core if row in CORES else cmfb
            placed.append((row, block, snap(-block.width / 2), y, 0))
        y += block.height + ROW_GAP

    # Wire blocks, sum well areas
    well_area = {}
    for name, block, x, y, side in placed:
        top.place(block, x, y)
        if name in CORES:
            nets = dict(zip(("inp", "inn", "outp", "outn", "vcn"), CORES[name]), vbp="vbp", shield="vbp")
        else:
            nets = dict(zip(("outp", "outn", "vcn"), CMFBS[name]), vbp="vbp", vcm="vcm")
        for role, area in block.well_area.items():
            net = nets.get(role, role)
            well_area[net] = well_area.get(net, 0) + area
        edge = x if side < 0 else x + block.width
        outer = x if side <= 0 else x + block.width

        # Join buses to trunks
        for role, net in nets.items():
            role = role if role in block.buses else role + "+"
            y0, y1 = (y + value for value in block.buses[role])
            left, right = (x + value for value in block.span[role])
            middle = (y0 + y1) / 2
            if net in trunk_x:
                xt = trunk_x[net]
                top.box(M2, min(left, xt - 0.2), y0, max(right, xt + 0.2), y1)
                top.square(VIA2, xt, middle, 0.20)
                reach[net].append(middle)

            # Label each port once
            if net in PORTS and net not in labelled:
                labelled.add(net)
                pad = outer + (0.6 if side > 0 else -0.6)
                end = outer + (STUB if side > 0 else -STUB)
                top.box(M2, min(left, end), y0, max(right, end), y1)
                top.via1(pad, middle)
                top.box(M1, pad - STRIPE / 2, middle - 0.2, pad + STRIPE / 2, middle + 0.2)
                top.text(net, pad, middle)

        # Join rails to trunks
        for net, (y0, y1) in (("vdd", block.vdd_rail), ("vss", block.vss_rail)):
            y0, y1 = y + y0, y + y1
            xt = trunk_x[net]
            if side:
                top.box(M1, edge, y0, xt - 0.2 * side, y1)
            top.via_stack(xt, (y0 + y1) / 2, M3)
            reach[net].append((y0 + y1) / 2)
            if net not in labelled:
                labelled.add(net)
                top.text(net, x + 0.5, (y0 + y1) / 2)

    # Draw CLx beside the channel
    plate = CLX_SIDE + 0.40
    for instance, net in CLX.items():
        direction = -1 if instance == "XCL1" else 1
        near = direction * (CHANNEL / 2 + 2.5)
        far = near + direction * plate
        x0, x1 = sorted((near, far))
        capm_y = clx_y + 1.2
        top.box(CAPM, x0 + 0.2, capm_y, x1 - 0.2, capm_y + CLX_SIDE)
        top.box(M3, x0, clx_y, x1, capm_y + CLX_SIDE + 0.2)

        # Strap bottom plate in met2
        strap = clx_y + 0.4
        top.row(VIA2, strap, x0, x1, 0.20, 0.60, 0.3)
        top.box(M2, far, strap - 0.2, trunk_x["vcnx"] - direction * 0.2, strap + 0.2)

        # Strap top plate in met4
        middle = capm_y + CLX_SIDE / 2
        top.row(VIA3, middle, x0 + 0.2, x1 - 0.2, 0.20, 0.40, 0.14)
        xt = trunk_x[net]
        top.box(M4, far - direction * 0.2, middle - 0.25, xt - direction * 0.25, middle + 0.25)
        top.square(VIA3, xt, middle, 0.20)
        reach[net].append(middle)
    top.square(VIA2, trunk_x["vcnx"], strap, 0.20)
    reach["vcnx"].append(strap)

    # Draw the trunks
    for net, points in reach.items():
        if points:
            top.box(M3, trunk_x[net] - TRUNK / 2, min(points) - 0.3, trunk_x[net] + TRUNK / 2, max(points) + 0.3)

    # Check the port labels
    missing = set(PORTS) - labelled
    if missing:
        sys.exit(f"ports without a label: {' '.join(sorted(missing))}")

    # Report the well areas
    print("n-well area (um2): " + ", ".join(f"{net} {area:.0f}" for net, area in sorted(well_area.items())))
    return layout, top.cell


def render(layout, cell, path):
    """A small PNG of the drawing, one colour a layer"""
    import klayout.lay as lay

    colours = {NWELL: 0x9fc5e8, DIFF: 0x38a800, TAP: 0x8fce00, POLY: 0xd00000, LI: 0x8e7cc3,

    # One layer a colour
               M1: 0x3d85c6, M2: 0xe69138, M3: 0x6aa84f, M4: 0xa64d79, CAPM: 0xf1c232}
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.show_layout(layout, False)
    view.active_cellview().cell = cell
    for layer, colour in colours.items():
        node = lay.LayerPropertiesNode()
        node.source = f"{layer[0]}/{layer[1]}@{index + 1}"
        node.fill_color = node.frame_color = colour
        node.dither_pattern = 5
        view.insert_layer(view.end_layers(), node)

    # Fit and save
    view.max_hier()
    view.zoom_fit()
    box = cell.dbbox()
    view.save_image(str(path), 640, round(640 * box.height() / box.width()))


if __name__ == "__main__":
    # Build and write the GDS
    layout, cell = build()
    GDS.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(GDS))
    print(f"wrote {GDS.relative_to(ROOT)}: {cell.dbbox().width():.1f} x {cell.dbbox().height():.1f} um")

    # Picture with --png
    if "--png" in sys.argv:
        png = ROOT / "doc/gyrator_layout.png"
        render(layout, cell, png)
        print(f"wrote {png.relative_to(ROOT)}: {png.stat().st_size // 1024} kB")
