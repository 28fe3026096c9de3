# epicascode core layout

import json
from pathlib import Path

import klayout.db as db

from canvas import CONTACT, CUTS, METAL, Canvas

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "epicascode_core.gds"
NODES = GDS.with_suffix(".nodes.json")
PATHS = GDS.with_suffix(".paths.json")
PLAN = (150.0, 150.0)

# cell column, in um from the CE centre
PITCH = 22.5
CB_Y = 6.23
PLATE = (11.83, CB_Y + 11.1)
GND_LOW = (-7.5, -4.3)
BIAS_BUS = (-3.1, -2.3)
B_BUS = (-1.5, -1.02)
RISER = (-2.2, CB_Y + 2.17)
PAD_Y = 2.3
STRAP = 0.6
BASE_X = 3.2
C_BUS = (7.55, 9.8)
C_PORT = 8.7
VCB_LINE = (10.1, 11.3)
GND_HIGH = (PLATE[1] + 15.9, PLATE[1] + 19.1)

# floorplan: three rows of five columns, the bias block on the right
COLUMNS = [12.0 + PITCH * k for k in range(5)]
ROWS = [-GND_LOW[0]]
ROWS.append(ROWS[0] + GND_HIGH[1] + 1.64 - GND_LOW[0])
ROWS.append(ROWS[1] + GND_HIGH[0] - GND_LOW[0])
EDGE = 121.0

# The collector buses leave on TopMetal2 over the ground bar, whose TopMetal1 they may not cross.
PORT_X = 3.0 + 1.64 + 3.96
PORT_VIAS = 4

canvas = Canvas("epicascode_core")
layout, top, made, paths = canvas.layout, canvas.top, canvas.made, canvas.paths
snap, kit, npn, label, path, around = (canvas.snap, canvas.kit, canvas.npn, canvas.label, canvas.path,
                                       canvas.around)


def place(cell, x, y, turn=0):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(turn, False, db.DVector(snap(x), snap(y)))))


def box(metal, x1, y1, x2, y2):
    shape = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layout.layer(METAL[metal], 0)).insert(shape)


def hline(metal, x1, x2, y, width):
    box(metal, x1, y - width / 2, x2, y + width / 2)


def vline(metal, x, y1, y2, width):
    box(metal, x - width / 2, y1, x + width / 2, y2)


def cuts(bottom, upper):
    names = list(METAL)
    return [CUTS[metal] for metal in names[names.index(bottom):names.index(upper)]]


