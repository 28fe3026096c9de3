#!/usr/bin/env python3
# Cascode-node wiring estimate against extraction

import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import report, wirecap  # noqa: E402
from measure.testbench import progress  # noqa: E402
from measure.waveform import MeasurementError  # noqa: E402

CELL = "epicascode_core"
LAYOUT = ROOT / "build" / "gds" / f"{CELL}.gds"
NODE_LIST = ROOT / "build" / "gds" / f"{CELL}.nodes.json"


def read_node_list(path):
    """Seed points of the cascode nodes, as the layout script writes them."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no node list")
    try:
        content = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: garbled node list ({error})") from None
    if not isinstance(content, dict) or not isinstance(content.get("nodes"), list):
        raise MeasurementError(f"{path}: no list of nodes")
    if content.get("cell") != CELL:
        raise MeasurementError(f"{path}: seeds cell {content.get('cell')!r}, not {CELL}")
    return wirecap.read_seeds(content["nodes"])


def show(node):
    layers = ", ".join(f"{metal} {area:.3f} um2 {perimeter:.2f} um" for metal, (area, perimeter) in node.layers.items())
    progress(f"{node.net}: {layers}; estimate {node.estimate_ff:.4f} fF, "
             f"extracted {node.extracted_ff:.4f} fF, error {node.error_pct:.1f}%")


def measure_wiring(layout=LAYOUT, node_list=NODE_LIST):
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise MeasurementError("SIGNOFF_NETLIST is not set")
    progress(f"corner {os.environ.get('SIGNOFF_CORNER', 'unnamed')}, netlist {netlist}")

    # read coefficients, seeds and the extracted capacitors
    coefficients = wirecap.read_coefficients()
    for metal, coefficient in coefficients.items():
        progress(f"{metal}: {coefficient.area} aF/um2, {coefficient.perimeter} aF/um")
    seeds = read_node_list(node_list)
    subcircuits = wirecap.read_capacitors(netlist)
    if CELL not in subcircuits:
        raise MeasurementError(f"{netlist}: no .subckt {CELL}")

    # trace and compare each node
    nodes = wirecap.measure_layout(layout, CELL, seeds)
    worst = wirecap.compare(nodes, coefficients, subcircuits[CELL], report=show)
    progress(f"worst node: {worst.net} of {len(nodes)}")
    return {"error_pct": worst.error_pct}


if __name__ == "__main__":
    sys.exit(report.emit("wirecap", measure_wiring))
