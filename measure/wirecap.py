# Wiring capacitance of drawn nets

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .gds import open_cell
from .waveform import MeasurementError

TECH_FILE = Path("ihp-sg13g2") / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"

# Magic calls TopMetal1 and TopMetal2 metal6 and metal7.
METALS = {
    "Metal1": ((8, 0), "metal1"),
    "Metal2": ((10, 0), "metal2"),
    "Metal3": ((30, 0), "metal3"),
    "Metal4": ((50, 0), "metal4"),
    "Metal5": ((67, 0), "metal5"),
    "TopMetal1": ((126, 0), "metal6"),
    "TopMetal2": ((134, 0), "metal7"),
}

VIAS = {
    "Via1": ((19, 0), "Metal1", "Metal2"),
    "Via2": ((29, 0), "Metal2", "Metal3"),
    "Via3": ((49, 0), "Metal3", "Metal4"),
    "Via4": ((66, 0), "Metal4", "Metal5"),
    "TopVia1": ((125, 0), "Metal5", "TopMetal1"),
    "TopVia2": ((133, 0), "TopMetal1", "TopMetal2"),
}

NOMINAL = "()"

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


@dataclass
class Coefficient:
    area: float
    perimeter: float


@dataclass
class Seed:
    net: str
    layer: str
    x: float
    y: float


@dataclass
class Node:
    net: str
    layers: dict = field(default_factory=dict)
    estimate_ff: float = 0.0
    extracted_ff: float = 0.0

    @property
    def error_pct(self):
        return 100 * abs(self.estimate_ff - self.extracted_ff) / self.extracted_ff


def tech_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasurementError("PDK_ROOT is not set")
    return Path(root) / TECH_FILE


def read_coefficients(path=None):
    """Nominal area (aF/um2) and perimeter (aF/um) capacitance to substrate of each metal."""
    path = Path(path) if path is not None else tech_file()
    if not path.is_file():
        raise MeasurementError(f"{path}: no extraction tech file")

    planes = {plane: name for name, (_, plane) in METALS.items()}
    found = {"defaultareacap": {}, "defaultperimeter": {}}
    variants = {NOMINAL}
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        tokens = raw.split("#", 1)[0].split()
        if not tokens:
            continue

        # follow the extraction style variants
        if tokens[0] == "variants":
            text = "".join(tokens[1:])
            if not re.fullmatch(r"\*|\(\w*\)(,\(\w*\))*", text):
                raise MeasurementError(f"{path}:{number}: unparsed variants line: {raw.strip()}")
            variants = {NOMINAL} if text == "*" else set(text.split(","))
            continue
        if tokens[0] not in found or NOMINAL not in variants:
            continue

        # keep the plain form of each metal
        try:
            value = float(tokens[-1])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: unparsed {tokens[0]} line: {raw.strip()}") from None
        if not 4 <= len(tokens) <= 6:
            raise MeasurementError(f"{path}:{number}: unparsed {tokens[0]} line: {raw.strip()}")
        if len(tokens) != 4 or tokens[2] not in planes:
            continue
        types, plane = tokens[1], tokens[2]
        if types != "allm" + plane[-1]:
            continue
        metal = planes[plane]
        if metal in found[tokens[0]]:
            raise MeasurementError(f"{path}:{number}: a second nominal {tokens[0]} for {metal}")
        found[tokens[0]][metal] = value

    # every metal needs both figures
    missing = [f"{keyword} of {metal}" for keyword, table in found.items() for metal in METALS if metal not in table]
    if missing:
        raise MeasurementError(f"{path}: no nominal {', '.join(missing)}")
    return {metal: Coefficient(found["defaultareacap"][metal], found["defaultperimeter"][metal]) for metal in METALS}


def read_seeds(records):
    """Seed points from the layout script's node list."""
    seeds = []
    for record in records:
        try:
            seed = Seed(str(record["net"]).lower(), str(record["layer"]), float(record["x"]), float(record["y"]))
        except (KeyError, TypeError, ValueError):
            raise MeasurementError(f"seed {record!r} needs a net, a layer, x and y") from None
        if seed.layer not in METALS:
            raise MeasurementError(f"seed of {seed.net} is on {seed.layer}, which is no metal")
        if any(other.net == seed.net for other in seeds):
            raise MeasurementError(f"{seed.net} is seeded twice")
        seeds.append(seed)
    if not seeds:
        raise MeasurementError("no seed points")
    return seeds


def read_layout(path, cell_name):
    """Flattened, merged conductor regions of one cell by layer name, and the database unit in um."""
    layout, cell = open_cell(Path(path), cell_name)
    regions = {}
    numbers = {name: numbers for name, (numbers, _) in METALS.items()}
    numbers |= {name: numbers for name, (numbers, *_) in VIAS.items()}
    for name, (layer, datatype) in numbers.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        regions[name] = region.merged()
    return regions, layout.dbu


