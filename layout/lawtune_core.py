#!/usr/bin/env python3
"""Drawn view of lawtune_core (sky130): MOS rows, MIM arrays, rings and wiring, written with gdstk."""

import argparse
import os
import re
import sys
from collections import defaultdict

import gdstk

# Coordinates are integer nanometres; GDS user unit 1 um.
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44),
    "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "via4": (71, 44), "m5": (72, 20), "capm": (89, 44),
    "rpm": (86, 20), "polyres": (66, 13),
}
TEXT = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

# ---------------------------------------------------------------- floorplan
# Rows from the bottom up. An island is one diffusion; its runs "DEVICE:fingers" share source or
# drain columns. "~n" first or last in an island is n dummy fingers at that end of the same
# diffusion, at the island's finger width and length: a dummy's gate and both its columns are on
# the net of the column it continues (the row's rail where the island ends on a rail column), so
# it is a shorted device that LVS drops and that draws no current. A plain name is a resistor or
# MIM unit drawn on its own. Every finger count is the schematic's nf; a resize of widths or
# lengths changes nothing here.
# Every device of a matched group (MATCHED) has no finger next to a diffusion end: the dummies
# take the ends, so both halves of a pair see the same diffusion ends. The script refuses a
# floorplan in which the devices of a group have unequal numbers of such fingers.
# Where an island ends on the rail, each device's fingers come in pairs around their drain columns
# (two-finger slots), and a pair's slots then share one centroid only if their indices add up alike.
# Gm1's and Gm2's loads (18 and 18 fingers with their mirror diode's 4) do: P and N at slot-index sums of 85,
# the diode's slots at 9 and 11 of 20. The CMFB loads (10 and 10) and GmIn's loads (6 and 6) cannot:
# their P and N centroids lie 1/5 and 1/3 of a slot apart (1.3 and 4.2 um). That is the price of
# vdd ends; ends on bpp/bpn or lpp/lpn would put about 0.15 pF on a filter node per load-sized
# dummy (0.13 to 0.17 pF for a 16.38 x 6 um PMOS with gate, source and drain at 0.6 to 1.2 V, one
# ngspice .ac at tt in a deck outside the repository). GmIn's mirror diode, one finger of a width
# of its own, ends on vdd and on pbi.
# The other pairs read the same both ways, run by run, and their dummies take a net that the runs
# give: the input and GmIn's signal pairs end on their slice's or their own tail node, which both
# halves share; the CMFB quads and GmIn's CMFB diodes on the diode side that no load gate reads
# (cx1, cx2, cxi); the other CMFB diodes and GmIn's CMFB loads on vdd. The damping pair and its
# slice differ in finger width and take two diffusions: the pair's ends are on bpp and the slice's
# on bpn (about 10 fF a dummy, from the same deck). A tail mirror's sources are vss between its devices, so a device of
# odd finger count ends its island on its drain; the reference and its copy sit between the halves
# of the tail. A dummy on a net other than the rail adds its gate and outer column to that net.
# Each input pair and its slice (a quarter of the pair, in fingers half as wide) take two
# diffusions, each ending on its own source node: the pair's on its tail node, the slice's on its
# switch's node.
#   kind n: NMOS (or passives) inside p+ substrate taps on vss; kind p: PMOS in n-well taps on vdd.
#   rail: the direction in which the row's rail columns run to their tap ring.
# Gm1's and Gm2's tail mirrors (three times their first width, in 18 and 13.5 um fingers, so that no
# n-diffusion lies 15 um or more from its tap) take a row of their own; GmIn's tails and the CMFB quads
# the next.
ROWS = [
    dict(name="tails", kind="n", rail="down", islands=[
        "~1 XMS2A:3 XMT2:42 XMD2:9 ~1", "~1 XMB2:9 XMT2:48 XMS2B:3 ~1",
        "~1 XMS1A:3 XMT1:42 XMD1:9 ~1", "~1 XMB1:9 XMT1:48 XMS1B:3 ~1"]),
    dict(name="tails_in", kind="n", rail="down", islands=[
        "~1 XMTA1:7 XMTA2:7 ~1", "~1 XMSIA:1 XMTB:14 XMDI:3 ~1", "~1 XMBI:3 XMTB:16 XMSIB:1 ~1",
        "~1 XMAIP:1 XMAIR:1 XMBIR:1 XMBIN:2 XMBIR:1 XMAIR:1 XMAIP:1 ~1",
        "~1 XMA2P:1 XMA2R:1 XMB2R:1 XMB2N:2 XMB2R:1 XMA2R:1 XMA2P:1 ~1",
        "~1 XMA1P:1 XMA1R:1 XMB1R:1 XMB1N:2 XMB1R:1 XMA1R:1 XMA1P:1 ~1"]),
    dict(name="pairs", kind="n", rail="down", islands=[
        "XRMP", "XRMN",
        "~1 XMG1P:1 XMG1SP:1 XMG1SN:1 XMG1N:2 XMG1SN:1 XMG1SP:1 XMG1P:1 ~1", "XSSA1:1",
        "~1 XMG2P:1 XMG2SP:1 XMG2SN:1 XMG2N:2 XMG2SN:1 XMG2SP:1 XMG2P:1 ~1", "XSSA2:1",
        "~1 XMBP:1 XMBN:2 XMBP:1 ~1", "~1 XMBSN:1 XMBSP:2 XMBSN:1 ~1", "XSSB:1",
        "XSS1:2",
        "~1 XM1P:2 XM1N:2 XM1P:2 XM1N:4 XM1P:2 XM1N:2 XM1P:2 ~1", "~1 XM1SP:2 XM1SN:4 XM1SP:2 ~1",
        "~1 XM2P:2 XM2N:2 XM2P:2 XM2N:4 XM2P:2 XM2N:2 XM2P:2 ~1", "~1 XM2SP:2 XM2SN:4 XM2SP:2 ~1",
        "XSS2:2", "XCFP", "XCFN"]),
    dict(name="loads2", kind="p", rail="down", islands=[
        "XSWP:1 XSMP:1 XSMN:1 XSWN:1", "XHS1:1 XHS2:1", "XHSB:1 XHSA1:1", "XHSA2:1",
        "~1 XMF2P:2 XMF2N:2 XMF2P:2 XMF2N:4 XMF2P:2 XMF2N:2 XMF2P:2 XMF2N:2 XMPB2:2 XMF2P:2 "
        "XMPB2:2 XMF2P:2 XMF2N:2 XMF2P:2 XMF2N:2 XMF2P:2 XMF2N:4 XMF2P:2 ~1"]),
    dict(name="cmfb", kind="p", rail="down", islands=[
        "~1 XMC2P:2 XMC2N:2 XMC2P:2 XMC2N:4 XMC2P:2 XMC2N:2 XMC2P:4 XMC2N:2 ~1", "~1 XMD2C:2 XMD2X:4 XMD2C:2 ~1",
        "~1 XMFIP:2 XMFIN:2 XMFIP:2 XMFIN:4 XMFIP:2 ~1", "~1 XMPBI:1 ~1",
        "~1 XMC1P:2 XMC1N:2 XMC1P:2 XMC1N:4 XMC1P:2 XMC1N:2 XMC1P:4 XMC1N:2 ~1", "~1 XMD1C:2 XMD1X:4 XMD1C:2 ~1"]),
    dict(name="loads1", kind="p", rail="down", islands=[
        "~1 XMF1P:2 XMF1N:2 XMF1P:2 XMF1N:4 XMF1P:2 XMF1N:2 XMF1P:2 XMF1N:2 XMPB1:2 XMF1P:2 "
        "XMPB1:2 XMF1P:2 XMF1N:2 XMF1P:2 XMF1N:2 XMF1P:2 XMF1N:4 XMF1P:2 ~1",
        "~1 XMCIP:2 XMCIN:4 XMCIP:2 ~1", "~1 XMDIX:1 XMDIC:2 XMDIX:1 ~1"]),
    "bus",
    "array",
]

