# bias_ctrl layout

import json
from pathlib import Path

import klayout.db as db

from canvas import METAL, NWELL, P_IMPLANT, Canvas

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "bias_ctrl.gds"
PATHS = GDS.with_suffix(".paths.json")

POLY = (5, 0)
THICK_OXIDE = (44, 0)

# routing grid: Metal2 tracks run along the rows, Metal3 lines up the channels
TRACK = 0.55
LINE = 0.6
LEFT_NETS = ["iref_in", "cascode", "enable_on", "trim0", "bit_b0", "trim1", "bit_b1", "trim2", "bit_b2", "trim3",
             "bit_b3"]
RIGHT_NETS = ["reference", "base", "drain0", "drain1", "drain2", "drain3", "x", "vcc", "iref", "filtered", "sense",
              "switch_gate", "release"]
GROUND_X = round(0.5 + LINE * len(LEFT_NETS) + 0.3, 3)
NMOS_X = GROUND_X + 1.0
TRUNK_WIDTHS = {"vcc": 2.5, "iref": 2.0, "vbias": 2.5}

canvas = Canvas("bias_ctrl")
layout, top, made, paths = canvas.layout, canvas.top, canvas.made, canvas.paths
snap, kit, npn, label, path, around = (canvas.snap, canvas.kit, canvas.npn, canvas.label, canvas.path,
                                       canvas.around)
landings = {}


def um(value):
    return f"{round(value, 4):g}u"


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(snap(x), snap(y)))))


def rect(layer, x1, y1, x2, y2):
    shape = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layout.layer(*layer)).insert(shape)


def box(metal, x1, y1, x2, y2):
    rect((METAL[metal], 0), x1, y1, x2, y2)


def hline(metal, x1, x2, y, width=0.3):
    box(metal, x1, y - width / 2, x2, y + width / 2)


def vline(metal, x, y1, y2, width=0.3):
    box(metal, x - width / 2, y1, x + width / 2, y2)


def stack(bottom, upper, x, y, columns=1, rows=1):
    place(kit("via_stack", b_layer=bottom, t_layer=upper, vn_columns=columns, vn_rows=rows,
              vt1_columns=1, vt1_rows=1, vt2_columns=1, vt2_rows=1), x, y)


