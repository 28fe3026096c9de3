# Current density of drawn DC paths

import json
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import current_density  # noqa: E402
from measure.waveform import MeasurementError  # noqa: E402

CELL = "core"

# Metal1 0.26 um and 2 um wide, and Metal3 1.2 um wide, each 10 um long along x
NARROW = ("Metal1", (0, 0, 10, 0.26))
WIDE = ("Metal1", (0, 2, 10, 4))
BUS = ("Metal3", (0, 6, 10, 7.2))

# 2 x 2 Via1 cuts of 0.19 um at a 0.41 um pitch
GRID = [("Via1", (x, y, x + 0.19, y + 0.19)) for x in (20.0, 20.41) for y in (0.0, 0.41)]


def draw(path, shapes, cell=CELL, child_shapes=(), offset=(0, 0)):
    """Write a GDS of boxes in um; child_shapes go into a placed subcell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in shapes:
        top.shapes(layout.layer(*current_density.LIMITS[layer].layer)).insert(db.DBox(*box))
    if child_shapes:
        child = layout.create_cell("part")
        for layer, box in child_shapes:
            child.shapes(layout.layer(*current_density.LIMITS[layer].layer)).insert(db.DBox(*box))
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(*offset))))
    layout.write(str(path))
    return path


def metal(name, current, layer, box, flow="x", stacks=()):
    record = {"name": name, "current": current, "metal": {"layer": layer, "box": list(box), "flow": flow}}
    record["stacks"] = [{"box": list(box), "vias": list(vias)} for box, vias in stacks]
    return record


def stack(name, current, box, vias):
    return {"name": name, "current": current, "stacks": [{"box": list(box), "vias": list(vias)}]}


def path_list(path, records, cell=CELL):
    path.write_text(json.dumps({"cell": cell, "paths": records}))
    return path


def run(tmp_path, shapes, records, currents, **drawing):
    layout = draw(tmp_path / "core.gds", shapes, **drawing)
    paths = current_density.read_paths(path_list(tmp_path / "core.paths.json", records), CELL)
    rows = current_density.measure(layout, CELL, paths, currents)
    for row in rows:
        print(row)
    return rows


def test_kit_limits():
    print("limits of each layer at a few widths and cut counts")
    assert current_density.metal_limit_ma("Metal1", 0.16) == pytest.approx(0.36)
    assert current_density.metal_limit_ma("Metal1", 0.36) == pytest.approx(0.36)
    assert current_density.metal_limit_ma("Metal1", 2.0) == pytest.approx(2.0)
    assert current_density.metal_limit_ma("Metal2", 0.2) == pytest.approx(0.6)
    assert current_density.metal_limit_ma("Metal5", 0.5) == pytest.approx(1.0)
    assert current_density.metal_limit_ma("TopMetal1", 2.0) == pytest.approx(30.0)
    assert current_density.metal_limit_ma("TopMetal2", 3.0) == pytest.approx(48.0)
    assert current_density.via_limit_ma("Cont", 3) == pytest.approx(0.9)
    assert current_density.via_limit_ma("Via4", 4) == pytest.approx(1.6)
    assert current_density.via_limit_ma("TopVia1", 2) == pytest.approx(2.8)
    assert current_density.via_limit_ma("TopVia2", 1) == pytest.approx(10.0)
    for layer, width in (("Metal1", 0.15), ("Metal4", 0.19), ("Via1", 1.0), ("nokit", 1.0)):
        with pytest.raises(MeasurementError):
            current_density.metal_limit_ma(layer, width)
    for via, cuts in (("Via1", 0), ("Metal1", 1)):
        with pytest.raises(MeasurementError):
            current_density.via_limit_ma(via, cuts)


def test_known_straps(tmp_path):
    # 1.49 / 0.36 = 4.139, 1.5 / 2 = 0.75 and 14.65 / (2 x 1.2) = 6.104
    rows = run(tmp_path, [NARROW, WIDE, BUS], [
        metal("narrow", "cell", *NARROW),
        metal("wide", "half", *WIDE),
        metal("bus", "stage", *BUS)], {"cell": 1.49, "half": 1.5, "stage": 14.65})
    found = {row.path: row for row in rows}
    assert [row.path for row in rows] == ["narrow", "wide", "bus"]
    assert found["narrow"].width_um == pytest.approx(0.26, abs=1e-9)
    assert found["narrow"].limit_ma == pytest.approx(0.36)
    assert found["narrow"].ratio == pytest.approx(1.49 / 0.36, rel=1e-6)
    assert found["wide"].width_um == pytest.approx(2.0, abs=1e-9)
    assert found["wide"].ratio == pytest.approx(0.75, rel=1e-6)
    assert found["bus"].width_um == pytest.approx(1.2, abs=1e-9)
    assert found["bus"].ratio == pytest.approx(6.104, abs=1e-3)


def test_flow_direction(tmp_path):
    strap = ("Metal1", (0, 0, 10, 0.4))
    for flow, width in (("y", 10.0), ("x", 0.4)):
        [row] = run(tmp_path, [strap], [metal("strap", "bias", *strap, flow=flow)], {"bias": 1.0})
        print(f"flow {flow}: {row.width_um:.3f} um")
        assert row.width_um == pytest.approx(width, abs=1e-9)
        assert row.ratio == pytest.approx(1.0 / current_density.metal_limit_ma("Metal1", width))


def test_neck_sets_the_width(tmp_path):
    # a 1 um strap with a 0.3 um neck from x = 4 to 6; the right end is drawn in a subcell
    shapes = [("Metal2", (0, 0, 4, 1)), ("Metal2", (4, 0.35, 6, 0.65))]
    [row] = run(tmp_path, shapes, [metal("necked", "bias", "Metal2", (0, 0, 10, 1))], {"bias": 0.3},
                child_shapes=[("Metal2", (0, 0, 4, 1))], offset=(6, 0))
    assert row.width_um == pytest.approx(0.3, abs=1e-9)
    assert row.ratio == pytest.approx(0.5)


def test_parallel_straps_add(tmp_path):
    # two 0.5 um Metal2 straps in one box, one of them also drawn as two overlapping pieces
    shapes = [("Metal2", (0, 0, 10, 0.5)), ("Metal2", (0, 1, 6, 1.5)), ("Metal2", (4, 1, 10, 1.5))]
    [row] = run(tmp_path, shapes, [metal("pair", "bias", "Metal2", (0, -0.5, 10, 2))], {"bias": 1.0})
    assert row.width_um == pytest.approx(1.0, abs=1e-9)
    assert row.limit_ma == pytest.approx(2.0)
    assert row.ratio == pytest.approx(0.5)


def test_via_grid(tmp_path):
    # a copy of one cut in a subcell and one cut outside the box must not add to the 4
    stray = ("Via1", (22, 0, 22.19, 0.19))
    [row] = run(tmp_path, GRID + [stray], [stack("grid", "bias", (19.9, -0.1, 20.8, 0.8), ["Via1"])],
                {"bias": 2.0}, child_shapes=[GRID[0]])
    assert (row.layer, row.stack, row.cuts) == ("Via1", 1, 4)
    assert row.limit_ma == pytest.approx(1.6)
    assert row.ratio == pytest.approx(1.25)


def test_each_via_layer_of_a_stack(tmp_path):
    # 1 mA through 4 Via1, 2 Via2 and 1 TopVia1 cuts
    cuts = GRID + [("Via2", (20, 0, 20.19, 0.19)), ("Via2", (20.41, 0, 20.6, 0.19)), ("TopVia1", (20, 0, 20.42, 0.42))]
    rows = run(tmp_path, cuts, [stack("drop", "bias", (19.9, -0.1, 20.8, 0.8), ["Via1", "Via2", "TopVia1"])],
               {"bias": 1.0})
    assert [(row.layer, row.cuts) for row in rows] == [("Via1", 4), ("Via2", 2), ("TopVia1", 1)]
    assert [row.ratio for row in rows] == pytest.approx([1 / 1.6, 1 / 0.8, 1 / 1.4])
    assert current_density.worst(rows).layer == "Via2"


def test_missing_via_layer_opens_the_stack(tmp_path):
    with pytest.raises(MeasurementError, match="Via2") as error:
        run(tmp_path, GRID, [stack("open", "bias", (19.9, -0.1, 20.8, 0.8), ["Via1", "Via2"])], {"bias": 1.0})
    print(f"open stack: {error.value}")
    assert "open" in str(error.value)


def test_worst_path_in_both_orders(tmp_path):
    # narrow 1.49 / 0.36 = 4.14 against wide 1.5 / 2 = 0.75
    records = [metal("narrow", "cell", *NARROW), metal("wide", "half", *WIDE)]
    for order in (records, records[::-1]):
        rows = run(tmp_path, [NARROW, WIDE], order, {"cell": 1.49, "half": 1.5})
        worst = current_density.worst(rows)
        print(f"worst of {[row.path for row in rows]}: {worst.path}")
        assert worst.path == "narrow"
        assert worst.ratio == pytest.approx(1.49 / 0.36)


@pytest.mark.parametrize("fault", ["garbled", "no file", "no cell", "gap", "below minimum", "slanted"])
def test_bad_layouts_fail(tmp_path, fault):
    shapes = [NARROW]
    records = [metal("narrow", "cell", *NARROW)]
    cell = CELL
    if fault == "no cell":
        cell = "nocell"
    elif fault in ("gap", "slanted"):
        shapes = [("Metal1", (0, 0, 4.9, 0.26)), ("Metal1", (5.1, 0, 10, 0.26))]
    elif fault == "below minimum":
        shapes = [("Metal1", (0, 0, 10, 0.12))]
    layout = draw(tmp_path / "core.gds", shapes, cell=cell)
    if fault == "garbled":
        layout.write_bytes(b"\x00\x06\x00\x02garbage" * 20)
    elif fault == "no file":
        layout.unlink()
    elif fault == "slanted":
        drawing = db.Layout()
        drawing.read(str(layout))
        # bridge the gap with a piece whose top slopes from 0.16 to 0.26 um
        corners = [(4, 0), (6, 0), (6, 0.26), (5, 0.26), (4, 0.16)]
        bridge = db.DPolygon([db.DPoint(x, y) for x, y in corners])
        drawing.cell(CELL).shapes(drawing.layer(8, 0)).insert(bridge)
        drawing.write(str(layout))
    paths = current_density.read_paths(path_list(tmp_path / "core.paths.json", records), CELL)
    with pytest.raises(MeasurementError) as error:
        current_density.measure(layout, CELL, paths, {"cell": 1.0})
    print(f"{fault}: {error.value}")
    if fault in ("gap", "below minimum", "slanted"):
        assert "narrow" in str(error.value)


@pytest.mark.parametrize("currents", [{}, {"other": 1.0}, {"cell": -0.1}, {"cell": float("nan")},
                                      {"cell": float("inf")}, {"cell": "1.0"}, {"cell": True}])
def test_bad_currents_fail(tmp_path, currents):
    with pytest.raises(MeasurementError) as error:
        run(tmp_path, [NARROW], [metal("narrow", "cell", *NARROW)], currents)
    print(f"{currents}: {error.value}")


def path_document(fault):
    strap = metal("narrow", "cell", *NARROW)
    document = {"cell": CELL, "paths": [strap]}
    if fault == "wrong cell":
        document["cell"] = "nokit_cell"
    elif fault == "no paths":
        document["paths"] = []
    elif fault == "no name":
        del strap["name"]
    elif fault == "no current":
        del strap["current"]
    elif fault == "unknown metal":
        strap["metal"]["layer"] = "Metal6"
    elif fault == "via as metal":
        strap["metal"]["layer"] = "Via1"
    elif fault == "unknown via":
        strap["stacks"] = [{"box": [0, 0, 1, 1], "vias": ["Via5"]}]
    elif fault == "no vias":
        strap["stacks"] = [{"box": [0, 0, 1, 1], "vias": []}]
    elif fault == "bad flow":
        strap["metal"]["flow"] = "z"
    elif fault == "three numbers":
        strap["metal"]["box"] = [0, 0, 10]
    elif fault == "reversed box":
        strap["metal"]["box"] = [10, 0, 0, 0.26]
    elif fault == "text box":
        strap["metal"]["box"] = ["0", 0, 10, 0.26]
    elif fault == "neither":
        del strap["metal"]
        strap["stacks"] = []
    elif fault == "misspelt key":
        strap["stack"] = strap.pop("stacks")
    elif fault == "same name":
        document["paths"].append(metal("narrow", "cell", *WIDE))
    return document


@pytest.mark.parametrize("fault", ["missing", "not json", "not an object", "wrong cell", "no paths", "no name",
                                   "no current", "unknown metal", "via as metal", "unknown via", "no vias",
                                   "bad flow", "three numbers", "reversed box", "text box", "neither",
                                   "misspelt key", "same name"])
def test_bad_path_lists_fail(tmp_path, fault):
    path = tmp_path / "core.paths.json"
    if fault == "not json":
        path.write_text('{"cell": "core", "paths": [')
    elif fault == "not an object":
        path.write_text("[]")
    elif fault != "missing":
        path.write_text(json.dumps(path_document(fault)))
    with pytest.raises(MeasurementError) as error:
        current_density.read_paths(path, CELL)
    print(f"{fault}: {error.value}")


def test_no_rows_fail():
    print("an empty row list has no worst row")
    with pytest.raises(MeasurementError):
        current_density.worst([])