# Matched groups: each device of a group has as many fingers next to a diffusion end as every other.
MATCHED = {
    "Gm1's pair and slice": "XM1P XM1N XM1SP XM1SN",
    "Gm2's pair and slice": "XM2P XM2N XM2SP XM2SN",
    "the damping pair and its slice": "XMBP XMBN XMBSP XMBSN",
    "GmIn's first signal pair and slice": "XMG1P XMG1N XMG1SP XMG1SN",
    "GmIn's second signal pair and slice": "XMG2P XMG2N XMG2SP XMG2SN",
    "Gm1's loads": "XMF1P XMF1N XMPB1", "Gm2's loads": "XMF2P XMF2N XMPB2", "GmIn's loads": "XMFIP XMFIN XMPBI",
    "Gm1's CMFB loads": "XMC1P XMC1N", "Gm2's CMFB loads": "XMC2P XMC2N", "GmIn's CMFB loads": "XMCIP XMCIN",
    "Gm1's CMFB quad": "XMA1P XMA1R XMB1N XMB1R", "Gm2's CMFB quad": "XMA2P XMA2R XMB2N XMB2R",
    "GmIn's CMFB quad": "XMAIP XMAIR XMBIN XMBIR",
    "Gm1's CMFB diodes": "XMD1C XMD1X", "Gm2's CMFB diodes": "XMD2C XMD2X", "GmIn's CMFB diodes": "XMDIC XMDIX",
    "Gm1's tail mirror": "XMD1 XMT1 XMB1 XMS1A XMS1B", "Gm2's tail mirror": "XMD2 XMT2 XMB2 XMS2A XMS2B",
    "GmIn's tail mirror": "XMDI XMTB XMTA1 XMTA2 XMBI XMSIA XMSIB",
}

# MIM array: columns left to right, rows bottom up; every bottom plate is on vss. Units named
# by prefix take the schematic's units in order (XC1P -> XC1P1, XC1P2, ...). Two rows of ten:
# each pair's P and N units share one centroid in both directions (C1 at column 4.4, row 0.4;
# C2 at column 4.6, row 0.6), with C1 in the outer columns and C2 inside. Three columns hold
# two nets; their upper units leave through the gap to the left of the column (or to the right
# where that gap is taken). No arrangement with fewer such columns has common centroids.
ARRAY = [
    ["XC1P", "XC1N", "XC1N", "XC2P", "XC2N", "XC2P", "XC1P", "XC2N", "XC1P", "XC1N"],
    ["XC1P", "XC1N", "XC2N", "XC2P", "XC2N", "XC2P", "XC2N", "XC2P", "XC1P", "XC1N"],
]
ARRAY_DUMMY_W = 4000        # dummy MIM strip on each side of the array
PAIRS = [("bpp", "bpn"), ("lpp", "lpn")]
RAILS = {"n": "vss", "p": "vdd"}

# ---------------------------------------------------------------- rules used (nm)
SD = 290            # source/drain column between gates, and diffusion end
GAP = 700           # diffusion to diffusion between islands
STUB_L = 600        # gate length above which every gate gets its own m1 stub
BAR_LICON = 240     # gate-bar contact above the diffusion top (poly contact to p+ diff 0.235)
BAR_TOP = 490
LANE = 520          # m2 lane pitch in a channel
TRACK_W = 370
RISER = 800         # m3 riser pitch
RISER_W = 400
CAP_GAP = 2000      # capm to capm in the arrays
IMPLANT = 125


def snap(v):
    return int(round(v / 5.0)) * 5


# ---------------------------------------------------------------- schematic
class Device:
    def __init__(self, name, nets, model, params):
        self.name, self.nets, self.model, self.params = name, nets, model, params
        self.kind = ("n" if "nfet" in model else "p" if "pfet" in model else
                     "res" if "res_high_po" in model else "mim" if "cap_mim" in model else None)

    def um(self, key, default=None):
        return snap(float(self.params.get(key, default)) * 1000)


def read_schematic(path, cell="lawtune_core"):
    lines = []
    with open(path) as handle:
        for raw in handle:
            text = raw.split("$")[0].rstrip()
            if text.startswith("+") and lines:
                lines[-1] += " " + text[1:]
            elif text and not text.startswith("*"):
                lines.append(text)
    ports, devices, inside = None, {}, False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == cell:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends" and inside:
            break
        elif inside:
            params = dict(w.split("=", 1) for w in words if "=" in w)
            plain = [w for w in words if "=" not in w]
            if plain[0][0].upper() != "X":
                sys.exit(f"lawtune_core.py: {plain[0]} in {path} is an ideal element, which the drawn core "
                         "cannot have (a wire estimate goes once the core is drawn)")
            devices[plain[0]] = Device(plain[0], plain[1:-1], plain[-1], params)
    if ports is None:
        sys.exit(f"lawtune_core.py: no subcircuit {cell} in {path}")
    for dev in devices.values():
        if dev.kind is None:
            sys.exit(f"lawtune_core.py: {dev.name} ({dev.model}) has no drawing in this script")
    return ports, devices


