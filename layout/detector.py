# detector layout

import json
from pathlib import Path

import klayout.db as db

from canvas import CONTACT, CUTS, METAL, Canvas

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "detector.gds"
PATHS = GDS.with_suffix(".paths.json")

# schematic sizes (circuits/detector.spice): MIM sides, and rppd lengths with the number of folds drawn
TAP_SIDE = 4.0
SHUNT_SIDE = 2.5
FILTER_SIDE = 18.25
COLLECTOR_SIDE = 5.0
BIAS_SIDE = 25.0
RESISTOR_WIDTH = 0.5
EMITTER_R = (60.0, 3)
COLLECTOR_R = (1.92, 1)
BASE_R = (9.6, 1)
TOP_R = (9.6, 1)
BOTTOM_R = (190.0, 10)

# The folds of a resistor are separate rppd segments in series, so each keeps an exact l. Their
# pSD, SalBlock and EXTBlock merge at this pitch; a wider one leaves notches below pSD.b and Sal.b.
FOLD = 0.8

# device row, reference (R) and detector (D) interleaved about a common centroid; the npn13G2
# cells share their 0.5 um substrate rings at this pitch
ORDER = "RDRDDRDR"
PITCH = 5.8
ROW_X = 5.0
ROW_Y = 10.0
RING = (3.15, 2.65, -3.13, 3.58)  # outer and inner x of its side bars, bottom and top y

# wiring levels about the row's centre line
TAP_LINE = -1.78
TAP_REF_BUS = -3.2
COLLECTOR_BUS = {"R": 4.3, "D": 5.0}
EMITTER_BUS = {"R": 5.8, "D": 6.5}

# The filter plates above the row and the bias plate beside them share one gnd sheet. The bias
# plate reaches down over the end of the row, and the collector plates sit below it, right of the
# row. Top plates of different nets keep TM1.b's 1.64 um apart, and the kit's plates are inset
# from their MIM by different amounts (the 5u ones overhang it), so the gaps differ.
PLATE_Y = 19.4
FEED_Y = 18.2
PLATE_GAPS = (1.05, 0.85, 1.7)
FILTER_X = (0.6, 0.6 + FILTER_SIDE + PLATE_GAPS[0])
FILTER_FEEDS = {"R": 9.7, "D": 26.6}
BIAS_PLATE = (FILTER_X[1] + FILTER_SIDE + PLATE_GAPS[1], PLATE_Y + FILTER_SIDE - BIAS_SIDE)
SHEET = (FEED_Y + 0.6, PLATE_Y + FILTER_SIDE + 0.6, BIAS_PLATE[0] + BIAS_SIDE + 0.6)
BIAS_FEED = (51.0, BIAS_PLATE[1] - 1.15)
COLLECTOR_X = {"D": BIAS_PLATE[0] + BIAS_SIDE - COLLECTOR_SIDE}
COLLECTOR_X["R"] = COLLECTOR_X["D"] - PLATE_GAPS[2] - COLLECTOR_SIDE
COLLECTOR_Y = 3.9
COLLECTOR_FEED_Y = COLLECTOR_Y + COLLECTOR_SIDE + 1.2

# Resistors under the sheet, and the bias line that gathers the divider, the collector resistors
# and the bias plate. Groups whose ends lie at different heights stand GROUP apart, because at
# FOLD one group's heads come within Sal.d of the other's SalBlock.
GROUP = 1.4
EMITTER_Y = 17.3
DIVIDER_X = 20.5
COLLECTOR_R_X = 36.5
COLLECTOR_R_Y = 17.1
BIAS_LINE_Y = 19.3

# A TopMetal1 landing beside a plate of another net stands this far from the plate's edge (TM1.b).
LANDING_CLEAR = 1.64 + 0.82 + 0.05

# Tap plates and base resistors lie below the row, and the bias line comes down between devices 4
# and 5. The detector's base resistor lies just below the ring (EXTB.c), so that its drop to the
# tap line is short.
CAP_Y = 1.8
BASE_Y = {"R": 1.2, "D": ROW_Y + RING[2] - 0.2 - 0.31 - RESISTOR_WIDTH - 0.2}
BIAS_X = 31.6
GND_STRIP = (0.0, 0.8)
SPINE = (42.9, 45.5)

