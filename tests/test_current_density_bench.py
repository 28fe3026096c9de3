# Path currents of the current-density bench

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import current_density as bench_script  # noqa: E402
import standin  # noqa: E402
from compression import CYCLES, FREQUENCY, SETTLE_TIME  # noqa: E402
from measure.testbench import AmplifierBench  # noqa: E402
from measure.waveform import MeasurementError  # noqa: E402

# the core with a stack of two diode levels, the drop resistor back to its middle node
STACK = """\
XQtop stack_top stack_top stack gndb npn13G2 Nx=1
XQbottom stack stack gndb gndb npn13G2 Nx=1
"""

# the detector, one device a side
DETECTOR = """\
.subckt detector rf_out vdet vref vbias gnd sub
XQdetect vbias tap vdet sub npn13G2 Nx=1
XQreference vbias tap_ref vref sub npn13G2 Nx=1
.ends detector
"""

TOP = """\
* top
.subckt epicascode rf_in rf_out vdet vref iref vcc vdig enable trim3 trim2 trim1 trim0 gnd
Xcore rf_in c1 b2 c2 iref vcc gnd1 gnd2 gndb epicascode_core
Xdetector rf_out vdet vref vcc gnd gnd detector
.ends epicascode
"""


def make_bench(tmp_path, monkeypatch, extra=""):
    netlist = standin.core_netlist(STACK + extra) + DETECTOR
    top = standin.install(tmp_path, monkeypatch, "#!/bin/false\n", netlist, TOP)
    return AmplifierBench("current_density", top=top)


@pytest.fixture
def bench(tmp_path, monkeypatch):
    return make_bench(tmp_path, monkeypatch)


def table_for(bench, hot="xs2c7", supply_ma=30.0):
    """Currents with a full-scale carrier on top: 1.5 mA a cell, 1.9 mA in one hot stage 2 cell."""
    time = np.linspace(0, SETTLE_TIME + (CYCLES + 1) / FREQUENCY, 4000)
    ripple = np.sin(2 * math.pi * FREQUENCY * time)
    table = {"time": time, "i(vsupply)": -1e-3 * supply_ma * (1 + 0.3 * ripple)}
    for device in bench.devices:
        collector, base = bench_script.current_vectors(device)
        current = 1.9e-3 if f".{hot}." in device.name else 1.5e-3
        if device.role == "other":
            current = 0.5e-3
        elif device.role == "diode":
            current = 1.0e-3 if ".xqbottom" in device.name else 0.7e-3
        if device.name.startswith("xdut.xdetector."):
            current = 0.04e-3
        table[collector] = current * (1 + ripple)
        table[base] = 0.01 * current + 0 * time
    table["v(xdut.xdetector.bias)"] = 1.98 + 0 * time
    return table


def test_currents_are_cycle_averages(bench):
    currents = bench_script.path_currents(table_for(bench), bench)
    print(currents)
    assert currents["stage2_cell"] == pytest.approx(1.9 * 1.01, rel=1e-3)
    assert currents["stage1_cell"] == pytest.approx(1.5 * 1.01, rel=1e-3)
    assert currents["stage2"] == pytest.approx((9 * 1.5 + 1.9) * 1.01, rel=1e-3)
    assert currents["stage1"] == pytest.approx(4 * 1.5 * 1.01, rel=1e-3)
    assert currents["iref"] == pytest.approx(1.5, rel=1e-3)
    assert currents["follower"] == pytest.approx(0.5 * 1.01, rel=1e-3)
    assert currents["stack"] == pytest.approx(0.7 * 1.01, rel=1e-3)

    # the drop is the lower diode less the upper one, and the tap adds the stage 2 CB bases
    assert currents["stack_drop"] == pytest.approx(0.3 * 1.01, rel=1e-3)
    assert currents["stack_tap"] == pytest.approx(0.303 + 0.01 * (9 * 1.5 + 1.9), rel=1e-3)
    assert currents["stack_feed"] == pytest.approx(0.707 + 0.457, rel=1e-3)

    # vbias is the supply less every CB collector current of the stages and the replica
    collectors = 4 * 1.5 + 9 * 1.5 + 1.9 + 1.5
    assert currents["vbias"] == pytest.approx(30.0 - collectors, rel=1e-3)
    # the detector feed is its emitters and the divider's bottom leg at 1.98 V on 99 kohm, and the
    # core's divider gets the rest of vbias
    assert currents["detector"] == pytest.approx(2 * 0.04 * 1.01 + 1.98 / 99, rel=1e-3)
    assert currents["divider"] == pytest.approx(currents["vbias"] - 0.505 - 1.164 - currents["detector"], rel=1e-3)


def test_missing_detector_bias_fails(bench):
    table = table_for(bench)
    del table["v(xdut.xdetector.bias)"]
    with pytest.raises(MeasurementError, match="no waveform"):
        bench_script.path_currents(table, bench)


@pytest.mark.parametrize("hot", ["xs2c0", "xs2c9"])
def test_hot_cell_in_either_place(bench, hot):
    currents = bench_script.path_currents(table_for(bench, hot=hot), bench)
    print(hot, currents["stage2_cell"])
    assert currents["stage2_cell"] == pytest.approx(1.919, rel=1e-3)


def test_missing_device_current_fails(bench):
    table = table_for(bench)
    device = next(device for device in bench.devices if device.role == "ce" and ".xs2c4." in device.name)
    del table[bench_script.current_vectors(device)[1]]
    with pytest.raises(MeasurementError, match="no waveform"):
        bench_script.path_currents(table, bench)


def test_supply_below_the_collectors_fails(bench):
    with pytest.raises(MeasurementError, match="not positive"):
        bench_script.path_currents(table_for(bench, supply_ma=20.0), bench)


def test_second_diode_on_a_level_fails(tmp_path, monkeypatch):
    bench = make_bench(tmp_path, monkeypatch, "XQtop2 stack_top stack_top stack gndb npn13G2 Nx=1\n")
    with pytest.raises(MeasurementError, match="not one a level"):
        bench_script.path_currents(table_for(bench), bench)


def test_reversed_cb_bases_book_the_tap_by_its_size(bench):
    table = table_for(bench)
    for device in bench.devices:
        if device.role == "cb" and ".xs2c" in device.name:
            base = bench_script.current_vectors(device)[1]
            table[base] = -0.05e-3 + 0 * table["time"]
    currents = bench_script.path_currents(table, bench)
    print(currents["stack_drop"], currents["stack_tap"], currents["stack_feed"])
    assert currents["stack_tap"] == pytest.approx(abs(0.303 - 0.5), rel=1e-3)
    assert currents["stack_feed"] == pytest.approx(0.707 + 0.303 - 0.5, rel=1e-3)
