# Current density of drawn DC paths

import json
import math
import pathlib
from dataclasses import dataclass

import klayout.db as db

from .gds import open_cell
from .waveform import MeasurementError


@dataclass(frozen=True)
class Limit:
    layer: tuple
    minimum_um: float = 0.0
    flat_ma: float = 0.0
    flat_to_um: float = 0.0
    ma_per_um: float = None
    per_cut_ma: float = None


# Kit limits for 11 years at 105 C, from the maximum current density table of the SG13G2
# process specification. A metal carries flat_ma up to flat_to_um of width and ma_per_um above it.
# The top metal minimum widths are the layout rules TM1.a and TM2.a.
LIMITS = {
    "Metal1": Limit((8, 0), minimum_um=0.16, flat_ma=0.36, flat_to_um=0.36, ma_per_um=1.0),
    "Metal2": Limit((10, 0), minimum_um=0.2, flat_ma=0.6, flat_to_um=0.3, ma_per_um=2.0),
    "Metal3": Limit((30, 0), minimum_um=0.2, flat_ma=0.6, flat_to_um=0.3, ma_per_um=2.0),
    "Metal4": Limit((50, 0), minimum_um=0.2, flat_ma=0.6, flat_to_um=0.3, ma_per_um=2.0),
    "Metal5": Limit((67, 0), minimum_um=0.2, flat_ma=0.6, flat_to_um=0.3, ma_per_um=2.0),
    "TopMetal1": Limit((126, 0), minimum_um=1.64, ma_per_um=15.0),
    "TopMetal2": Limit((134, 0), minimum_um=2.0, ma_per_um=16.0),
    "Cont": Limit((6, 0), per_cut_ma=0.3),
    "Via1": Limit((19, 0), per_cut_ma=0.4),
    "Via2": Limit((29, 0), per_cut_ma=0.4),
    "Via3": Limit((49, 0), per_cut_ma=0.4),
    "Via4": Limit((66, 0), per_cut_ma=0.4),
    "TopVia1": Limit((125, 0), per_cut_ma=1.4),
    "TopVia2": Limit((133, 0), per_cut_ma=10.0),
}

METALS = [name for name, limit in LIMITS.items() if limit.ma_per_um is not None]
VIAS = [name for name, limit in LIMITS.items() if limit.per_cut_ma is not None]
FLOWS = ("x", "y")

# Widths are whole database units turned into um, so allow for rounding at the minimum.
TOLERANCE_UM = 1e-9


@dataclass(frozen=True)
class Wire:
    layer: str
    box: tuple
    flow: str


@dataclass(frozen=True)
class Stack:
    box: tuple
    vias: tuple


@dataclass(frozen=True)
class Path:
    name: str
    current: str
    metal: Wire = None
    stacks: tuple = ()


@dataclass
class Row:
    path: str
    layer: str
    stack: int
    width_um: float
    cuts: int
    limit_ma: float
    current: str
    current_ma: float
    ratio: float

    @property
    def part(self):
        return self.layer if self.stack is None else f"stack {self.stack} {self.layer}"

    def __str__(self):
        if self.cuts is None:
            drawn = f"{self.width_um:.3f} um"
        else:
            drawn = f"{self.cuts} cut" if self.cuts == 1 else f"{self.cuts} cuts"
        return (f"{self.path}, {self.part}: {drawn}, limit {self.limit_ma:.3f} mA, "
                f"{self.current} {self.current_ma:.3f} mA, ratio {self.ratio:.3f}")


def metal_limit_ma(layer, width_um):
    """Largest DC current in mA of a metal line of the given width."""
    limit = LIMITS.get(layer)
    if limit is None or limit.ma_per_um is None:
        raise MeasurementError(f"{layer} is no metal")
    if not math.isfinite(width_um) or width_um < limit.minimum_um - TOLERANCE_UM:
        raise MeasurementError(f"{layer} {width_um:.3f} um wide is below the minimum width of {limit.minimum_um} um")
    if width_um <= limit.flat_to_um:
        return limit.flat_ma
    return limit.ma_per_um * width_um


