# Wiring capacitance estimate of drawn nets

import json
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import wirecap as bench  # noqa: E402
from measure import report, wirecap  # noqa: E402
from measure.waveform import MeasurementError  # noqa: E402

NUMBERS = {name: numbers for name, (numbers, _) in wirecap.METALS.items()}
NUMBERS |= {name: numbers for name, (numbers, *_) in wirecap.VIAS.items()}

# Metal1 strap 10 x 0.4 um to the right of the origin, and a Metal2 strap 0.4 x 6 um
# crossing its right end, joined by one Via1 cut
STRAP = ("Metal1", (0, 0, 10, 0.4))
RISER = ("Metal2", (9.6, 0, 10, 6))
CUT = ("Via1", (9.705, 0.105, 9.895, 0.295))


@pytest.fixture(scope="module")
def coefficients():
    return wirecap.read_coefficients()


def draw(path, shapes, cell="core", child_shapes=(), offset=(0, 0)):
    """Write a GDS of boxes in um, in the order given; child_shapes go into a placed subcell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in shapes:
        top.shapes(layout.layer(*NUMBERS[layer])).insert(db.DBox(*box))
    if child_shapes:
        child = layout.create_cell("part")
        for layer, box in child_shapes:
            child.shapes(layout.layer(*NUMBERS[layer])).insert(db.DBox(*box))
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(*offset))))
    layout.write(str(path))
    return path


def seeds(*entries):
    return wirecap.read_seeds([{"net": net, "layer": layer, "x": x, "y": y} for net, layer, x, y in entries])


def netlist(path, lines, cell="core", ports="a b sub"):
    path.write_text("\n".join(["* test extraction", f".subckt {cell} {ports}", *lines, f".ends {cell}", ""]))
    return path


def test_kit_coefficients_are_nominal(coefficients):
    print("Metal1 and Metal2 against the nominal style, not max or min")
    assert (coefficients["Metal1"].area, coefficients["Metal1"].perimeter) == (35.015, 39.585)
    assert (coefficients["Metal2"].area, coefficients["Metal2"].perimeter) == (18.180, 34.798)
    assert sorted(coefficients) == sorted(wirecap.METALS)
    for metal, coefficient in coefficients.items():
        print(f"{metal}: {coefficient.area} aF/um2, {coefficient.perimeter} aF/um")
        assert coefficient.area > 0 and coefficient.perimeter > 0


def test_strap_by_hand(tmp_path, coefficients):
    # 10 x 0.4 um of Metal1: 4 um2 x 35.015 aF/um2 = 140.060 aF
    # and 20.8 um x 39.585 aF/um = 823.368 aF, so 963.428 aF in all
    path = draw(tmp_path / "strap.gds", [STRAP])
    [node] = wirecap.measure_layout(path, "core", seeds(("a", "Metal1", 5, 0.2)))
    area, perimeter = node.layers["Metal1"]
    print(f"strap: {area:.4f} um2, {perimeter:.4f} um, {wirecap.estimate(node, coefficients):.6f} fF")
    assert list(node.layers) == ["Metal1"]
    assert area == pytest.approx(4.0, rel=1e-9)
    assert perimeter == pytest.approx(20.8, rel=1e-9)
    assert wirecap.estimate(node, coefficients) == pytest.approx(0.963428, rel=1e-6)


def test_via_joins_two_layers_in_either_order(tmp_path, coefficients):
    # Metal1 4 um2 and 20.8 um, Metal2 2.4 um2 and 12.8 um:
    # 963.428 aF + 2.4 x 18.180 + 12.8 x 34.798 = 963.428 + 43.632 + 445.414 = 1452.474 aF
    # A Metal2 box that crosses the strap with no cut is another net.
    stray = ("Metal2", (3, -2, 3.5, 2))
    shapes = [STRAP, CUT, RISER, stray]
    results = []
    for order, drawn in (("forward", shapes), ("reverse", shapes[::-1])):
        path = draw(tmp_path / f"{order}.gds", drawn)
        for layer, x, y in (("Metal1", 1, 0.2), ("Metal2", 9.8, 5)):
            [node] = wirecap.measure_layout(path, "core", seeds(("a", layer, x, y)))
            print(f"{order}, seed on {layer}: {node.layers}")
            results.append(node.layers)
            assert wirecap.estimate(node, coefficients) == pytest.approx(1.452474, rel=1e-6)
    for layers in results:
        assert sorted(layers) == ["Metal1", "Metal2"]
        assert layers["Metal1"] == pytest.approx((4.0, 20.8))
        assert layers["Metal2"] == pytest.approx((2.4, 12.8))


def test_overlaps_count_once(tmp_path, coefficients):
    # The strap drawn as two overlapping pieces, a copy of its right end and a subcell
    # with a piece in the middle is still 10 x 0.4 um.
    shapes = [("Metal1", (0, 0, 6, 0.4)), ("Metal1", (4, 0, 10, 0.4)), ("Metal1", (8, 0, 10, 0.4))]
    path = draw(tmp_path / "overlap.gds", shapes, child_shapes=[("Metal1", (0, 0, 2, 0.4))], offset=(3, 0))
    [node] = wirecap.measure_layout(path, "core", seeds(("a", "Metal1", 0.5, 0.2)))
    print(f"overlapping pieces: {node.layers}")
    assert node.layers["Metal1"] == pytest.approx((4.0, 20.8))
    assert wirecap.estimate(node, coefficients) == pytest.approx(0.963428, rel=1e-6)


def test_worst_node_in_both_orders(tmp_path, coefficients):
    # a is the 963.428 aF strap, extracted 10% high; b is a 5 x 0.4 um strap
    # (2 um2 x 35.015 + 10.8 um x 39.585 = 497.548 aF), extracted 40% high
    path = draw(tmp_path / "two.gds", [STRAP, ("Metal1", (0, 2, 5, 2.4))])
    spice = netlist(tmp_path / "two.spice", [
        f"Cw0 a sub {0.963428e-15 * 1.1:.6e}",
        f"Cw1 b sub {0.497548e-15 * 1.3:.6e}",
        f"Cw2 a b {0.497548e-15 * 0.1:.6e}"])
    capacitors = wirecap.read_capacitors(spice)["core"]
    for entries in ((("a", "Metal1", 1, 0.2), ("b", "Metal1", 1, 2.2)),
                    (("b", "Metal1", 1, 2.2), ("a", "Metal1", 1, 0.2))):
        nodes = wirecap.measure_layout(path, "core", seeds(*entries))
        worst = wirecap.compare(nodes, coefficients, capacitors)
        for node in nodes:
            print(f"{node.net}: estimate {node.estimate_ff:.4f} fF, extracted {node.extracted_ff:.4f} fF, "
                  f"error {node.error_pct:.2f}%")
        print(f"worst: {worst.net}")
        assert worst.net == "b"
        assert worst.error_pct == pytest.approx(100 * 0.4 / 1.4, rel=1e-5)
        errors = {node.net: node.error_pct for node in nodes}
        share = 0.1 * 0.497548 / 0.963428
        assert errors["a"] == pytest.approx(100 * (0.1 + share) / (1.1 + share), rel=1e-5)


def test_extracted_sum_takes_every_capacitor_on_the_net(tmp_path):
    # 1 + 2 + 4 fF on mid, including a continued line and an rc piece; 8 fF lies elsewhere
    spice = netlist(tmp_path / "sum.spice", [
        "Cw0 mid sub 1f",
        "Cw1 a MID 2e-15",
        "Cw2 mid__1",
        "+ b 4e-15",
        "Cw3 a b 8f",
        "Cw4 mid mid__1 16f",
        "Rfloat0 mid 0 1e15"], ports="a b mid sub")
    capacitors = wirecap.read_capacitors(spice)["core"]
    total = wirecap.extracted_capacitance(capacitors, "mid")
    print(f"mid: {total} fF from {len(capacitors)} capacitors")
    assert total == pytest.approx(7.0)


def test_extraction_format_of_signoff(tmp_path):
    # lines as signoff extract writes them for a probe cell with one npn13G2 and one rppd
    spice = tmp_path / "cells.spice"
    spice.write_text("""\
