"""Layout of the pump's leaves cp_drv, cp_core and cp_ugb, drawn with klayout.db from the kit's layers.

The kit's KLayout PCell library lacks its Python modules, so every device is drawn from layers here.
"""

import math
import os
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
    "rpm": (86, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "lvtn": (125, 44),
}
TEXT = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

# contacted source/drain length and the rules the drawing leans on
SD = 0.29
ENDCAP = 0.13
BAR_GAP = 0.35
BAR = 0.33
STRAP = 0.30
COLUMN = 0.40
RISER = 1.0


def um(value):
    dbu = round(value * 1000)
    if dbu % 5:
        raise ValueError(f"{value} um is off the 5 nm grid")
    return dbu


def grid(value):
    return math.floor(value * 200 + 0.5) / 200


class Cell:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.rows = []

    def finish(self):
        for row in self.rows:
            row.finish()

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))

    def centred(self, layer, x, y, width, height):
        self.box(layer, grid(x - width / 2), grid(y - height / 2), grid(x - width / 2) + width,
                 grid(y - height / 2) + height)

    def label(self, metal, text, x, y):
        index = self.layout.layer(*TEXT[metal])
        self.cell.shapes(index).insert(db.Text(text, db.Trans(um(grid(x)), um(grid(y)))))

    def cuts(self, layer, size, pitch, x1, y1, x2, y2):
        """An array of square cuts centred in a region."""
        columns = max(1, int((x2 - x1 - size) / pitch + 1e-9) + 1)
        rows = max(1, int((y2 - y1 - size) / pitch + 1e-9) + 1)
        x0 = grid((x1 + x2) / 2 - ((columns - 1) * pitch + size) / 2)
        y0 = grid((y1 + y2) / 2 - ((rows - 1) * pitch + size) / 2)
        for i in range(columns):
            for j in range(rows):
                x, y = grid(x0 + i * pitch), grid(y0 + j * pitch)
                self.box(layer, x, y, x + size, y + size)

    # vias
    def via1(self, x, y):
        self.centred("via1", x, y, 0.15, 0.15)
        self.centred("m1", x, y, 0.26, 0.32)
        self.centred("m2", x, y, 0.32, 0.26)

    def via2(self, x, y):
        self.centred("via2", x, y, 0.20, 0.20)
        self.centred("m2", x, y, 0.37, 0.30)
        self.centred("m3", x, y, 0.40, 0.40)

    def via3(self, x, y):
        self.centred("via3", x, y, 0.20, 0.20)
        self.centred("m3", x, y, 0.50, 0.50)
        self.centred("m4", x, y, 0.50, 0.50)

    def column(self, x, y1, y2, width=COLUMN):
        self.box("m3", grid(x - width / 2), min(y1, y2) - 0.2, grid(x - width / 2) + width, max(y1, y2) + 0.2)

    def poly_contact(self, x1, y1, x2, y2, metal=True):
        """Licons along a poly region, with li, npc and (metal) mcons and metal 1 over them."""
        self.box("poly", x1, y1, x2, y2)
        cx1, cx2 = x1 + 0.05, x2 - 0.05
        cy1, cy2 = y1 + 0.08, y2 - 0.08
        self.cuts("licon", 0.17, 0.40, cx1, cy1, cx2, cy2)
        self.box("npc", cx1 - 0.1, cy1 - 0.1, cx2 + 0.1, cy2 + 0.1)
        self.box("li", x1, y1, x2, y2)
        if metal:
            self.cuts("mcon", 0.17, 0.40, x1, y1, x2, y2)
            self.box("m1", x1, y1, x2, y2)