# ---------------------------------------------------------------- drawing
class Drawing:
    def __init__(self):
        self.rects = defaultdict(list)
        self.texts = []

    def box(self, layer, x0, y0, x1, y1):
        self.rects[layer].append((min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def text(self, layer, net, x, y):
        self.texts.append((layer, net, x, y))

    def shifted(self, dy):
        out = Drawing()
        for layer, boxes in self.rects.items():
            out.rects[layer] = [(a, b + dy, c, e + dy) for a, b, c, e in boxes]
        out.texts = [(la, n, x, y + dy) for la, n, x, y in self.texts]
        return out

    def add(self, other):
        for layer, boxes in other.rects.items():
            self.rects[layer] += boxes
        self.texts += other.texts

    def cuts(self, layer, x0, y0, x1, y1, size, space, margin):
        """An array of square cuts centred in a box."""
        pitch = size + space
        nx = max(1, (x1 - x0 - 2 * margin - size) // pitch + 1)
        ny = max(1, (y1 - y0 - 2 * margin - size) // pitch + 1)
        ox = snap((x0 + x1 - (nx - 1) * pitch - size) / 2)
        oy = snap((y0 + y1 - (ny - 1) * pitch - size) / 2)
        for i in range(nx):
            for j in range(ny):
                self.box(layer, ox + i * pitch, oy + j * pitch, ox + i * pitch + size, oy + j * pitch + size)

    def via(self, level, x, y):
        """One via from metal `level` to `level`+1 (1: m1-m2, 2: m2-m3, 3: m3-m4), with landings."""
        cut, lo, hi = {1: (150, (260, 320), (370, 370)), 2: (200, (370, 370), (500, 500)),
                       3: (200, (500, 500), (500, 500))}[level]
        names = {1: ("via1", "m1", "m2"), 2: ("via2", "m2", "m3"), 3: ("via3", "m3", "m4")}[level]
        h = cut // 2
        self.box(names[0], x - h, y - h, x + h, y + h)
        self.box(names[1], x - lo[0] // 2, y - lo[1] // 2, x + lo[0] // 2, y + lo[1] // 2)
        self.box(names[2], x - hi[0] // 2, y - hi[1] // 2, x + hi[0] // 2, y + hi[1] // 2)


# ---------------------------------------------------------------- MOS islands
class Island:
    """Fingers on one diffusion, drawn with the diffusion top at y = 0."""

    def __init__(self, spec, devices, kind, drawn):
        self.fingers, self.ends = [], [0, 0]
        runs = spec.split()
        for k, run in enumerate(runs):
            if run.startswith("~"):
                if not re.fullmatch(r"~[1-9]", run) or 0 < k < len(runs) - 1:
                    sys.exit(f"lawtune_core.py: island '{spec}': dummies ({run}) go first or last in an island, "
                             "as ~1 to ~9")
                self.ends[0 if k == 0 else 1] = int(run[1:])
                continue
            name, count = run.split(":")
            dev = devices.get(name)
            if dev is None:
                sys.exit(f"lawtune_core.py: floorplan names {name}, which the schematic does not have")
            if dev.kind != kind:
                sys.exit(f"lawtune_core.py: {name} is not a {kind}fet, yet its row is")
            if dev.nets[3] != RAILS[kind]:
                sys.exit(f"lawtune_core.py: {name} has its body on {dev.nets[3]}; its row's well is on {RAILS[kind]}")
            self.fingers += [dev] * int(count)
            drawn[name] += int(count)
        if not self.fingers:
            sys.exit(f"lawtune_core.py: island '{spec}' has dummies and no device to continue")
        self.kind = kind

    @property
    def owners(self):
        """Names along the diffusion, left to right, one a finger; '~' for a dummy."""
        return ["~"] * self.ends[0] + [dev.name for dev in self.fingers] + ["~"] * self.ends[1]

    def size_from(self):
        widths = set()
        for dev in self.fingers:
            widths.add((snap(dev.um("W") / int(float(dev.params.get("nf", 1)))), dev.um("L")))
        if len(widths) != 1:
            names = sorted({d.name for d in self.fingers})
            sys.exit(f"lawtune_core.py: island {' '.join(names)} mixes finger widths or lengths {sorted(widths)}")
        self.wf, self.l = widths.pop()

    def columns(self, rail):
        """Nets of the source/drain columns, choosing each finger's orientation (rail columns at the
        ends where both orientations fit), then the dummies: each takes the net of the column it
        continues, on its gate and both its columns, so that it is a shorted device."""
        first, found = self.fingers[0], []
        for start in (first.nets[2], first.nets[0]):
            cols, roles = [start], ["S" if start == first.nets[2] else "D"]
            for dev in self.fingers:
                d, s = dev.nets[0], dev.nets[2]
                if cols[-1] == s:
                    cols.append(d)
                    roles.append("D")
                elif cols[-1] == d:
                    cols.append(s)
                    roles.append("S")
                else:
                    break
            else:
                found.append((-(cols[0] == rail) - (cols[-1] == rail), len(found), cols, roles))
        if not found:
            sys.exit("lawtune_core.py: island " + " ".join(d.name for d in self.fingers)
                     + " cannot share its source/drain columns; break it in the floorplan")
        _, _, cols, roles = min(found)
        left, right = self.ends
        self.cols = [cols[0]] * left + cols + [cols[-1]] * right
        self.roles = ["-"] * left + roles + ["-"] * right
        self.gates = [cols[0]] * left + [dev.nets[1] for dev in self.fingers] + [cols[-1]] * right
        self.dummy = [True] * left + [False] * len(self.fingers) + [True] * right

    @property
    def count(self):
        return len(self.gates)

    def width(self):
        return (self.count + 1) * SD + self.count * self.l

    def plan(self, channel, rail, rail_dir):
        """Gate bars of one net each and where their m1 stubs go, relative to the island's left edge.
        A dummy's bar has no stub: li joins it to the dummy's outer column."""
        pitch = SD + self.l
        direction = [rail_dir if net == rail else channel[net] for net in self.cols]
        up_cols = {SD // 2 + j * pitch for j, way in enumerate(direction) if way == "up"}
        groups = []
        for i, net in enumerate(self.gates):
            if groups and groups[-1][0] == net and self.dummy[groups[-1][1]] == self.dummy[i]:
                groups[-1][2] = i
            else:
                groups.append([net, i, i])
        self.bars, self.ext = [], [0, 0]
        for gi, (net, i0, i1) in enumerate(groups):
            bx0, bx1 = SD + i0 * pitch, SD + i1 * pitch + self.l
            tie = None
            if self.dummy[i0]:
                stubs, tie = [], ("left" if i0 == 0 else "right")
            elif self.l >= STUB_L:
                stubs = [SD + i * pitch + self.l // 2 for i in range(i0, i1 + 1)]
            else:
                inner = [SD // 2 + j * pitch for j in range(i0 + 1, i1 + 1) if SD // 2 + j * pitch not in up_cols]
                if inner:
                    stubs = [inner[len(inner) // 2]]
                elif gi == len(groups) - 1:
                    stubs = [self.width() + 300]
                    bx1 = stubs[0] + 215
                    self.ext[1] = 515
                elif gi == 0:
                    stubs = [-300]
                    bx0 = stubs[0] - 215
                    self.ext[0] = 515
                else:
                    sys.exit(f"lawtune_core.py: a short gate in the middle of an island ({net}) has no room for its contact")
            if bx1 - bx0 < 270:
                sys.exit(f"lawtune_core.py: gate bar of {net} is too short for a contact")
            self.bars.append((net, i0, i1, bx0, bx1, stubs, tie))
        self.direction = direction

    def draw(self, x0, rail):
        """Shapes relative to the diffusion top; pins (net, x, direction, y_from, layer)."""
        d, pins = Drawing(), []
        wf, l = self.wf, self.l
        pitch = SD + l
        d.box("diff", x0, -wf, x0 + self.width(), 0)
        # source/drain columns: licons, li, mcons, m1
        nlic = max(1, (wf - 120 - 170) // 340 + 1)
        ly0 = snap(-wf / 2 - ((nlic - 1) * 340 + 170) / 2)
        for j, net in enumerate(self.cols):
            cx = x0 + SD // 2 + j * pitch
            for k in range(nlic):
                d.box("licon", cx - 85, ly0 + k * 340, cx + 85, ly0 + k * 340 + 170)
            li0, li1 = ly0 - 80, ly0 + (nlic - 1) * 340 + 170 + 80
            li_top = li1
            d.box("li", cx - 85, li0, cx + 85, li1)
            nmc = max(1, (li1 - li0 - 170) // 360 + 1)
            my0 = snap((li0 + li1) / 2 - ((nmc - 1) * 360 + 170) / 2)
            for k in range(nmc):
                d.box("mcon", cx - 85, my0 + k * 360, cx + 85, my0 + k * 360 + 170)
            m0, m1 = my0 - 60, my0 + (nmc - 1) * 360 + 170 + 60
            d.box("m1", cx - 145, m0, cx + 145, m1)
            way = self.direction[j]
            pins.append((net, cx, way, m0 if way == "up" else m1, "m1"))
        # gates and their bars
        for i in range(self.count):
            gx = x0 + SD + i * pitch
            d.box("poly", gx, -wf - 130, gx + l, BAR_LICON - 100)
        for net, i0, i1, bx0, bx1, stubs, tie in self.bars:
            bx0, bx1 = x0 + bx0, x0 + bx1
            d.box("poly", bx0, BAR_LICON - 100, bx1, BAR_TOP)
            nb = max(1, (bx1 - bx0 - 100 - 170) // 340 + 1)
            lx0 = snap((bx0 + bx1) / 2 - ((nb - 1) * 340 + 170) / 2)
            for k in range(nb):
                d.box("licon", lx0 + k * 340, BAR_LICON, lx0 + k * 340 + 170, BAR_LICON + 170)
            d.box("li", lx0 - 80, BAR_LICON, lx0 + (nb - 1) * 340 + 170 + 80, BAR_LICON + 170)
            if tie:
                # a dummy's bar joined on li to its outer column, up from the column's own li
                cx = x0 + SD // 2 + (0 if tie == "left" else self.count * pitch)
                d.box("li", cx - 85, li_top, cx + 85, BAR_LICON + 170)
                d.box("li", min(cx - 85, lx0), BAR_LICON, max(cx + 85, lx0 + (nb - 1) * 340 + 170), BAR_LICON + 170)
            for sx in stubs:
                sx += x0
                d.box("mcon", sx - 85, BAR_LICON, sx + 85, BAR_LICON + 170)
                d.box("li", sx - 85, BAR_LICON, sx + 85, BAR_LICON + 170)
                pins.append((net, sx, "up", BAR_LICON - 30, "m1"))
        d.box("npc", x0 + min(b[3] for b in self.bars) - 100, BAR_LICON - 100,
              x0 + max(b[4] for b in self.bars) + 100, BAR_LICON + 270)
        return d, pins, -wf - 130, BAR_TOP


# ---------------------------------------------------------------- passive items
def top_plate(d, x0, x1, y0, y1, m4_y0, m4_y1):
    """m4 stripes with via3 columns over a capm from x0 to x1 (cuts between y0 and y1).

    Stripes rather than a sheet: Magic counts m4 over the plate as m4-to-m3 overlap, which
    the plate itself shields; a full sheet adds about 74 fF to each 30 um unit that is not there.
    """
    n = max(2, (x1 - x0) // 9000 + 1)
    for k in range(n):
        xc = snap(x0 + 600 + k * (x1 - x0 - 1200) / (n - 1))
        d.box("m4", xc - 400, m4_y0, xc + 400, m4_y1)
        if y1 > y0:
            d.cuts("via3", xc - 100, y0 + 340, xc + 100, y1 - 340, 200, 600, 0)


class Resistor:
    """A straight res_high_po along x: 2.08 um heads, each with one 2 um contact slot."""

    HEAD = 2080

    def __init__(self, dev):
        # a fixed-width model (res_high_po_0p35) carries its width in its name
        fixed = re.search(r"_(\d+)p(\d+)$", dev.model)
        self.dev, self.l = dev, dev.um("L")
        self.w = snap(float(f"{fixed[1]}.{fixed[2]}") * 1000) if fixed else dev.um("W")
        self.cols, self.gates, self.ext = [dev.nets[0], dev.nets[1]], [], [0, 0]

    def width(self):
        return self.l + 2 * self.HEAD + 2 * 775

    def plan(self, channel, rail, rail_dir):
        self.direction = [channel[net] for net in self.cols]

    def draw(self, x0, rail):
        d, pins = Drawing(), []
        hw, yc = self.w // 2, -635
        p0 = x0 + 775
        p1 = p0 + self.l + 2 * self.HEAD
        b0, b1 = p0 + self.HEAD, p1 - self.HEAD
        d.box("poly", p0, yc - hw, p1, yc + hw)
        d.box("polyres", b0, yc - hw, b1, yc + hw)
        d.box("rpm", p0 - 200, yc - 635, p1 + 200, yc + 635)
        d.box("psdm", p0 - 775, yc - 950, p1 + 775, yc + 950)
        d.box("npc", p0 - 95, yc - 270, p1 + 95, yc + 270)
        for net, way, (lic0, lic1, li0, li1) in zip(self.cols, self.direction,
                                                   ((p0 + 80, b0, p0, b0 + 80), (b1, p1 - 80, b1 - 80, p1))):
            d.box("licon", lic0, yc - 95, lic1, yc + 95)
            d.box("li", li0, yc - hw, li1, yc + hw)
            d.cuts("mcon", lic0, yc - 85, lic1, yc + 85, 170, 190, 0)
            d.box("m1", lic0 - 60, yc - 145, lic1 + 60, yc + 145)
            cx = snap((lic0 + lic1) / 2)
            pins.append((net, cx, way, yc + 145 if way == "down" else yc - 145, "m1"))
        return d, pins, yc - 950, 0


class Mim:
    """One MIM unit as a row item: top plate out upwards and bottom plate out downwards, on m3."""

    def __init__(self, dev):
        self.dev, self.w, self.l = dev, dev.um("W"), dev.um("L")
        self.cols, self.gates, self.ext = [dev.nets[0], dev.nets[1]], [], [0, 0]

    def width(self):
        return self.w + 2 * 1800

    def plan(self, channel, rail, rail_dir):
        pass

    def draw(self, x0, rail):
        d, pins = Drawing(), []
        c0, c1 = x0 + 1800, x0 + 1800 + self.w
        cy1 = -2400
        cy0 = cy1 - self.l
        cx = snap((c0 + c1) / 2)
        top, bottom = self.cols
        d.box("capm", c0, cy0, c1, cy1)
        d.box("m3", c0 - 140, cy0 - 140, c1 + 140, cy1 + 140)
        top_plate(d, c0, c1, cy0, cy1, cy0 + 200, cy1 - 200)
        d.box("m4", c0 + 200, cy1 - 1000, c1 - 200, cy1 - 200)
        # top plate out through m4 to a via3 landing clear of the plate; bottom plate out on m3
        d.box("m4", cx - 250, cy1 - 400, cx + 250, cy1 + 2100)
        d.via(3, cx, cy1 + 1850)
        pins.append((top, cx, "up", cy1 + 1850, "m3"))
        pins.append((bottom, cx, "down", cy0 - 140, "m3"))
        return d, pins, cy0 - 1600, cy1 + 2100


# ---------------------------------------------------------------- rows
class Row:
    def __init__(self, spec, devices, drawn):
        self.name, self.kind, self.rail_dir = spec["name"], spec["kind"], spec["rail"]
        self.rail = RAILS[self.kind]
        self.items = []
        for text in spec["islands"]:
            first = text.split()[0]
            if first.startswith("~") or ":" in first:
                self.items.append(Island(text, devices, self.kind, drawn))
                continue
            dev = devices.get(first)
            if dev is None or dev.kind not in ("res", "mim"):
                sys.exit(f"lawtune_core.py: floorplan names {first}, which the schematic has not as a resistor or MIM")
            drawn[first] += 1
            self.items.append(Resistor(dev) if dev.kind == "res" else Mim(dev))
        islands = [it for it in self.items if isinstance(it, Island)]
        for it in islands:
            it.size_from()
        for it in islands:
            it.columns(self.rail)
        self.assign_channels()
        for it in self.items:
            it.plan(self.channel, self.rail, self.rail_dir)

    def assign_channels(self):
        votes = defaultdict(set)
        for it in self.items:
            if isinstance(it, Island):
                for net, dummy in zip(it.gates, it.dummy):
                    if not dummy:
                        votes[net].add("up")
                for net, role in zip(it.cols, it.roles):
                    if role != "-":
                        votes[net].add("up" if role == "D" else "down")
            elif isinstance(it, Resistor):
                for net in it.cols:
                    votes[net].add("up")
        self.channel = {}
        for net, vote in votes.items():
            self.channel[net] = "down" if vote == {"down"} else "up"
        self.channel[self.rail] = self.rail_dir

    def content_width(self):
        return sum(it.width() + it.ext[0] + it.ext[1] for it in self.items) + GAP * (len(self.items) - 1)

    def place(self, x):
        self.local, self.pins = Drawing(), []
        self.y_min, self.y_max = 0, 0
        for it in self.items:
            x += it.ext[0]
            d, pins, y0, y1 = it.draw(x, self.rail)
            it.x0 = x
            self.local.add(d)
            self.pins += pins
            self.y_min, self.y_max = min(self.y_min, y0), max(self.y_max, y1)
            x += it.width() + it.ext[1] + GAP
        # implant over each MOS diffusion
        for it in self.items:
            if isinstance(it, Island):
                self.local.box("nsdm" if self.kind == "n" else "psdm", it.x0 - IMPLANT, -it.wf - IMPLANT,
                               it.x0 + it.width() + IMPLANT, IMPLANT)

    def tracks(self, risers):
        """Span of each net's track in each channel, then its lane."""
        span = {}
        for net, x, way, _, _ in self.pins:
            if net == self.rail:
                continue
            lo, hi = span.get((way, net), (x, x))
            span[(way, net)] = (min(lo, x), max(hi, x))
        for (way, net), (lo, hi) in list(span.items()):
            if net in risers and (self.name, way) in risers[net].channels:
                rx = risers[net].x
                span[(way, net)] = (min(lo, rx), max(hi, rx))
        self.lane, self.span, self.nlanes = {}, {}, {"up": 0, "down": 0}
        for way in ("up", "down"):
            ends = []
            for (w, net), (lo, hi) in sorted(span.items(), key=lambda kv: kv[1]):
                if w != way:
                    continue
                lo, hi = lo - 200, hi + 200
                for i, end in enumerate(ends):
                    if end + 300 <= lo:
                        ends[i] = hi
                        break
                else:
                    i = len(ends)
                    ends.append(hi)
                self.lane[(way, net)] = i
                self.span[(way, net)] = (lo, hi)
            self.nlanes[way] = len(ends)
        up, down = self.nlanes["up"], self.nlanes["down"]
        self.ring_top = self.y_max + 450 + max(up - 1, 0) * LANE + (650 if up else 450)
        self.ring_bot = self.y_min - 450 - max(down - 1, 0) * LANE - (650 if down else 450)

    def lane_y(self, way, net):
        i = self.lane[(way, net)]
        return self.yt + (self.y_max + 450 + i * LANE if way == "up" else self.y_min - 450 - i * LANE)

    def draw(self, out):
        out.add(self.local.shifted(self.yt))
        for (way, net), (lo, hi) in self.span.items():
            y = self.lane_y(way, net)
            out.box("m2", lo, y - TRACK_W // 2, hi, y + TRACK_W // 2)
        for net, x, way, y_from, layer in self.pins:
            y0 = y_from + self.yt if y_from is not None else None
            if net == self.rail:
                if layer != "m1":
                    sys.exit(f"lawtune_core.py: a {layer} pin on the rail in row {self.name}")
                end = self.ring_top_y if way == "up" else self.ring_bot_y
                out.box("m1", x - 145, y0, x + 145, end)
                continue
            y = self.lane_y(way, net)
            sign = 1 if way == "up" else -1
            if layer == "m1":
                out.box("m1", x - 145, y0, x + 145, y + sign * 160)
                out.via(1, x, y)
            else:
                out.box("m3", x - RISER_W // 2, y0, x + RISER_W // 2, y + sign * 250)
                out.via(2, x, y)


def ring_band(out, kind, x0, y0, x1, y1, skip=()):
    """A tap band (p+ on vss or n+ on vdd) with licons, li, mcons and m1; no cuts inside `skip` spans."""
    out.box("tap", x0, y0, x1, y1)
    out.box("psdm" if kind == "n" else "nsdm", x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    out.box("m1", x0, y0, x1, y1)
    along = x1 - x0 >= y1 - y0
    lo, hi = (x0, x1) if along else (y0, y1)
    mid = (y0 + y1) // 2 if along else (x0 + x1) // 2
    out.box("li", *((lo + 40, mid - 85, hi - 40, mid + 85) if along else (mid - 85, lo + 40, mid + 85, hi - 40)))
    for layer, pitch in (("licon", 340), ("mcon", 400)):
        for p in range(lo + 120, hi - 120 - 170 + 1, pitch):
            if any(a - 500 < p + 170 and p < b + 500 for a, b in skip):
                continue
            out.box(layer, *((p, mid - 85, p + 170, mid + 85) if along else (mid - 85, p, mid + 85, p + 170)))


# ---------------------------------------------------------------- MIM array
class Array:
    def __init__(self, devices, drawn):
        mims = sorted(d for d in devices if devices[d].kind == "mim")
        if len(ARRAY) > 2 or len({len(names) for names in ARRAY}) != 1:
            sys.exit("lawtune_core.py: the MIM array is drawn for one or two rows of equal length")
        self.cells = []
        for r, names in enumerate(ARRAY):
            for c, prefix in enumerate(names):
                units = [m for m in mims if re.fullmatch(re.escape(prefix) + r"\d+", m) and not drawn[m]]
                if not units:
                    sys.exit(f"lawtune_core.py: the MIM array wants more {prefix} units than the schematic has")
                dev = devices[units[0]]
                drawn[dev.name] += 1
                self.cells.append((r, c, dev))
        sizes = {(d.um("W"), d.um("L")) for _, _, d in self.cells}
        if len(sizes) != 1:
            sys.exit(f"lawtune_core.py: MIM array units differ in size {sorted(sizes)}")
        self.uw, self.ul = sizes.pop()
        self.rows, self.cols = len(ARRAY), len(ARRAY[0])
        for _, _, dev in self.cells:
            if dev.nets[1] != "vss":
                sys.exit(f"lawtune_core.py: MIM array unit {dev.name} has its bottom plate on {dev.nets[1]}, not vss")
        self.top = {(r, c): dev.nets[0] for r, c, dev in self.cells}
        # each pair's P and N units on one centroid
        for pair in PAIRS:
            units = [[rc for rc, n in self.top.items() if n == net] for net in pair]
            if len(units[0]) != len(units[1]) or any(sum(u[k] for u in units[0]) != sum(u[k] for u in units[1])
                                                     for k in (0, 1)):
                sys.exit(f"lawtune_core.py: the MIM units of {pair[0]} and {pair[1]} do not share one centroid")
        # an upper unit on another net than the unit below it leaves through a gap beside its column
        self.gap = {}
        for c in range(self.cols):
            if self.rows == 2 and self.top[(1, c)] != self.top[(0, c)]:
                self.gap[c] = c + 1 if c in self.gap.values() else c
        self.width = self.cols * self.uw + (self.cols + 1) * CAP_GAP + 2 * ARRAY_DUMMY_W + 2 * 1640
        self.height = self.rows * self.ul + (self.rows - 1) * CAP_GAP + 280

    def place_x(self, x0):
        """Columns and the drops of the top plates: (net, x) where each leaves the array on m3."""
        self.x0 = x0
        self.cap_x = [x0 + 1640 + ARRAY_DUMMY_W + CAP_GAP + c * (self.uw + CAP_GAP) for c in range(self.cols)]
        self.drops = [(self.top[(0, c)], snap(self.cap_x[c] + self.uw / 2)) for c in range(self.cols)]
        self.drops += [(self.top[(1, c)], self.cap_x[0] - CAP_GAP // 2 + g * (self.uw + CAP_GAP))
                       for c, g in self.gap.items()]
        xs = defaultdict(list)
        for net, x in self.drops:
            xs[net].append(x)
        self.lane_span = {net: (min(v) - 600, max(v) + 600) for net, v in xs.items()}
        # bus lanes: one per top-plate net, the narrowest nearest the array
        nets = sorted(xs, key=lambda n: (self.lane_span[n][1] - self.lane_span[n][0], n))
        self.lanes = {net: k for k, net in enumerate(nets)}

    def bus_height(self):
        return 1500 + (len(self.lanes) - 1) * 3000 + 4500

    def lane_y(self, net):
        return self.bus_y0 + 1500 + (len(self.lanes) - 1 - self.lanes[net]) * 3000

    def draw(self, out, y0):
        """Array with its bottom m3 edge at y0, on one m3 sheet of bottom plates."""
        ay0 = y0 + 140
        self.top_y = ytop = ay0 + self.rows * self.ul + (self.rows - 1) * CAP_GAP
        left, right = self.x0 + 1640, self.cap_x[-1] + self.uw + CAP_GAP
        self.sheet = (left - 140 - 1500, right + ARRAY_DUMMY_W + 140 + 1500)
        out.box("m3", self.sheet[0], ay0 - 140, self.sheet[1], ytop + 140)
        for x0, x1 in ((left, left + ARRAY_DUMMY_W), (right, right + ARRAY_DUMMY_W)):
            out.box("capm", x0, ay0, x1, ytop)
            out.cuts("via3", x0 + 340, ay0 + 340, x1 - 340, ytop - 340, 200, 600, 0)
            out.box("m4", x0 + 200, ay0 + 200, x1 - 200, ytop - 200)
            tie = x0 - 800 if x0 == left else x1 + 800
            out.box("m4", min(tie - 300, x0 + 200), ay0 + 200, max(tie + 300, x1 - 200), ytop - 200)
            out.cuts("via3", tie - 100, ay0 + 400, tie + 100, ytop - 400, 200, 600, 0)
        for r, c, dev in self.cells:
            x, y = self.cap_x[c], ay0 + r * (self.ul + CAP_GAP)
            out.box("capm", x, y, x + self.uw, y + self.ul)
            top_plate(out, x, x + self.uw, y, y + self.ul, y + 200, y + self.ul - 200)
        # top plates: the stripes of a column run down past the array, an upper unit of its own
        # net crosses the row gap to a stripe in the gap beside its column
        drop_y = ay0 - 1850
        split = ay0 + self.ul + CAP_GAP // 2
        for c in range(self.cols):
            x = self.cap_x[c]
            out.box("m4", x + 200, drop_y - 250, x + self.uw - 200, ay0 - 300)
            if c in self.gap:
                top_plate(out, x, x + self.uw, ay0, ay0, ay0 - 300, ay0 + self.ul - 200)
                top_plate(out, x, x + self.uw, ay0, ay0, split - 400, ytop - 200)
                gx = self.cap_x[0] - CAP_GAP // 2 + self.gap[c] * (self.uw + CAP_GAP)
                out.box("m4", min(gx - 400, x + 200), split - 400, max(gx + 400, x + self.uw - 200), split + 400)
                out.box("m4", gx - 400, drop_y - 250, gx + 400, split + 400)
            else:
                top_plate(out, x, x + self.uw, ay0, ay0, ay0 - 300, ytop - 200)
        # drops on m3 to the bus lanes, which they cross freely
        for net, x in self.drops:
            out.via(3, x, drop_y)
            out.via(3, x, self.lane_y(net))
            out.box("m3", x - RISER_W // 2, self.lane_y(net) - 250, x + RISER_W // 2, drop_y + 250)
        for net, (x0, x1) in self.lane_span.items():
            yl = self.lane_y(net)
            out.box("m4", x0, yl - 1000, x1, yl + 1000)


# ---------------------------------------------------------------- risers
class Riser:
    """One m3 wire joining a net's tracks in several channels, its bus lane and tap rings."""

    def __init__(self, net):
        self.net, self.channels, self.rings, self.lane, self.x, self.index = net, set(), [], False, None, []


def floorplan(schematic, rows=ROWS):
    """The schematic's ports and devices and the floorplan's blocks, checked against each other:
    every device placed as often as the schematic has it, and every matched group on equal
    diffusion ends."""
    ports, devices = read_schematic(schematic)
    drawn = defaultdict(int)
    blocks, array = [], None
    for spec in rows:
        if spec == "array":
            array = Array(devices, drawn)
            blocks.append(spec)
        elif spec == "bus":
            blocks.append(spec)
        else:
            blocks.append(Row(spec, devices, drawn))
    if array is None or "bus" not in blocks:
        sys.exit("lawtune_core.py: the floorplan has no MIM array or no bus")

    # every device placed, as often as the schematic has it
    for name, dev in devices.items():
        want = int(float(dev.params.get("nf", 1))) if dev.kind in ("n", "p") else 1
        if drawn[name] != want:
            sys.exit(f"lawtune_core.py: {name} is drawn with {drawn[name]} fingers or units, the schematic wants {want}")
    check_matched(diffusion_ends([b for b in blocks if isinstance(b, Row)]), devices)
    return ports, devices, blocks, array


def diffusion_ends(rows):
    """For each MOS device, how many of its fingers lie next to an end of their diffusion (a finger
    alone on its diffusion counts twice)."""
    ends = defaultdict(int)
    for row in rows:
        for it in row.items:
            if isinstance(it, Island):
                owners = it.owners
                for name in (owners[0], owners[-1]):
                    if name != "~":
                        ends[name] += 1
                for dev in it.fingers:
                    ends[dev.name] += 0
    return ends


def check_matched(ends, devices):
    """Refuse a floorplan in which the devices of a matched group have unequal diffusion ends."""
    for group, names in MATCHED.items():
        for name in names.split():
            if name not in devices:
                sys.exit(f"lawtune_core.py: matched group {group} names {name}, which the schematic does not have")
            if name not in ends:
                sys.exit(f"lawtune_core.py: {name} of {group} is not drawn in a MOS island")
        counts = {name: ends[name] for name in names.split()}
        if len(set(counts.values())) != 1:
            listed = ", ".join(f"{name} {count}" for name, count in counts.items())
            sys.exit(f"lawtune_core.py: {group} has unequal fingers next to a diffusion end ({listed}): "
                     "give its islands dummies at both ends")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("schematic", nargs="?", default="ip/lawtune_core.spice")
    parser.add_argument("-o", "--output", default="build/gds/lawtune_core.gds")
    args = parser.parse_args()
    ports, devices, blocks, array = floorplan(args.schematic)
    rows = [b for b in blocks if isinstance(b, Row)]

    # x: rows centred on the widest item, the array centred too
    inner = max([r.content_width() for r in rows] + [array.width + 12000])
    inner = -(-inner // 10) * 10    # a whole 10 nm, so that the axis and every riser mirrored about it lie on the 5 nm grid
    rx0 = 670
    width = inner + 2 * (rx0 + 170 + 1500)
    axis = width // 2
    array.place_x(snap(axis - array.width / 2))
    for row in rows:
        row.place(snap(axis - row.content_width() / 2))
    index = {id(b): k for k, b in enumerate(blocks)}
    bus_index = blocks.index("bus")

    # nets that leave their channel
    risers = {}
    def riser(net):
        return risers.setdefault(net, Riser(net))
    for row in rows:
        for net, x, way, _, _ in row.pins:
            if net != row.rail:
                riser(net).channels.add((row.name, way))
                riser(net).index.append(index[id(row)])
    for net in array.lanes:
        riser(net).lane = True
        riser(net).index.append(bus_index)
    for row in rows:
        for net in {p[0] for p in row.pins} & set(RAILS.values()) - {row.rail}:
            homes = sorted((abs(index[id(r)] - index[id(row)]), r.name) for r in rows if r.rail == net)
            home = next(r for r in rows if r.name == homes[0][1])
            side = "bot" if index[id(home)] > index[id(row)] else "top"
            riser(net).rings.append((home, side))
            riser(net).index.append(index[id(home)])
    risers = {n: r for n, r in risers.items() if len(r.channels) + len(r.rings) + r.lane > 1}

    # riser positions: pairs mirrored about the axis, then the rest nearest their pins
    taken = []
    for row in rows:
        for it in row.items:
            if isinstance(it, Mim):
                taken.append((it.x0 - 400, it.x0 + it.width() + 400, index[id(row)], index[id(row)]))
    for _, x in array.drops:
        taken.append((x, x, bus_index, bus_index))
    def free(x, lo, hi):
        return all(not (a - RISER < x < b + RISER and lo <= top and bot <= hi) for a, b, bot, top in taken)
    def settle(r, ideal, mirrored=False):
        lo, hi = min(r.index), max(r.index)
        limit0, limit1 = rx0 + 1500, width - rx0 - 1500
        if r.lane:
            limit0, limit1 = array.lane_span[r.net][0] + 400, array.lane_span[r.net][1] - 400
        for step in range(0, 2 * width // RISER):
            off = (step + 1) // 2 * RISER * (1 if step % 2 else -1)
            x = snap(ideal + off) if not mirrored else snap(ideal - abs(off) if ideal < axis else ideal + abs(off))
            if limit0 <= x <= limit1 and free(x, lo, hi):
                r.x = x
                taken.append((x, x, lo, hi))
                return
        sys.exit(f"lawtune_core.py: no room for the {r.net} riser")
    def ideal(net):
        xs = sorted(x for row in rows for n, x, *_ in row.pins if n == net)
        return xs[len(xs) // 2] if xs else axis
    for p, n in PAIRS:
        if p in risers and n in risers:
            settle(risers[p], min(ideal(p), axis - RISER // 2), mirrored=True)
            mirror = 2 * axis - risers[p].x
            if free(mirror, min(risers[n].index), max(risers[n].index)):
                risers[n].x = mirror
                taken.append((mirror, mirror, min(risers[n].index), max(risers[n].index)))
            else:
                settle(risers[n], mirror)
    for r in sorted(risers.values(), key=lambda r: min(r.index) - max(r.index)):
        if r.x is None:
            settle(r, ideal(r.net))

    # tracks and lanes
    for row in rows:
        row.tracks(risers)

    # y: rows stacked bottom up; rows of one kind share their tap rings
    out = Drawing()
    y = 500
    previous = None
    for block in blocks:
        if block == "bus":
            array.bus_y0 = previous.ring_top_y + 2000
            y_next = array.bus_y0 + array.bus_height()
            previous = "bus"
            continue
        if block == "array":
            array.y0 = y_next
            array.draw(out, array.y0)
            y_next = array.y0 + array.height + 3000
            previous = "array"
            continue
        row = block
        if isinstance(previous, Row):
            ring_bot = previous.ring_top_y + (0 if previous.kind == row.kind else 3000)
        elif previous is None:
            ring_bot = y
        else:
            ring_bot = y_next
        row.yt = ring_bot - row.ring_bot
        row.ring_bot_y, row.ring_top_y = ring_bot, row.yt + row.ring_top
        previous = row
    # the array's m3 sheet of bottom plates down both edges to the top vss ring below it
    home = [r for r in rows if r.rail == "vss" and index[id(r)] < blocks.index("array")]
    if not home:
        sys.exit("lawtune_core.py: no vss row below the MIM array to tie its bottom plates to")
    ring_y = home[-1].ring_top_y
    for xc, x_sheet in ((rx0, array.sheet[0]), (width - rx0, array.sheet[1])):
        out.box("m3", xc - 200, ring_y - 250, xc + 200, array.top_y + 140)
        out.box("m3", min(xc - 200, x_sheet), array.y0, max(xc + 200, x_sheet), array.top_y + 140)
        out.via(2, xc, ring_y)
        out.via(1, xc, ring_y)
    height = array.top_y + 140 + 500

    for row in rows:
        row.draw(out)
    # tap rings and wells
    groups = []
    for row in rows:
        if groups and groups[-1][0] == row.kind and blocks.index(row) == blocks.index(groups[-1][-1]) + 1:
            groups[-1].append(row)
        else:
            groups.append([row.kind, row])
    for kind, *members in groups:
        for row in members:
            for yc in (row.ring_bot_y, row.ring_top_y):
                ring_band(out, kind, rx0 - 170, yc - 170, width - rx0 + 170, yc + 170)
        y0, y1 = members[0].ring_bot_y, members[-1].ring_top_y
        across = [(r.ring_bot_y - 170, r.ring_bot_y + 170) for r in members] + [(y1 - 170, y1 + 170)]
        for xc in (rx0, width - rx0):
            ring_band(out, kind, xc - 170, y0 - 170, xc + 170, y1 + 170, skip=across)
        if kind == "p":
            out.box("nwell", rx0 - 570, y0 - 570, width - rx0 + 570, y1 + 570)
    # vss rings of separate groups joined at both edges
    for net in RAILS.values():
        homes = [members for kind, *members in groups if RAILS[kind] == net]
        for lower, upper in zip(homes, homes[1:]):
            for xc in (rx0, width - rx0):
                y0, y1 = lower[-1].ring_top_y, upper[0].ring_bot_y
                out.box("m3", xc - 200, y0 - 250, xc + 200, y1 + 250)
                for yy in (y0, y1):
                    out.via(2, xc, yy)
                    out.via(1, xc, yy)

    # risers
    for r in risers.values():
        ys = []
        for row in rows:
            for way in ("up", "down"):
                if (row.name, way) in r.channels:
                    yy = row.lane_y(way, r.net)
                    ys.append(yy)
                    out.via(2, r.x, yy)
        for home, side in r.rings:
            yy = home.ring_bot_y if side == "bot" else home.ring_top_y
            ys.append(yy)
            out.via(2, r.x, yy)
            out.via(1, r.x, yy)
        if r.lane:
            yy = array.lane_y(r.net)
            ys.append(yy)
            out.via(3, r.x, yy)
        out.box("m3", r.x - RISER_W // 2, min(ys) - 250, r.x + RISER_W // 2, max(ys) + 250)

    # port labels on metal
    for net in ports:
        if net in array.lanes:
            x0, x1 = array.lane_span[net]
            out.text("m4", net, (x0 + x1) // 2, array.lane_y(net))
            continue
        spot = None
        for row in rows:
            if net == row.rail:
                spot = ("m1", (rx0, row.ring_bot_y))
                break
            for (way, n), (x0, x1) in row.span.items():
                if n == net:
                    spot = ("m2", ((x0 + x1) // 2, row.lane_y(way, n)))
                    break
            if spot:
                break
        if spot is None:
            sys.exit(f"lawtune_core.py: port {net} has no metal to carry its label")
        out.text(spot[0], net, *spot[1])

    write(out, args.output)
    print(f"lawtune_core.py: {args.output}: {width / 1000:.1f} x {height / 1000:.1f} um, "
          f"{width * height / 1e12:.4f} mm2, {len(risers)} risers")


def write(out, path):
    lib = gdstk.Library("lawtune_core", unit=1e-6, precision=1e-9)
    cell = lib.new_cell("lawtune_core")
    for name, boxes in out.rects.items():
        layer, datatype = LAYER[name]
        for x0, y0, x1, y1 in boxes:
            cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer, datatype=datatype))
    for name, net, x, y in out.texts:
        layer, texttype = TEXT[name]
        cell.add(gdstk.Label(net, (x / 1000, y / 1000), layer=layer, texttype=texttype))
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    lib.write_gds(path)


if __name__ == "__main__":
    main()