def via_limit_ma(via, cuts):
    """Largest DC current in mA through a number of cuts of one via layer."""
    limit = LIMITS.get(via)
    if limit is None or limit.per_cut_ma is None:
        raise MeasurementError(f"{via} is no via or contact")
    if isinstance(cuts, bool) or not isinstance(cuts, int) or cuts < 1:
        raise MeasurementError(f"{cuts!r} cuts of {via}")
    return limit.per_cut_ma * cuts


def read_box(value, where):
    numbers = isinstance(value, list) and len(value) == 4 and all(
        isinstance(number, (int, float)) and not isinstance(number, bool) and math.isfinite(number)
        for number in value)
    if not numbers:
        raise MeasurementError(f"{where}: box {value!r} is not four numbers in um")
    x1, y1, x2, y2 = (float(number) for number in value)
    if not (x1 < x2 and y1 < y2):
        raise MeasurementError(f"{where}: box {value!r} needs x1 < x2 and y1 < y2")
    return x1, y1, x2, y2


def read_record(record, keys, required, where):
    if not isinstance(record, dict):
        raise MeasurementError(f"{where}: {record!r} is not an object")
    unknown = sorted(set(record) - set(keys))
    if unknown:
        raise MeasurementError(f"{where}: unknown key {', '.join(unknown)}")
    missing = [key for key in required if key not in record]
    if missing:
        raise MeasurementError(f"{where}: no {', '.join(missing)}")
    return record


def read_path(record, where):
    read_record(record, ("name", "current", "metal", "stacks"), ("name", "current"), where)
    name, current = record["name"], record["current"]
    if not isinstance(name, str) or not name.strip():
        raise MeasurementError(f"{where}: name {name!r} is not a name")
    where = f"{where} ({name})"
    if not isinstance(current, str) or not current.strip():
        raise MeasurementError(f"{where}: current {current!r} is not a name")

    # read the metal run
    metal = None
    if "metal" in record:
        entry = read_record(record["metal"], ("layer", "box", "flow"), ("layer", "box", "flow"), f"{where} metal")
        if entry["layer"] not in METALS:
            raise MeasurementError(f"{where}: unknown metal {entry['layer']!r}")
        if entry["flow"] not in FLOWS:
            raise MeasurementError(f"{where}: flow {entry['flow']!r} is neither x nor y")
        metal = Wire(entry["layer"], read_box(entry["box"], f"{where} metal"), entry["flow"])

    # read the via stacks
    entries = record.get("stacks", [])
    if not isinstance(entries, list):
        raise MeasurementError(f"{where}: stacks {entries!r} is not a list")
    stacks = []
    for number, entry in enumerate(entries, start=1):
        place = f"{where} stack {number}"
        read_record(entry, ("box", "vias"), ("box", "vias"), place)
        vias = entry["vias"]
        if not isinstance(vias, list) or not vias:
            raise MeasurementError(f"{place}: vias {vias!r} is not a list of via layers")
        for via in vias:
            if via not in VIAS:
                raise MeasurementError(f"{place}: unknown via {via!r}")
        if len(set(vias)) != len(vias):
            raise MeasurementError(f"{place}: a via layer is listed twice")
        stacks.append(Stack(read_box(entry["box"], place), tuple(vias)))

    if metal is None and not stacks:
        raise MeasurementError(f"{where}: neither a metal run nor a via stack")
    return Path(name, current, metal, tuple(stacks))