def stack(bottom, upper, x, y, columns=2, rows=2, thick=(1, 1)):
    place(kit("via_stack", b_layer=bottom, t_layer=upper, vn_columns=columns, vn_rows=rows,
              vt1_columns=thick[0], vt1_rows=thick[1], vt2_columns=thick[0], vt2_rows=thick[1]), x, y)

    # pad the landings of a one- or two-cut stack to the minimum metal area
    if columns * rows <= 2:
        names = list(METAL)
        for metal in names[names.index(bottom):names.index(upper) + 1]:
            if metal in ("Metal2", "Metal3", "Metal4"):
                box(metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def resistor(x, y, w, l):
    """Place an rppd with square head contacts and return the boxes of its bottom and top contacts."""
    key = ("rppd", w, l)
    if key not in made:
        variant = layout.create_cell("rppd", "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "b": 0})
        cell = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
        layout.delete_cell(variant.cell_index())
        cell.name = f"rppd_w{w}_l{l}".replace(".", "p")

        # The kit draws one contact bar a head, which counts as a single cut against the current
        # limit. Draw the squares that the kit rates the head by instead. Rppd.c holds every head
        # contact at exactly 0.2 um from SalBlock, so a head takes one row.
        contacts = cell.shapes(layout.layer(*CONTACT))
        contacts.clear()
        count = int((w - 2 * 0.07 + 0.18) / 0.34 + 1e-6)
        start = snap((w - count * 0.16 - (count - 1) * 0.18) / 2)
        for low in (-0.36, l + 0.2):
            for column in range(count):
                left = start + 0.34 * column
                contacts.insert(db.DBox(snap(left), snap(low), snap(left + 0.16), snap(low + 0.16)))
        made[key] = cell
    place(made[key], x, y)
    return (x - 0.05, y - 0.41, x + w + 0.05, y - 0.15), (x - 0.05, y + l + 0.15, x + w + 0.05, y + l + 0.41)


def mim(x, y, side):
    """Place a cap_cmim with its MIM corner at (x, y) and return its top plate."""
    place(kit("cmim", w=f"{side}u", l=f"{side}u"), x, y)
    return x + 0.18, y + 0.18, x + side - 0.18, y + side - 0.18


def tab(x, y, plate_left):
    # A tab narrower than the stack's TopMetal1 landing leaves jogs that fail TM1.a and MIM.e.
    box("TopMetal1", x - 1.0, y - 1.0, plate_left + 0.5, y + 1.0)


def cascode_cell(x, y, name, current, replica=False):
    # place the CE and the CB above it, turned so that its emitter faces the CE collector
    place(npn(), x, y)
    place(npn(), x, y + CB_Y, 1)

    # strap the cascode node on Metal2, from a pad on the CE collector to the CB emitter
    box("Metal1", x - 1.15, y + 1.01, x + 1.15, y + PAD_Y + 0.31)
    stack("Metal1", "Metal2", x, y + PAD_Y, 5, 2)
    path(f"{name} collector pad", current, ("Metal1", (x - 1.2, y + 1.3, x + 1.2, y + PAD_Y - 0.35), "y"))
    box("Metal2", x - STRAP, y + PAD_Y - 0.305, x + STRAP, y + CB_Y - 0.6)
    path(f"{name} cascode strap", current, ("Metal2", (x - 1.05, y + PAD_Y + 0.35, x + 1.05, y + CB_Y - 0.98), "y"),
         [(around(x, y + PAD_Y, 1.1, 0.4), ["Via1"]), (around(x, y + CB_Y, 0.9, 0.9), ["Via1"])])

    # drop the emitter through its resistor to the return
    contacts = resistor(x - 2, y - 4.8, 4, 0.5)
    stack("Metal1", "Metal2", x, y - 4.02, 8, 1)
    box("Metal2", x - 1.75, y - 4.35, x + 1.75, y - 3.7)
    box("Metal2", x - 0.9, y - 4.35, x + 0.9, y - 0.6)
    for dx in (-1.3, 0, 1.3):
        stack("Metal1", "TopMetal1", x + dx, y - 5.3)
    path(f"{name} emitter drop", current, ("Metal2", (x - 0.95, y - 3.6, x + 0.95, y - 0.9), "y"), [
        (around(x, y, 0.5, 0.85), ["Via1"]),
        ((x - 1.7, y - 4.2, x + 1.7, y - 3.84), ["Via1"]),
        (contacts[1], ["Cont"]),
        (contacts[0], ["Cont"]),
        ((x - 1.75, y - 5.7, x + 1.75, y - 4.9), cuts("Metal1", "TopMetal1"))])

    # feed the base through its ballast
    resistor(x + 3.9, y - 2.4, 1, 0.88)
    if replica:
        box("Metal1", x - 0.975, y + B_BUS[0], x + 4.9, y + B_BUS[1])
        stack("Metal1", "Metal2", x + 4.4, y - 2.68, 2, 1)
    else:
        stack("Metal1", "Metal4", x + 4.4, y - 2.68, 2, 1)
        for metal in ("Metal2", "Metal3"):
            box(metal, x + 3.95, y - 2.83, x + 4.85, y - 2.53)

    # lift the CB collector to the collector bus, or to iref for the replica
    riser_x, riser_y = x + RISER[0], y + RISER[1]
    upper = "Metal3" if replica else "TopMetal1"
    box("Metal1", x - 3.5, y + CB_Y - 0.925, x - 1.01, riser_y + 0.555)
    stack("Metal1", upper, riser_x, riser_y, 3, 3, thick=(2, 1))
    path(f"{name} collector riser", current, ("Metal1", (x - 3.55, y + CB_Y + 0.97, x - 0.9, riser_y - 0.6), "y"),
         [(around(riser_x, riser_y, 0.7, 0.7), cuts("Metal1", upper))])

    # tie the CB base straight to its plate, or to the bias block's vcb for the replica
    box("Metal1", x + 1.02, y + CB_Y - 0.965, x + BASE_X + 0.65, y + CB_Y + 0.975)
    if replica:
        stack("Metal1", "Metal2", x + BASE_X, y + CB_Y, 3, 4)
        box("Metal2", x + BASE_X - 0.5, y + CB_Y - 0.6, x + BASE_X + 0.5, y + CB_Y + 4.8)
    else:
        stack("Metal1", "Metal5", x + BASE_X, y + CB_Y, 3, 4)
        box("Metal5", x + BASE_X - 0.55, y + CB_Y - 0.78, x + BASE_X + 2.45, y + 13.5)
        box("Metal5", x + BASE_X - 0.55, y + 11.95, x + 9.0, y + 13.5)
        stack("Metal5", "TopMetal1", x + 6.83, y + 12.73, thick=(5, 1))
        bypass_plate(x, y)

    # tie the substrate beside the pair
    place(kit("ptap1", w="5u", l="6u"), x + 10.5, y - 0.5)
    for dy in (0.7, 2.8, 4.9):
        stack("Metal1", "TopMetal2", x + 13, y + dy)
    box("TopMetal1", x + 12.05, y - 0.25, x + 13.95, y + 5.85)
    box("TopMetal2", x + 12, y + GND_LOW[0], x + 16, y + 5.9)


def bypass_plate(x, y):
    # place the plate turned so that its top-plate feed points down at the CB
    px, py = x + PLATE[0], y + PLATE[1]
    place(kit("rfcmim", w="10u", l="10u", wfeed="5u"), px, py, 1)

    # return the bottom-plate feed to the upper ground strap
    box("Metal5", px - 7.5, py + 15.5, px - 2.5, py + 17.6)
    for dx in (-6.2, -3.8):
        stack("Metal5", "TopMetal1", px + dx, py + 16.9, 1, 1)

    # carry the ring up to the substrate straps
    for dy in (-1, 5, 11):
        stack("Metal1", "TopMetal2", px - 14.6, py + dy)
        stack("Metal1", "TopMetal2", px + 4.6, py + dy)


def stage_row(y, count, stage, first=1, replica=False, trim=0.0):
    xs = COLUMNS[:count]
    print(f"drawing the row at y {y:.2f} um: {count} cells of stage {stage}" + (" and the replica" if replica else ""))
    for number, x in enumerate(xs, start=first):
        cascode_cell(x, y, f"stage{stage}_cell{number}", f"stage{stage}_cell")
    if replica:
        cascode_cell(COLUMNS[count], y, "replica", "replica_cell", replica=True)
    last = xs[-1]

    # run the base bus and the cascode base line
    hline("Metal1", 0, last + 5, y + sum(B_BUS) / 2, B_BUS[1] - B_BUS[0])
    box("Metal5", xs[0] + BASE_X - 0.55, y + VCB_LINE[0], EDGE, y + VCB_LINE[1])

    # run the collector bus on TopMetal1 and lift it to TopMetal2 for the port
    reach = (0.9 * PORT_VIAS + 1.06 * (PORT_VIAS - 1)) / 2 + 0.5
    box("TopMetal1", PORT_X - reach, y + C_BUS[0], last + RISER[0] + 1.05, y + C_BUS[1])
    stack("TopMetal1", "TopMetal2", PORT_X, y + C_PORT, thick=(PORT_VIAS, 1))
    box("TopMetal2", 0, y + C_PORT - 1.0, PORT_X, y + C_PORT + 1.0)
    bus = f"c{stage} bus" + (f" row {first // 5 + 1}" if stage == 2 else "")
    path(bus, f"stage{stage}", ("TopMetal1", (PORT_X + reach + 0.3, y + C_BUS[0] - 0.3,
                                              xs[1] + RISER[0] - 1.35, y + C_BUS[1] + 0.3), "x"),
         [(around(PORT_X, y + C_PORT, reach - 0.3, 0.6), ["TopVia2"])])

    # strap the plate rings to the substrate; below the plates only the island side is covered
    top_y = y + GND_HIGH[1] - trim
    for x in xs:
        px, py = x + PLATE[0], y + PLATE[1]
        box("TopMetal2", px - 15.6, py - 5.6, px - 13.6, top_y)
        box("TopMetal2", px + 3.6, y + GND_LOW[0], px + 5.6, top_y)
    for left, right in zip(xs, xs[1:]):
        box("TopMetal2", left + PLATE[0] + 3.6, y + PLATE[1] - 5.6, right + PLATE[0] - 13.6, top_y)
        for dy in (-1, 5, 11):
            box("TopMetal1", left + PLATE[0] + 3.65, y + PLATE[1] + dy - 0.95, right + PLATE[0] - 13.65, y + PLATE[1] + dy + 0.95)


def strap(metal, y, x1, x2, band):
    box(metal, x1, y + band[0], x2, y + band[1])


def floorplan():
    row0, row1, row2 = ROWS
    replica = COLUMNS[4]

    # draw stage 1 with the replica, then stage 2 in two rows
    stage_row(row0, 4, 1, replica=True, trim=0.7)
    hline("Metal4", COLUMNS[0] + 4, 130.4, row0 + sum(BIAS_BUS) / 2, BIAS_BUS[1] - BIAS_BUS[0])
    for y, first in ((row1, 1), (row2, 6)):
        stage_row(y, 5, 2, first=first)
        hline("Metal4", COLUMNS[0] + 4, 135.2, y + sum(BIAS_BUS) / 2, BIAS_BUS[1] - BIAS_BUS[0])

    # lay the returns, split where the replica's emitter goes to gndb
    strap("TopMetal1", row0, 0, replica - 9.64, GND_LOW)
    strap("TopMetal1", row0, replica - 8, EDGE, GND_LOW)
    strap("TopMetal1", row0, 0, 134, GND_HIGH)
    strap("TopMetal1", row1, 0, 119.5, GND_LOW)
    strap("TopMetal1", row1, 0, 119.5, GND_HIGH)
    strap("TopMetal1", row2, 0, 158, GND_HIGH)
    box("TopMetal1", 0, row0 + GND_LOW[0], 3, row0 + GND_HIGH[1])
    box("TopMetal1", 0, row1 + GND_LOW[0], 3, row2 + GND_HIGH[1])
    for name, current, y in (("gnd1", "stage1", row0), ("gnd2", "stage2", row1)):
        path(f"{name} return at the port", current, ("TopMetal1", (3.5, y + GND_LOW[0] - 0.1, 8.0, y + GND_LOW[1] + 0.1), "x"))
    path("gnd2 return up the left edge", "stage2", ("TopMetal1", (-0.05, row1 + 12.0, 3.05, row1 + 30.0), "y"))

    # cover the returns with substrate straps, leaving the left edge of row 1's upper strap to c2
    box("TopMetal2", 0, row0 + GND_LOW[0], 119.43, row0 + GND_LOW[1])
    box("TopMetal2", 0, row0 + GND_HIGH[0], 119.43, row0 + GND_HIGH[1] - 0.7)
    box("TopMetal2", 0, row1 + GND_LOW[0] + 0.1, 119.43, row1 + GND_LOW[1])
    box("TopMetal2", 4.0, row1 + GND_HIGH[0], 119.43, row1 + GND_HIGH[1])
    box("TopMetal2", 0, row2 + GND_HIGH[0], 119.43, row2 + GND_HIGH[1])

    # join the two stage 2 rows at the left edge
    vline("Metal1", 4.25, row1 + B_BUS[0], row2 + B_BUS[1], 0.5)
    box("TopMetal2", 0, row1 + C_PORT - 1.0, 2.0, row2 + C_PORT + 1.0)
    path("c2 join up the left edge", "stage2", ("TopMetal2", (-0.05, row1 + 12.0, 2.1, row2), "y"))
    for name, current, y in (("c1", "stage1", row0), ("c2", "stage2", row1)):
        path(f"{name} bus at the port", current, ("TopMetal2", (0.0, y + C_PORT - 1.3, 4.0, y + C_PORT + 1.3), "x"))


def bias_block():
    row0, row1, row2 = ROWS
    replica = COLUMNS[4]
    print("drawing the bias block")

    # bring rfeed, iref and vcb over from the replica
    iref_y = row0 + RISER[1]
    hline("Metal2", replica + 4.4, 127.0, row0 - 2.68, 0.4)
    hline("Metal3", replica + RISER[0] - 0.6, 132.9, iref_y, 1.2)
    hline("Metal2", replica + BASE_X - 0.5, 122.4, row0 + CB_Y + 4.5, 0.6)
    path("iref to the replica", "iref", ("Metal3", (replica + 5.0, iref_y - 0.8, 118.0, iref_y + 0.8), "x"))

    # put the compensation MIM where the replica's plate would be
    plate = mim(replica - 2.5, row0 + 13.3, 18)
    box("TopMetal1", plate[2] - 0.5, row0 + 21.0, 120.0, row0 + 23.0)
    stack("Metal3", "TopMetal1", 119.0, row0 + 22)
    vline("Metal3", 119.0, iref_y, row0 + 22, 0.4)
    box("Metal5", replica + 15.5, row0 + 16.5, 127.0, row0 + 18.5)

    # The follower and the small resistors lie under the collector MIM, so their wiring keeps to
    # Metal1 to Metal4 there and reaches the plate through a tab at its left edge. Metal5 under
    # it is the bottom plate, gndb.
    plate = mim(127.1, 2.0, 36.5)
    tab(125.4, 11.15, plate[0])
    stack("Metal1", "TopMetal1", 125.4, 11.15)

    # return gndb from the bottom plate to its strap
    box("Metal5", 118.95, 0.1, 131.0, 3.1)
    stack("Metal5", "TopMetal1", 119.95, 1.6, thick=(2, 3))
    path("gndb return", "vbias", ("Metal5", (121.2, 0.0, 126.3, 3.3), "x"),
         [((119.0, 0.0, 120.9, 3.2), ["TopVia1"])])

    # bring vbias in on Metal3 under the three resistors that it feeds
    box("Metal3", 136.6, 0, 140.0, 5.2)
    box("Metal3", 136.6, 2.4, 148.2, 5.2)
    path("vbias entry", "vbias", ("Metal3", (136.5, 0.0, 140.1, 2.0), "y"))

    def fed(x, w, l, columns):
        contacts = resistor(x, 6.15, w, l)
        box("Metal1", x + 0.02, 4.2, x + w - 0.02, 6.02)
        stack("Metal1", "Metal3", x + w / 2, 4.6, columns, 2)
        return contacts, (around(x + w / 2, 4.6, 0.25 * columns, 0.4), cuts("Metal1", "Metal3"))

    # place the follower and wire its collector, base and emitter
    place(npn(), 134.5, 10)
    hline("Metal1", 125.1, 139.8, 11.15, 0.3)
    box("Metal1", 133.6, 11.01, 135.5, 12.1)
    box("Metal1", 135.5, 10.7, 139.98, 12.1)
    box("Metal1", 132.15, 8.74, 133.6, 8.98)
    stack("Metal1", "Metal3", 132.3, 8.86, 1, 1)
    vline("Metal3", 132.3, 0, iref_y + 0.6, 1.2)
    hline("Metal2", 124.0, 134.5, 9.8, 0.6)
    path("iref entry", "iref", ("Metal3", (131.6, 0.0, 133.0, 2.0), "y"))
    contacts, feed = fed(139.0, 1, 4.73, 2)
    path("follower collector", "follower", ("Metal1", (135.6, 10.5, 138.9, 12.5), "x"),
         [feed, (contacts[0], ["Cont"]), (contacts[1], ["Cont"])])
    path("follower emitter", "follower", ("Metal2", (129.5, 9.2, 133.0, 10.4), "x"),
         [(around(134.5, 10.0, 0.5, 0.85), ["Via1"])])

    # place the replica feed and stage 1 feed resistors
    resistor(126.3, 2.3, 0.5, 0.69)
    box("Metal1", 126.32, 0, 126.78, 2.17)
    box("Metal1", 126.32, 3.12, 126.78, 5.0)
    stack("Metal1", "Metal2", 126.55, 4.82, 1, 1)
    resistor(128.5, 2.3, 2, 0.69)
    stack("Metal1", "Metal2", 128.7, 2.02, 1, 1)
    vline("Metal2", 128.7, 0, 9.8, 0.4)
    stack("Metal1", "Metal4", 130.1, 3.27, 1, 1)
    vline("Metal4", 130.1, 3.17, 4.8, 0.4)

    # pull the follower emitter down to gndb
    contacts = resistor(127.0, 6.3, 1, 7.8)
    stack("Metal1", "Metal5", 127.5, 6.02)
    stack("Metal1", "Metal2", 127.5, 14.38)
    vline("Metal2", 127.5, 9.8, 14.38, 0.6)
    path("follower pull-down", "follower", ("Metal2", (127.15, 10.3, 127.85, 13.8), "y"), [
        (around(127.5, 14.38, 0.45, 0.45), ["Via1"]), (contacts[1], ["Cont"]), (contacts[0], ["Cont"]),
        (around(127.5, 6.02, 0.45, 0.45), cuts("Metal1", "Metal5"))])

    # place the cascode base divider, the lower resistor standing on the upper one
    contacts, feed = fed(141.5, 1.5, 5.31, 3)
    upper = resistor(141.5, 12.55, 1.5, 16.9)
    box("Metal1", 140.4, 11.44, 144.0, 12.42)
    box("Metal1", 141.52, 29.58, 143.48, 30.3)
    stack("Metal1", "Metal5", 142.5, 29.95, 4, 2)
    path("divider", "divider", ("Metal1", (140.95, 11.8, 144.05, 11.92), "y"), [
        feed, (contacts[0], ["Cont"]), (contacts[1], ["Cont"]), (upper[0], ["Cont"]), (upper[1], ["Cont"]),
        (around(142.5, 29.95, 1.0, 0.4), cuts("Metal1", "Metal5"))])

    # take vcb to the stage 1 base resistor and over to the replica
    vline("Metal1", 140.65, 12.42, 20.1, 0.5)
    resistor(136.0, 18.48, 4, 0.5)
    box("Metal1", 139.9, 19.11, 140.9, 19.41)
    stack("Metal1", "Metal3", 140.65, 19.85, 1, 1)
    hline("Metal3", 122.0, 140.85, 20.0, 0.4)
    stack("Metal2", "Metal3", 122.2, 20.0, 1, 1)

    # bring vcb1 over to the stage 1 cascode base line
    stack("Metal1", "Metal4", 136.4, 18.2, 1, 1)
    hline("Metal4", 120.2, 136.6, 18.2, 0.6)
    stack("Metal4", "Metal5", 120.2, row0 + sum(VCB_LINE) / 2)

    # place the stack resistor and the two diode levels that hold vcb2
    contacts, feed = fed(145.5, 3, 5.3, 6)
    x, low, high = 152.4, 5.45, 12.56
    box("Metal1", 145.52, 11.58, 148.48, high + 3.9)
    box("Metal1", 145.52, high + 1.01, 160.08, high + 3.9)
    path("stack feed", "stack_feed", ("Metal1", (145.45, 11.9, 148.55, high + 0.9), "y"),
         [feed, (contacts[0], ["Cont"]), (contacts[1], ["Cont"])])
    path("stack top line", "stack_feed", ("Metal1", (148.6, high + 0.95, 150.0, high + 4.0), "x"))
    for y in (low, high):
        place(npn(), x, y)
        for side in (-1, 1):
            box("Metal1", x + side * 0.75, y - 1.26, x + side * 1.55, y + 1.25)

    # drop the upper emitter onto the lower collector, and the lower emitter to gndb
    box("Metal1", x - 0.965, low + 1.01, x + 0.965, low + 1.71)
    stack("Metal1", "Metal2", x, low + 1.4, 5, 2)
    box("Metal2", x - 1.0, low + 1.09, x + 1.0, high - 0.6)
    stack("Metal2", "Metal5", x, low, 3, 3)
    path("stack column", "stack_bottom", ("Metal2", (x - 1.05, low + 1.75, x + 1.05, high - 0.9), "y"), [
        (around(x, high, 0.5, 0.85), ["Via1"]), ((x - 1.1, low + 1.0, x + 1.1, low + 1.8), ["Via1"]),
        (around(x, low, 0.5, 0.85), ["Via1"]), (around(x, low, 0.7, 0.7), cuts("Metal2", "Metal5"))])

    # tap vcb2 off the stack top, with the drop resistor back to the middle node
    drop = resistor(156.45, 4.8, 1, 6.91)
    box("Metal1", 153.9, 3.9, 156.5, 4.65)
    tap = resistor(158.1, 13.2, 2, 0.84)
    box("Metal1", 156.4, 11.84, 161.5, 12.47)
    box("Metal1", 158.05, 12.47, 160.15, 13.07)
    path("stack tap", "stack_tap", ("Metal1", (158.1, 12.47, 160.1, 12.8), "y"),
         [(tap[0], ["Cont"]), (tap[1], ["Cont"])])
    path("stack drop", "stack_drop", ("Metal1", (153.95, 3.9, 156.45, 4.65), "x"),
         [(drop[0], ["Cont"]), (drop[1], ["Cont"])])

    # run vcb2 up the right side and over to the stage 2 cascode base lines
    stack("Metal1", "Metal3", 160.9, 12.15)
    vline("Metal3", 160.9, 11.75, 65.5, 1.0)
    hline("Metal3", 120.3, 161.4, 65.0, 1.0)

    # tie the substrate under the collector MIM
    place(kit("ptap1", w="36u", l="0.78u"), 126.0, 35.1)
    hline("Metal1", 120.0, 127.0, 35.5, 0.6)
    stack("Metal1", "TopMetal2", 120.3, 35.5)
    box("TopMetal2", 117.43, 34.5, 121.3, 36.5)
    box("TopMetal2", 117.43, row0 + GND_HIGH[0], 119.43, 36.5)

    # run vcb, bias1 and follow up the left side of the block
    vline("Metal2", 122.2, row0 + CB_Y + 4.2, 78.0, 0.4)
    vline("Metal4", 123.2, 4.8, 6.5, 0.4)
    stack("Metal2", "Metal4", 123.2, 6.5, 1, 1)
    vline("Metal2", 123.2, 6.5, 55.0, 0.4)
    vline("Metal2", 124.2, 9.8, 69.72, 0.4)

    # place the stage 1 bias bus MIM on gnd1
    plate = mim(127.1, 46.0, 18)
    box("Metal5", 128, 41.0, 134, 45.5)
    for x in (129.5, 132.5):
        stack("Metal5", "TopMetal1", x, 42.3, 1, 1)
    tab(125.4, 55.0, plate[0])
    stack("Metal3", "TopMetal1", 125.4, 55.0)
    hline("Metal3", 123.0, 125.4, 55.0, 0.4)
    stack("Metal2", "Metal3", 123.2, 55.0, 1, 1)

    # place the cascode base MIM and join its bottom plate to the collector MIM's
    plate = mim(138.6, 66.0, 25)
    box("Metal5", 158, 38.5, 164.2, 66.0)
    hline("Metal3", 122.0, 136.9, 78.0, 0.4)
    stack("Metal2", "Metal3", 122.2, 78.0, 1, 1)
    stack("Metal3", "TopMetal1", 136.9, 78.0)
    tab(136.9, 78.0, plate[0])

    # place the stage 2 feed resistor
    resistor(127.5, 70.0, 5, 0.69)
    stack("Metal1", "Metal2", 128.0, 69.72, 1, 1)
    hline("Metal2", 124.0, 128.2, 69.72, 0.4)
    stack("Metal1", "Metal4", 131.5, 70.97, 1, 1)
    hline("Metal4", 131.3, 135.2, 70.97, 0.6)

    # join the two vcb2 lines
    vline("Metal3", 120.8, row1 + sum(VCB_LINE) / 2, row2 + sum(VCB_LINE) / 2, 1.0)
    for y in (row1, row2):
        stack("Metal3", "Metal5", 120.8, y + sum(VCB_LINE) / 2)

    # join the two bias2 buses and place their MIM on gnd2
    vline("Metal4", 135.0, row1 + sum(BIAS_BUS) / 2, 110.0, 0.4)
    plate = mim(137.6, 98.9, 26)
    stack("Metal4", "TopMetal1", 136.2, 110.0)
    box("Metal4", 134.8, 109.7, 136.2, 110.3)
    tab(136.2, 110.0, plate[0])
    box("Metal5", 150, 125.0, 156, 128.8)
    for x in (151.5, 154.5):
        stack("Metal5", "TopMetal1", x, 128.2, 1, 1)


def ports():
    row0, row1, _ = ROWS
    print("labelling the ports")

    # label the amplifier side on the left edge
    for name, metal, y in [("b1", "Metal1", row0 + sum(B_BUS) / 2), ("c1", "TopMetal2", row0 + C_PORT),
                           ("b2", "Metal1", row1 + sum(B_BUS) / 2), ("c2", "TopMetal2", row1 + C_PORT),
                           ("gnd1", "TopMetal1", row0 + GND_LOW[0] + 1.6), ("gnd2", "TopMetal1", row1 + GND_LOW[0] + 1.6),
                           ("sub", "TopMetal2", row0 + GND_LOW[0] + 1.6)]:
        label(metal, name, 0.1, y)

    # label the bias side on the bottom edge
    for name, metal, x in [("gndb", "TopMetal1", 110.0), ("feed", "Metal1", 126.55), ("follow", "Metal2", 128.7),
                           ("iref", "Metal3", 132.3), ("vbias", "Metal3", 138.3)]:
        label(metal, name, x, 0.1)


def cascode_nodes():
    places = [(f"xstage1_xcell{n + 1}_mid", COLUMNS[n], ROWS[0]) for n in range(4)]
    places += [(f"xstage2_xcell{n + 1}_mid", COLUMNS[n % 5], ROWS[1 + n // 5]) for n in range(10)]
    places += [("xbias_xreplica_mid", COLUMNS[4], ROWS[0])]
    return [{"net": net, "layer": "Metal1", "x": round(x, 3), "y": round(y + PAD_Y, 3)} for net, x, y in places]


def main():
    floorplan()
    bias_block()
    ports()

    # LVS cannot tell the cells of a stage apart, so their inner nets would come out with made-up
    # names. Label each cascode node, on its collector pad, with its schematic name, which the
    # extracted netlist keeps.
    nodes = cascode_nodes()
    for node in nodes:
        label(node["layer"], node["net"], node["x"], node["y"])

    # write the layout, the node list and the path list, and report the size
    GDS.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(GDS))
    NODES.write_text(json.dumps({"cell": top.name, "nodes": nodes}, indent=1) + "\n")
    PATHS.write_text(json.dumps({"cell": top.name, "paths": paths}, indent=1) + "\n")
    bounds = top.dbbox()
    area = bounds.width() * bounds.height()
    print(f"wrote {GDS.relative_to(ROOT)}, {NODES.name} ({len(nodes)} cascode nodes) and {PATHS.name} ({len(paths)} paths)")
    print(f"core {bounds.width():.2f} x {bounds.height():.2f} um, {area:.0f} um2; "
          f"plan {PLAN[0]:.0f} x {PLAN[1]:.0f} um, {PLAN[0] * PLAN[1]:.0f} um2 ({100 * area / (PLAN[0] * PLAN[1]):.0f}% of it)")


if __name__ == "__main__":
    main()
