"""Draws mixer_quad, ota and cmfb on IHP SG13G2.

Run under $PYTHON_EXE, which has the klayout module: python draw.py [--png DOCDIR] OUTDIR [CELL ...]
Device geometry comes from the kit's PCells, one at a time; wiring is placed by hand below.
"""
import os
import sys

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [KIT, KIT + "/pycell4klayout-api/source/python"]

import gdstk
import klayout.db as kdb
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

ACTIV, GATPOLY, CONT, PSD, NWELL, MIM = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (36, 0)
METAL = {1: 8, 2: 10, 3: 30, 4: 50, 5: 67}
VIA = {1: 19, 2: 29, 3: 49, 4: 66}
TOPVIA, TOPMETAL = (125, 0), (126, 0)
PIN = 2
GRID = 0.005


def snap(v):
    return round(round(v / GRID) * GRID, 3)


class Device:
    """One PCell, flattened into a gdstk cell, with its strips and fingers."""

    def __init__(self, cell, strips, gates, activ):
        self.cell = cell
        self.strips = strips
        self.gates = gates
        self.activ = activ


class Layout:
    def __init__(self, name):
        self.lib = gdstk.Library(name, unit=1e-6, precision=1e-9)
        self.kit = kdb.Layout()
        self.kit.dbu = 0.001
        self.devices = {}

    def device(self, kind, **params):
        key = (kind,) + tuple(sorted(params.items()))
        if key in self.devices:
            return self.devices[key]
        pcell = self.kit.create_cell(kind, "SG13_dev", {k: str(v) for k, v in params.items()})
        name = kind + "_" + "_".join(f"{k}{v}" for k, v in sorted(params.items())).replace(".", "p")
        cell = gdstk.Cell(name)
        strips, gates, activ = [], [], None
        for index in self.kit.layer_indexes():
            info = self.kit.get_info(index)
            # pin and text shapes of the pcell would become stray ports
            if info.datatype == PIN or info.layer == 63:
                continue
            region = kdb.Region(pcell.begin_shapes_rec(index))
            for poly in region.each():
                points = [(p.x * 1e-3, p.y * 1e-3) for p in poly.each_point_hull()]
                cell.add(gdstk.Polygon(points, layer=info.layer, datatype=info.datatype))
            boxes = [p.bbox() for p in region.merged().each()]
            boxes = [(b.left * 1e-3, b.bottom * 1e-3, b.right * 1e-3, b.top * 1e-3) for b in boxes]
            if (info.layer, info.datatype) == (METAL[1], 0):
                strips = sorted(boxes)
            elif (info.layer, info.datatype) == GATPOLY:
                gates = sorted(boxes)
            elif (info.layer, info.datatype) == ACTIV and boxes:
                activ = boxes[0]
        # a mim cap has no active area, so its mim layer takes that place
        if activ is None:
            activ = kdb.Region(pcell.begin_shapes_rec(self.kit.layer(*MIM))).bbox()
            activ = (activ.left * 1e-3, activ.bottom * 1e-3, activ.right * 1e-3, activ.top * 1e-3)
        self.lib.add(cell)
        device = Device(cell, strips, gates, activ)
        self.devices[key] = device
        return device