def via(bottom, upper, x, y):
    stack(bottom, upper, x, y)

    # pad the landings in between to the minimum metal area
    names = list(METAL)
    for metal in names[names.index(bottom) + 1:names.index(upper)]:
        box(metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def land(net, x, y, width=0.3):
    """Drop a track onto its Metal3 line and note the height, so that the line reaches it."""
    if width < 1.0:
        via("Metal2", "Metal3", x, y)
    else:
        stack("Metal2", "Metal3", x, y, 3, int((width - 0.2) / 0.41))
    landings.setdefault((net, round(x, 3)), []).append(y)


# fingers and their wiring

def device(kind, width, length, count, x, y):
    """Place a kit MOS of count fingers and return where its diffusion columns and gates lie."""
    place(kit(kind, w=um(count * width), l=um(length), ng=count), x, y)
    pitch = length + 0.38
    return {"length": length, "bottom": y, "top": y + width, "right": x + 0.3 + count * pitch,
            "columns": [x + 0.15 + k * pitch for k in range(count + 1)],
            "gates": [x + 0.34 + length / 2 + k * pitch for k in range(count)]}


def column(part, index, y, width=0.16, rows=1):
    """Run a diffusion column out to the Metal2 track at y."""
    x = part["columns"][index]
    reach = 0.105 if rows == 1 else (0.41 * rows - 0.22) / 2 + 0.05
    box("Metal1", x - width / 2, min(y - reach, part["bottom"]), x + width / 2, max(y + reach, part["top"]))
    stack("Metal1", "Metal2", x, y, 1, rows)


def gate(part, index, y):
    """Run a gate out to the Metal2 track at y."""
    x, length = part["gates"][index], part["length"]
    edge = part["top"] if y > part["top"] else part["bottom"]
    rect(POLY, x - length / 2, edge, x + length / 2, y)
    rect(POLY, x - max(length, 0.3) / 2, y - 0.15, x + max(length, 0.3) / 2, y + 0.15)
    stack("GatPoly", "Metal2", x, y)
    box("Metal1", x - 0.145, y - 0.17, x + 0.145, y + 0.17)


def tie(part, index, neighbour, side):
    """Tie a dummy gate to the diffusion column beside it, just outside the diffusion."""
    x, length = part["gates"][index], part["length"]
    xc = part["columns"][neighbour]
    edge = part["top"] if side > 0 else part["bottom"]
    y = edge + side * 0.35
    rect(POLY, x - length / 2, edge, x + length / 2, y + side * 0.15)
    stack("GatPoly", "Metal1", x, y)
    box("Metal1", min(x, xc) - 0.13, y - 0.105, max(x, xc) + 0.13, y + 0.105)
    box("Metal1", xc - 0.08, min(edge, y), xc + 0.08, max(edge, y))


def to_bar(part, index, y):
    x = part["columns"][index]
    box("Metal1", x - 0.08, min(y, part["bottom"]), x + 0.08, max(y, part["top"]))


def gate_to_bar(part, index, y):
    x, length = part["gates"][index], part["length"]
    edge = part["top"] if y > part["top"] else part["bottom"]
    rect(POLY, x - length / 2, edge, x + length / 2, y)
    stack("GatPoly", "Metal1", x, y)


def row(kind, length, islands, x, y, columns_at, gates_at, column_width=0.16, via_rows=None, bars=None, top=None,
        local=(), implant=True):
    """Place islands of fingers side by side and wire every column and gate to its track.

    An island is (column nets, gate nets, finger width). A gate net ("tie", k, side) ties a dummy to
    column k of its island. Columns whose net is in bars run to that Metal1 bar instead of a track,
    and columns whose net is local keep only their own Metal1. Islands stand on y, or hang from top.
    """
    parts = []
    for columns, gates, finger in islands:
        part = device(kind, finger, length, len(gates), x, y if top is None else top - finger)
        for index, net in enumerate(columns):
            if net in local:
                continue
            if net in (bars or {}):
                to_bar(part, index, bars[net])
            else:
                column(part, index, columns_at[net], column_width, (via_rows or {}).get(net, 1))
        for index, net in enumerate(gates):
            if isinstance(net, tuple):
                tie(part, index, net[1], net[2])
            else:
                gate(part, index, gates_at[net])
        parts.append(part)
        x = part["right"] + 0.6

    # cover a PMOS row with one implant, or the gaps between its islands leave notches
    if kind.startswith("pmos") and implant:
        rect(P_IMPLANT, parts[0]["columns"][0] - 0.33, min(part["bottom"] for part in parts) - 0.4,
             parts[-1]["right"] + 0.18, max(part["top"] for part in parts) + 0.4)
    return parts


def zone(y, nets, widths=None, margin=0.3):
    """Stack tracks upwards from y, and return their centres and the zone's top."""
    centres = {}
    y += margin
    for net in nets:
        width = (widths or {}).get(net, 0.3)
        centres[net] = y + width / 2
        y += width + 0.25
    return centres, y - 0.25 + margin


def tracks_out(tracks, left, right, lines, widths=None):
    """Run each track to its line, on whichever side the line lies, and drop it on with one via."""
    for net, y in tracks.items():
        if net not in lines:
            continue
        x = lines[net]
        hline("Metal2", min(left, x - 0.15), max(right, x + 0.15), y, (widths or {}).get(net, 0.3))
        land(net, x, y)


def alternate(first, second, fingers):
    return [first if k % 2 == 0 else second for k in range(fingers + 1)]


# reference mirror array

DRAINS = ["reference", "base", "drain0", "drain1", "drain2", "drain3"]
UNITS = {"R": "reference", "B": "base", "0": "drain0", "1": "drain1", "2": "drain2", "3": "drain3"}

# Units of 2 x 2 um, row by row from the bottom. A pair of letters shares one drain, and a single
# letter keeps its drain beside the end dummy, because only a row end can hold it. The reference and
# base centroids lie within 0.5 um of the array's and 0.33 um of each other, and drain0's one unit
# has to sit at a row end.
MIRROR = ["B BB RR BB RR 33 BB 22 BB R",
          "33 RR RR BB 11 33 BB RR BB",
          "BB 22 BB RR BB BB 33 RR 0"]


def mirror_row(text):
    """Column and gate nets of one row, with a dummy at each end.

    A dummy beside a single unit has that unit's drain on both sides, so its gate is tied to the
    drain as well, and the dummy drops out of the comparison like those on ground.
    """
    tokens = text.split()
    if len(tokens[0]) == 1:
        name = UNITS[tokens.pop(0)]
        columns, gates = [name, name, "gnd"], [("tie", 0), name]
    else:
        columns, gates = ["gnd", "gnd"], ["dummy"]
    last = UNITS[tokens.pop()] if len(tokens[-1]) == 1 else None
    for token in tokens:
        name = UNITS[token[0]]
        columns += [name, "gnd"]
        gates += [name, name]
    if last:
        columns += [last, last]
        gates += [last, ("tie", len(columns) - 1)]
    else:
        columns += ["gnd"]
        gates += ["dummy"]
    return columns, gates


def mirror_array(x0, y0, lines):
    """Three rows of 2 x 2 um fingers on iref_in: rows 0 and 1 face one gate zone, rows 1 and 2 one drain zone."""
    print("mirror units, row by row from the bottom:")
    for text in MIRROR:
        print("  " + text)

    # stack the zones and rows
    drain_zones, gate_zones, rows = [y0], [], []
    y = y0 + 7 * TRACK
    rows.append(y)
    gate_zones.append(y + 2.0)
    rows.append(y + 4.2)
    drain_zones.append(y + 6.2)
    y += 6.2 + 7 * TRACK
    rows.append(y)
    gate_zones.append(y + 2.0)
    top = y + 4.2

    # Row 2 has one finger less and sits half a finger to the right, so that its drains fall
    # between those of row 1 in the zone they share.
    right = x0
    for number, bottom in enumerate(rows):
        columns, gates = mirror_row(MIRROR[number])
        part = device("nmosHV", 2.0, 2.0, len(gates), x0 + (2.38 / 2 if number == 2 else 0.0), bottom)
        right = max(right, part["right"])
        gate_zone = gate_zones[0 if number < 2 else 1]
        bar = gate_zone + (1.7 if number == 1 else 0.5)
        drain_zone = drain_zones[0 if number == 0 else 1]

        # wire each drain to its track and each source to the ground bar
        for index, net in enumerate(columns):
            if net == "gnd":
                to_bar(part, index, bar)
            else:
                column(part, index, drain_zone + TRACK * (DRAINS.index(net) + 1))

        # take the gates to iref_in, and each dummy to ground or to the drain beside it
        for index, net in enumerate(gates):
            if net == "dummy":
                gate_to_bar(part, index, bar)
            elif isinstance(net, tuple):
                tie(part, index, net[1], -1)
            else:
                gate(part, index, gate_zone + 1.1)

    # run the drain tracks to the right-hand lines and the gate tracks to iref_in
    for bottom in drain_zones:
        for number, name in enumerate(DRAINS):
            track = bottom + TRACK * (number + 1)
            hline("Metal2", x0 - 0.2, lines[name] + 0.15, track)
            land(name, lines[name], track)
    for bottom in gate_zones:
        hline("Metal2", lines["iref_in"] - 0.15, right + 0.2, bottom + 1.1)
        land("iref_in", lines["iref_in"], bottom + 1.1)

    # run the ground bars to the ground column
    for offset in (0.5, 1.7):
        hline("Metal1", x0 - 1.0, right + 0.2, gate_zones[0] + offset)
    hline("Metal1", x0 - 1.0, right + 0.2, gate_zones[1] + 0.5)
    return {"right": right, "top": top}


# cascodes and trim switches

def cascode_band(x0, y0, lines, ground):
    """Islands of 0.45 um fingers hung from one gate zone, with their diffusion tracks along the bottom.

    The tracks lie within the tallest island, and the shorter islands reach down to them on Metal1.
    """
    islands = [(["iref_in", "reference", "iref_in"], ["cascode"] * 2, 30.0),
               (["x", "base", "x", "base", "x"], ["cascode"] * 4, 23.0)]
    for bit in range(4):
        islands.append((["x", f"drain{bit}", "vcc"], [f"trim{bit}", f"bit_b{bit}"], 4.0 * 2 ** bit))
    islands.append((["switch_gate", "pull", "gnd"], ["enable_on", "sense"], 20.0))

    below, _ = zone(y0, ["iref_in", "reference", "base", "x", "drain0", "drain1", "drain2", "drain3", "vcc",
                         "switch_gate"], margin=0.25)
    hang = y0 + 0.3 + max(finger for _, _, finger in islands)
    above, top = zone(hang, ["cascode", "trim0", "bit_b0", "trim1", "bit_b1", "trim2", "bit_b2", "trim3", "bit_b3",
                             "enable_on", "sense"], margin=0.4)
    # A substrate tie stands between the base cascodes and the switches. The islands are up to 32 um
    # tall, so the strips below and above the band alone leave their middles over 20 um from a tie.
    parts = row("nmosHV", 0.45, islands[:2], x0, y0, below, above, bars={"gnd": ground}, top=hang)
    tie_x = parts[-1]["right"] + TIE_GAP
    substrate_column(tie_x, ground, y0 + 0.3, hang)
    parts += row("nmosHV", 0.45, islands[2:], tie_x + TIE_WIDTH + TIE_GAP, y0, below, above, bars={"gnd": ground},
                 top=hang, local=("pull",))
    right = parts[-1]["right"]
    tracks_out(below, x0 - 0.2, right + 0.2, lines)
    tracks_out(above, x0 - 0.2, right + 0.2, lines)
    return {"right": right, "top": top}


# logic

def inverter(x, y_n, y_p, n_width, p_width, net_in, net_out, stubs):
    """An LV NMOS under a PMOS with one poly gate; a p_width of 0 leaves the NMOS alone.

    The input and output each rise on a Metal3 stub, noted in stubs.
    """
    n = device("nmos", n_width, 0.13, 1, x, y_n)
    g = n["gates"][0]
    if p_width:
        p = device("pmos", p_width, 0.13, 1, x, y_p)
        rect(POLY, g - 0.065, n["top"], g + 0.065, p["bottom"])
        box("Metal1", n["columns"][1] - 0.08, n["bottom"], n["columns"][1] + 0.08, p["top"])
        out_y = p["bottom"] + p_width / 2
    else:
        out_y = n["bottom"] + n_width / 2
    via("Metal1", "Metal3", n["columns"][1], out_y)
    stubs[net_out].append((n["columns"][1], out_y))

    # Contact the gate from a pad to its left, because the drain's Metal1 runs close on the right.
    y_in = n["top"] + 0.8
    rect(POLY, g - 0.45, y_in - 0.15, g + 0.065, y_in + 0.15)
    if not p_width:
        rect(POLY, g - 0.065, n["top"], g + 0.065, y_in + 0.15)
    stack("GatPoly", "Metal1", g - 0.3, y_in)
    box("Metal1", g - 0.445, y_in - 0.17, g - 0.155, y_in + 0.17)
    via("Metal1", "Metal3", g - 0.3, y_in)
    stubs[net_in].append((g - 0.3, y_in))
    return n


def logic_band(x0, y0, lines):
    """LV gates on the left and two small HV devices on the right, with one gate zone above both."""
    stubs = {net: [] for net in ["enable", "enable_b", "enable_on", "iref_in", "trim0", "trim1", "trim2", "trim3",
                                 "bit_b0", "bit_b1", "bit_b2", "bit_b3"]}

    # place the gates between the substrate strip and the vdig well tie
    y_n = y0 + 1.4
    y_p = y_n + 3.6
    cells = [("enable", "enable_b", 0.5, 1.0), ("enable_b", "enable_on", 0.5, 1.0), ("enable_b", "iref_in", 2.0, 0.0)]
    cells += [(f"trim{bit}", f"bit_b{bit}", 2.0, 4.0) for bit in range(4)]
    x = x0 + 0.6
    for net_in, net_out, n_width, p_width in cells:
        n = inverter(x, y_n, y_p, n_width, p_width, net_in, net_out, stubs)
        source = n["columns"][0]
        box("Metal1", source - 0.08, y0 + 0.4, source + 0.08, n["top"])
        if p_width:
            box("Metal1", source - 0.08, y_p, source + 0.08, y_p + 4.9)
        x += 2.0
    logic_right = x - 2.0 + 0.81 + 0.6
    rail = y_p + 4.5
    place(kit("ntap1", w=um(logic_right - x0), l="1u"), x0, rail)
    rect(NWELL, x0 - 0.31, y_p - 0.31, logic_right + 0.31, rail + 1.24)

    # place the HV devices, diffusions down to their tracks and gates up to the shared zone
    x_hv = logic_right + 2.5
    below, hv_bottom = zone(y0 + 0.8, ["release"])
    hv_top = hv_bottom + 6.0
    tracks, band_top = zone(max(hv_top, rail + 1.24) + 0.3,
                            ["enable", "enable_b", "enable_on", "cascode", "iref_in", "trim0", "bit_b0", "trim1",
                             "bit_b1", "trim2", "bit_b2", "trim3", "bit_b3"])
    ground = {"gnd": y0 + 0.39}
    parts = row("nmosHV", 0.45, [(["release", "gnd"], ["enable_b"], 2.0)], x_hv, hv_bottom, below, tracks,
                bars=ground)
    parts += row("nmosHV", 2.0, [(["cascode", "gnd"], ["cascode"], 1.0)], parts[-1]["right"] + 0.8, hv_bottom,
                 tracks, tracks, bars=ground)
    hv_right = parts[-1]["right"]
    rect(THICK_OXIDE, x_hv - 0.6, y0 - 0.8, hv_right + 0.6, hv_top + 0.6)
    place(kit("ptap1", w=um(hv_right - x0), l="0.78u"), x0, y0)
    box("Metal1", GROUND_X - 0.4, y0 + 0.14, hv_right, y0 + 0.64)

    # join the stubs to their tracks
    for net, points in stubs.items():
        for x, y in points:
            vline("Metal3", x, y, tracks[net] + 0.15)
            via("Metal2", "Metal3", x, tracks[net])

    # run the tracks to the lines
    for net, y in below.items():
        if net in lines:
            hline("Metal2", x_hv - 0.2, lines[net] + 0.15, y)
            land(net, lines[net], y)
    for net, y in tracks.items():
        ends = [x for x, _ in stubs.get(net, [])] + [x0, hv_right]
        if net in lines:
            ends.append(lines[net])
            land(net, lines[net], y)
        hline("Metal2", min(ends) - 0.2, max(ends) + 0.2, y)
    return {"top": band_top, "tracks": tracks, "vdig": (x0, rail)}


# output mirror, sense and release

OUTPUT_FINGER = 40.0
OUTPUT_WIDTHS = {"vcc": 1.5, "iref": 1.5}


def output_band(x0, y0, lines):
    """Ten output fingers in two islands round the diode, with the sense and release devices to their left.

    Every island hangs from the gate zone, and its diffusion columns reach down to the tracks below.
    """
    below, bottom = zone(y0, ["vcc", "iref", "x", "sense", "switch_gate"], OUTPUT_WIDTHS, margin=0.5)
    hang = bottom + 40.0
    above, top = zone(hang, ["filtered", "x", "release"], margin=0.5)

    release = row("pmosHV", 0.45, [(["switch_gate", "vcc"], ["release"], 20.0)], x0, y0, below, above,
                  column_width=0.4, top=hang, implant=False)[0]
    # The 0.6 um columns carry at most two fingers, 0.4 mA at 2 mA of iref.
    islands = [(["vcc", "sense"], ["filtered"], 10.0),
               (["vcc"] + alternate("vcc", "iref", 5), [("tie", 0, 1)] + ["filtered"] * 5, OUTPUT_FINGER),
               (["vcc", "x"], ["x"], 39.6),
               (alternate("iref", "vcc", 5) + ["vcc"], ["filtered"] * 5 + [("tie", 6, 1)], OUTPUT_FINGER)]
    parts = row("pmosHV", 1.0, islands, release["right"] + 0.8, y0, below, above, column_width=0.6,
                via_rows={"vcc": 3, "iref": 3}, top=hang, implant=False)
    right = parts[-1]["right"]
    rect(P_IMPLANT, release["columns"][0] - 0.33, bottom - 0.4, right + 0.18, hang + 0.4)

    # run the tracks out to the lines
    tracks_out(below, x0 - 0.2, right + 0.2, lines, OUTPUT_WIDTHS)
    tracks_out(above, x0 - 0.2, right + 0.2, lines)
    return {"below": below, "bottom": bottom, "top": top, "right": right, "outputs": (parts[1], parts[3])}


# vbias switch

SWITCH_FINGERS = 8
SWITCH_FINGER = 100.0
STRAP = 2.0


def switch(x0, bottom, gate_y, trunks):
    """Eight fingers of 100 um, tapped every 10 um by Metal2 straps that run alternately to vcc and vbias."""
    part = device("pmosHV", SWITCH_FINGER, 0.45, SWITCH_FINGERS, x0, bottom)
    nets = alternate("vcc", "vbias", SWITCH_FINGERS)
    for x in part["columns"]:
        box("Metal1", x - 0.2, bottom, x + 0.2, part["top"])
    for index in range(SWITCH_FINGERS):
        gate(part, index, gate_y)

    # strap the columns to the trunks
    straps = []
    for number in range(int(SWITCH_FINGER / 10)):
        net = "vcc" if number % 2 == 0 else "vbias"
        y = bottom + 5.0 + 10.0 * number
        for x, column_net in zip(part["columns"], nets):
            if column_net == net:
                stack("Metal1", "Metal2", x, y, 1, 4)
        hline("Metal2", part["columns"][0] - 0.3, trunks[net] + 0.8, y, STRAP)
        land(net, trunks[net], y, STRAP)
        straps.append((net, y))
    return {"part": part, "straps": straps}


# resistor bank

SEGMENT_PITCH = 1.4
RESISTORS = [("vcc", "cascode", 270, 12), ("vcc", "switch_gate", 385, 20), ("vcc", "release", 192, 10),
             ("iref", "gnd", 192, 10), ("sense", "gnd", 96, 6)]


def resistor(x, y, length):
    """Place a 0.5 um rppd segment with its body from y up, and return its head centres."""
    place(kit("rppd", w="0.5u", l=um(length), b=0), x, y)
    return (x + 0.25, y - 0.28), (x + 0.25, y + length + 0.28)


def bank(x0, y0, lines):
    """Draw every rppd as straight segments in series over a zone of terminal tracks."""
    nets = ["vcc", "cascode", "switch_gate", "release", "iref", "gnd", "sense", "x", "filtered"]
    tracks, y = zone(y0, nets)
    bottom = y + 0.7
    drops = []

    # join the segments head to head, alternately at the top and the bottom
    x = x0
    tallest = 0.0
    for first, last, length, count in RESISTORS:
        segment = snap(length / count)
        heads = [resistor(x + SEGMENT_PITCH * k, bottom, segment) for k in range(count)]
        for k in range(count - 1):
            end = 1 if k % 2 == 0 else 0
            (x1, y1), (x2, _) = heads[k][end], heads[k + 1][end]
            box("Metal1", x1 - 0.23, y1 - 0.15, x2 + 0.23, y1 + 0.15)
        drops += [(first, heads[0][0]), (last, heads[-1][0])]
        tallest = max(tallest, segment)
        x += SEGMENT_PITCH * count + 0.4

    # take the filter's top head out to one side, so that it can come down beside the filter
    heads = resistor(x, bottom, 19.2)
    drops.append(("x", heads[0]))
    hx, hy = heads[1]
    box("Metal1", hx - 0.23, hy - 0.15, hx + 0.95, hy + 0.15)
    drops.append(("filtered", (hx + 0.8, hy)))

    # Bring each terminal down on Metal3, moved sideways where a line rises past its track.
    rising = [(lines[net], tracks[net]) for net in nets]
    for net, (hx, hy) in drops:
        for shift in (0.0, 0.7, -0.7, 1.4):
            x = hx + shift
            if all(abs(x - line) >= 0.65 or reach <= tracks[net] for line, reach in rising):
                break
        else:
            raise SystemExit(f"no clear way down for the {net} terminal at x {hx:.2f}")
        if shift:
            box("Metal1", min(hx, x) - 0.23, hy - 0.15, max(hx, x) + 0.23, hy + 0.15)
        via("Metal1", "Metal3", x, hy)
        vline("Metal3", x, tracks[net], hy)
        via("Metal2", "Metal3", x, tracks[net])
        hline("Metal2", min(x, lines[net]) - 0.15, max(x, lines[net]) + 0.15, tracks[net])
    for net, y in tracks.items():
        land(net, lines[net], y)
    return {"tracks": tracks}


# substrate and well ties

def substrate_strip(x1, x2, y):
    place(kit("ptap1", w=um(x2 - x1), l="0.78u"), x1, y)
    box("Metal1", GROUND_X - 0.4, y + 0.14, x2, y + 0.64)
    return y + 0.39


LATCHUP_REACH = 20.0  # um, the kit's rule LU.b: n+ diffusion in the substrate to its nearest tie
TIE_WIDTH = 0.78
TIE_GAP = 1.0  # from the n+ diffusion beside the tie, well clear of its p+ implant


def substrate_column(x, ground, y1, y2):
    """Tie the substrate with an upright strip from y1 to y2, joined on Metal1 to the ground bar at ground."""
    place(kit("ptap1", w=um(TIE_WIDTH), l=um(y2 - y1)), x, y1)
    box("Metal1", x + 0.14, ground - 0.25, x + TIE_WIDTH - 0.14, y1 + 0.5)


def well_column(x, y1, y2, points):
    """Tie the vcc well with an upright strip, and drop it onto the vcc Metal2 at each of points."""
    place(kit("ntap1", w="1u", l=um(y2 - y1)), x, y1)
    for y in points:
        stack("Metal1", "Metal2", x + 0.5, y, 1, 2)


def draw_lines(lines, trunks, ports):
    for kind, table in (("line", lines), ("trunk", trunks)):
        for net, x in table.items():
            heights = landings.get((net, round(x, 3)), []) + ports.get((kind, net), [])
            if heights:
                width = TRUNK_WIDTHS[net] if kind == "trunk" else 0.3
                vline("Metal3", x, min(heights) - width / 2, max(heights) + width / 2, width)


def high_current_paths(output, switch_part, trunks, vcc_port):
    x_vcc, x_iref, x_vbias = trunks["vcc"], trunks["iref"], trunks["vbias"]

    # vcc to vbias through the switch
    # Each strap carries a fifth of vbias, but every record is rated for all of it.
    part, straps = switch_part["part"], switch_part["straps"]
    tops = {net: max(y for name, y in straps if name == net) for net in ("vcc", "vbias")}
    path("vbias: vcc trunk up to the switch", "vbias",
         ("Metal3", (x_vcc - 1.5, vcc_port + 0.3, x_vcc + 1.5, tops["vcc"] - 1.0), "y"))
    for number, (net, y) in enumerate(straps, start=1):
        trunk = trunks[net]
        path(f"vbias: switch strap {number} ({net})", "vbias",
             ("Metal2", (part["right"] + 0.3, y - 1.05, trunk - 0.8, y + 1.05), "x"),
             [((part["columns"][0] - 0.3, y - 0.9, part["right"], y + 0.9), ["Via1"]),
              (around(trunk, y, 0.6, 0.9), ["Via2"])])
    path("vbias: vbias trunk down to the port", "vbias",
         ("Metal3", (x_vbias - 1.5, 0.3, x_vbias + 1.5, tops["vbias"] - 1.0), "y"))

    # vcc to iref through the output mirror
    # Each island carries half of iref, but every record is rated for all of it.
    below, right = output["below"], output["right"]
    path("iref: vcc trunk down to the output band", "iref",
         ("Metal3", (x_vcc - 1.5, below["vcc"] + 0.8, x_vcc + 1.5, vcc_port - 0.3), "y"))
    path("iref: output vcc track", "iref",
         ("Metal2", (right + 0.3, below["vcc"] - 0.8, x_vcc - 0.8, below["vcc"] + 0.8), "x"),
         [(around(x_vcc, below["vcc"], 0.6, 0.7), ["Via2"])])
    for side, island in zip(("left", "right"), output["outputs"]):
        for net, kind in (("vcc", "sources"), ("iref", "drains")):
            path(f"iref: output {kind}, {side} island", "iref", stacks=[
                ((island["columns"][0] - 0.3, below[net] - 0.7, island["right"], below[net] + 0.7), ["Via1"])])
    path("iref: output iref track", "iref",
         ("Metal2", (right + 0.3, below["iref"] - 0.8, x_iref - 0.8, below["iref"] + 0.8), "x"),
         [(around(x_iref, below["iref"], 0.6, 0.7), ["Via2"])])
    path("iref: iref trunk down to the port", "iref",
         ("Metal3", (x_iref - 1.5, 0.3, x_iref + 1.5, below["iref"] - 0.8), "y"))


def main():
    lines = {net: 0.5 + LINE * k for k, net in enumerate(LEFT_NETS)}
    lines["gnd"] = GROUND_X
    right_x = NMOS_X + 50.0
    lines.update({net: right_x + LINE * k for k, net in enumerate(RIGHT_NETS)})
    nmos_right = NMOS_X + 49.1

    # draw the NMOS mirror and the cascodes between substrate strips
    print("drawing the mirror array and the cascodes")
    strips = [substrate_strip(NMOS_X, nmos_right, 0.2)]
    array = mirror_array(NMOS_X, 1.5, lines)
    strips.append(substrate_strip(NMOS_X, nmos_right, array["top"] + 0.35))
    cascodes = cascode_band(NMOS_X, strips[-1] + 0.8, lines, strips[-1])
    rect(THICK_OXIDE, GROUND_X + 0.2, -0.4, max(array["right"], cascodes["right"]) + 0.8, cascodes["top"] + 0.4)

    # draw the logic above them
    print("drawing the logic")
    band = logic_band(NMOS_X, cascodes["top"] + 1.0, lines)
    strips.append(cascodes["top"] + 1.39)

    # draw the output mirror and the switch in one vcc well, each beside an upright well tie
    print("drawing the output mirror and the vbias switch")
    left_tie = lines[RIGHT_NETS[-1]] + 1.0
    output = output_band(left_tie + 2.2, 1.5, lines)
    below = output["below"]
    middle_tie = output["right"] + 1.2
    x_switch = middle_tie + 2.2
    switch_right = x_switch + 0.3 + SWITCH_FINGERS * (0.45 + 0.38)
    trunks = {"vcc": switch_right + 2.2, "iref": switch_right + 5.2, "vbias": switch_right + 8.2}
    switch_part = switch(x_switch, output["bottom"], below["switch_gate"], trunks)
    part = switch_part["part"]
    vcc_straps = [y for net, y in switch_part["straps"] if net == "vcc"]
    well_column(left_tie, 1.5, output["top"] - 1.0, [below["vcc"]])
    well_column(middle_tie, below["switch_gate"] + 1.0, part["top"], vcc_straps)
    for y in vcc_straps:
        hline("Metal2", middle_tie + 0.2, x_switch, y, STRAP)
    wells = [(left_tie - 0.62, 0.88, middle_tie + 1.62, output["top"] - 0.38),
             (middle_tie - 0.62, 0.88, part["right"] + 0.62, part["top"] + 0.62)]
    for well in wells:
        rect(NWELL, *well)
        rect(THICK_OXIDE, *well)

    # run the output's vcc and iref tracks on to the trunks, and its switch_gate track under the switch gates
    for net in ("vcc", "iref"):
        hline("Metal2", output["right"], trunks[net] + 0.8, below[net], OUTPUT_WIDTHS[net])
        land(net, trunks[net], below[net], OUTPUT_WIDTHS[net])
    hline("Metal2", output["right"], part["gates"][-1] + 0.3, below["switch_gate"])

    # draw the resistor bank over the top
    print("drawing the resistor bank")
    bank(1.0, max(band["top"], output["top"]) + 0.3, lines)

    # tie the ground bars and the substrate strips to the ground line
    box("Metal1", GROUND_X - 0.4, 0.2, GROUND_X + 0.4, strips[-1] + 0.3)
    for y in strips:
        via("Metal1", "Metal3", GROUND_X, y)
        landings.setdefault(("gnd", GROUND_X), []).append(y)

    # label the ports, vcc between the output mirror and the switch
    print("labelling the ports")
    vcc_port = output["bottom"]
    ports = {("trunk", "vcc"): [vcc_port], ("trunk", "iref"): [0.0], ("trunk", "vbias"): [0.0], ("line", "iref_in"): [0.0]}
    label("Metal3", "vcc", trunks["vcc"], vcc_port)
    label("Metal3", "iref", trunks["iref"], 0.2)
    label("Metal3", "vbias", trunks["vbias"], 0.2)
    label("Metal3", "iref_in", lines["iref_in"], 0.2)
    for bit in range(4):
        label("Metal3", f"trim{bit}", lines[f"trim{bit}"], band["tracks"][f"trim{bit}"])
    label("Metal2", "enable", NMOS_X, band["tracks"]["enable"])
    label("Metal1", "vdig", band["vdig"][0] + 0.5, band["vdig"][1] + 0.5)
    label("Metal1", "gnd", GROUND_X, 0.5)
    draw_lines(lines, trunks, ports)
    high_current_paths(output, switch_part, trunks, vcc_port)

    # every n+ diffusion within the kit's latch-up reach of a substrate tie
    reach = canvas.tie_reach(LATCHUP_REACH)
    if reach is None:
        raise SystemExit(f"n+ diffusion lies over {LATCHUP_REACH:g} um from a substrate tie (the kit's LU.b)")
    print(f"n+ diffusion outside the wells within {reach:g} um of a substrate tie (the kit's LU.b allows "
          f"{LATCHUP_REACH:g} um)")

    # write the layout and the path list, and report the size
    GDS.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(GDS))
    PATHS.write_text(json.dumps({"cell": top.name, "paths": paths}, indent=1) + "\n")
    bounds = top.dbbox()
    print(f"wrote {GDS.relative_to(ROOT)} and {PATHS.name} ({len(paths)} paths)")
    print(f"bias_ctrl {bounds.width():.2f} x {bounds.height():.2f} um, {bounds.width() * bounds.height():.0f} um2")


if __name__ == "__main__":
    main()
