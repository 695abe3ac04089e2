"""Layout of vco_vi, the ring's control current and the pump's reference, drawn with klayout.db from the kit's layers.

The PMOS mirror fills the n-well on top, the tail reference diode sits in the substrate ring below it, and the
bottom band holds the enable switch, the resistor units, the native follower in its thick-oxide island and the
enable logic. ntail and iref leave on the left, vctrl and en on the right.
"""

import sys

import klayout.db as db

from cp import (BAR, BAR_GAP, ENDCAP, RISER, SD, Cell, Row, build, centred_row, contacts, grid, paired, port, stack, tap_ring,
                tap_strip, um)

MARKERS = {"hvi": (75, 20), "lvtn": (125, 44), "lvid": (81, 60)}
R_WIDTH = 1.41
R_HEAD = 2.08
R_PITCH = 2.1


def marker(cell, name, x1, y1, x2, y2):
    index = cell.layout.layer(*MARKERS[name])
    cell.cell.shapes(index).insert(db.Box(um(grid(x1)), um(grid(y1)), um(grid(x2)), um(grid(y2))))


def vias(cell, x, y1, y2):
    """A column of via 1 at x from y1 to y2, with metal 1 and metal 2 over it."""
    cell.cuts("via1", 0.15, 0.40, x - 0.1, y1 + 0.05, x + 0.1, y2 - 0.05)
    cell.box("m1", grid(x - 0.13), y1, grid(x + 0.13), y2)
    cell.box("m2", grid(x - 0.13), y1, grid(x + 0.13), y2)


def resistor_unit(cell, x, y, length):
    """res_high_po w = 1.41, one straight horizontal segment; each head has two 0.19 x 2.0 licon slots under li,
    mcons and metal 1. Implants and rpm are drawn once for the bank. Returns the heads' metal 1 boxes."""
    cell.box("poly", x - R_HEAD, y, x + length + R_HEAD, y + R_WIDTH)
    cell.box("polyres", x, y, x + length, y + R_WIDTH)
    heads = []
    for cx1, cx2 in ((x - 2.0, x), (x + length, x + length + 2.0)):
        for sy in (0.255, 0.965):
            cell.box("licon", cx1, y + sy, cx2, y + sy + 0.19)
        cell.box("li", cx1 - 0.08, y + 0.175, cx2 + 0.08, y + 1.235)
        cell.cuts("mcon", 0.17, 0.36, cx1 + 0.1, y + 0.175, cx2 - 0.1, y + 1.235)
        head = (grid(cx1 + 0.04), y + 0.12, grid(cx2 - 0.04), y + 1.29)
        cell.box("m1", *head)
        heads.append(head)
    return heads


def resistor_bank(cell, x, y, length, units):
    """units resistors side by side with a dummy below and above, tied to vss; returns the active heads and the
    dummies' heads."""
    heads, dummies = [], []
    for k in range(units + 2):
        unit = resistor_unit(cell, x, grid(y + k * R_PITCH), length)
        (dummies if k in (0, units + 1) else heads).append(unit)
    top = grid(y + (units + 1) * R_PITCH + R_WIDTH)
    cell.box("rpm", x - R_HEAD - 0.2, y - 0.29, x + length + R_HEAD + 0.2, top + 0.29)
    cell.box("psdm", x - R_HEAD - 0.11, y - 0.11, x + length + R_HEAD + 0.11, top + 0.11)
    cell.box("npc", x - R_HEAD - 0.095, y - 0.095, x + length + R_HEAD + 0.095, top + 0.095)
    return heads, dummies


def small_fet(cell, kind, x, y, width, length=0.15):
    """One finger with its diffusion from x (source strip on the left) and from y up; returns the strips' x and
    the gate's x range."""
    right = grid(x + 2 * SD + length)
    cell.box("diff", x, y, right, y + width)
    implant = "nsdm" if kind == "n" else "psdm"
    cell.box(implant, x - 0.125, y - 0.125, right + 0.125, y + width + 0.125)
    strips = (grid(x + SD / 2), grid(right - SD / 2))
    for sx in strips:
        contacts(cell, sx, y, y + width)
    return strips, (grid(x + SD), grid(x + SD + length))