def read_paths(path, cell):
    """DC paths of one cell from the layout script's path list."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no path list")
    try:
        document = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: garbled path list ({error})") from None

    read_record(document, ("cell", "paths"), ("cell", "paths"), str(path))
    if document["cell"] != cell:
        raise MeasurementError(f"{path}: path list of cell {document['cell']!r}, not {cell}")
    records = document["paths"]
    if not isinstance(records, list) or not records:
        raise MeasurementError(f"{path}: no paths")

    paths = [read_path(record, f"{path}: path {number}") for number, record in enumerate(records, start=1)]
    names = [entry.name for entry in paths]
    for name in names:
        if names.count(name) > 1:
            raise MeasurementError(f"{path}: two paths named {name}")
    return paths


def check_currents(paths, currents):
    for entry in paths:
        if entry.current not in currents:
            raise MeasurementError(f"{entry.name}: no value given for current {entry.current}")
        value = currents[entry.current]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise MeasurementError(f"current {entry.current} of {value!r} is not a number")
        if not math.isfinite(value) or value < 0:
            raise MeasurementError(f"current {entry.current} of {value} mA is negative or not finite")


def read_layout(path, cell_name, layers):
    """Flattened, merged regions of the named layers in one cell, and the database unit in um."""
    layout, cell = open_cell(pathlib.Path(path), cell_name)
    regions = {}
    for name in layers:
        index = layout.find_layer(*LIMITS[name].layer)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        regions[name] = region.merged()
    return regions, layout.dbu


def integer_box(box, dbu, where):
    snapped = db.DBox(*box).to_itype(dbu)
    if snapped.width() <= 0 or snapped.height() <= 0:
        raise MeasurementError(f"{where}: box {box} is narrower than the database unit")
    return snapped


def narrowest_um(region, entry, dbu):
    """Smallest width of metal across the flow anywhere along a path's box."""
    wire = entry.metal
    box = integer_box(wire.box, dbu, entry.name)
    clipped = region & db.Region(box)
    if clipped.is_empty():
        raise MeasurementError(f"{entry.name}: no {wire.layer} in the box {wire.box}")
    if not clipped.non_rectilinear().is_empty():
        raise MeasurementError(f"{entry.name}: {wire.layer} in the box has slanted edges, which are not measured")

    # cut the box into slabs at every edge coordinate along the flow
    along_x = wire.flow == "x"
    positions = {box.left, box.right} if along_x else {box.bottom, box.top}
    for edge in clipped.edges():
        positions |= {edge.p1.x, edge.p2.x} if along_x else {edge.p1.y, edge.p2.y}
    positions = sorted(positions)

    # Manhattan metal has a constant cross-section inside each slab, which is its area over its length.
    narrowest = None
    for start, stop in zip(positions, positions[1:]):
        slab = db.Box(start, box.bottom, stop, box.top) if along_x else db.Box(box.left, start, box.right, stop)
        area = (clipped & db.Region(slab)).area()
        if area == 0:
            where = f"x = {start * dbu:.3f}" if along_x else f"y = {start * dbu:.3f}"
            raise MeasurementError(f"{entry.name}: {wire.layer} is broken at {where} um")
        width = area / (stop - start)
        narrowest = width if narrowest is None else min(narrowest, width)
    return narrowest * dbu


def count_cuts(region, box, via, entry, dbu):
    """Separate cuts wholly inside a stack's box; abutting or overlapping cuts merge into one."""
    cuts = region.inside(db.Region(integer_box(box, dbu, entry.name))).count()
    if cuts == 0:
        raise MeasurementError(f"{entry.name}: no {via} cut in the stack at {box}, so the stack is open")
    return cuts


def measure(gds, cell, paths, currents):
    """One row per metal run and per via layer of every stack, in the order of the path list."""
    if not paths:
        raise MeasurementError("no paths to measure")
    check_currents(paths, currents)

    # read only the layers the paths use
    layers = {entry.metal.layer for entry in paths if entry.metal is not None}
    layers |= {via for entry in paths for stack in entry.stacks for via in stack.vias}
    regions, dbu = read_layout(gds, cell, sorted(layers))

    rows = []
    for entry in paths:
        current_ma = float(currents[entry.current])

        # check the narrowest width of the metal run
        if entry.metal is not None:
            width_um = narrowest_um(regions[entry.metal.layer], entry, dbu)
            try:
                limit_ma = metal_limit_ma(entry.metal.layer, width_um)
            except MeasurementError as error:
                raise MeasurementError(f"{entry.name}: {error}") from None
            rows.append(Row(entry.name, entry.metal.layer, None, width_um, None, limit_ma,
                            entry.current, current_ma, current_ma / limit_ma))

        # check each via layer of each stack, every one in series
        for number, stack in enumerate(entry.stacks, start=1):
            for via in stack.vias:
                cuts = count_cuts(regions[via], stack.box, via, entry, dbu)
                limit_ma = via_limit_ma(via, cuts)
                rows.append(Row(entry.name, via, number, None, cuts, limit_ma,
                                entry.current, current_ma, current_ma / limit_ma))
    return rows


def worst(rows):
    if not rows:
        raise MeasurementError("no rows to compare")
    return max(rows, key=lambda row: row.ratio)