def tap_ring(cell, kind, x1, y1, x2, y2, width=0.50):
    """A guard ring of tap with licons, li and metal 1 all round; kind 'p' (substrate) or 'n' (well)."""
    implant = "psdm" if kind == "p" else "nsdm"
    sides = [(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
             (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)]
    for sx1, sy1, sx2, sy2 in sides:
        cell.box("tap", sx1, sy1, sx2, sy2)
        cell.box("li", sx1, sy1, sx2, sy2)
        cell.box("m1", sx1, sy1, sx2, sy2)
        cell.box(implant, sx1 - 0.125, sy1 - 0.125, sx2 + 0.125, sy2 + 0.125)
    for sx1, sy1, sx2, sy2 in sides[:2]:
        cell.cuts("licon", 0.17, 0.50, sx1 + 0.2, sy1, sx2 - 0.2, sy2)
        cell.cuts("mcon", 0.17, 0.50, sx1 + 0.2, sy1, sx2 - 0.2, sy2)
    for sx1, sy1, sx2, sy2 in sides[2:]:
        cell.cuts("licon", 0.17, 0.50, sx1, sy1 + width + 0.2, sx2, sy2 - width - 0.2)
        cell.cuts("mcon", 0.17, 0.50, sx1, sy1 + width + 0.2, sx2, sy2 - width - 0.2)
    if kind == "n":
        cell.box("nwell", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)


def contacts(cell, sx, y1, y2):
    """Licons, li and mcons of a source/drain strip over diffusion from y1 to y2; returns the li's ends."""
    cell.cuts("licon", 0.17, 0.34, sx - 0.085, y1 + 0.08, sx + 0.085, y2 - 0.08)
    count = int((y2 - y1 - 0.33) / 0.34 + 1e-9) + 1
    span = (count - 1) * 0.34 + 0.17
    ly1 = grid((y1 + y2) / 2 - span / 2 - 0.08)
    ly2 = grid((y1 + y2) / 2 + span / 2 + 0.08)
    cell.box("li", sx - 0.085, ly1, sx + 0.085, ly2)
    cell.cuts("mcon", 0.17, 0.36, sx - 0.085, ly1, sx + 0.085, ly2)
    return ly1, ly2


def tap_strip(cell, kind, x1, x2, y, width=0.50):
    """A tap across a ring, from one side to the other, so that no diffusion is far from a tap."""
    implant = "psdm" if kind == "p" else "nsdm"
    for layer in ("tap", "li", "m1"):
        cell.box(layer, x1, y, x2, y + width)
    cell.box(implant, x1 - 0.125, y - 0.125, x2 + 0.125, y + width + 0.125)
    cell.cuts("licon", 0.17, 0.50, x1 + 0.7, y, x2 - 0.7, y + width)
    cell.cuts("mcon", 0.17, 0.50, x1 + 0.7, y, x2 - 0.7, y + width)


class Row:
    """A row of gate fingers over islands of diffusion.

    islands is a list of (gates, strips): gates holds each finger's gate ('top:NET' or 'bottom:NET' for
    the gate bar it joins, or 'dummy'), strips each source/drain strip's net. A dummy's gate is tied
    through li to the strip on its outer side, so LVS drops it. Each net has one metal 2 strap along
    the row, at the heights given by straps (nets from the bottom), STRAP wide unless widths says."""

    def __init__(self, cell, kind, length, width, islands, x, y, gap=1.0, straps=None, widths=None):
        self.cell, self.kind, self.length, self.width = cell, kind, length, width
        self.widths = widths or {}
        cell.rows.append(self)
        self.reach = {}
        self.x1, self.y1, self.y2 = x, y, y + width
        pitch = length + SD
        self.strips = {}
        fingers = []
        for gates, nets in islands:
            assert len(nets) == len(gates) + 1
            right = grid(x + len(gates) * pitch + SD)
            cell.box("diff", x, y, right, self.y2)
            for i, net in enumerate(nets):
                self.strips.setdefault(net, []).append(grid(x + SD / 2 + i * pitch))
            for i, gate in enumerate(gates):
                left = grid(x + SD + i * pitch)
                outer = None
                if gate == "dummy":
                    outer = -1 if i == 0 else 1
                    if i not in (0, len(gates) - 1):
                        raise ValueError("dummies stand at island ends")
                fingers.append((left, gate, outer, grid(x + SD / 2 + (i if outer == -1 else i + 1) * pitch)))
            x = grid(right + gap)
        self.x2 = grid(x - gap)
        self.fingers = fingers
        self._implants()
        for net, xs in self.strips.items():
            for sx in xs:
                self._strip(sx)
        self.bars = {}
        for side in ("top", "bottom"):
            nets = {gate.split(":")[1] for _, gate, _, _ in fingers if gate.startswith(side + ":")}
            for net in nets:
                self._bar(side, net)
        for left, gate, outer, strip_x in fingers:
            self._finger(left, gate, outer, strip_x)
        order = straps or sorted(self.strips)
        self.straps = {}
        step = width / len(order)
        for lower, upper in zip(order, order[1:]):
            if step - (self.strap(lower) + self.strap(upper)) / 2 < 0.15:
                raise ValueError(f"row of width {width} too narrow for straps {lower} and {upper}")
        for k, net in enumerate(order):
            sy = grid(y + step * (k + 0.5))
            self.straps[net] = sy
            for sx in self.strips.get(net, []):
                cell.via1(sx, sy)
                self._reach(("strap", net), sx)

    def _implants(self):
        cell, grow = self.cell, 0.125
        implant = "nsdm" if self.kind.startswith("n") else "psdm"
        cell.box(implant, self.x1 - grow, self.y1 - grow, self.x2 + grow, self.y2 + grow)
        if self.kind.endswith("lvt"):
            cell.box("lvtn", self.x1 - 0.18, self.y1 - 0.18, self.x2 + 0.18, self.y2 + 0.18)

    def _strip(self, sx):
        ly1, ly2 = contacts(self.cell, sx, self.y1, self.y2)
        self.cell.box("m1", sx - 0.13, min(self.y1, ly1 - 0.06), sx + 0.13, max(self.y2, ly2 + 0.06))

    def _bar_y(self, side):
        if side == "top":
            return grid(self.y2 + BAR_GAP), grid(self.y2 + BAR_GAP + BAR)
        return grid(self.y1 - BAR_GAP - BAR), grid(self.y1 - BAR_GAP)

    def _bar(self, side, net):
        lefts = [left for left, gate, _, _ in self.fingers if gate == f"{side}:{net}"]
        by1, by2 = self._bar_y(side)
        x1, x2 = min(lefts), max(lefts) + self.length
        self.cell.poly_contact(x1, by1, x2, by2, metal=False)
        self.cell.cuts("mcon", 0.17, 0.40, x1, by1, x2, by2)
        self.reach[("bar", net)] = [x1, x2]
        self.bars[net] = grid((by1 + by2) / 2)

    def _finger(self, left, gate, outer, strip_x):
        cell, right = self.cell, left + self.length
        top, bottom = grid(self.y2 + ENDCAP), grid(self.y1 - ENDCAP)
        if gate.startswith("top:"):
            top = self._bar_y("top")[1]
        elif gate.startswith("bottom:"):
            bottom = self._bar_y("bottom")[0]
        cell.box("poly", left, bottom, right, top)
        if gate != "dummy":
            return
        # dummy: a poly head below the row, tied by li to the outer strip
        hy1, hy2 = self._bar_y("bottom")
        head = max(self.length, BAR)
        hx1, hx2 = (right - head, right) if outer == -1 else (left, left + head)
        cell.poly_contact(hx1, hy1, hx2, hy2, metal=False)
        cell.box("poly", left, hy1, right, self.y1)
        lx1, lx2 = sorted((strip_x, (hx1 + hx2) / 2))
        cell.box("li", grid(lx1 - 0.085), hy1, grid(lx2 + 0.085), hy2)
        cell.box("li", strip_x - 0.085, hy1, strip_x + 0.085, grid(self.y1 + self.width / 2))

    def _reach(self, key, x):
        span = self.reach.setdefault(key, [x, x])
        span[0], span[1] = min(span[0], x), max(span[1], x)

    def strap(self, net):
        return self.widths.get(net, STRAP)

    def drop(self, net, x):
        """Via 2 from this row's strap of net at x."""
        self._reach(("strap", net), x)
        self.cell.via2(x, self.straps[net])

    def feed(self, net, x, width=RISER):
        """Via 2 across this row's strap of net from a metal 3 riser of the given width at x."""
        sy, half = self.straps[net], self.strap(net) / 2
        self._reach(("strap", net), grid(x - width / 2))
        self._reach(("strap", net), grid(x + width / 2))
        self.cell.cuts("via2", 0.20, 0.40, x - width / 2 + 0.1, sy - half + 0.1,
                       x + width / 2 - 0.1, sy + half - 0.1)
        self.cell.box("m3", grid(x - width / 2), grid(sy - half), grid(x + width / 2), grid(sy + half))

    def drop_gate(self, net, x):
        """Via 1 and via 2 from this row's gate bar of net at x."""
        self._reach(("bar", net), x)
        self.cell.via1(x, self.bars[net])
        self.cell.centred("m2", x, self.bars[net], 0.37, 0.37)
        self.cell.via2(x, self.bars[net])

    def extend(self, net, x):
        self._reach(("strap", net), x)

    def extend_gate(self, net, x):
        self._reach(("bar", net), x)

    def finish(self):
        """Straps and gate bars, each as long as its vias need."""
        for (kind, net), (x1, x2) in self.reach.items():
            if kind == "strap":
                sy, half = self.straps[net], self.strap(net) / 2
                self.cell.box("m2", grid(x1 - 0.2), grid(sy - half), grid(x2 + 0.2), grid(sy + half))
            else:
                by = self.bars[net]
                self.cell.box("m1", grid(x1 - 0.2), by - BAR / 2, grid(x2 + 0.2), by + BAR / 2)

    @property
    def top(self):
        return self._bar_y("top")[1]

    @property
    def bottom(self):
        return self._bar_y("bottom")[0]


def resistor(cell, x, y, length):
    """res_high_po w = 0.69, one straight horizontal segment with a 0.19 x 2.0 licon slot in each head.

    Every head adds the model's contact resistance, so a resistor is never split. Returns the heads'
    li centres, left and right."""
    w, head = 0.69, 2.08
    cell.box("poly", x - head, y, x + length + head, y + w)
    cell.box("polyres", x, y, x + length, y + w)
    for cx1, cx2 in ((x - 2.0, x), (x + length, x + length + 2.0)):
        cell.box("licon", cx1, y + 0.25, cx2, y + 0.44)
        cell.box("li", cx1 - 0.08, y + 0.17, cx2 + 0.08, y + 0.52)
    cell.box("rpm", x - head - 0.2, y - 0.29, x + length + head + 0.2, y + w + 0.29)
    cell.box("psdm", x - head - 0.11, y - 0.11, x + length + head + 0.11, y + w + 0.11)
    cell.box("npc", x - head - 0.095, y - 0.095, x + length + head + 0.095, y + w + 0.095)
    centre = grid(y + w / 2)
    return (grid(x - 1.0), centre), (grid(x + length + 1.0), centre)


def li_to_m2(cell, x, y):
    cell.centred("mcon", x, y, 0.17, 0.17)
    cell.via1(x, y)


def mim(cell, x, y, width, length):
    """cap_mim_m3_1: capm on a metal 3 bottom plate, metal 4 top plate through via 3."""
    cell.box("capm", x, y, x + width, y + length)
    cell.box("m3", x - 0.3, y - 0.3, x + width + 0.3, y + length + 0.3)
    cell.cuts("via3", 0.20, 1.20, x + 0.4, y + 0.4, x + width - 0.4, y + length - 0.4)
    cell.box("m4", x + 0.2, y + 0.2, x + width - 0.2, y + length - 0.2)


def paired(pattern, drains, gates, source):
    """Fingers in pairs about a drain strip, sharing source strips, one letter of pattern a pair, with a
    dummy at each end."""
    fingers, strips = ["dummy"], [source, source]
    for letter in pattern:
        fingers += [gates[letter]] * 2
        strips += [drains[letter], source]
    return fingers + ["dummy"], strips + [source]


def row_width(length, islands, gap=1.0):
    return sum(len(gates) * length + (len(gates) + 1) * SD for gates, _ in islands) + gap * (len(islands) - 1)


def centred_row(cell, kind, length, width, islands, y, straps=None, gap=1.0, widths=None):
    x = grid(-row_width(length, islands, gap) / 2)
    return Row(cell, kind, length, width, islands, x, y, gap=gap, straps=straps, widths=widths)


def stack(cell, x, y):
    """Via 1 and via 2 on metal 1 at (x, y) up to a metal 3 pad."""
    cell.via1(x, y)
    cell.centred("m2", x, y, 0.37, 0.37)
    cell.via2(x, y)
    cell.centred("m3", x, y, 0.5, 0.5)


def port(cell, name, x, y, metal="m3"):
    cell.label(metal, name, x, y)


def line(cell, x1, x2, y):
    cell.box("m2", grid(min(x1, x2) - 0.2), y - STRAP / 2, grid(max(x1, x2) + 0.2), y + STRAP / 2)


def cp_core(layout):
    c = Cell(layout, "cp_core")
    above = 0.5 + 0.5 + 0.5 + 0.68

    # sink: NMOS units (the buffer's two copies beside XMN2), cascodes and S3/S4 in the substrate ring
    units = paired("oooooB2Booooo", {"o": "ns", "2": "n2", "B": "ibuf"}, {key: "top:nb" for key in "o2B"}, "vss")
    d = centred_row(c, "nfet", 8, 16, [units], 0.0, straps=["vss", "ns", "n2", "ibuf"],
                    widths={"vss": 2.0})
    sub_x = (grid(d.x1 - 1.5), grid(d.x2 + 1.5))
    tap_strip(c, "p", *sub_x, grid(d.top + 0.5))
    gates = {"o": "top:ncas", "2": "top:ncas"}
    cascodes = [paired("ooooo", {"o": "snk"}, gates, "ns"), paired("2", {"2": "nb"}, gates, "n2"),
                paired("ooooo", {"o": "snk"}, gates, "ns")]
    e = centred_row(c, "nfet_lvt", 0.5, 2, cascodes, grid(d.top + above), straps=["ns", "snk", "n2", "nb"])
    switches = paired("3443", {"3": "out", "4": "idle"}, {"3": "top:dnp", "4": "bottom:dnn"}, "snk")
    f = centred_row(c, "nfet", 0.35, 2.5, [switches], grid(e.top + 1.2 + 0.68), straps=["snk", "out", "idle"])

    # RN and RP beside the cascodes and switches, each one straight segment; the right heads return in
    # metal 2 above their resistor
    ry = grid(d.top + 6.0)
    rn = resistor(c, 20.0, ry, 68.0)
    rp = resistor(c, 20.0, grid(ry + 2.5), 28.0)
    links = [(rn[0], "ncas", 14.5, None), (rn[1], "nb", 16.5, 1.0),
             (rp[0], "pg", 13.5, None), (rp[1], "iref", 15.5, 1.0)]
    ends = {}
    for (px, py), net, cx, rise in links:
        li_to_m2(c, px, py)
        ly = grid(py + rise) if rise else py
        if rise:
            c.box("m2", px - 0.15, py, px + 0.15, ly)
        line(c, cx, px, ly)
        c.via2(cx, ly)
        ends[net] = ly
    sub = (sub_x[0], grid(d.bottom - 1.5), sub_x[1], grid(max(f.top, ends["iref"] + 0.15) + 1.0 + 0.5))
    tap_ring(c, "p", *sub)

    # source: S1/S2, cascodes and four rows of PMOS units in the well ring, taps between the rows
    well_bottom = grid(sub[3] + 1.5)
    switches = paired("1221", {"1": "out", "2": "idle"}, {"1": "top:upn", "2": "bottom:upp"}, "src")
    s = centred_row(c, "pfet_lvt", 0.35, 3.5, [switches], grid(well_bottom + 0.5 + 1.0 + 0.68),
                    straps=["src", "out", "idle"])
    gates = {key: "top:iref" for key in "o12"}
    cascodes = [paired("ooooo", {"o": "src"}, gates, "ps"), paired("1", {"1": "pg"}, gates, "p1"),
                paired("2", {"2": "ncas"}, gates, "p2"), paired("ooooo", {"o": "src"}, gates, "ps")]
    b = centred_row(c, "pfet", 0.5, 10, cascodes, grid(s.top + 1.2 + 0.68),
                    straps=["ps", "src", "p1", "pg", "p2", "ncas"])
    drains = {"o": "ps", "1": "p1", "2": "p2"}
    gates = {key: "top:pg" for key in "o12"}
    mirrors, below = [], b
    for pattern in ("ooooo12ooooo", "ooooo21ooooo", "ooooo21ooooo", "ooooo12ooooo"):
        row = centred_row(c, "pfet", 6, 15, [paired(pattern, drains, gates, "vdd")], grid(below.top + above),
                          straps=["vdd", "ps", "p1", "p2"], widths={"vdd": 2.0})
        mirrors.append(row)
        below = row
    well = (sub[0], well_bottom, sub[2], grid(below.top + 1.0 + 0.5))
    tap_ring(c, "n", *well)
    for row in mirrors:
        tap_strip(c, "n", well[0], well[2], grid(row.bottom - 1.0))
    highest = mirrors[-1]

    # supplies, each strap fed near both ends of its row
    for x in (-95.0, 95.0):
        stack(c, x, sub[1] + 0.25)
        d.feed("vss", x)
        c.column(x, sub[1] + 0.25, d.straps["vss"], RISER)
    c.box("m3", -95.5, sub[1], 95.5, sub[1] + 2.0)
    port(c, "vss", -95.0, sub[1] + 0.25)

    # the output and bias columns cross the well's bottom in metal 3, so vdd's risers are joined in metal 4
    for x in (-75.0, 75.0):
        stack(c, x, well[1] + 0.25)
        for row in mirrors:
            row.feed("vdd", x)
        c.column(x, well[1] + 0.2, highest.straps["vdd"], RISER)
        c.cuts("via3", 0.20, 0.40, x - 0.4, well[1] + 0.1, x + 0.4, well[1] + 1.9)
    c.box("m4", -75.5, well[1], 75.5, well[1] + 2.0)
    port(c, "vdd", -75.0, well[1] + 0.25)

    # mirror drains to the cascodes
    for net, x in (("ps", -6.0), ("p1", -5.0), ("p2", 5.0), ("ps", 6.0)):
        for row in mirrors + [b]:
            row.drop(net, x)
        c.column(x, b.straps[net], highest.straps[net])

    # bias lines
    for row in mirrors:
        row.drop_gate("pg", 13.5)
    b.drop("pg", 13.5)
    c.column(13.5, ends["pg"], highest.bars["pg"])
    b.extend_gate("iref", 15.5)
    b.drop_gate("iref", 15.5)
    c.column(15.5, ends["iref"], b.bars["iref"])
    port(c, "iref", 15.5, b.bars["iref"])
    b.drop("ncas", 14.5)
    e.extend_gate("ncas", 14.5)
    e.drop_gate("ncas", 14.5)
    c.column(14.5, e.bars["ncas"], b.straps["ncas"])
    e.extend("nb", 16.5)
    e.drop("nb", 16.5)
    d.drop_gate("nb", 16.5)
    c.column(16.5, d.bars["nb"], ends["nb"])
    d.drop("ibuf", 8.0)
    c.column(8.0, d.straps["ibuf"] - 0.2, d.straps["ibuf"] + 0.2)
    port(c, "ibuf", 8.0, d.straps["ibuf"])

    # cascodes, switches and outputs
    for net, x, upper, lower in (("src", -2.0, b, s), ("out", -1.0, s, f), ("idle", 1.0, s, f),
                                 ("snk", 2.0, f, e), ("ns", -6.0, e, d), ("n2", 6.0, e, d)):
        upper.drop(net, x)
        lower.drop(net, x)
        c.column(x, lower.straps[net], upper.straps[net])
    port(c, "out", -1.0, s.straps["out"])
    port(c, "idle", 1.0, s.straps["idle"])
    for row, net, x in ((s, "upn", -5.0), (s, "upp", -5.0), (f, "dnp", 5.0), (f, "dnn", 5.0)):
        row.extend_gate(net, x)
        stack(c, x, row.bars[net])
        port(c, net, x, row.bars[net])
    return c


def cp_ugb(layout):
    c = Cell(layout, "cp_ugb")

    # mirror XM3/XM4 in two rows, crossed; XM5 above them
    drains, gates = {"A": "a", "B": "b"}, {"A": "top:a", "B": "top:a"}
    m3 = centred_row(c, "nfet_lvt", 4, 2, [paired("AB", drains, gates, "vss")], 0.0, straps=["vss", "a", "b"],
                     widths={"vss": 0.6})
    m4 = centred_row(c, "nfet_lvt", 4, 2, [paired("BA", drains, gates, "vss")], grid(m3.top + 1.2 + 0.68),
                     straps=["vss", "a", "b"], widths={"vss": 0.6})
    m5 = centred_row(c, "nfet_lvt", 1, 6, [paired("5555", {"5": "out"}, {"5": "top:b"}, "vss")],
                     grid(m4.top + 1.2 + 0.68), straps=["vss", "out"], widths={"vss": 2.0})
    sub = (grid(m3.x1 - 1.5), grid(m3.bottom - 1.5), grid(m3.x2 + 1.5), grid(m5.top + 1.5))
    tap_ring(c, "p", *sub)

    # bias row: pull-up, the copy's diode and the tail on icopy, the bias block's diode and the tail's
    # standing share on ibias; then the input pair, ABBA four times
    well_bottom = grid(sub[3] + 1.5)
    drains = {"o": "out", "C": "icopy", "T": "tail", "B": "ibias", "S": "tail"}
    gates = {"o": "top:icopy", "C": "top:icopy", "T": "top:icopy", "B": "bottom:ibias", "S": "bottom:ibias"}
    bias = centred_row(c, "pfet_lvt", 1, 10, [paired("ooooooooooCTBBSBBTCoooooooooo", drains, gates, "vdd")],
                       grid(well_bottom + 0.5 + 1.0 + 0.68), straps=["vdd", "out", "ibias", "tail", "icopy"],
                       widths={"vdd": 1.4})
    pair = centred_row(c, "pfet_lvt", 1, 20, [paired("ABBA" * 4, {"A": "a", "B": "b"},
                                                        {"A": "top:out", "B": "bottom:inp"}, "tail")],
                       grid(bias.top + 2.18), straps=["tail", "a", "b"])
    well = (grid(bias.x1 - 1.5), well_bottom, grid(bias.x2 + 1.5), grid(pair.top + 1.5))
    tap_ring(c, "n", *well)
    tap_strip(c, "n", well[0], well[2], grid(pair.bottom - 1.0))

    # RZ between the rings and the capacitors; CO below, CC above
    out_y = grid(sub[1] + 38.0)
    rz_x = grid(well[2] + 3.0 + 2.08)
    rz = resistor(c, rz_x, grid(out_y - 0.345), 9.5)
    cx = grid(rz_x + 9.5 + 2.08 + 3.0)
    mim(c, cx, sub[1], 30, 30)
    cc_y = grid(sub[1] + 30 + 3.0)
    mim(c, cx, cc_y, 22, 22)

    # supplies, each strap fed on both sides of its row's centre
    for x in (-3.0, 3.0):
        stack(c, x, sub[1] + 0.25)
        for row in (m3, m4, m5):
            row.feed("vss", x)
        c.column(x, sub[1] + 0.25, m5.straps["vss"], RISER)
    c.box("m3", -3.5, sub[1], 3.5, sub[1] + 1.0)
    port(c, "vss", -3.0, sub[1] + 0.25)
    stack(c, sub[2] - 0.25, sub[1] + 15.0)
    c.box("m3", sub[2] - 0.5, sub[1] + 14.75, cx, sub[1] + 15.25)

    # vdd's risers are joined in metal 4 under the columns of a, b and out
    for x in (-11.0, 11.0):
        stack(c, x, well[1] + 0.25)
        bias.feed("vdd", x)
        c.column(x, well[1] + 0.2, bias.straps["vdd"], RISER)
        c.cuts("via3", 0.20, 0.40, x - 0.4, well[1] + 0.1, x + 0.4, well[1] + 1.9)
    c.box("m4", -11.5, well[1], 11.5, well[1] + 2.0)
    port(c, "vdd", -11.0, well[1] + 0.25)

    # bias lines
    bias.drop("icopy", 7.0)
    bias.drop_gate("icopy", 7.0)
    c.column(7.0, bias.straps["icopy"], bias.bars["icopy"])
    port(c, "icopy", 7.0, bias.bars["icopy"])
    bias.drop("ibias", -7.0)
    bias.drop_gate("ibias", -7.0)
    c.column(-7.0, bias.bars["ibias"], bias.straps["ibias"])
    port(c, "ibias", -7.0, bias.bars["ibias"])

    # first stage
    for row in (m3, m4):
        row.drop("a", -1.0)
        row.drop_gate("a", -1.0)
    pair.drop("a", -1.0)
    c.column(-1.0, m3.straps["a"], pair.straps["a"])
    for row in (m3, m4, pair):
        row.drop("b", 1.0)
    m5.drop_gate("b", 1.0)
    c.via3(1.0, grid(cc_y + 11.0))
    c.box("m4", 1.0, cc_y + 10.5, cx + 1.0, cc_y + 11.5)
    c.column(1.0, m3.straps["b"], max(pair.straps["b"], grid(cc_y + 11.0)))
    for row in (bias, pair):
        row.drop("tail", -5.0)
    c.column(-5.0, bias.straps["tail"], pair.straps["tail"])
    stack(c, -9.0, pair.bars["inp"])
    port(c, "inp", -9.0, pair.bars["inp"])

    # output: XM5, XM6, XM1's gate, RZ to CC's bottom plate, and CO's top plate
    for row in (m5, bias):
        row.drop("out", 3.0)
    pair.drop_gate("out", 3.0)
    c.column(3.0, m5.straps["out"], pair.bars["out"])
    for (hx, hy), x1, x2 in ((rz[0], 3.0, rz[0][0]), (rz[1], rz[1][0], cx)):
        li_to_m2(c, hx, hy)
        c.via2(hx, hy)
        c.box("m3", x1, out_y - 0.5, x2, out_y + 0.5)
    co_y = grid(sub[1] + 25.0)
    c.via3(3.0, co_y)
    c.box("m4", 3.0, co_y - 0.5, cx + 1.0, co_y + 0.5)
    port(c, "out", 3.0, out_y)
    return c


# cp_drv: each stage an inverter whose fingers run from the NMOS row up to the PMOS row; the gap between
# the rows holds the gate bars and one metal 2 track a net
GAP_TOP = 5.2
VSS_RAIL = (-3.4, -2.7)
VDD_RAIL = (10.1, 10.8)
TRACKS = {"p1": 1.2, "n1": 1.2, "p2": 1.7, "n2": 1.7, "outp": 2.2, "outn": 2.2, "p3": 2.7, "n3": 3.2, "in": 3.7}


def stage_width(fingers, length=0.15):
    return grid(fingers * length + (fingers + 1) * SD)


def gate_pad(c, x, y1, y2, to_y):
    c.poly_contact(grid(x - 0.165), y1, grid(x + 0.165), y2)
    c.box("m1", x - 0.13, min(y1, to_y - 0.16), x + 0.13, max(y2, to_y + 0.16))


def inverter(c, xl, fingers, wn, wp, gate, out, pad):
    length, pitch = 0.15, 0.15 + SD
    xr = grid(xl + stage_width(fingers))
    c.box("diff", xl, -wn, xr, 0)
    c.box("diff", xl, GAP_TOP, xr, GAP_TOP + wp)
    for i in range(fingers):
        fx = grid(xl + SD + i * pitch)
        c.box("poly", fx, -wn - ENDCAP, fx + length, GAP_TOP + wp + ENDCAP)
    for i in range(fingers + 1):
        sx = grid(xl + SD / 2 + i * pitch)
        contacts(c, sx, -wn, 0)
        contacts(c, sx, GAP_TOP, GAP_TOP + wp)
        if i % 2 == 0:
            c.box("m1", sx - 0.13, VSS_RAIL[1], sx + 0.13, 0)
            c.box("m1", sx - 0.13, GAP_TOP, sx + 0.13, VDD_RAIL[0])
        else:
            c.box("m1", sx - 0.13, -wn, sx + 0.13, GAP_TOP + wp)
            c.via1(sx, TRACKS[out])
    pad_x = grid(xl - 0.6) if pad == "left" else grid(xr + 0.6)
    first, last = grid(xl + SD), grid(xl + SD + (fingers - 1) * pitch + length)
    c.box("poly", min(pad_x - 0.165, first), BAR_GAP, max(pad_x + 0.165, last), BAR_GAP + BAR)
    gate_pad(c, pad_x, BAR_GAP, BAR_GAP + BAR, TRACKS[gate])
    c.via1(pad_x, TRACKS[gate])
    return xr, pad_x


def pass_gate(c, xl, wn, wp):
    """Always-on pass gate, NMOS gate to vdd and PMOS gate to vss, pads on its right."""
    length, pitch = 0.15, 0.15 + SD
    xr = grid(xl + stage_width(2))
    c.box("diff", xl, -wn, xr, 0)
    c.box("diff", xl, GAP_TOP, xr, GAP_TOP + wp)
    low, high = (BAR_GAP, BAR_GAP + BAR), (GAP_TOP - BAR_GAP - BAR, GAP_TOP - BAR_GAP)
    for i in range(2):
        fx = grid(xl + SD + i * pitch)
        c.box("poly", fx, -wn - ENDCAP, fx + length, low[1])
        c.box("poly", fx, high[0], fx + length, GAP_TOP + wp + ENDCAP)
    for i, net in enumerate(("n1", "in", "n1")):
        sx = grid(xl + SD / 2 + i * pitch)
        contacts(c, sx, -wn, 0)
        contacts(c, sx, GAP_TOP, GAP_TOP + wp)
        c.box("m1", sx - 0.13, -wn, sx + 0.13, GAP_TOP + wp)
        c.via1(sx, TRACKS[net])
    first = grid(xl + SD)
    for (y1, y2), pad_x, rail in ((low, grid(xr + 0.6), VDD_RAIL[0]), (high, grid(xr + 1.3), VSS_RAIL[1])):
        c.box("poly", first, y1, pad_x + 0.165, y2)
        gate_pad(c, pad_x, y1, y2, rail)
    return xr


def cp_drv(layout):
    c = Cell(layout, "cp_drv")

    # true chain on the left, its pads on the left; complement chain mirrored on the right
    true_chain = [(2, 1.26, 2.52, "in", "p1"), (2, 1.92, 3.84, "p1", "p2"), (4, 1.44, 2.88, "p2", "p3"),
                  (4, 1.26, 2.52, "n3", "p3"), (4, 2.16, 4.32, "p3", "outp")]
    complement = [(4, 2.16, 4.32, "n3", "outn"), (4, 1.26, 2.52, "p3", "n3"), (4, 1.44, 2.88, "n2", "n3"),
                  (2, 1.92, 3.84, "n1", "n2")]
    half = sum(stage_width(fingers) for fingers, *_ in true_chain) + 1.2 * (len(true_chain) - 1) + 0.6
    pins = {}
    x = grid(-half)
    for fingers, wn, wp, gate, out in true_chain:
        xr, pad_x = inverter(c, x, fingers, wn, wp, gate, out, "left")
        pins.setdefault(gate, []).append(pad_x)
        pins.setdefault(out, []).extend([x + SD / 2, xr - SD / 2])
        x = grid(xr + 1.2)
    x = 0.6
    for fingers, wn, wp, gate, out in complement:
        xr, pad_x = inverter(c, x, fingers, wn, wp, gate, out, "right")
        pins.setdefault(gate, []).append(pad_x)
        pins.setdefault(out, []).extend([x + SD / 2, xr - SD / 2])
        x = grid(xr + 1.2)
    xr = pass_gate(c, x, 1.26, 2.52)
    pins["in"].append(x + SD / 2 + 0.44)
    pins["n1"].extend([x + SD / 2, xr - SD / 2])
    for net, xs in pins.items():
        line(c, min(xs), max(xs), TRACKS[net])

    # rails with their taps, wells and implants
    left, right = grid(-half - 1.0), grid(xr + 2.0)
    for (y1, y2), kind in ((VSS_RAIL, "p"), (VDD_RAIL, "n")):
        c.box("tap", left, y1 + 0.1, right, y2 - 0.1)
        c.box("li", left, y1 + 0.1, right, y2 - 0.1)
        c.box("m1", left, y1, right, y2)
        c.cuts("licon", 0.17, 0.50, left + 0.2, y1 + 0.1, right - 0.2, y2 - 0.1)
        c.cuts("mcon", 0.17, 0.50, left + 0.2, y1 + 0.1, right - 0.2, y2 - 0.1)
        c.box("psdm" if kind == "p" else "nsdm", left - 0.125, y1 - 0.025, right + 0.125, y2 + 0.025)
    c.box("nwell", left - 0.2, GAP_TOP - 0.7, right + 0.2, VDD_RAIL[1] + 0.2)
    c.box("nsdm", -half - 0.125, -2.16 - 0.125, xr + 0.125, 0.125)
    c.box("psdm", -half - 0.125, GAP_TOP - 0.125, xr + 0.125, GAP_TOP + 4.32 + 0.125)

    port(c, "vss", 0.0, sum(VSS_RAIL) / 2, "m1")
    port(c, "vdd", 0.0, sum(VDD_RAIL) / 2, "m1")
    for net in ("in", "outp", "outn"):
        port(c, net, pins[net][0] + (0.3 if net == "in" else 0.0), TRACKS[net], "m2")
    return c


def build(folder, draws=(cp_drv, cp_core, cp_ugb)):
    """Each drawing as its own top cell in FOLDER/CELL.gds."""
    os.makedirs(folder, exist_ok=True)
    for draw in draws:
        layout = db.Layout()
        layout.dbu = 0.001
        cell = draw(layout)
        cell.finish()
        layout.write(os.path.join(folder, cell.cell.name + ".gds"))


# layers of the plot, lowest first, with their colours
PLOT = [("nwell", 0xd8c890), ("diff", 0x3f9f3f), ("tap", 0x1f6f1f), ("poly", 0xd0342c), ("polyres", 0x7a1010),
        ("m1", 0x2f5fd0), ("m2", 0x9a4fc0), ("m3", 0xe08a1e), ("capm", 0x505050), ("m4", 0xa0a0a0)]
SCALE = (200, 0)
THICK_OXIDE = (75, 20)


def plot(folder, png, names=("cp_drv", "cp_ugb", "cp_core")):
    """The leaves side by side from their GDS, with a 20 um bar; prints each leaf's area."""
    import klayout.lay as lay

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("leaves")
    x = height = 0.0
    for name in names:
        part = db.Layout()
        part.read(os.path.join(folder, name + ".gds"))
        cell = layout.create_cell(name)
        cell.copy_tree(part.top_cell())
        box = cell.dbbox()
        print(f"{name}: {box.width():.2f} x {box.height():.2f} um = {box.width() * box.height():.0f} um2")
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        label = layout.layer(*SCALE)
        top.shapes(label).insert(db.DText(f"{name} {box.width() * box.height():.0f} um2", db.DTrans(x, -7)))
        x += box.width() + 30
        height = max(height, box.height())
    bar = layout.layer(*SCALE)
    top.shapes(bar).insert(db.DBox(0, -15, 20, -14))
    top.shapes(bar).insert(db.DText("20 um", db.DTrans(23, -16.5)))

    view = lay.LayoutView()
    view.load_layout_object = None
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.cellview(index).cell = view.cellview(index).layout().cell("leaves")
    for layer, colour in PLOT + [("hvi", 0xc000c0), ("scale", 0x000000)]:
        number, datatype = {"scale": SCALE, "hvi": THICK_OXIDE}.get(layer) or LAYERS[layer]
        properties = lay.LayerPropertiesNode()
        properties.source = f"{number}/{datatype}@1"
        properties.fill_color = properties.frame_color = colour
        properties.dither_pattern = 0 if layer in ("diff", "tap", "polyres", "capm", "scale") else 1 if layer == "hvi" else 5
        properties.width = 2 if layer == "hvi" else 1
        view.insert_layer(view.end_layers(), properties)
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-visible", "true"),
                       ("text-color", "#000000"), ("text-font", "1"), ("default-text-size", "4")):
        view.set_config(key, value)
    view.max_hier()
    view.zoom_box(db.DBox(-4, -20, x - 26, height + 3))
    view.save_image(png, 1500, round(1500 * (height + 23) / (x - 22)))


if __name__ == "__main__":
    arguments = sys.argv[1:]
    if arguments[:1] == ["--plot"]:
        plot(arguments[1], arguments[2], *([arguments[3:]] if arguments[3:] else []))
    else:
        build(arguments[0] if arguments else "build/gds")
