# bias_ctrl layout

import json
import os
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
GDS = ROOT / "build" / "gds" / "bias_ctrl.gds"
PATHS = GDS.with_suffix(".paths.json")

sys.path[0:0] = [str(KIT / "libs.tech/klayout/python"), str(KIT / "libs.tech/klayout/python/pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

METAL = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67}
POLY = (5, 0)
P_IMPLANT = (14, 0)
NWELL = (31, 0)
THICK_OXIDE = (44, 0)

# routing grid: Metal2 tracks run along the rows, Metal3 lines up the channels
TRACK = 0.55
LINE = 0.6
GROUND_X = 7.0
LEFT_NETS = ["iref_in", "cascode", "trim0", "bit_b0", "trim1", "bit_b1", "trim2", "bit_b2", "trim3", "bit_b3"]
RIGHT_NETS = ["reference", "base", "drain0", "drain1", "drain2", "drain3", "x", "vcc", "filtered", "sense",
              "switch_gate", "release"]
TRUNK_WIDTHS = {"vcc": 2.5, "iref": 2.0, "vbias": 2.5}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("bias_ctrl")
made = {}
paths = []
landings = {}


def snap(value):
    return round(value / 0.005) * 0.005


def um(value):
    return f"{round(value, 4):g}u"


def kit(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in made:
        made[key] = layout.create_cell(name, "SG13_dev", params)
    return made[key]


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


def label(metal, name, x, y):
    top.shapes(layout.layer(METAL[metal], 25)).insert(db.DText(name, db.DTrans(db.DVector(snap(x), snap(y)))))


def path(name, current, metal=None, stacks=()):
    record = {"name": name, "current": current}
    if metal is not None:
        layer, area, flow = metal
        record["metal"] = {"layer": layer, "box": [round(value, 3) for value in area], "flow": flow}
    record["stacks"] = [{"box": [round(value, 3) for value in area], "vias": list(vias)} for area, vias in stacks]
    paths.append(record)


def around(x, y, half_width, half_height):
    return x - half_width, y - half_height, x + half_width, y + half_height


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


def row(kind, length, islands, x, y, columns_at, gates_at, column_width=0.16, via_rows=None, bars=None):
    """Place islands of fingers side by side and wire every column and gate to its track.

    An island is (column nets, gate nets, finger width). A gate net ("tie", k, side) ties a dummy to
    column k of its island. Columns whose net is in bars run to that Metal1 bar instead of a track.
    """
    parts = []
    for columns, gates, finger in islands:
        part = device(kind, finger, length, len(gates), x, y)
        for index, net in enumerate(columns):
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
    if kind.startswith("pmos"):
        tallest = max(finger for _, _, finger in islands)
        rect(P_IMPLANT, parts[0]["columns"][0] - 0.33, y - 0.4, parts[-1]["right"] + 0.18, y + tallest + 0.4)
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
    """Run each track to its line, on whichever side the line lies."""
    for net, y in tracks.items():
        if net not in lines:
            continue
        x = lines[net]
        width = (widths or {}).get(net, 0.3)
        hline("Metal2", min(left, x - 0.15), max(right, x + 0.15), y, width)
        land(net, x, y, width)


def alternate(first, second, fingers):
    return [first if k % 2 == 0 else second for k in range(fingers + 1)]


# reference mirror array

MIRROR_ROWS = 6
MIRROR_SLOTS = 9
DRAINS = ["reference", "base", "drain0", "drain1", "drain2", "drain3"]
SHARES = {"reference": 15, "base": 23, "drain0": 1, "drain1": 2, "drain2": 4, "drain3": 8}


def arrangement():
    """Units of two fingers on a 6 x 9 grid, every pair of units placed symmetrically about the centre."""
    grid = [[None] * MIRROR_SLOTS for _ in range(MIRROR_ROWS)]

    # Three shares are odd, so their odd units and an all-ground dummy take the four slots round the centre.
    centre = {(2, 4): "reference", (3, 4): "base", (2, 3): "drain0", (3, 5): "dummy"}
    for (row_number, slot), name in centre.items():
        grid[row_number][slot] = name

    # spread the pairs along a snake through the lower half and mirror them into the upper half
    order = []
    for row_number in range(MIRROR_ROWS // 2):
        slots = range(MIRROR_SLOTS) if row_number % 2 == 0 else reversed(range(MIRROR_SLOTS))
        order += [(row_number, slot) for slot in slots if grid[row_number][slot] is None]
    wanted = {name: share // 2 for name, share in SHARES.items()}
    given = dict.fromkeys(wanted, 0)
    for step, (row_number, slot) in enumerate(order, start=1):
        name = max(wanted, key=lambda key: (wanted[key] * step / len(order) - given[key], wanted[key]))
        given[name] += 1
        grid[row_number][slot] = name
        grid[MIRROR_ROWS - 1 - row_number][MIRROR_SLOTS - 1 - slot] = name
    return grid


def mirror_array(x0, y0, lines):
    """Six rows of 1 x 2 um fingers on iref_in: each row faces a gate zone and a drain zone."""
    grid = arrangement()
    print("mirror units, row by row from the bottom:")
    for units in grid:
        print("  " + " ".join(f"{name:>9}" for name in units))

    # stack drain zones, rows and gate zones
    rows, drain_zones, gate_zones = [], [], []
    y = y0
    for number in range(MIRROR_ROWS):
        if number % 2 == 0:
            drain_zones.append(y)
            y += 7 * TRACK
        rows.append(y)
        y += 1.0
        if number % 2 == 0:
            gate_zones.append(y)
            y += 2.2
    drain_zones.append(y)
    y += 7 * TRACK

    # Rows 2 and 3 sit half a unit to the right, so that two rows' drains interleave in a shared zone.
    count = 2 * MIRROR_SLOTS + 2
    right = x0
    for number, bottom in enumerate(rows):
        shift = 2.38 / 2 if number in (2, 3) else 0.0
        part = device("nmosHV", 1.0, 2.0, count, x0 + shift, bottom)
        right = max(right, part["right"])
        lower = number % 2 == 0
        gate_zone = gate_zones[number // 2]
        bar = gate_zone + (0.5 if lower else 1.7)
        drain_zone = drain_zones[number // 2 + (0 if lower else 1)]

        # wire each unit's drain to its track and its gates to iref_in
        for slot, name in enumerate(grid[number]):
            drain = 2 * slot + 2
            if name == "dummy":
                to_bar(part, drain, bar)
                gate_to_bar(part, drain - 1, bar)
                gate_to_bar(part, drain, bar)
                continue
            column(part, drain, drain_zone + TRACK * (DRAINS.index(name) + 1))
            gate(part, drain - 1, gate_zone + 1.1)
            gate(part, drain, gate_zone + 1.1)

        # tie the sources and the end dummies to the ground bar
        for index in [0, count] + list(range(1, count, 2)):
            to_bar(part, index, bar)
        gate_to_bar(part, 0, bar)
        gate_to_bar(part, count - 1, bar)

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
    for bottom in gate_zones:
        for offset in (0.5, 1.7):
            hline("Metal1", x0 - 1.0, right + 0.2, bottom + offset)
    return {"right": right, "top": y}


# cascode rows

def trim_island(bit, fingers):
    drain, bit_b = f"drain{bit}", f"bit_b{bit}"
    columns = alternate(drain, "x", fingers) + alternate(drain, "vcc", fingers)[1:]
    return columns, [f"trim{bit}"] * fingers + [bit_b] * fingers, 2.0


def cascode_rows(x0, y0, lines):
    """Three rows of 2 x 0.45 um fingers: sources and drains to tracks below, gates to tracks above."""
    plan = [
        (["reference", "iref_in", "drain0", "drain1", "x", "vcc"], ["cascode", "trim0", "bit_b0", "trim1", "bit_b1"],
         [(alternate("reference", "iref_in", 30), ["cascode"] * 30, 2.0), trim_island(0, 2), trim_island(1, 4)]),
        (["base", "x"], ["cascode"], [(alternate("base", "x", 46), ["cascode"] * 46, 2.0)]),
        (["drain2", "drain3", "x", "vcc"], ["trim2", "bit_b2", "trim3", "bit_b3"], [trim_island(2, 8), trim_island(3, 16)]),
    ]
    y = y0
    right = x0
    for below, above, islands in plan:
        lower, y = zone(y, below, margin=0.25)
        bottom = y
        upper, y = zone(y + 2.0, above, margin=0.4)
        end = row("nmosHV", 0.45, islands, x0, bottom, lower, upper)[-1]["right"]
        right = max(right, end)
        tracks_out(lower, x0 - 0.2, end + 0.2, lines)
        tracks_out(upper, x0 - 0.2, end + 0.2, lines)
    return {"right": right, "top": y}


# output mirror

OUTPUT_WIDTHS = {"vcc": 1.5, "iref": 1.5}


def output_rows(x0, y0, lines):
    """Four rows of 20 output fingers round a diode pair, in two facing pairs; the sense pair ends row 0.

    The rows of a pair share one diffusion zone, through which each column runs straight.
    """
    def islands(side):
        return [(["vcc"] + alternate("vcc", "iref", 10), [("tie", 0, side)] + ["filtered"] * 10, 5.0),
                (["vcc", "x", "vcc"], ["x", "x"], 4.95),
                (alternate("vcc", "iref", 10) + ["vcc"], ["filtered"] * 10 + [("tie", 11, side)], 5.0)]

    y = y0
    parts = []
    zones = []
    inner = None
    for pair in range(2):
        if pair == 0:
            outer, y = zone(y, ["filtered", "x"], margin=0.5)
        else:
            outer = inner
        lower = y
        middle, y = zone(y + 5.0, ["vcc", "iref", "x", "sense"][:4 - pair], OUTPUT_WIDTHS)
        upper = y
        inner, y = zone(y + 5.0, ["filtered", "x"], margin=0.5)
        for bottom, gates_at, side in ((lower, outer, -1), (upper, inner, 1)):
            parts.append(row("pmosHV", 1.0, islands(side), x0, bottom, middle, gates_at, column_width=0.5,
                             via_rows={"vcc": 2, "iref": 2}))
        zones += [outer, middle]
    zones.append(inner)
    right = parts[0][-1]["right"]

    # end row 0 with the sense pair
    sense = row("pmosHV", 1.0, [(["vcc", "sense", "vcc"], ["filtered", "filtered"], 5.0)], right + 1.5,
                parts[0][0]["bottom"], zones[1], zones[0], column_width=0.5)[0]

    # run the tracks out, row 0's past the sense pair
    for number, tracks in enumerate(zones):
        end = sense["right"] if number < 2 else right
        tracks_out(tracks, x0 - 0.2, end + 0.2, lines, OUTPUT_WIDTHS if number % 2 else None)
    return {"right": sense["right"], "top": y, "parts": parts, "zones": zones}


# vbias switch

SWITCH_WIDTHS = {"vcc": 2.0, "vbias": 2.0}


def switch_rows(x0, y0, lines):
    """Two facing rows of 40 switch fingers, each led by one release finger."""
    island = [(["switch_gate"] + alternate("vcc", "vbias", 40), ["release"] + ["switch_gate"] * 40, 10.0)]
    lower, first = zone(y0, ["release", "switch_gate"], margin=0.5)
    middle, second = zone(first + 10.0, ["switch_gate", "vcc", "vbias"], SWITCH_WIDTHS)
    upper, y = zone(second + 10.0, ["switch_gate", "release"], margin=0.5)
    parts = []
    for bottom, gates_at in ((first, lower), (second, upper)):
        parts += row("pmosHV", 0.45, island, x0, bottom, middle, gates_at, column_width=0.4,
                     via_rows={"vcc": 3, "vbias": 3})
    right = parts[0]["right"]
    for tracks in (lower, upper):
        tracks_out(tracks, x0 - 0.2, right + 0.2, lines)
    tracks_out(middle, x0 - 0.2, right + 0.2, lines, SWITCH_WIDTHS)
    return {"top": y, "parts": parts, "middle": middle}


# logic and the small switches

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
    """LV gates on the left and the small HV switches on the right, with one gate zone above both."""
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

    # place the small HV switches, diffusions down to their tracks and gates up to the shared zone
    x_hv = logic_right + 2.5
    below, hv_bottom = zone(y0 + 0.8, ["pull", "switch_gate", "release"])
    hv_top = hv_bottom + 10.0
    tracks, band_top = zone(max(hv_top, rail + 1.24) + 0.3,
                            ["enable", "enable_b", "enable_on", "sense", "cascode", "iref_in", "trim0", "bit_b0",
                             "trim1", "bit_b1", "trim2", "bit_b2", "trim3", "bit_b3"])
    ground = {"gnd": y0 + 0.39}
    parts = row("nmosHV", 0.45, [(["pull", "switch_gate", "pull", "gnd", "pull"],
                                  ["enable_on", "enable_on", "sense", "sense"], 10.0)],
                x_hv, hv_bottom, below, tracks, bars=ground)
    parts += row("nmosHV", 0.45, [(["release", "gnd"], ["enable_b"], 2.0)], parts[-1]["right"] + 0.8, hv_bottom,
                 below, tracks, bars=ground)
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
    hline("Metal2", x_hv - 0.2, hv_right + 0.2, below["pull"])
    for net, y in tracks.items():
        ends = [x for x, _ in stubs.get(net, [])] + [x0, hv_right]
        if net in lines:
            ends.append(lines[net])
            land(net, lines[net], y)
        hline("Metal2", min(ends) - 0.2, max(ends) + 0.2, y)
    return {"top": band_top, "tracks": tracks, "vdig": (x0, rail)}


# resistor bank

SEGMENT_PITCH = 1.4
RESISTORS = [("vcc", "cascode", 270, 18), ("vcc", "switch_gate", 385, 28), ("vcc", "release", 192, 12),
             ("iref", "gnd", 192, 12), ("sense", "gnd", 96, 6)]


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
    heads = resistor(x, bottom, 9.6)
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


def well_strip(x1, x2, y, trunk):
    """Tie the vcc well along a PMOS region and strap the tie on Metal2 to the vcc trunk."""
    place(kit("ntap1", w=um(x2 - x1), l="1u"), x1, y)
    for k in range(int((x2 - x1) / 4.0) + 1):
        stack("Metal1", "Metal2", x1 + 0.6 + 4.0 * k, y + 0.5, 2, 1)
    hline("Metal2", x1 + 0.3, trunk + 0.5, y + 0.5, 0.6)
    land("vcc", trunk, y + 0.5, 0.6)


def draw_lines(lines, trunks, ports):
    for kind, table in (("line", lines), ("trunk", trunks)):
        for net, x in table.items():
            heights = landings.get((net, round(x, 3)), []) + ports.get((kind, net), [])
            if heights:
                width = TRUNK_WIDTHS[net] if kind == "trunk" else 0.3
                vline("Metal3", x, min(heights) - width / 2, max(heights) + width / 2, width)


def high_current_paths(output, switch, trunks, vcc_port):
    x_vcc, x_iref, x_vbias = trunks["vcc"], trunks["iref"], trunks["vbias"]

    # vcc to vbias through the switch
    middle = switch["middle"]
    first = switch["parts"][0]
    right = first["right"]
    path("vbias: vcc trunk up to the switch", "vbias",
         ("Metal3", (x_vcc - 1.5, vcc_port + 0.3, x_vcc + 1.5, middle["vcc"] - 1.0), "y"))
    path("vbias: switch vcc track", "vbias",
         ("Metal2", (right + 0.3, middle["vcc"] - 1.05, x_vcc - 0.8, middle["vcc"] + 1.05), "x"),
         [(around(x_vcc, middle["vcc"], 0.6, 0.9), ["Via2"])])
    path("vbias: switch sources", "vbias", stacks=[
        ((first["columns"][0] - 0.3, middle["vcc"] - 0.8, right, middle["vcc"] + 0.8), ["Via1"])])
    path("vbias: switch drains", "vbias", stacks=[
        ((first["columns"][0] - 0.3, middle["vbias"] - 0.8, right, middle["vbias"] + 0.8), ["Via1"])])
    path("vbias: switch vbias track", "vbias",
         ("Metal2", (right + 0.3, middle["vbias"] - 1.05, x_vbias - 0.8, middle["vbias"] + 1.05), "x"),
         [(around(x_vbias, middle["vbias"], 0.6, 0.9), ["Via2"])])
    path("vbias: vbias trunk down to the port", "vbias",
         ("Metal3", (x_vbias - 1.5, 0.3, x_vbias + 1.5, middle["vbias"] - 1.0), "y"))

    # vcc to iref through the output mirror
    # Each row pair carries half of iref, but every record is rated for all of it, on the vias of
    # one island only.
    path("iref: vcc trunk down to the output rows", "iref",
         ("Metal3", (x_vcc - 1.5, output["zones"][1]["vcc"] + 0.8, x_vcc + 1.5, vcc_port - 0.3), "y"))
    for pair, middle in ((0, output["zones"][1]), (1, output["zones"][3])):
        island = output["parts"][2 * pair][0]
        end = output["right"] if pair == 0 else output["parts"][2 * pair][-1]["right"]
        rows = f"rows {2 * pair} and {2 * pair + 1}"
        path(f"iref: output vcc track, {rows}", "iref",
             ("Metal2", (end + 0.3, middle["vcc"] - 0.8, x_vcc - 0.8, middle["vcc"] + 0.8), "x"),
             [(around(x_vcc, middle["vcc"], 0.6, 0.7), ["Via2"])])
        path(f"iref: output sources, {rows}", "iref", stacks=[
            ((island["columns"][0] - 0.3, middle["vcc"] - 0.7, island["right"], middle["vcc"] + 0.7), ["Via1"])])
        path(f"iref: output drains, {rows}", "iref", stacks=[
            ((island["columns"][0] - 0.3, middle["iref"] - 0.7, island["right"], middle["iref"] + 0.7), ["Via1"])])
        path(f"iref: output iref track, {rows}", "iref",
             ("Metal2", (end + 0.3, middle["iref"] - 0.8, x_iref - 0.8, middle["iref"] + 0.8), "x"),
             [(around(x_iref, middle["iref"], 0.6, 0.7), ["Via2"])])
    path("iref: iref trunk down to the port", "iref",
         ("Metal3", (x_iref - 1.5, 0.3, x_iref + 1.5, output["zones"][3]["iref"] - 0.8), "y"))


def main():
    lines = {net: 0.5 + LINE * k for k, net in enumerate(LEFT_NETS)}
    lines["gnd"] = GROUND_X
    lines.update({net: 58.0 + LINE * k for k, net in enumerate(RIGHT_NETS)})
    x_pmos = 66.0
    trunks = {"vcc": x_pmos + 42.0, "iref": x_pmos + 45.0, "vbias": x_pmos + 48.0}

    # draw the NMOS mirror and its cascodes between substrate strips
    print("drawing the mirror array and the cascode rows")
    strips = [substrate_strip(8.0, 57.1, 0.2)]
    array = mirror_array(8.0, 1.5, lines)
    strips.append(substrate_strip(8.0, 57.1, array["top"] + 0.35))
    cascodes = cascode_rows(8.0, array["top"] + 1.5, lines)
    rect(THICK_OXIDE, GROUND_X + 0.2, -0.4, max(array["right"], cascodes["right"]) + 0.8, cascodes["top"] + 0.4)

    # draw the logic above them
    print("drawing the logic")
    band = logic_band(8.0, cascodes["top"] + 1.0, lines)
    strips.append(cascodes["top"] + 1.39)

    # draw the output mirror and the vbias switch in one vcc well
    print("drawing the output mirror and the vbias switch")
    to_trunks = {**lines, **trunks}
    well_right = x_pmos + 40.0
    well_strip(x_pmos - 0.3, well_right - 0.3, 0.0, trunks["vcc"])
    output = output_rows(x_pmos, 1.5, to_trunks)
    well_strip(x_pmos - 0.3, well_right - 0.3, output["top"] + 0.3, trunks["vcc"])
    switch = switch_rows(x_pmos, output["top"] + 1.6, to_trunks)
    well_strip(x_pmos - 0.3, well_right - 0.3, switch["top"] + 0.3, trunks["vcc"])
    well = (x_pmos - 1.0, -0.62, well_right + 0.4, switch["top"] + 1.92)
    rect(NWELL, *well)
    rect(THICK_OXIDE, *well)

    # draw the resistor bank over the top
    print("drawing the resistor bank")
    resistors = bank(1.0, max(band["top"], well[3]) + 0.3, {**lines, "vcc": trunks["vcc"], "iref": trunks["iref"]})
    land("vcc", lines["vcc"], resistors["tracks"]["vcc"])

    # tie the ground bars and the substrate strips to the ground line
    box("Metal1", GROUND_X - 0.4, 0.2, GROUND_X + 0.4, strips[-1] + 0.3)
    for y in strips:
        via("Metal1", "Metal3", GROUND_X, y)
        landings.setdefault(("gnd", GROUND_X), []).append(y)

    # label the ports, vcc between the output mirror and the switch
    print("labelling the ports")
    vcc_port = output["top"] + 0.8
    ports = {("trunk", "vcc"): [vcc_port], ("trunk", "iref"): [0.0], ("trunk", "vbias"): [0.0], ("line", "iref_in"): [0.0]}
    label("Metal3", "vcc", trunks["vcc"], vcc_port)
    label("Metal3", "iref", trunks["iref"], 0.2)
    label("Metal3", "vbias", trunks["vbias"], 0.2)
    label("Metal3", "iref_in", lines["iref_in"], 0.2)
    for bit in range(4):
        label("Metal3", f"trim{bit}", lines[f"trim{bit}"], band["tracks"][f"trim{bit}"])
    label("Metal2", "enable", 8.0, band["tracks"]["enable"])
    label("Metal1", "vdig", band["vdig"][0] + 0.5, band["vdig"][1] + 0.5)
    label("Metal1", "gnd", GROUND_X, 0.5)
    draw_lines(lines, trunks, ports)
    high_current_paths(output, switch, trunks, vcc_port)

    # write the layout and the path list, and report the size
    GDS.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(GDS))
    PATHS.write_text(json.dumps({"cell": top.name, "paths": paths}, indent=1) + "\n")
    bounds = top.dbbox()
    print(f"wrote {GDS.relative_to(ROOT)} and {PATHS.name} ({len(paths)} paths)")
    print(f"bias_ctrl {bounds.width():.2f} x {bounds.height():.2f} um, {bounds.width() * bounds.height():.0f} um2")


if __name__ == "__main__":
    main()
