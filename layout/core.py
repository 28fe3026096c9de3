# epicascode core layout

import json
import os
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
GDS = ROOT / "build" / "gds" / "epicascode_core.gds"
NODES = GDS.with_suffix(".nodes.json")
PLAN = (150.0, 150.0)

sys.path[0:0] = [str(KIT / "libs.tech/klayout/python"), str(KIT / "libs.tech/klayout/python/pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

METAL = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134}

# cell column, in um from the CE centre
PITCH = 22.5
CB_Y = 6.23
PLATE = (11.83, CB_Y + 11.1)
GND_LOW = (-7.5, -4.3)
BIAS_BUS = (-3.1, -2.3)
B_BUS = (-1.5, -1.02)
C_BUS = (CB_Y + 1.7, CB_Y + 2.9)
VCB_LINE = (CB_Y + 3.65, CB_Y + 5.45)
GND_HIGH = (PLATE[1] + 15.9, PLATE[1] + 19.1)

# floorplan: three rows of five columns, the bias block on the right
COLUMNS = [12.0 + PITCH * k for k in range(5)]
ROWS = [-GND_LOW[0]]
ROWS.append(ROWS[0] + GND_HIGH[1] + 1.64 - GND_LOW[0])
ROWS.append(ROWS[1] + GND_HIGH[0] - GND_LOW[0])
EDGE = 121.0

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("epicascode_core")
made = {}


def snap(value):
    return round(value / 0.005) * 0.005


def kit(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in made:
        made[key] = layout.create_cell(name, "SG13_dev", params)
    return made[key]


def npn():
    if "npn13G2" not in made:
        library = db.Layout()
        library.read(str(KIT / "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
        made["npn13G2"] = layout.create_cell("npn13G2")
        made["npn13G2"].copy_tree(library.cell("npn13G2"))
    return made["npn13G2"]


def place(cell, x, y, turn=0):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(turn, False, db.DVector(snap(x), snap(y)))))


def box(metal, x1, y1, x2, y2):
    shape = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layout.layer(METAL[metal], 0)).insert(shape)


def hline(metal, x1, x2, y, width):
    box(metal, x1, y - width / 2, x2, y + width / 2)


def vline(metal, x, y1, y2, width):
    box(metal, x - width / 2, y1, x + width / 2, y2)


def stack(bottom, upper, x, y, columns=2, rows=2):
    place(kit("via_stack", b_layer=bottom, t_layer=upper, vn_columns=columns, vn_rows=rows,
              vt1_columns=1, vt1_rows=1, vt2_columns=1, vt2_rows=1), x, y)

    # pad the landings of a one- or two-cut stack to the minimum metal area
    if columns * rows <= 2:
        names = list(METAL)
        for metal in names[names.index(bottom):names.index(upper) + 1]:
            if metal in ("Metal2", "Metal3", "Metal4"):
                box(metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def resistor(x, y, w, l):
    place(kit("rppd", w=f"{w}u", l=f"{l}u", b=0), x, y)


def mim(x, y, side):
    """Place a cap_cmim with its MIM corner at (x, y) and return its top plate."""
    place(kit("cmim", w=f"{side}u", l=f"{side}u"), x, y)
    return x + 0.18, y + 0.18, x + side - 0.18, y + side - 0.18


def tab(x, y, plate_left):
    # A tab narrower than the stack's TopMetal1 landing leaves jogs that fail TM1.a and MIM.e.
    box("TopMetal1", x - 1.0, y - 1.0, plate_left + 0.5, y + 1.0)


def label(metal, name, x, y):
    top.shapes(layout.layer(METAL[metal], 25)).insert(db.DText(name, db.DTrans(db.DVector(snap(x), snap(y)))))


def cascode_cell(x, y, replica=False):
    # place the CE and the CB above it, turned so that its emitter faces the CE collector
    place(npn(), x, y)
    place(npn(), x, y + CB_Y, 1)

    # strap the cascode node
    box("Metal1", x - 0.13, y + 1.01, x + 0.13, y + CB_Y)

    # drop the emitter through its resistor to the return
    resistor(x - 2, y - 4.8, 4, 0.5)
    stack("Metal1", "Metal2", x, y - 4.02, 4, 1)
    box("Metal2", x - 0.9, y - 4.12, x + 0.9, y - 0.6)
    for dx in (-1.3, 0, 1.3):
        stack("Metal1", "TopMetal1", x + dx, y - 5.3)

    # feed the base through its ballast
    resistor(x + 3.9, y - 2.4, 1, 0.88)
    if replica:
        box("Metal1", x - 0.975, y + B_BUS[0], x + 4.9, y + B_BUS[1])
        stack("Metal1", "Metal2", x + 4.4, y - 2.68, 2, 1)
    else:
        stack("Metal1", "Metal4", x + 4.4, y - 2.68, 2, 1)
        for metal in ("Metal2", "Metal3"):
            box(metal, x + 3.95, y - 2.83, x + 4.85, y - 2.53)

    # lift the CB collector to the collector bus
    box("Metal1", x - 2.35, y + CB_Y + 0.3, x - 1.01, y + CB_Y + 0.925)
    box("Metal1", x - 2.35, y + CB_Y + 0.3, x - 1.65, y + CB_Y + 2.6)
    stack("Metal1", "Metal3", x - 2.0, y + CB_Y + 2.3)

    # take the CB base through its resistor to the plate, or to the bias block
    box("Metal1", x + 1.02, y + CB_Y - 0.53, x + 4.5, y + CB_Y - 0.23)
    resistor(x + 3.9, y + CB_Y - 0.1, 4, 2)
    box("Metal1", x + 5.55, y + CB_Y + 2.03, x + 6.25, y + CB_Y + 4.5)
    if replica:
        stack("Metal1", "Metal2", x + 5.9, y + CB_Y + 4.5)
    else:
        stack("Metal1", "TopMetal1", x + 5.9, y + CB_Y + 4.5)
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
    box("TopMetal1", px - 7.5, y + CB_Y + 5.3, px - 2.5, py - 5.5)

    # return the bottom-plate feed to the upper ground strap
    box("Metal5", px - 7.5, py + 15.5, px - 2.5, py + 17.6)
    for dx in (-6.2, -3.8):
        stack("Metal5", "TopMetal1", px + dx, py + 16.9, 1, 1)

    # carry the ring up to the substrate straps
    for dy in (-1, 5, 11):
        stack("Metal1", "TopMetal2", px - 14.6, py + dy)
        stack("Metal1", "TopMetal2", px + 4.6, py + dy)


def stage_row(y, count, stage, replica=False, trim=0.0):
    xs = COLUMNS[:count]
    print(f"drawing the row at y {y:.2f} um: {count} cells of stage {stage}" + (" and the replica" if replica else ""))
    for x in xs:
        cascode_cell(x, y)
    if replica:
        cascode_cell(COLUMNS[count], y, replica=True)
    last = xs[-1]

    # run the base, collector and cascode base buses
    hline("Metal1", 0, last + 5, y + sum(B_BUS) / 2, B_BUS[1] - B_BUS[0])
    hline("Metal3", 0, last - 1, y + sum(C_BUS) / 2, C_BUS[1] - C_BUS[0])
    box("TopMetal1", xs[0] - 3.8, y + VCB_LINE[0], EDGE, y + VCB_LINE[1])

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
    for y in (row1, row2):
        stage_row(y, 5, 2)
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

    # cover the returns with substrate straps
    box("TopMetal2", 0, row0 + GND_LOW[0], 119.43, row0 + GND_LOW[1])
    box("TopMetal2", 0, row0 + GND_HIGH[0], 119.43, row0 + GND_HIGH[1] - 0.7)
    box("TopMetal2", 0, row1 + GND_LOW[0] + 0.1, 119.43, row1 + GND_LOW[1])
    box("TopMetal2", 0, row1 + GND_HIGH[0], 119.43, row1 + GND_HIGH[1])
    box("TopMetal2", 0, row2 + GND_HIGH[0], 119.43, row2 + GND_HIGH[1])

    # join the two stage 2 rows at the left edge
    vline("Metal1", 4.25, row1 + B_BUS[0], row2 + B_BUS[1], 0.5)
    vline("Metal3", 6.5, row1 + C_BUS[0], row2 + C_BUS[1], 2)


def bias_block():
    row0, row1, row2 = ROWS
    replica = COLUMNS[4]
    print("drawing the bias block")

    # bring rfeed, iref and vcb over from the replica
    hline("Metal2", replica + 4.4, 127.0, row0 - 2.68, 0.4)
    hline("Metal3", replica - 2.0, 132.5, row0 + sum(C_BUS) / 2, C_BUS[1] - C_BUS[0])
    hline("Metal2", replica + 5.9, 122.4, row0 + CB_Y + 4.5, 0.6)

    # put the compensation MIM where the replica's plate would be
    plate = mim(replica - 2.5, row0 + 13.3, 18)
    box("TopMetal1", plate[2] - 0.5, row0 + 21.0, 120.0, row0 + 23.0)
    stack("Metal3", "TopMetal1", 119.0, row0 + 22)
    vline("Metal3", 119.0, row0 + C_BUS[1] - 0.5, row0 + 22, 0.4)
    box("Metal5", replica + 15.5, row0 + 16.5, 127.0, row0 + 18.5)

    # The follower and the small resistors lie under the collector MIM, so their wiring keeps to
    # Metal1 to Metal4 there and reaches the plate through a tab at its left edge.
    plate = mim(127.1, 2.0, 36.5)
    tab(125.4, 11.15, plate[0])
    stack("Metal1", "TopMetal1", 125.4, 11.15)
    stack("Metal5", "TopMetal1", 120.5, 1.6, 1, 1)
    box("Metal5", 120.2, 1.3, 127.0, 1.9)

    # place the follower and wire its collector, base and emitter
    place(npn(), 134.5, 10)
    hline("Metal1", 125.1, 139.8, 11.15, 0.3)
    box("Metal1", 132.15, 8.74, 133.6, 8.98)
    stack("Metal1", "Metal3", 132.3, 8.86, 1, 1)
    vline("Metal3", 132.3, 0, row0 + C_BUS[1], 0.4)
    hline("Metal2", 124.0, 134.5, 9.8, 0.4)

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
    resistor(127.0, 6.3, 1, 7.8)
    stack("Metal1", "Metal5", 127.5, 6.02)
    stack("Metal1", "Metal2", 127.5, 14.38, 1, 1)
    vline("Metal2", 127.5, 9.8, 14.38, 0.4)

    # place the collector resistor and the cascode base divider
    resistor(139.0, 6.15, 1, 4.73)
    resistor(141.5, 6.15, 2, 3.31)
    box("Metal1", 139.02, 5.72, 143.48, 6.02)
    vline("Metal1", 139.5, 0, 5.72, 0.4)
    resistor(145.0, 3.0, 2, 10.6)
    stack("Metal1", "Metal5", 146.0, 2.72, 2, 1)
    resistor(148.5, 16.0, 4, 0.5)
    hline("Metal3", 122.0, 152.2, 20.0, 0.4)
    for x, y in ((142.5, 9.74), (146.0, 13.88), (152.0, 15.72)):
        stack("Metal1", "Metal3", x, y, 1, 1)
        vline("Metal3", x, y, 20.0, 0.4)
    stack("Metal2", "Metal3", 122.2, 20.0, 1, 1)

    # bring vcb1 down to its resistor
    stack("Metal4", "TopMetal1", 120.2, row0 + VCB_LINE[1] - 0.5)
    hline("Metal4", 120.2, 149.5, row0 + VCB_LINE[1] - 0.5, 0.6)
    stack("Metal1", "Metal4", 149.0, 16.78, 1, 1)
    vline("Metal4", 149.0, 16.78, row0 + VCB_LINE[1] - 0.5, 0.4)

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

    # place the stage 2 feed and cascode base resistors
    resistor(127.5, 70.0, 5, 0.69)
    stack("Metal1", "Metal2", 128.0, 69.72, 1, 1)
    hline("Metal2", 124.0, 128.2, 69.72, 0.4)
    stack("Metal1", "Metal4", 131.5, 70.97, 1, 1)
    hline("Metal4", 131.3, 135.2, 70.97, 0.6)
    resistor(128.0, 80.0, 4, 0.5)
    stack("Metal1", "Metal3", 131.5, 79.72, 1, 1)
    vline("Metal3", 131.5, 78.0, 79.72, 0.4)
    stack("Metal1", "Metal4", 128.6, 80.78, 1, 1)
    hline("Metal4", 120.6, 128.8, 80.78, 0.6)

    # join the two vcb2 lines
    vline("Metal3", 120.8, row1 + sum(VCB_LINE) / 2, row2 + sum(VCB_LINE) / 2, 0.4)
    for y in (row1, row2):
        stack("Metal3", "TopMetal1", 120.8, y + sum(VCB_LINE) / 2)
    stack("Metal3", "Metal4", 120.8, 80.78, 1, 1)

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
    for name, metal, y in [("b1", "Metal1", row0 + sum(B_BUS) / 2), ("c1", "Metal3", row0 + sum(C_BUS) / 2),
                           ("b2", "Metal1", row1 + sum(B_BUS) / 2), ("c2", "Metal3", row1 + sum(C_BUS) / 2),
                           ("gnd1", "TopMetal1", row0 + GND_LOW[0] + 1.6), ("gnd2", "TopMetal1", row1 + GND_LOW[0] + 1.6),
                           ("sub", "TopMetal2", row0 + GND_LOW[0] + 1.6)]:
        label(metal, name, 0.1, y)

    # label the bias side on the bottom edge
    for name, metal, x in [("gndb", "TopMetal1", 110.0), ("feed", "Metal1", 126.55), ("follow", "Metal2", 128.7),
                           ("iref", "Metal3", 132.3), ("vbias", "Metal1", 139.5)]:
        label(metal, name, x, 0.1)


def cascode_nodes():
    places = [(f"xstage1_xcell{n + 1}_mid", COLUMNS[n], ROWS[0]) for n in range(4)]
    places += [(f"xstage2_xcell{n + 1}_mid", COLUMNS[n % 5], ROWS[1 + n // 5]) for n in range(10)]
    places += [("xbias_xreplica_mid", COLUMNS[4], ROWS[0])]
    return [{"net": net, "layer": "Metal1", "x": round(x, 3), "y": round(y + CB_Y / 2, 3)} for net, x, y in places]


def main():
    floorplan()
    bias_block()
    ports()

    # LVS cannot tell the cells of a stage apart, so their inner nets would come out with made-up
    # names. Label each cascode strap with its schematic name, which the extracted netlist keeps.
    nodes = cascode_nodes()
    for node in nodes:
        label(node["layer"], node["net"], node["x"], node["y"])

    # write the layout and the node list, and report the size
    GDS.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(GDS))
    NODES.write_text(json.dumps({"cell": top.name, "nodes": nodes}, indent=1) + "\n")
    bounds = top.dbbox()
    area = bounds.width() * bounds.height()
    print(f"wrote {GDS.relative_to(ROOT)} and {NODES.relative_to(ROOT)} ({len(nodes)} cascode nodes)")
    print(f"core {bounds.width():.2f} x {bounds.height():.2f} um, {area:.0f} um2; "
          f"plan {PLAN[0]:.0f} x {PLAN[1]:.0f} um, {PLAN[0] * PLAN[1]:.0f} um2 ({100 * area / (PLAN[0] * PLAN[1]):.0f}% of it)")


if __name__ == "__main__":
    main()