def seed_polygons(region, seed, dbu):
    point = db.DPoint(seed.x, seed.y).to_itype(dbu)
    return [polygon for polygon in region.each() if polygon.inside(point)]


def trace(regions, dbu, seed):
    """Metal regions of the net that holds the seed point."""
    if regions[seed.layer].is_empty():
        raise MeasurementError(f"seed of {seed.net}: no shapes on {seed.layer}")
    start = seed_polygons(regions[seed.layer], seed, dbu)
    if not start:
        raise MeasurementError(f"seed of {seed.net} at ({seed.x}, {seed.y}) um lands on no {seed.layer}")

    net = {name: db.Region() for name in METALS}
    net[seed.layer] = db.Region(start)

    # grow through the vias until nothing is added
    # Each pass that goes on adds a polygon, so the polygon count bounds the passes.
    passes = sum(region.count() for region in regions.values()) + 1
    for _ in range(passes):
        before = sum(region.count() for region in net.values())
        for via, (_, lower, upper) in VIAS.items():
            cuts = regions[via].interacting(net[lower]) + regions[via].interacting(net[upper])
            if cuts.is_empty():
                continue
            for metal in (lower, upper):
                net[metal] = (net[metal] + regions[metal].interacting(cuts)).merged()
        if sum(region.count() for region in net.values()) == before:
            return net
    raise MeasurementError(f"tracing {seed.net} did not settle in {passes} passes")


def measure_layout(path, cell_name, seeds):
    """Area (um2) and perimeter (um) of each seeded net, by metal."""
    regions, dbu = read_layout(path, cell_name)
    nodes, traced = [], {}
    for seed in seeds:
        net = trace(regions, dbu, seed)
        traced[seed.net] = net
        layers = {metal: (net[metal].area() * dbu * dbu, net[metal].perimeter() * dbu)
                  for metal in METALS if not net[metal].is_empty()}
        nodes.append(Node(seed.net, layers))

    # check that no two seeds share a net
    for seed in seeds:
        for other, net in traced.items():
            if other != seed.net and seed_polygons(net[seed.layer], seed, dbu):
                raise MeasurementError(f"{seed.net} and {other} are one net in {cell_name}")
    return nodes


def estimate(node, coefficients):
    """Capacitance to substrate in fF from area and perimeter."""
    attofarads = sum(area * coefficients[metal].area + perimeter * coefficients[metal].perimeter
                     for metal, (area, perimeter) in node.layers.items())
    return attofarads * 1e-3


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if not match:
        raise MeasurementError(f"{text} is no number")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def read_capacitors(path, subcircuits=None, depth=0):
    """Capacitors as (node, node, farads) by subcircuit name, "" for those outside one; follows .include."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no netlist")
    if depth > 10:
        raise MeasurementError(f"{path}: .include nests too deep")
    subcircuits = {} if subcircuits is None else subcircuits

    # join continuation lines
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    current = ""
    subcircuits.setdefault(current, [])
    for line in lines:
        tokens = line.lower().split()
        if tokens[0] == ".include" and len(tokens) > 1:
            read_capacitors(path.parent / line.split()[1].strip("'\""), subcircuits, depth + 1)
        elif tokens[0] == ".subckt":
            if len(tokens) < 2:
                raise MeasurementError(f"{path}: .subckt with no name")
            current = tokens[1]
            subcircuits.setdefault(current, [])
        elif tokens[0] == ".ends":
            current = ""
        elif tokens[0].startswith("c"):
            if len(tokens) < 4:
                raise MeasurementError(f"{path}: unparsed capacitor: {line}")
            subcircuits[current].append((tokens[1], tokens[2], spice_number(tokens[3])))
    return subcircuits


def extracted_capacitance(capacitors, net):
    """Sum in fF of every capacitor on a net, to ground or to another net; an rc net's pieces are NET__n."""
    net = net.lower()

    def on_net(node):
        return node == net or node.startswith(net + "__")

    touching = [farads for first, second, farads in capacitors if on_net(first) != on_net(second)]
    if not touching:
        raise MeasurementError(f"no capacitor on {net} in the extracted netlist")
    return sum(touching) * 1e15


def compare(nodes, coefficients, capacitors, report=None):
    """Fill in each node's estimate and extracted figure, calling report(node) after each; returns the worst node."""
    for node in nodes:
        node.estimate_ff = estimate(node, coefficients)
        node.extracted_ff = extracted_capacitance(capacitors, node.net)
        if not node.extracted_ff > 0:
            raise MeasurementError(f"{node.net} has {node.extracted_ff} fF in the extracted netlist")
        if report is not None:
            report(node)
    return worst(nodes)


def worst(nodes):
    if not nodes:
        raise MeasurementError("no nodes to compare")
    return max(nodes, key=lambda node: node.error_pct)