canvas = Canvas("detector")
layout, top, made, paths = canvas.layout, canvas.top, canvas.made, canvas.paths
snap, kit, npn, label, path, around = (canvas.snap, canvas.kit, canvas.npn, canvas.label, canvas.path,
                                       canvas.around)


def place(cell, x, y, into=None, trans=None):
    trans = trans or db.DTrans(db.DVector(snap(x), snap(y)))
    (into or top).insert(db.DCellInstArray(cell.cell_index(), trans))


def box(metal, x1, y1, x2, y2, into=None):
    shape = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    (into or top).shapes(layout.layer(METAL[metal], 0)).insert(shape)


def hline(metal, x1, x2, y, width):
    box(metal, x1, y - width / 2, x2, y + width / 2)


def vline(metal, x, y1, y2, width):
    box(metal, x - width / 2, y1, x + width / 2, y2)


def cuts(bottom, upper):
    names = list(METAL)
    return [CUTS[metal] for metal in names[names.index(bottom):names.index(upper)]]


def stack(bottom, upper, x, y, columns=1, rows=1, pad=True):
    place(kit("via_stack", b_layer=bottom, t_layer=upper, vn_columns=columns, vn_rows=rows,
              vt1_columns=1, vt1_rows=1, vt2_columns=1, vt2_rows=1), x, y)

    # pad the landings of a one- or two-cut stack to the minimum metal area
    if pad and columns * rows <= 2:
        names = list(METAL)
        for metal in names[names.index(bottom):names.index(upper) + 1]:
            if metal in ("Metal2", "Metal3", "Metal4"):
                box(metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def segment(length):
    """An rppd of RESISTOR_WIDTH with square head contacts, its body from y 0 to length."""
    key = ("rppd", length)
    if key not in made:
        variant = layout.create_cell("rppd", "SG13_dev", {"w": f"{RESISTOR_WIDTH}u", "l": f"{length}u", "b": 0})
        cell = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
        layout.delete_cell(variant.cell_index())
        cell.name = f"rppd_l{length:g}".replace(".", "p")

        # The kit draws one contact bar a head, which counts as a single cut against the current
        # limit. Draw the squares that the kit rates the head by instead. Rppd.c holds every head
        # contact at exactly 0.2 um from SalBlock, so a head takes one row.
        contacts = cell.shapes(layout.layer(*CONTACT))
        contacts.clear()
        count = int((RESISTOR_WIDTH - 2 * 0.07 + 0.18) / 0.34 + 1e-6)
        start = snap((RESISTOR_WIDTH - count * 0.16 - (count - 1) * 0.18) / 2)
        for low in (-0.36, length + 0.2):
            for column in range(count):
                left = start + 0.34 * column
                contacts.insert(db.DBox(snap(left), snap(low), snap(left + 0.16), snap(low + 0.16)))
        made[key] = cell
    return made[key]


class Resistor:
    """An rppd folded into segments in series FOLD apart, its first terminal at (x, y).

    Segment k runs from the start line for the resistor's length, and lies k FOLD along the other
    axis. The heads are joined in turn at the far end, then the near end, so the second terminal
    is at the near end of the last segment for an even count and at its far end for an odd one.
    """

    TURNS = {"up": db.DTrans(0, False), "down": db.DTrans(0, True), "up_left": db.DTrans(2, True),
             "right": db.DTrans(1, True), "left": db.DTrans(1, False)}

    def __init__(self, name, value, x, y, turn="up"):
        total, count = value
        self.length = snap(total / count)
        self.count = count
        self.trans = db.DTrans(db.DVector(snap(x), snap(y))) * self.TURNS[turn]
        cell = layout.create_cell(f"r_{name}")
        for k in range(count):
            place(segment(self.length), k * FOLD, 0, into=cell)
        for k in range(count - 1):
            low, high = self.local_head(k, k % 2 == 0), self.local_head(k + 1, k % 2 == 0)
            box("Metal1", low.left, low.bottom, high.right, high.top, into=cell)
        place(cell, 0, 0, trans=self.trans)

    def local_head(self, k, far):
        left = k * FOLD
        if far:
            return db.DBox(left + 0.02, self.length + 0.13, left + RESISTOR_WIDTH - 0.02, self.length + 0.43)
        return db.DBox(left + 0.02, -0.43, left + RESISTOR_WIDTH - 0.02, -0.13)

    def head(self, k, far):
        """Centre of a head's Metal1 and the box around its contacts, in the top cell."""
        metal = self.trans * self.local_head(k, far)
        contact = self.trans * self.local_head(k, far).enlarged(0.07, -0.02)
        return (metal.center().x, metal.center().y), (contact.left, contact.bottom, contact.right, contact.top)

    def terminals(self):
        return self.head(0, False), self.head(self.count - 1, self.count % 2 == 1)


def mim(x, y, side):
    """Place a cap_cmim with its MIM corner at (x, y) and return its top plate."""
    cell = kit("cmim", w=f"{side}u", l=f"{side}u")
    place(cell, x, y)
    plate = cell.dbbox_per_layer(layout.layer(METAL["TopMetal1"], 0))
    return x + plate.left, y + plate.bottom, x + plate.right, y + plate.top


def tab(x, y, plate, side):
    """Join a stack's TopMetal1 landing at (x, y) to a plate through a 2 um tab across the plate's edge.

    A tab narrower than the stack's TopMetal1 landing leaves jogs that fail TM1.a and MIM.e. It
    ends flush with the landing's back edge, which holds TM1.b to the next plate.
    """
    x1, y1, x2, y2 = plate
    if side == "left":
        box("TopMetal1", x - 0.82, y - 1.0, x1 + 0.5, y + 1.0)
    elif side == "right":
        box("TopMetal1", x2 - 0.5, y - 1.0, x + 0.82, y + 1.0)
    elif side == "below":
        box("TopMetal1", x - 1.0, y - 0.82, x + 1.0, y1 + 0.5)
    else:
        box("TopMetal1", x - 1.0, y2 - 0.5, x + 1.0, y + 0.82)


def device_x(k):
    return ROW_X + PITCH * k


def row():
    print(f"drawing the row of {len(ORDER)} npn13G2 ({ORDER}) at a pitch of {PITCH} um")
    xs = {side: [device_x(k) for k, kind in enumerate(ORDER) if kind == side] for side in "RD"}
    for k, kind in enumerate(ORDER):
        x = device_x(k)
        place(npn(), x, ROW_Y)

        # drop the base to its tap, the detector's on Metal1 and the reference's on Metal2
        if kind == "D":
            vline("Metal1", x, ROW_Y + TAP_LINE, ROW_Y - 1.02, 0.16)
        else:
            stack("Metal1", "Metal2", x, ROW_Y - 1.14, pad=False)
            vline("Metal2", x, ROW_Y + TAP_REF_BUS, ROW_Y - 1.04, 0.3)

        # lift the emitter to its Metal4 bus
        emitter_y = ROW_Y + EMITTER_BUS[kind]
        stack("Metal2", "Metal3", x, ROW_Y + 0.3, 2, 2)
        vline("Metal3", x, ROW_Y + 0.3, emitter_y, 0.3)
        stack("Metal3", "Metal4", x, emitter_y)

        # take the collector up to its Metal2 bus
        collector_y = ROW_Y + COLLECTOR_BUS[kind]
        vline("Metal1", x - 0.55, ROW_Y + 1.01, collector_y + 0.15, 0.3)
        stack("Metal1", "Metal2", x - 0.55, collector_y)

    # run the tap line between the outer detector devices, and the reference's bus below it
    hline("Metal1", xs["D"][0] - 0.08, xs["D"][-1] + 0.08, ROW_Y + TAP_LINE, 0.16)
    hline("Metal2", xs["R"][0] - 0.15, xs["R"][-1] + 0.15, ROW_Y + TAP_REF_BUS, 0.3)

    # run the collector buses, and the emitter buses out to the left edge
    last = device_x(len(ORDER) - 1)
    for kind in "RD":
        hline("Metal2", xs[kind][0] - 0.75, COLLECTOR_X[kind] + COLLECTOR_SIDE / 2 + 0.15, ROW_Y + COLLECTOR_BUS[kind], 0.3)
    for kind in "RD":
        hline("Metal4", 0, last + 0.2, ROW_Y + EMITTER_BUS[kind], 0.3)

    # tie the substrate through the ring's end bars, the left one out to the sub port
    for x in (device_x(0) - RING[0], last + RING[1]):
        place(kit("ptap1", w="0.5u", l=f"{RING[3] - RING[2]:g}u"), x, ROW_Y + RING[2])
    hline("Metal1", 0, device_x(0) - RING[1] - 0.1, ROW_Y, 0.4)


def plates():
    print("drawing the plates on the gnd sheet and the resistors under it")
    box("Metal5", 0, SHEET[0], SHEET[2], SHEET[1])

    # feed the filter plates from below, vref through Metal3 past the vdet bus
    plate = mim(FILTER_X[0], PLATE_Y, FILTER_SIDE)
    stack("Metal3", "TopMetal1", FILTER_FEEDS["R"], FEED_Y)
    tab(FILTER_FEEDS["R"], FEED_Y, plate, "below")
    vline("Metal3", FILTER_FEEDS["R"], ROW_Y + EMITTER_BUS["R"], FEED_Y, 0.3)
    stack("Metal3", "Metal4", FILTER_FEEDS["R"], ROW_Y + EMITTER_BUS["R"])
    plate = mim(FILTER_X[1], PLATE_Y, FILTER_SIDE)
    stack("Metal4", "TopMetal1", FILTER_FEEDS["D"], FEED_Y)
    tab(FILTER_FEEDS["D"], FEED_Y, plate, "below")
    vline("Metal4", FILTER_FEEDS["D"], ROW_Y + EMITTER_BUS["D"], FEED_Y, 0.3)

    # feed the bias plate from below, right of the row, up to the bias line
    plate = mim(*BIAS_PLATE, BIAS_SIDE)
    stack("Metal3", "TopMetal1", *BIAS_FEED)
    tab(*BIAS_FEED, plate, "below")
    vline("Metal3", BIAS_FEED[0], BIAS_FEED[1], BIAS_LINE_Y + 0.15, 0.3)

    # put the collector plates below it, fed from above by the collector buses, and return their
    # bottom plates along the bottom edge
    box("Metal5", COLLECTOR_X["R"] - 0.6, GND_STRIP[0], SHEET[2], COLLECTOR_Y + COLLECTOR_SIDE + 0.6)
    for kind in "RD":
        plate = mim(COLLECTOR_X[kind], COLLECTOR_Y, COLLECTOR_SIDE)
        x = COLLECTOR_X[kind] + COLLECTOR_SIDE / 2
        stack("Metal2", "TopMetal1", x, COLLECTOR_FEED_Y)
        tab(x, COLLECTOR_FEED_Y, plate, "above")
        vline("Metal2", x, COLLECTOR_FEED_Y, ROW_Y + COLLECTOR_BUS[kind] + 0.15, 0.3)


def emitter_resistors():
    for name, x, kind in (("emitter_ref", 1.5, "R"), ("emitter_det", 1.5 + EMITTER_R[1] * FOLD, "D")):
        resistor = Resistor(name, EMITTER_R, x, EMITTER_Y)
        ((sx, sy), _), ((gx, gy), contact) = resistor.terminals()

        # drop the emitter end to its bus, and tie the far end up to the sheet
        upper = "Metal3" if kind == "R" else "Metal4"
        stack("Metal1", upper, sx, sy)
        vline(upper, sx, ROW_Y + EMITTER_BUS[kind], sy, 0.4)
        if kind == "R":
            stack("Metal3", "Metal4", sx, ROW_Y + EMITTER_BUS[kind])
        stack("Metal1", "Metal5", gx, gy)
        path(f"{name} return", "detector", stacks=[
            (contact, ["Cont"]), (around(gx, gy, 0.3, 0.3), cuts("Metal1", "Metal5"))])


def divider():
    # stand the top resistor on the bias line and run vbias in to its upper end from the left edge
    x = DIVIDER_X + (BOTTOM_R[1] - 1) * FOLD + GROUP
    upper = Resistor("top", TOP_R, x, BIAS_LINE_Y + 0.3)
    ((lx, ly), _), ((vx, vy), contact) = upper.terminals()
    hline("Metal4", 0, vx + 0.2, vy, 0.3)
    label("Metal4", "vbias", 0.1, vy)
    path("vbias entry", "detector", ("Metal4", (0.0, vy - 0.2, DIVIDER_X, vy + 0.2), "x"))
    stack("Metal1", "Metal4", vx, vy)
    path("top feed", "detector", stacks=[(contact, ["Cont"]), (around(vx, vy, 0.3, 0.3), cuts("Metal1", "Metal4"))])
    stack("Metal1", "Metal3", lx, ly)

    # stand the bottom resistor beside it with both ends down, the gnd end lifted to the sheet
    bottom = Resistor("bottom", BOTTOM_R, DIVIDER_X, FEED_Y + 0.4)
    ((bx, by), _), ((gx, gy), contact) = bottom.terminals()
    stack("Metal1", "Metal3", bx, by)
    vline("Metal3", bx, by, BIAS_LINE_Y, 0.3)
    stack("Metal1", "Metal5", gx, gy)
    vline("Metal5", gx, gy, SHEET[0] + 0.1, 0.62)
    path("divider return", "detector", stacks=[
        (contact, ["Cont"]), (around(gx, gy, 0.3, 0.3), cuts("Metal1", "Metal5"))])

    # run the bias line from the divider over to the bias plate's feed
    hline("Metal3", bx - 0.15, BIAS_FEED[0] + 0.15, BIAS_LINE_Y, 0.3)


def collector_resistors():
    # stand both collector resistors on the bias line, their lower ends dropped to the buses on Metal1
    x = COLLECTOR_R_X
    tops = []
    for kind in "RD":
        name = "collector_ref" if kind == "R" else "collector_det"
        ((cx, cy), _), ((tx, ty), contact) = Resistor(name, COLLECTOR_R, x, COLLECTOR_R_Y).terminals()
        vline("Metal1", cx, ROW_Y + COLLECTOR_BUS[kind], cy, 0.3)
        stack("Metal1", "Metal2", cx, ROW_Y + COLLECTOR_BUS[kind])
        path(f"{name} feed", "detector", stacks=[(contact, ["Cont"])])
        tops.append((tx, ty))
        x += FOLD
    box("Metal1", tops[0][0] - 0.21, tops[0][1] - 0.15, tops[-1][0] + 0.21, tops[-1][1] + 0.15)
    stack("Metal1", "Metal3", (tops[0][0] + tops[-1][0]) / 2, tops[0][1])


def taps():
    print("drawing the tap plates and the base resistors below the row")
    tap_x, ref_x = device_x(ORDER.index("D")), device_x(ORDER.rindex("D"))

    # tap: the series plate under the first detector device, lifted to the tap line on Metal5
    plate = mim(tap_x - TAP_SIDE / 2, CAP_Y, TAP_SIDE)
    box("TopMetal1", tap_x - 1.0, 0, tap_x + 1.0, plate[1] + 0.5)
    stack("Metal1", "Metal5", tap_x, ROW_Y + TAP_LINE)
    vline("Metal5", tap_x, CAP_Y + TAP_SIDE, ROW_Y + TAP_LINE, 0.62)

    # tap: the shunt plate beside it, its top plate on the series plate's bottom plate
    x = plate[2] + LANDING_CLEAR
    y = CAP_Y + SHUNT_SIDE / 2
    stack("Metal5", "TopMetal1", x, y)
    hline("Metal5", tap_x + TAP_SIDE / 2, x + 0.31, y, 0.62)
    left = snap(x + 0.31 + 0.21 + 0.6 + 0.1)
    plate = mim(left, CAP_Y, SHUNT_SIDE)
    tab(x, y, plate, "left")
    box("Metal5", left - 0.6, 0, left + SHUNT_SIDE + 0.6, CAP_Y)

    # reference: the series plate under the last detector device, its top plate on gnd
    plate = mim(ref_x - TAP_SIDE / 2, CAP_Y, TAP_SIDE)
    stack("Metal2", "Metal5", ref_x, ROW_Y + TAP_REF_BUS)
    vline("Metal5", ref_x, CAP_Y + TAP_SIDE, ROW_Y + TAP_REF_BUS, 0.62)
    gx = plate[2] + LANDING_CLEAR
    stack("Metal5", "TopMetal1", gx, CAP_Y + TAP_SIDE / 2)
    tab(gx, CAP_Y + TAP_SIDE / 2, plate, "right")

    # reference: the shunt plate beside it
    x = plate[0] - LANDING_CLEAR
    stack("Metal5", "TopMetal1", x, y)
    hline("Metal5", x - 0.31, ref_x - TAP_SIDE / 2, y, 0.62)
    right = snap(x - 0.31 - 0.21 - 0.6 - 0.1)
    plate = mim(right - SHUNT_SIDE, CAP_Y, SHUNT_SIDE)
    tab(x, y, plate, "right")
    box("Metal5", right - SHUNT_SIDE - 0.6, 0, right + 0.6, CAP_Y)

    # return both shunt plates and the reference's series plate along the bottom edge and up the spine
    box("Metal5", left - 0.6, GND_STRIP[0], COLLECTOR_X["R"], GND_STRIP[1])
    box("Metal5", SPINE[0], GND_STRIP[0], SPINE[1], SHEET[0])

    # base resistors, folded flat, with both bias ends at the bias line
    length = snap(BASE_R[0] / BASE_R[1])
    start = snap(BIAS_X - length - 0.28)
    reference = Resistor("base_ref", BASE_R, start, BASE_Y["R"], "right")
    detector = Resistor("base", BASE_R, start + length, BASE_Y["D"] + (BASE_R[1] - 1) * FOLD, "left")
    ((rx, ry), _), ((_, low), _) = reference.terminals()
    ((_, high), _), ((tx, ty), _) = detector.terminals()
    box("Metal1", BIAS_X - 0.21, low - 0.23, BIAS_X + 0.21, high + 0.23)
    stack("Metal1", "Metal3", BIAS_X, (low + high) / 2)
    vline("Metal3", BIAS_X, (low + high) / 2, BIAS_LINE_Y, 0.3)

    # join the detector's base resistor to the tap line, and the reference's to its bus
    vline("Metal1", tx, ty, ROW_Y + TAP_LINE, 0.16)
    stack("Metal1", "Metal2", rx, ry)
    riser = max(device_x(k) for k, kind in enumerate(ORDER) if kind == "R" and device_x(k) < rx)
    hline("Metal2", riser - 0.15, rx, ry, 0.3)
    vline("Metal2", riser, ry - 0.15, ROW_Y + TAP_REF_BUS, 0.3)


def ports():
    print("labelling the ports")
    for name, metal, x, y in [("vref", "Metal4", 0.1, ROW_Y + EMITTER_BUS["R"]), ("vdet", "Metal4", 0.1, ROW_Y + EMITTER_BUS["D"]),
                              ("gnd", "Metal5", 0.1, (SHEET[0] + SHEET[1]) / 2),
                              ("sub", "Metal1", 0.1, ROW_Y), ("rf_out", "TopMetal1", device_x(ORDER.index("D")), 0.1)]:
        label(metal, name, x, y)


def main():
    row()
    plates()
    divider()
    collector_resistors()
    emitter_resistors()
    taps()
    ports()

    # write the layout and the path list, and report the size
    GDS.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(GDS))
    PATHS.write_text(json.dumps({"cell": top.name, "paths": paths}, indent=1) + "\n")
    bounds = top.dbbox()
    print(f"wrote {GDS.relative_to(ROOT)} and {PATHS.name} ({len(paths)} paths)")
    print(f"detector {bounds.width():.2f} x {bounds.height():.2f} um, {bounds.width() * bounds.height():.0f} um2")


if __name__ == "__main__":
    main()
