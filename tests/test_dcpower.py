# DC power bench on a stand-in simulator

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import dcpower  # noqa: E402
import standin  # noqa: E402
from measure.testbench import AmplifierBench  # noqa: E402
from measure.waveform import MeasurementError  # noqa: E402

NETLIST = standin.core_netlist()

TOP = """\
* top
.subckt epicascode rf_in rf_out vdet vref iref vcc vdig enable trim3 trim2 trim1 trim0 gnd
Xamplifier rf_in rf_out iref vcc gnd amplifier
.ends epicascode
.subckt amplifier rf_in rf_out iref vcc gnd
Xcore rf_in c1 b2 c2 iref vcc gnd1 gnd2 gndb epicascode_core
.ends amplifier
"""

# The stand-in holds every node at a fixed value: 20 mA from 2.5 V, emitter drops of 62.5 mV
# on 50 ohm except one stage 2 cell at 70 mV (set by STAND_IN_HOT), and vcb2 40 mV lower when
# sunk and 39 mV higher when sourced.
SIMULATOR = """\
#!{python}
import os, sys
import numpy as np

deck = open(sys.argv[-1]).read().split("\\n")
hot = os.environ.get("STAND_IN_HOT", "xs2c3")
drift = float(os.environ.get("STAND_IN_DRIFT", "0"))
files = [line.split() for line in deck if line.startswith("wrdata ")]
for number, words in enumerate(files):
    data, vectors = words[1], words[2:]
    time = np.linspace(0, 200e-9 if number == 0 else 50e-9, 1001)
    columns = [time]
    for vector in vectors:
        node = vector[2:-1]
        value = 0.8
        if vector == "i(vsupply)":
            value = -0.02 - drift * time / 200e-9
        elif vector.startswith("i(l.") and "xinterstage" in vector:
            value = 5e-3
        elif vector.startswith("i(l."):
            value = 12.5e-3
        elif node in ("vsup", "vcc"):
            value = 2.5
        elif node == "collector":
            value = 0.13
        elif node == "emitter":
            value = 0.05
        elif node.endswith(".emit"):
            value = 0.07 if ("." + hot + ".") in node else 0.0625
        elif node.endswith("gnd1") or node.endswith("gnd2") or node.endswith("gndb"):
            value = 0.0
        elif node.endswith(".fcoll"):
            value = 2.5 - 0.65
        elif node.endswith(".follow"):
            value = 0.95
        elif node.endswith("vcb2"):
            value = [1.866, 1.826, 1.905][number]
        elif node.endswith("vcb1") or node.endswith(".vcb"):
            value = 1.866
        elif node.endswith(".mid"):
            value = 0.96
        columns.append(value + 0 * time)
    np.savetxt(data, np.column_stack(columns), header=" ".join(["time"] + vectors), comments="")
print("Circuit: stand-in")
"""


@pytest.fixture
def bench(tmp_path, monkeypatch):
    top = standin.install(tmp_path, monkeypatch, SIMULATOR, NETLIST, TOP)
    return lambda: AmplifierBench("dcpower", top=top, extra_nodes=("vsup", "vcc"))


def test_power_and_bias(bench):
    figures = dcpower.measure_dcpower(bench())
    print(figures)
    assert figures["power_mw"] == pytest.approx(50.0)
    assert figures["stage1_ma"] == pytest.approx(5.0)
    assert figures["stage2_cell_min_ma"] == pytest.approx(1.25)
    assert figures["stage2_cell_max_ma"] == pytest.approx(1.4)
    assert figures["stage1_cell_max_ma"] == pytest.approx(1.25)
    assert figures["replica_ma"] == pytest.approx(1.25)
    assert figures["follower_ma"] == pytest.approx(0.5)
    assert figures["follower_vce_v"] == pytest.approx(0.9)
    assert figures["stage2_ce_vcb_min_v"] == pytest.approx(0.96 - 0.8)
    assert figures["vcb2_sink_shift_mv"] == pytest.approx(40.0)
    assert figures["vcb2_source_shift_mv"] == pytest.approx(39.0)


@pytest.mark.parametrize("hot", ["xs2c0", "xs2c9"])
def test_hot_cell_found_at_either_end(bench, monkeypatch, hot):
    monkeypatch.setenv("STAND_IN_HOT", hot)
    figures = dcpower.measure_dcpower(bench())
    assert figures["stage2_cell_max_ma"] == pytest.approx(1.4)
    assert figures["stage2_cell_min_ma"] == pytest.approx(1.25)


def test_unsettled_power_fails(bench, monkeypatch):
    monkeypatch.setenv("STAND_IN_DRIFT", "1e-3")
    with pytest.raises(MeasurementError, match="still moves"):
        dcpower.measure_dcpower(bench())


def test_missing_cell_fails(bench, tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST.replace("Xs2c9 b2 c2 vcb2 gnd2 cell\n", ""))
    with pytest.raises(MeasurementError, match="9 CE devices in stage2"):
        dcpower.measure_dcpower(bench())