* The cells of bench wirecap
* probe, extracted by Magic
.subckt probe c b gnd sub
X0 xleg1_mid gnd sub rppd l=2u w=1u b=0
Xleg1_XQ1 c b xleg1_mid sub npn13g2 nx=1
Cw3 b xleg1_mid 1.5951e-16
Cw4 c sub 4.4794e-16
Cw5 c xleg1_mid 1.6073e-16
Cw8 gnd xleg1_mid 3.614e-17
Cw10 net_5_5_n1 xleg1_mid 7.939e-17
Cw11 sub xleg1_mid 9.8311e-16
Rfloat0 net_5_5_n1 0 1e15
.ends probe
""")
    total = wirecap.extracted_capacitance(wirecap.read_capacitors(spice)["probe"], "xleg1_mid")
    print(f"xleg1_mid: {total:.5f} fF")
    assert total == pytest.approx(1.41888)


@pytest.mark.parametrize("fault", ["garbled", "no cell", "no shapes", "off metal", "shorted"])
def test_bad_layouts_fail(tmp_path, fault):
    path = draw(tmp_path / "core.gds", [STRAP, ("Metal1", (0, 2, 5, 2.4))])
    points = [("a", "Metal1", 5, 0.2)]
    cell = "core"
    if fault == "garbled":
        path.write_bytes(b"\x00\x06\x00\x02garbage" * 20)
    elif fault == "no cell":
        cell = "nocell"
    elif fault == "no shapes":
        points = [("a", "Metal3", 5, 0.2)]
    elif fault == "off metal":
        points = [("a", "Metal1", 5, 1.2)]
    elif fault == "shorted":
        points += [("b", "Metal1", 9, 0.2)]
    with pytest.raises(MeasurementError) as error:
        wirecap.measure_layout(path, cell, seeds(*points))
    print(f"{fault}: {error.value}")


def test_net_missing_from_netlist_fails(tmp_path, coefficients):
    path = draw(tmp_path / "strap.gds", [STRAP])
    spice = netlist(tmp_path / "other.spice", ["Cw0 b sub 1f"])
    nodes = wirecap.measure_layout(path, "core", seeds(("a", "Metal1", 5, 0.2)))
    with pytest.raises(MeasurementError) as error:
        wirecap.compare(nodes, coefficients, wirecap.read_capacitors(spice)["core"])
    print(f"net a missing: {error.value}")


def test_bad_seeds_fail():
    for records in ([], [{"net": "a", "layer": "Metal1", "x": 1}],
                    [{"net": "a", "layer": "Via1", "x": 1, "y": 1}],
                    [{"net": "a", "layer": "Metal1", "x": 1, "y": 1}, {"net": "A", "layer": "Metal2", "x": 2, "y": 2}]):
        with pytest.raises(MeasurementError) as error:
            wirecap.read_seeds(records)
        print(f"{records}: {error.value}")


def kit_text():
    return wirecap.tech_file().read_text()


def test_missing_coefficient_file_fails(tmp_path):
    with pytest.raises(MeasurementError) as error:
        wirecap.read_coefficients(tmp_path / "nokit-extract.tech")
    print(f"no file: {error.value}")


@pytest.mark.parametrize("fault", ["unparsed value", "short line", "no TopMetal2", "bad variants"])
def test_damaged_coefficient_file_fails(tmp_path, fault):
    text = kit_text()
    nominal = " defaultareacap     allm1 metal1 35.015\n"
    assert text.count(nominal) == 1
    if fault == "unparsed value":
        text = text.replace(nominal, " defaultareacap     allm1 metal1 35.0l5\n")
    elif fault == "short line":
        text = text.replace(nominal, " defaultareacap     allm1\n")
    elif fault == "no TopMetal2":
        text = text.replace(" defaultareacap     allm7 metal7 3.233\n", "")
    elif fault == "bad variants":
        text = text.replace("variants ()\n", "variants nominal\n", 1)
    assert text != kit_text()
    path = tmp_path / "extract.tech"
    path.write_text(text)
    with pytest.raises(MeasurementError) as error:
        wirecap.read_coefficients(path)
    print(f"{fault}: {error.value}")


def test_other_styles_do_not_leak(tmp_path):
    # A changed max-corner Metal1 value must leave the nominal one alone.
    text = kit_text().replace(" defaultareacap     allm1 metal1 36.926\n", " defaultareacap     allm1 metal1 99.999\n")
    assert text != kit_text()
    path = tmp_path / "extract.tech"
    path.write_text(text)
    print("max-corner Metal1 changed, nominal read")
    assert wirecap.read_coefficients(path)["Metal1"].area == 35.015


def test_bench_prints_worst_node(tmp_path, monkeypatch, capsys):
    cell = bench.CELL
    layout = draw(tmp_path / f"{cell}.gds", [STRAP, CUT, RISER], cell=cell)
    node_list = tmp_path / f"{cell}.nodes.json"
    node_list.write_text(json.dumps({"cell": cell, "nodes": [
        {"net": "xstage1_xcell1_mid", "layer": "Metal1", "x": 1.0, "y": 0.2}]}))
    spice = netlist(tmp_path / "cells.spice", ["Cw0 xstage1_xcell1_mid 0 1.2e-15"], cell=cell)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(spice))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")

    # 1.452474 fF against 1.2 fF
    assert report.emit("wirecap", lambda: bench.measure_wiring(layout, node_list)) == 0
    captured = capsys.readouterr()
    print(captured.err)
    print(f"stdout: {captured.out.strip()}")
    assert captured.out == f"error_pct = {100 * (1.452474 - 1.2) / 1.2:.4f}\n"
    assert "xstage1_xcell1_mid" in captured.err


@pytest.mark.parametrize("fault", ["no node list", "wrong cell", "schematic netlist", "no netlist"])
def test_bench_failures_print_no_figure(tmp_path, monkeypatch, capsys, fault):
    cell = bench.CELL
    layout = draw(tmp_path / f"{cell}.gds", [STRAP], cell=cell)
    node_list = tmp_path / f"{cell}.nodes.json"
    node_list.write_text(json.dumps({"cell": "nokit_cell" if fault == "wrong cell" else cell, "nodes": [
        {"net": "mid", "layer": "Metal1", "x": 1.0, "y": 0.2}]}))
    lines = ["XCmid mid 0 cparasitic c=0.3f"] if fault == "schematic netlist" else ["Cw0 mid 0 1f"]
    spice = netlist(tmp_path / "cells.spice", lines, cell=cell)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(spice))
    if fault == "no node list":
        node_list.unlink()
    elif fault == "no netlist":
        monkeypatch.delenv("SIGNOFF_NETLIST")

    assert report.emit("wirecap", lambda: bench.measure_wiring(layout, node_list)) == 1
    captured = capsys.readouterr()
    print(f"{fault}: {captured.err.strip().splitlines()[-1]}")
    assert captured.out == ""
