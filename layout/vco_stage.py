"""Layout of the ring's delay cell vco_stage, drawn with klayout.db from the kit's layers by cp.py's primitives.

The band legs fill the unit rows at the bottom, each leg in its own column with its switch above it, the always-on
tail runs in one row under the input pair, and the loads sit in the n-well above the pair. The supplies, ntail and
the band lines cross the whole cell in metal 4 so that four stages abut in a row.
"""

import sys

from cp import SD, Cell, Row, build, centred_row, grid, paired, port, row_width, stack, tap_ring, tap_strip

# units of XMT, XL0, XL1 and XL2, and fingers of XS0, XS1 and XS2, as m in the schematic
XMT = 28
XL0, XL1, XL2 = 13, 26, 52
XS0, XS1, XS2 = 1, 2, 4

LEG_ROWS = 3
UNIT = 1.5
ROW_STEP = 2.18
RING_GAP = 1.8
EDGE = 0.4
BAR_MIN = 0.55


def deal(counts, rows):
    """Each leg's units over the rows two at a time, to the row that has fewest so far, then an odd one.

    Even shares start and end on vss, so a leg has as few drain strips as its count allows."""
    table = [{net: 0 for net in counts} for _ in range(rows)]
    for net, count in counts.items():
        for _ in range(count // 2):
            min(table, key=lambda row: sum(row.values()))[net] += 2
    for net, count in counts.items():
        if count % 2:
            min(table, key=lambda row: sum(row.values()))[net] += 1
    return table


def units(groups):
    """Tail units on ntail in pairs about drain strips, in islands with no dummies.

    The legs and the always-on tail are coarse current steps of long units, so they need no matching dummies, and a
    dummy would load tl or a leg node. An island that starts with an odd group starts on that group's drain, so the
    group ends on vss; a group that ends on its drain ends its island."""
    islands, gates, strips = [], [], []
    for drain, count in groups:
        if strips and strips[-1] != "vss":
            islands.append((gates, strips))
            gates, strips = [], []
        if not strips:
            strips = [drain if count % 2 else "vss"]
        for _ in range(count):
            gates.append("top:ntail")
            strips.append(drain if strips[-1] == "vss" else "vss")
    islands.append((gates, strips))
    return islands


def rail(c, x1, x2, y1, y2):
    """Metal 2 to metal 4 over one rectangle, joined by arrays of vias."""
    for metal in ("m2", "m3", "m4"):
        c.box(metal, x1, y1, x2, y2)
    for via in ("via2", "via3"):
        c.cuts(via, 0.20, 0.5, x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)


class SwitchRow(Row):
    """A row whose gate bars are never narrower than a contacted bar, for a single finger."""

    def _bar(self, side, net):
        lefts = [left for left, gate, _, _ in self.fingers if gate == f"{side}:{net}"]
        if max(lefts) + self.length - min(lefts) >= BAR_MIN:
            return super()._bar(side, net)
        centre = grid((min(lefts) + max(lefts) + self.length) / 2)
        x1 = grid(centre - BAR_MIN / 2)
        by1, by2 = self._bar_y(side)
        self.cell.poly_contact(x1, by1, x1 + BAR_MIN, by2, metal=False)
        self.cell.cuts("mcon", 0.17, 0.40, x1, by1, x1 + BAR_MIN, by2)
        self.reach[("bar", net)] = [x1, x1 + BAR_MIN]
        self.bars[net] = grid((by1 + by2) / 2)


class LoadRow(Row):
    """A row whose gates join their net at short bars: each run of fingers on one gate gets its own bar of poly and
    li, tied by li to the nearest drain strip of that net, so that no long gate bar runs over the well."""

    def _bar(self, side, net):
        by1, by2 = self._bar_y(side)
        self.bars[net] = grid((by1 + by2) / 2)
        pitch = self.length + SD
        runs = []
        for left in sorted(left for left, gate, _, _ in self.fingers if gate == f"{side}:{net}"):
            if runs and left - runs[-1][1] < pitch + 0.001:
                runs[-1][1] = left
            else:
                runs.append([left, left])
        middle = grid((self.y1 + self.y2) / 2)
        for first, last in runs:
            x1, x2 = first, grid(last + self.length)
            self.cell.poly_contact(x1, by1, x2, by2, metal=False)
            strip = min(self.strips[net], key=lambda sx: abs(sx - (x1 + x2) / 2))
            self.cell.box("li", min(x1, grid(strip - 0.085)), by1, max(x2, grid(strip + 0.085)), by2)
            self.cell.box("li", grid(strip - 0.085), min(by1, middle), grid(strip + 0.085), max(by2, middle))

        # one npc strip along the row, since bars one source strip apart are closer than npc may be spaced
        self.cell.box("npc", self.x1, by1 - 0.05, self.x2, by2 + 0.05)


def spine(c, x, y1, y2, width=1.0):
    c.box("m3", grid(x - width / 2), y1, grid(x + width / 2), y2)


def vco_stage(layout):
    c = Cell(layout, "vco_stage")
    legs = {"l2": XL2, "l1": XL1, "l0": XL0}
    switch_fingers = {"l2": XS2, "l1": XS1, "l0": XS0}
    bands = {"l2": "b2", "l1": "b1", "l0": "b0"}

    # band legs: each leg in its own column, dealt over the unit rows; the rows are left aligned, so that the
    # columns line up
    shares = deal(legs, LEG_ROWS)
    layouts = [units([(net, share[net]) for net in legs]) for share in shares]
    widest = max(row_width(UNIT, islands) for islands in layouts)
    leg_rows, y = [], 0.0
    for islands in layouts:
        leg_rows.append(Row(c, "nfet", UNIT, 3.0, islands, grid(-widest / 2), y, straps=list(legs)))
        y = grid(leg_rows[-1].top + ROW_STEP)
    columns = {}
    for net in legs:
        centres = [sum(row.strips[net]) / len(row.strips[net]) for row in leg_rows if net in row.strips]
        columns[net] = grid(sum(centres) / len(centres))

    # each leg's switch above its column, drains on tl
    switches = {}
    for net, count in switch_fingers.items():
        strips = [net if i % 2 == 0 else "tl" for i in range(count + 1)]
        x = grid(columns[net] - row_width(0.15, [([None] * count, None)]) / 2)
        switches[net] = SwitchRow(c, "nfet_lvt", 0.15, 4.0, [(["bottom:" + bands[net]] * count, strips)], x, y,
                                  straps=[net, "tl"])
    switch_top = max(row.top for row in switches.values())

    # always-on tail XMT, one row under the pair, so that tl stays one short strap
    tail = centred_row(c, "nfet", UNIT, 3.0, units([("tl", XMT)]), grid(switch_top + ROW_STEP), straps=["tl"],
                       widths={"tl": 0.4})
    unit_rows = leg_rows + [tail]

    # input pair XM1 (A) and XM2 (B), 4 fingers of 3.75 each, tl's strap lowest so that the tail's spines cross
    # no output. The end dummies keep their gates on tl, since netgen keeps a dummy gated from vss as a device.
    pair = centred_row(c, "nfet_lvt", 0.3, 3.75,
                       [paired("BAAB", {"A": "outn", "B": "outp"}, {"B": "top:inn", "A": "bottom:inp"}, "tl")],
                       grid(tail.top + ROW_STEP), straps=["tl", "outp", "outn"], widths={"tl": 0.4})

    # substrate ring, and a tap over every row
    half = max(max(-row.x1, row.x2) for row in unit_rows)
    sub = (grid(-half - RING_GAP - 0.5), grid(leg_rows[0].bottom - 1.5), grid(half + RING_GAP + 0.5),
           grid(pair.top + 1.5))
    tap_ring(c, "p", *sub)
    taps = [grid(sub[1] + 0.25)]
    for row in leg_rows + [switches["l2"], tail]:
        tap_strip(c, "p", sub[0], sub[2], grid(row.top + 0.5))
        taps.append(grid(row.top + 0.75))
    edge = grid(sub[2] + 0.125 + EDGE)

    # unit sources straight down in metal 1 to the tap under their row, so that no vss strap runs in a unit row
    for row, tap in zip(unit_rows, taps[:LEG_ROWS] + [taps[LEG_ROWS + 1]]):
        for sx in row.strips["vss"]:
            c.box("m1", grid(sx - 0.13), tap, grid(sx + 0.13), grid(row.y1 + 0.2))

    # loads in the n-well ring: diodes XM3 (A) and XM4 (B), 8 fingers of 3.75 each, then cross-coupled XM5 (C)
    # and XM6 (D), 4 of 3.25. The patterns put a drain of each output under that output's riser in all three rows,
    # and the sources reach the ring in metal 1, so that no vdd strap runs beside the outputs.
    well_bottom = grid(sub[3] + 1.5)
    diodes = LoadRow(c, "pfet_lvt", 0.35, 3.75,
                     [paired("ABBAABBA", {"A": "outn", "B": "outp"}, {"A": "top:outn", "B": "bottom:outp"}, "vdd")],
                     grid(-row_width(0.35, [([None] * 18, None)]) / 2), grid(well_bottom + 0.5 + 1.0 + 0.68),
                     straps=["outn", "outp"])
    cross = LoadRow(c, "pfet_lvt", 0.35, 3.25,
                    [paired("DCCD", {"C": "outn", "D": "outp"}, {"C": "top:outp", "D": "bottom:outn"}, "vdd")],
                    grid(-row_width(0.35, [([None] * 10, None)]) / 2), grid(diodes.top + 0.6 + 0.68),
                    straps=["outp", "outn"])
    well_half = grid(diodes.x2 + RING_GAP + 0.5)
    well = (-well_half, well_bottom, well_half, grid(cross.top + 1.5))
    tap_ring(c, "n", *well)
    for sx in diodes.strips["vdd"]:
        c.box("m1", grid(sx - 0.13), grid(well[1] + 0.25), grid(sx + 0.13), grid(diodes.y1 + 0.2))
    for sx in cross.strips["vdd"]:
        c.box("m1", grid(sx - 0.13), grid(cross.y2 - 0.2), grid(sx + 0.13), grid(well[3] - 0.25))

    # vss: a rail under the ring, and spines on the ring's sides to every tap
    rail(c, sub[0], sub[2], grid(sub[1] - 1.0), grid(sub[1] + 0.5))
    c.cuts("via1", 0.15, 0.5, sub[0] + 0.1, sub[1] + 0.09, sub[2] - 0.1, sub[1] + 0.41)
    c.box("m4", -edge, grid(sub[1] - 1.0), edge, grid(sub[1] + 0.5))
    port(c, "vss", -edge + 0.3, grid(sub[1] - 0.25), "m4")
    for x in (grid(sub[0] + 0.25), grid(sub[2] - 0.25)):
        for tap in taps[1:]:
            stack(c, x, tap)
        spine(c, x, sub[1], taps[-1] + 0.25)

    # vdd: the same above the well, with spines down to the ring's lower side
    rail(c, well[0], well[2], grid(well[3] - 0.5), grid(well[3] + 1.0))
    c.cuts("via1", 0.15, 0.5, well[0] + 0.1, well[3] - 0.41, well[2] - 0.1, well[3] - 0.09)
    c.box("m4", -edge, grid(well[3] - 0.5), edge, grid(well[3] + 1.0))
    port(c, "vdd", -edge + 0.3, grid(well[3] + 0.25), "m4")
    for x in (grid(well[0] + 0.25), grid(well[2] - 0.25)):
        stack(c, x, grid(well[1] + 0.25))
        spine(c, x, well[1], well[3])

    # ntail: every unit row's gate bar to a spine on each side, and a rail across the cell
    middle = leg_rows[LEG_ROWS // 2]
    ntail_y = grid((middle.y1 + middle.y2) / 2)
    for x in (grid(-half - 0.8), grid(half + 0.8)):
        for row in unit_rows:
            row.extend_gate("ntail", x)
            row.drop_gate("ntail", x)
        spine(c, x, leg_rows[0].bars["ntail"] - 0.2, tail.bars["ntail"] + 0.2, 0.4)
        c.via3(x, ntail_y)
    c.box("m4", -edge, ntail_y - 0.3, edge, ntail_y + 0.3)
    port(c, "ntail", -edge + 0.3, ntail_y, "m4")

    # legs: units to their switch, switch gate to its band line
    top_leg = leg_rows[-1]
    rail_y = {"b2": grid(top_leg.y1 + 0.4), "b1": grid(top_leg.y1 + 1.5), "b0": grid(top_leg.y1 + 2.6)}
    for net, gate in bands.items():
        x, row = columns[net], switches[net]
        for leg in leg_rows:
            leg.drop(net, x)
        row.drop(net, x)
        spine(c, x, leg_rows[0].straps[net] - 0.2, row.straps[net] + 0.2, 0.4)

        xb = grid(x - 1.5)
        row.extend_gate(gate, xb)
        row.drop_gate(gate, xb)
        spine(c, xb, rail_y[gate] - 0.25, row.bars[gate] + 0.2, 0.4)
        c.via3(xb, rail_y[gate])
        c.box("m4", -edge, rail_y[gate] - 0.3, edge, rail_y[gate] + 0.3)
        port(c, gate, -edge + 0.3, rail_y[gate], "m4")

    # tl: the tail row's strap, with the switches' drains and the pair's sources on it
    for net, row in switches.items():
        row.drop("tl", columns[net])
        tail.drop("tl", columns[net])
        spine(c, columns[net], row.straps["tl"] - 0.2, tail.straps["tl"] + 0.2, 0.4)
    for x in (-2.95, 2.95):
        pair.feed("tl", x, 0.8)
        tail.feed("tl", x, 0.8)
        spine(c, x, tail.straps["tl"], pair.straps["tl"], 0.4)

    # outputs: one riser each, over its own drain strips in the pair, the diodes and the cross-coupled pair
    for net, side, level in (("outn", 0, pair.bars["inn"]), ("outp", -1, pair.bars["inp"])):
        x = grid((pair.strips[net][side] + cross.strips[net][side]) / 2)
        for row in (pair, diodes, cross):
            row.drop(net, x)
        low = min(level, pair.straps[net])
        spine(c, x, low - 0.2, cross.straps[net] + 0.2, 0.4)
        c.via3(x, level)
        c.box("m4", x, level - 0.2, edge, level + 0.2)
        port(c, net, edge - 0.3, level, "m4")

    # inputs from the other side, at the outputs' heights
    for net, x in (("inn", -2.2), ("inp", -4.0)):
        pair.extend_gate(net, x)
        stack(c, x, pair.bars[net])
        c.via3(x, pair.bars[net])
        c.box("m4", -edge, pair.bars[net] - 0.2, x, pair.bars[net] + 0.2)
        port(c, net, -edge + 0.3, pair.bars[net], "m4")
    return c


if __name__ == "__main__":
    build(sys.argv[1] if sys.argv[1:] else "build/gds", [vco_stage])