def vco_vi(layout):
    c = Cell(layout, "vco_vi")
    above = 0.5 + 0.5 + 0.5 + 0.68

    # tail reference diode XNT, 28 pairs, with XNI in its own island in the middle; XNI's outer dummy is tied
    # to iref, because one on vss would be an off device between iref and vss
    tail = paired("T" * 14, {"T": "ntail"}, {"T": "top:ntail"}, "vss")
    reference = (["dummy", "top:ntail", "dummy"], ["vss", "vss", "iref", "iref"])
    band = 22.0
    t = centred_row(c, "nfet", 1.5, 3, [tail, reference, tail], grid(band + 0.5 + 0.5 + 0.68),
                    straps=["vss", "iref", "ntail"], widths={"vss": 0.6})
    sub = (grid(t.x1 - 1.5), 0.0, grid(t.x2 + 1.5), grid(t.top + 1.0 + 0.5))
    tap_ring(c, "p", *sub)
    tap_strip(c, "p", sub[0], sub[2], band)

    # pmos mirror: XP1 (A) and XP2 (B) interleaved in pairs, the order reversed from row to row
    well_bottom = grid(sub[3] + 1.5)
    rows, below_top = [], grid(well_bottom + 0.5 + 1.0)
    for k in range(7):
        pattern = "AB" * 15 if k % 2 == 0 else "BA" * 15
        row = centred_row(c, "pfet_lvt", 1.5, 10,
                          [paired(pattern, {"A": "d1", "B": "ntail"}, {"A": "top:d1", "B": "top:d1"}, "vdd")],
                          grid(below_top + (0.68 if k == 0 else above)), straps=["vdd", "d1", "ntail"],
                          widths={"vdd": 2.0})
        rows.append(row)
        below_top = row.top
    well = (sub[0], well_bottom, sub[2], grid(below_top + 1.0 + 0.5))
    tap_ring(c, "n", *well)
    for row in rows[1:]:
        tap_strip(c, "n", well[0], well[2], grid(row.bottom - 1.0))

    # bottom band: enable switch, resistor bank, native island, enable logic
    y_row = 4.18
    inner = grid(sub[0] + 0.5)
    s = Row(c, "nfet_lvt", 0.15, 10, [(["bottom:en"] * 7, ["vss", "f1"] * 4)], grid(inner + 1.5), y_row,
            straps=["vss", "f1"])
    r_x = grid(s.x2 + 2.5 + R_HEAD)
    heads, dummies = resistor_bank(c, r_x, 2.5, 42.0, 7)
    left_bar = (heads[0][0][0], heads[0][0][1], heads[0][0][2], heads[-1][0][3])
    right_bar = (heads[0][1][0], heads[0][1][1], heads[0][1][2], heads[-1][1][3])
    c.box("m1", *left_bar)
    c.box("m1", *right_bar)
    for head in dummies[0]:
        c.box("m1", head[0], sub[1] + 0.5, head[2], head[1] + 0.1)
    for head in dummies[1]:
        c.box("m1", head[0], head[3] - 0.1, head[2], band)

    n_ring_x = grid(r_x + 42.0 + R_HEAD + 0.2 + 1.6)
    n = Row(c, "nfet", 0.9, 10, [paired("N" * 7, {"N": "d1"}, {"N": "top:vctrl"}, "s1")],
            grid(n_ring_x + 1.5), y_row, straps=["s1", "d1"])
    island = (n_ring_x, grid(y_row - 2.18), grid(n.x2 + 1.5), grid(n.top + 1.5))
    tap_ring(c, "p", *island)

    # hvi, lvtn and lvid together make Magic extract nfet_03v3_nvt
    marker(c, "hvi", island[0] - 0.5, island[1] - 0.5, island[2] + 0.5, island[3] + 0.5)
    for name in ("lvtn", "lvid"):
        marker(c, name, n.x1 - 0.18, n.y1 - 0.18, n.x2 + 0.18, n.y2 + 0.18)
    mid = grid((island[0] + island[2]) / 2)
    c.box("m1", mid - 1.0, sub[1] + 0.5, mid + 1.0, island[1])

    # switch to the bank's left heads, the bank's right heads to the native's sources
    fx = grid((left_bar[0] + left_bar[2]) / 2)
    s.extend("f1", fx)
    vias(c, fx, s.straps["f1"] - 0.15, s.straps["f1"] + 0.15)
    sx = grid((right_bar[0] + right_bar[2]) / 2)
    n.extend("s1", sx)
    vias(c, sx, n.straps["s1"] - 0.15, n.straps["s1"] + 0.15)

    # enable logic: XMI1/XMI2 on one gate, XPD1 beside XMI1, XPU1 beside XMI2 in a small well
    lx = 40.0
    (mi1_s, mi1_d), mi_gate = small_fet(c, "n", lx, 4.0, 0.5)
    (pd_s, pd_d), pd_gate = small_fet(c, "n", lx + 4.0, 4.0, 0.5)
    (mi2_s, mi2_d), _ = small_fet(c, "p", lx, 16.0, 1.0)
    (pu_s, pu_d), pu_gate = small_fet(c, "p", lx + 4.0, 16.0, 0.5)
    c.box("poly", mi_gate[0], 4.0 - ENDCAP, mi_gate[1], 17.0 + ENDCAP)
    c.box("poly", pu_gate[0], 15.2, pu_gate[1], 16.5 + ENDCAP)
    c.box("poly", mi_gate[0], 15.2, pu_gate[1], 15.5)
    c.box("poly", pd_gate[0], 4.0 - ENDCAP, pd_gate[1], 4.5 + BAR_GAP + BAR)
    en_pad = (grid(mi_gate[0] - 0.7), 8.0, grid(mi_gate[0] - 0.37), 8.33)
    c.box("poly", en_pad[0], en_pad[1], mi_gate[1], en_pad[3])
    c.poly_contact(*en_pad)
    pd_pad = (grid(pd_gate[0] - 0.9), 4.5 + BAR_GAP, grid(pd_gate[0] - 0.57), 4.5 + BAR_GAP + BAR)
    c.box("poly", pd_pad[0], pd_pad[1], pd_gate[1], pd_pad[3])
    c.poly_contact(*pd_pad)
    for strip in (mi1_s, pd_s):
        c.box("m1", strip - 0.13, sub[1] + 0.5, strip + 0.13, 4.5)
    c.box("m1", mi1_d - 0.13, 4.0, mi1_d + 0.13, 17.0)
    c.box("m1", mi1_d - 0.13, pd_pad[1], pd_pad[2], pd_pad[3])
    logic_tap = (lx, 18.0, grid(lx + 4.0 + 2 * SD + 0.15), 18.5)
    for layer in ("tap", "li", "m1"):
        c.box(layer, *logic_tap)
    c.box("nsdm", logic_tap[0] - 0.125, logic_tap[1] - 0.125, logic_tap[2] + 0.125, logic_tap[3] + 0.125)
    c.cuts("licon", 0.17, 0.50, logic_tap[0] + 0.2, logic_tap[1], logic_tap[2] - 0.2, logic_tap[3])
    c.cuts("mcon", 0.17, 0.50, logic_tap[0] + 0.2, logic_tap[1], logic_tap[2] - 0.2, logic_tap[3])
    c.box("nwell", lx - 1.0, 14.6, logic_tap[2] + 1.0, 19.2)
    c.box("m1", mi2_s - 0.13, 16.0, mi2_s + 0.13, 18.0)
    c.box("m1", pu_s - 0.13, 16.0, pu_s + 0.13, 18.0)
    c.box("m1", pu_d - 0.13, n.straps["d1"] - 0.16, pu_d + 0.13, 16.5)
    c.via1(pu_d, n.straps["d1"])
    n.extend("d1", pu_d)
    c.box("m1", pd_d - 0.13, 4.0, pd_d + 0.13, 7.2)

    # enable line along the bottom, to the switch's gate bar and the logic's gate
    en_y = 1.25
    en_x = grid((en_pad[0] + en_pad[2]) / 2)
    c.via1(en_x, grid((en_pad[1] + en_pad[3]) / 2))
    c.box("m2", en_x - 0.16, en_y - 0.15, en_x + 0.16, en_pad[3])
    gx = grid((s.x1 + s.x2) / 2)
    s.extend_gate("en", gx)
    c.via1(gx, s.bars["en"])
    c.box("m2", gx - 0.16, en_y - 0.15, gx + 0.16, s.bars["en"] + 0.16)
    c.box("m2", gx - 0.16, en_y - 0.15, sub[2] + 0.5, en_y + 0.15)
    port(c, "en", sub[2] + 0.3, en_y, "m2")

    # vctrl from the native's gate bar to the right side
    vx = grid(n.x2 - 0.5)
    n.extend_gate("vctrl", vx)
    c.via1(vx, n.bars["vctrl"])
    c.box("m2", vx - 0.16, n.bars["vctrl"] - 0.15, sub[2] + 0.5, n.bars["vctrl"] + 0.15)
    port(c, "vctrl", sub[2] + 0.3, n.bars["vctrl"], "m2")

    # ntail and iref leave on the left
    for net in ("ntail", "iref"):
        t.extend(net, grid(sub[0] - 0.3))
        port(c, net, sub[0] - 0.3, t.straps[net], "m2")

    # supplies: vss bus under the substrate ring, vdd bus over the well
    bus = 1.0
    for x in (-32.0, 32.0):
        t.feed("vss", x)
        c.column(x, sub[1], t.straps["vss"], RISER)
    vss_x = grid((s.strips["vss"][1] + s.strips["vss"][2]) / 2)
    s.feed("vss", vss_x)
    c.column(vss_x, sub[1], s.straps["vss"], RISER)
    for x in (grid(sub[0] + 0.25), -45.0, -10.0, 20.0, 50.0, grid(sub[2] - 0.25)):
        stack(c, x, sub[1] + 0.25)
    c.box("m3", sub[0], sub[1] - bus, sub[2], sub[1] + bus)
    port(c, "vss", sub[0] + 1.0, sub[1], "m3")
    for x in (-40.0, 40.0):
        for row in rows:
            row.feed("vdd", x)
        c.column(x, rows[0].straps["vdd"], well[3], RISER)
    for x in (grid(well[0] + 0.25), -20.0, 0.0, 20.0, grid(well[2] - 0.25)):
        stack(c, x, well[3] - 0.25)
    c.box("m3", well[0], well[3] - bus, well[2], well[3] + bus)
    port(c, "vdd", well[0] + 1.0, well[3], "m3")
    logic_vdd = grid(lx + 2.4)
    stack(c, logic_vdd, grid((logic_tap[1] + logic_tap[3]) / 2))
    stack(c, logic_vdd, well[1] + 0.25)
    c.column(logic_vdd, logic_tap[1], well[1] + 0.25)

    # d1: mirror drains and gates down to the native's drains
    for x in (2.0, 14.0):
        for row in rows:
            row.drop("d1", x)
            row.drop_gate("d1", x)
        n.drop("d1", x)
        c.column(x, n.straps["d1"], rows[-1].bars["d1"])

    # ntail: XP2's drains to the tail diode's drains and gates, and to XPD1
    for x in (-20.0, 20.0):
        for row in rows:
            row.drop("ntail", x)
        t.drop("ntail", x)
        t.drop_gate("ntail", x)
        c.column(x, t.straps["ntail"], rows[-1].straps["ntail"])
    stack(c, pd_d, 7.0)
    t.drop("ntail", pd_d)
    c.column(pd_d, 7.0, t.straps["ntail"])
    return c


if __name__ == "__main__":
    build(sys.argv[1] if sys.argv[1:] else "build/gds", [vco_vi])