class Cell:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = gdstk.Cell(name)
        layout.lib.add(self.cell)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def metal(self, level, x0, y0, x1, y1):
        self.rect((METAL[level], 0), x0, y0, x1, y1)

    def hwire(self, level, y, x0, x1, width=0.3):
        self.metal(level, x0, y - width / 2, x1, y + width / 2)

    def vwire(self, level, x, y0, y1, width=0.3):
        self.metal(level, x - width / 2, y0, x + width / 2, y1)

    def via(self, x, y, low, high):
        """Stack of single cuts from metal low to metal high, with pads of legal area."""
        for level in range(low, high):
            self.rect((VIA[level], 0), x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for level in range(low, high + 1):
            half = 0.155 if level == 1 else 0.2
            self.metal(level, x - half, y - half, x + half, y + half)

    def place(self, device, x, y):
        """Places a device with its active area's lower left corner at (x, y)."""
        dx, dy = x - device.activ[0], y - device.activ[1]
        self.cell.add(gdstk.Reference(device.cell, (snap(dx), snap(dy))))
        return Placed(device, dx, dy)

    def gate_bar(self, placed, top=True):
        """Poly bar joining every finger beyond the active area, contacts and a metal1 bar on it."""
        gates = placed.gates()
        x0, x1 = gates[0][0], gates[-1][2]
        edge = placed.activ()[3] if top else placed.activ()[1]
        sign = 1 if top else -1
        near, far = edge + sign * 0.1, edge + sign * 0.6
        self.rect(GATPOLY, x0 - 0.1, near, x1 + 0.1, far)
        yc = edge + sign * 0.35
        xs = [(g[0] + g[2]) / 2 for g in gates]
        for x in xs:
            self.rect(CONT, x - 0.08, yc - 0.08, x + 0.08, yc + 0.08)
        self.metal(1, xs[0] - 0.13, yc - 0.13, xs[-1] + 0.13, yc + 0.13)
        return (xs[0] + xs[-1]) / 2, yc

    def strip_via(self, placed, index, y, high=2):
        """Via from one source or drain strip up to a wire at height y."""
        s = placed.strips()[index]
        x = (s[0] + s[2]) / 2
        self.rect((VIA[1], 0), x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.metal(1, x - 0.155, y - 0.155, x + 0.155, y + 0.155)
        self.metal(2, x - 0.15, y - 0.2, x + 0.15, y + 0.2)
        if high > 2:
            self.via(x, y, 2, high)
        return x

    def ring(self, x0, y0, x1, y1, well=False, width=0.5):
        """Substrate or well tap ring, outer edge at the box given."""
        inner = (x0 + width, y0 + width, x1 - width, y1 - width)
        for box in ((x0, y0, x1, inner[1]), (x0, inner[3], x1, y1),
                    (x0, inner[1], inner[0], inner[3]), (inner[2], inner[1], x1, inner[3])):
            self.rect(ACTIV, *box)
        if well:
            self.rect(NWELL, x0 - 0.4, y0 - 0.4, x1 + 0.4, y1 + 0.4)
        else:
            for box in ((x0 - 0.1, y0 - 0.1, x1 + 0.1, inner[1] + 0.1), (x0 - 0.1, inner[3] - 0.1, x1 + 0.1, y1 + 0.1),
                        (x0 - 0.1, inner[1], inner[0] + 0.1, inner[3]), (inner[2] - 0.1, inner[1], x1 + 0.1, inner[3])):
                self.rect(PSD, *box)
        half = width / 2
        cx0, cy0, cx1, cy1 = x0 + half, y0 + half, x1 - half, y1 - half
        m = 0.13
        self.metal(1, cx0 - m, cy0 - m, cx1 + m, cy0 + m)
        self.metal(1, cx0 - m, cy1 - m, cx1 + m, cy1 + m)
        self.metal(1, cx0 - m, cy0 - m, cx0 + m, cy1 + m)
        self.metal(1, cx1 - m, cy0 - m, cx1 + m, cy1 + m)
        for y in (cy0, cy1):
            for x in spaced(cx0, cx1):
                self.rect(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        for x in (cx0, cx1):
            for y in spaced(cy0 + 0.36, cy1 - 0.36):
                self.rect(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        return cx0, cy0, cx1, cy1

    def pin(self, level, name, x, y, half=0.15):
        self.rect((METAL[level], PIN), x - half, y - half, x + half, y + half)
        self.cell.add(gdstk.Label(name, (snap(x), snap(y)), layer=METAL[level], texttype=PIN))


def spaced(a, b, pitch=0.36):
    count = int((b - a) / pitch + 1e-9) + 1
    start = a + ((b - a) - (count - 1) * pitch) / 2
    return [start + i * pitch for i in range(count)]


class Placed:
    def __init__(self, device, dx, dy):
        self.device, self.dx, self.dy = device, dx, dy

    def _move(self, box):
        return (box[0] + self.dx, box[1] + self.dy, box[2] + self.dx, box[3] + self.dy)

    def strips(self):
        return [self._move(s) for s in self.device.strips]

    def gates(self):
        return [self._move(g) for g in self.device.gates]

    def activ(self):
        return self._move(self.device.activ)


def row(cell, y, units, tracks, gates, rail, right, well):
    """Devices in their own tap ring: strips on metal2 tracks over the active area, gates on
    tracks above, rail strips straight down to the ring. Returns the ring and the tracks."""
    base = y + 1.6
    # units sit at the right end, next to the column channel, so that short rows have short tracks
    placed = []
    x = right - 0.5 - sum(device.activ[2] - device.activ[0] + 1.0 for _, device in units)
    for nets, device in units:
        placed.append((nets, cell.place(device, x, base)))
        x += device.activ[2] - device.activ[0] + 1.0
    top = base + max(p.activ()[3] - p.activ()[1] for _, p in placed)
    gate_y = {net: top + 1.0 + 0.65 * i for i, net in enumerate(gates)}
    ring = cell.ring(-1.5, y, right, gate_y[gates[-1]] + 0.9, well=well)
    used = {(rail, ring[1]): ring[2]}
    cell.via(ring[2], ring[1], 1, 2)

    for (drain, gate, source), p in placed:
        xg, yg = cell.gate_bar(p)
        if gate == rail:
            cell.vwire(1, xg, yg, ring[3])
        else:
            cell.vwire(1, xg, yg, gate_y[gate] + 0.155)
            cell.via(xg, gate_y[gate], 1, 2)
            key = (gate, gate_y[gate])
            used[key] = min(xg, used.get(key, xg))
        for index, s in enumerate(p.strips()):
            net = source if index % 2 == 0 else drain
            if net == rail:
                cell.vwire(1, (s[0] + s[2]) / 2, ring[1], s[1] + 0.1, width=0.16)
                continue
            key = (net, base + tracks[net])
            xs = cell.strip_via(p, index, key[1])
            used[key] = min(xs, used.get(key, xs))
    return ring, [(net, at, xs) for (net, at), xs in used.items()]


def stack(cell, groups, right):
    """Rows bottom up, nmos groups then pmos, neighbouring rings sharing an edge. Returns the tracks."""
    y, tracks = 0.0, []
    for rows, rail, well in groups:
        for units, track_y, gates in rows:
            ring, found = row(cell, y, units, track_y, gates, rail, right, well)
            tracks += found
            y = ring[3] - 0.25
        y = ring[3] + 0.25 + 1.5
    return tracks


def width(groups):
    return max(sum(d.activ[2] - d.activ[0] + 1.0 for _, d in units)
               for rows, _, _ in groups for units, _, _ in rows) + 0.5


def channel(cell, tracks, order, right, ports, feed_end=None):
    """Metal3 columns right of the rows, one per net in the order given, fed by the row tracks on
    metal2 and by feeds from the right (tracks with no x) on metal4; ports labelled at their tops."""
    column = {net: right + 2.0 + 0.7 * i for i, net in enumerate(order)}
    span = {}
    for net, at, xs in tracks:
        if xs is None:
            cell.hwire(4, at, column[net], feed_end)
            cell.via(column[net], at, 3, 4)
        else:
            cell.hwire(2, at, xs - 0.15, column[net])
            cell.via(column[net], at, 2, 3)
        low, high = span.get(net, (at, at))
        span[net] = (min(low, at), max(high, at))
    for net, (low, high) in span.items():
        if high > low:
            cell.vwire(3, column[net], low, high)
    for net in ports:
        cell.pin(3, net, column[net], span[net][1])
    return right + 2.0 + 0.7 * len(order)


def mixer_quad(layout):
    cell = Cell(layout, "mixer_quad")
    unit = layout.device("nmos", w="16u", l="0.13u", ng=4)
    dummy = (("vss", "vss", "vss"), layout.device("nmos", w="8u", l="0.13u", ng=2))

    # common centroid, half of each switch a unit, m1 m2 m3 m4 m4 m3 m2 m1
    nets = {"m1": ("rfqp", "lop", "inp"), "m2": ("rfqp", "lon", "inn"),
            "m3": ("rfqn", "lop", "inn"), "m4": ("rfqn", "lon", "inp")}
    order = ["m1", "m2", "m3", "m4", "m4", "m3", "m2", "m1"]
    switches = [dummy] + [(nets[name], unit) for name in order] + [dummy]
    groups = [([(switches, {"inp": 0.55, "inn": 1.45, "rfqp": 2.55, "rfqn": 3.45}, ["lop", "lon"])], "vss", False)]
    right = width(groups)
    tracks = stack(cell, groups, right)
    ports = ["lop", "vss", "lon", "rfqp", "inn", "rfqn", "inp"]
    channel(cell, tracks, ports, right, ports)
    return cell


def cmfb(layout):
    cell = Cell(layout, "cmfb")

    def unit(kind, w, l, ng=1):
        return layout.device(kind, w=f"{w:g}u", l=f"{l:g}u", ng=ng)

    sink = unit("nmos", 3, 0.5)
    pair, tail = unit("pmos", 14, 0.5, 2), unit("pmos", 19.2, 0.5, 3)
    ground = ("vss", "vss", "vss")
    supply = ("vdd", "vdd", "vdd")
    nmos_rows = [
        # fold mirror, common centroid
        ([(ground, sink), (("sum", "sum", "vss"), sink), (("cmc", "sum", "vss"), sink),
          (("cmc", "sum", "vss"), sink), (("sum", "sum", "vss"), sink), (ground, sink)],
         {"sum": 0.6, "cmc": 1.8}, ["sum"]),
    ]
    pmos_rows = [
        # tails, common centroid about the reference
        ([(supply, unit("pmos", 6.4, 0.5)), (("t1", "ib", "vdd"), tail), (("t2", "ib", "vdd"), tail),
          (("ib", "ib", "vdd"), unit("pmos", 6.4, 0.5)), (("t2", "ib", "vdd"), tail), (("t1", "ib", "vdd"), tail),
          (supply, unit("pmos", 6.4, 0.5))],
         {"t1": 1.0, "t2": 2.2, "ib": 3.4}, ["ib"]),
        # difference pairs against vref, each common centroid
        ([(supply, unit("pmos", 7, 0.5))]
         + [(("sum", "vgp", "t1"), pair), (("vss", "vref", "t1"), pair), (("vss", "vref", "t1"), pair),
            (("sum", "vgp", "t1"), pair), (("sum", "vgn", "t2"), pair), (("vss", "vref", "t2"), pair),
            (("vss", "vref", "t2"), pair), (("sum", "vgn", "t2"), pair)]
         + [(supply, unit("pmos", 7, 0.5))],
         {"t1": 1.0, "t2": 2.2, "sum": 4.0, "vss": 5.6}, ["vgp", "vgn", "vref"]),
        # mirror into the ota's output stage, one 23 um finger as every finger there
        ([(supply, unit("pmos", 23, 0.5)), (("cmc", "cmc", "vdd"), unit("pmos", 23, 0.5)),
          (supply, unit("pmos", 23, 0.5))],
         {"cmc": 2.0}, ["cmc"]),
    ]
    groups = [(nmos_rows, "vss", False), (pmos_rows, "vdd", True)]
    right = width(groups)
    tracks = stack(cell, groups, right)
    order = ["vgp", "vss", "vref", "vgn", "t1", "sum", "t2", "cmc", "ib", "vdd"]
    channel(cell, tracks, order, right, ["vgp", "vgn", "vref", "cmc", "ib", "vdd", "vss"])
    return cell


def ota(layout):
    cell = Cell(layout, "ota")

    def unit(kind, w, l, ng=1):
        return layout.device(kind, w=f"{w:g}u", l=f"{l:g}u", ng=ng)

    def alternate(a, b, count):
        return [a if i % 2 == 0 else b for i in range(count)]

    # nmos rows, bottom up, each unit as (drain, gate, source) and device
    sense = unit("nmos", 8, 0.5, 4)
    switch = unit("nmos", 2, 0.13)
    sink = unit("nmos", 8, 0.5, 2)
    trim = unit("nmos", 4, 0.5, 2)
    nmos_rows = [
        # second stage and mode inverter
        (alternate((("outp", "xp", "vss"), sense), (("outn", "xn", "vss"), sense), 8)
         + [(("calb", "cal", "vss"), unit("nmos", 1, 0.13))],
         {"calb": 0.35, "outp": 0.95, "outn": 1.55}, ["xp", "cal", "xn"]),
        # compensation switches
        ([(("sp", "calb", "fp"), unit("nmos", 10, 0.13, 2)), (("sn", "calb", "fn"), unit("nmos", 10, 0.13, 2)),
          (("sp", "done", "hm"), switch), (("hm", "cal", "sn"), switch)],
         {"sp": 0.35, "hm": 0.95, "sn": 1.55, "fp": 2.5, "fn": 4.2}, ["calb", "done", "cal"]),
        # local common-mode loop
        ([(("sd", "xp", "vss"), unit("nmos", 0.8, 0.5)), (("sd", "xn", "vss"), unit("nmos", 0.8, 0.5)),
          (("vnx", "vnd", "vss"), unit("nmos", 4, 0.5, 2)), (("vnd", "vcs", "vnx"), sink)],
         {"sd": 0.5, "vnx": 1.3, "vnd": 2.1}, ["xp", "vnd", "xn", "vcs"]),
        # sink reference and cascode bias
        ([(("vcs", "vcs", "vcx"), unit("nmos", 16, 0.5, 4)), (("vsf", "vcs", "vsx"), sink),
          (("vsx", "vsf", "vss"), sink), (("vpc", "vsf", "vss"), sink), (("vcx", "vcs", "vss"), unit("nmos", 1.15, 0.7))],
         {"vcx": 0.45, "vcs": 1.2, "vsf": 1.95, "vsx": 2.7, "vpc": 3.45}, ["vcs", "vsf"]),
        # cascodes
        (alternate((("xn", "vcs", "fn"), sink), (("xp", "vcs", "fp"), sink), 8),
         {"xn": 0.5, "fn": 1.3, "fp": 2.5, "xp": 3.3}, ["vcs"]),
        # fold sinks
        (alternate((("fn", "vsf", "vss"), unit("nmos", 4, 0.5)), (("fp", "vsf", "vss"), unit("nmos", 4, 0.5)), 20)
         + alternate((("fn", "vnd", "vss"), trim), (("fp", "vnd", "vss"), trim), 6),
         {"fn": 0.5, "fp": 1.4}, ["vsf", "vnd"]),
    ]

    # pmos rows, bottom up, the input pair as ABBA three times between dummies
    mirror = unit("pmos", 12.66, 0.5, 2)
    half = unit("pmos", 15, 0.3, 3)
    cascode = unit("pmos", 10, 0.3, 2)
    load = unit("pmos", 46, 0.5, 2)
    dummy = (("vdd", "vdd", "vdd"), unit("pmos", 5, 0.3))
    pair = [(("fn", "inn", "tail"), half), (("fp", "inp", "tail"), half)]
    pmos_rows = [
        # mirror, cascode bias and mode inverter
        ([(("sd", "sd", "vdd"), unit("pmos", 6, 0.2)), (("vnd", "sd", "vdd"), unit("pmos", 6, 0.2)),
          (("vpx", "vpc", "vdd"), unit("pmos", 2.6, 0.6)), (("calb", "cal", "vdd"), unit("pmos", 2, 0.13))],
         {"vpx": 0.45, "calb": 1.3, "sd": 2.5, "vnd": 3.5}, ["sd", "vpc", "cal"]),
        # load cascodes
        ([(("vpc", "vpc", "vpx"), unit("pmos", 15, 0.3, 3))]
         + alternate((("xn", "vpc", "ln"), cascode), (("xp", "vpc", "lp"), cascode), 6),
         {"xn": 0.5, "ln": 1.3, "vpc": 2.1, "vpx": 2.9, "lp": 3.7, "xp": 4.5}, ["vpc"]),
        # input pair
        ([dummy] + [pair[i] for i in (0, 1, 1, 0) * 3] + [dummy],
         {"fn": 0.6, "tail": 1.8, "fp": 3.0}, ["inn", "inp"]),
        # reference, tail and load sources
        ([(("ib", "ib", "vdd"), mirror), (("vsf", "ib", "vdd"), mirror), (("vcs", "ib", "vdd"), mirror)]
         + alternate((("ln", "ib", "vdd"), unit("pmos", 6.33, 0.5)), (("lp", "ib", "vdd"), unit("pmos", 6.33, 0.5)), 12)
         + [(("tail", "ib", "vdd"), unit("pmos", 37.98, 0.5, 6))] * 4,
         {"ib": 0.6, "vsf": 1.5, "vcs": 2.4, "ln": 3.3, "lp": 4.2, "tail": 5.1}, ["ib"]),
        # second stage loads
        (alternate((("outp", "cmc", "vdd"), load), (("outn", "cmc", "vdd"), load), 10),
         {"outp": 1.0, "outn": 2.0}, ["cmc"]),
    ]

    groups = [(nmos_rows, "vss", False), (pmos_rows, "vdd", True)]
    right = width(groups)
    tracks = stack(cell, groups, right)

    # two quiet columns between the halves of each differential net, xp and xn nearest the rows,
    # because the receive loop loses its margin at fast_cold with 60 fF more on each
    halves = [("xp", "xn"), ("fp", "fn"), ("outp", "outn"), ("lp", "ln"), ("sp", "sn"), ("inp", "inn")]
    paired = [net for pair in halves for net in pair]
    quiet = [net for net in dict.fromkeys(net for net, _, _ in tracks) if net not in paired]
    nets = []
    for plus, minus in halves:
        nets += [plus] + quiet[:2] + [minus]
        quiet = quiet[2:]
    nets += quiet

    # compensation caps stacked right of the channel, each pair's top plates joined in its gap
    x = right + 2.0 + 0.7 * len(nets) + 3.0
    small, large = unit("cmim", 13.9, 13.9), unit("cmim", 40, 40)
    gap = 6.0
    caps = [(large, "sp"), (small, "fp"), (small, "fn"), (large, "sn")]
    bottoms, y = [], 0.0
    for device, plate in caps:
        cell.place(device, x, y)
        size = device.activ[2] - device.activ[0]
        yc = y + size / 2
        cell.rect((METAL[5], 0), x - 2.6, yc - 0.5, x - 0.5, yc + 0.5)
        cell.via(x - 2.2, yc, 4, 5)
        tracks.append((plate, yc, None))
        bottoms.append((y, y + size))
        y += size + gap
    for lower, upper, net in ((0, 1, "outp"), (2, 3, "outn")):
        middle = bottoms[lower][1] + gap / 2
        cell.rect(TOPMETAL, x + 5.0, bottoms[lower][1] - 2.0, x + 9.0, bottoms[upper][0] + 2.0)
        cell.rect(TOPMETAL, x + 1.0, middle - 0.82, x + 9.0, middle + 0.82)
        cell.rect(TOPVIA, x + 1.59, middle - 0.21, x + 2.01, middle + 0.21)
        cell.rect((METAL[5], 0), x - 2.6, middle - 0.31, x + 2.11, middle + 0.31)
        cell.via(x - 2.2, middle, 4, 5)
        tracks.append((net, middle, None))

    channel(cell, tracks, nets, right, ["inp", "inn", "outp", "outn", "cmc", "cal", "done", "ib", "vdd", "vss"], x - 2.2)
    return cell


CELLS = {"mixer_quad": mixer_quad, "ota": ota, "cmfb": cmfb}


def picture(gds, png):
    import klayout.lay as klay

    view = klay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds)
    view.load_layer_props(KIT + "/../tech/sg13g2.lyp")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 800, 400)


def main():
    args = sys.argv[1:]
    if args[0] == "--png":
        docs, out, names = args[1], args[2], args[3:]
        for name in names:
            picture(os.path.join(out, name + ".gds"), os.path.join(docs, "layout_" + name + ".png"))
        return
    out, names = args[0], args[1:] or list(CELLS)
    os.makedirs(out, exist_ok=True)
    for name in names:
        layout = Layout(name)
        cell = CELLS[name](layout)
        layout.lib.remove(*[c for c in layout.lib.cells if c not in cell.cell.dependencies(True) and c is not cell.cell])
        layout.lib.write_gds(os.path.join(out, name + ".gds"))


if __name__ == "__main__":
    main()
