# Compression and PAE benches on a stand-in simulator

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import compression  # noqa: E402
import pae  # noqa: E402
import standin  # noqa: E402
from measure.drive_search import SearchError  # noqa: E402
from measure.waveform import MeasurementError, watts  # noqa: E402

GAIN_DB = 26.0

NETLIST = standin.CELL_NETLIST
TOP = standin.CELL_TOP

# The stand-in writes what the testbench asks for: a matched input, a Rapp
# amplifier with amplitude exponent 2, 20 mA from the supply, collectors that
# swing about 2 V (stage 1 by half the output), cascode nodes about 1 V, and
# every other node at 0.8 V.
SIMULATOR = """\
#!{python}
import math, os, sys
import numpy as np

deck = open(sys.argv[-1]).read().split("\\n")
mode = os.environ.get("STAND_IN_MODE", "")
if mode == "crash":
    sys.exit(3)
print("Circuit: stand-in")
if mode == "op":
    print("Note: Transient op started")
line = next(l for l in deck if l.lower().startswith("vsource"))
amplitude, frequency = (float(x) for x in line.split("sin(")[1].split()[1:3])
step, stop = (float(x) for x in next(l for l in deck if l.startswith("tran ")).split()[1:3])
names = next(l for l in deck if l.startswith("wrdata ")).split()
data, vectors = names[1], names[2:]

available = amplitude ** 2 / 400
linear = available * 10 ** ({gain} / 10)
ratio = linear / (1e-3 * 10 ** (float(os.environ["STAND_IN_SATURATION_DBM"]) / 10))
output = math.sqrt(100 * linear / math.sqrt(1 + ratio ** 2))

time = np.arange(0, stop + step / 2, step)
phase = 2 * np.pi * frequency * time
columns = [time]
for vector in vectors:
    node = vector[2:-1]
    if vector == "i(vsupply)":
        columns.append(-0.02 - 1e-3 * np.sin(2 * phase))
    elif node == "src":
        columns.append(amplitude * np.sin(phase))
    elif node == "rf_in":
        columns.append(amplitude / 2 * np.sin(phase))
    elif node == "rf_out":
        columns.append(output * np.sin(phase + 1.0))
    elif node == "vsup":
        columns.append(2.5 + 0 * time)
    elif node == "xdut.c2":
        columns.append(2.0 - output * np.sin(phase))
    elif node == "xdut.c1":
        columns.append(2.0 - 0.5 * output * np.sin(phase))
    elif node.endswith(".mid"):
        columns.append(1.0 + 0.1 * np.sin(phase))
    else:
        columns.append(0.8 + 0 * time)
if mode != "nodata":
    np.savetxt(data, np.column_stack(columns), header=" ".join(["time"] + vectors), comments="")
"""


def saturation_for(compression_db, output_dbm):
    ratio = math.sqrt(10 ** (2 * compression_db / 10) - 1)
    return output_dbm - 10 * math.log10(ratio / math.sqrt(1 + ratio ** 2))


@pytest.fixture
def bench(tmp_path, monkeypatch):
    top = standin.install(tmp_path, monkeypatch, SIMULATOR.replace("{gain}", str(GAIN_DB)), NETLIST, TOP)
    monkeypatch.setenv("STAND_IN_SATURATION_DBM", f"{saturation_for(1.16, 5.0):.6f}")

    # shorten the settling, which the stand-in does not need
    monkeypatch.setattr(compression, "SETTLE_TIME", 1e-9)
    return lambda prefix: compression.Fixture(prefix, top=top)


def test_point_reads_power_and_supply(bench, monkeypatch):
    monkeypatch.setenv("STAND_IN_SATURATION_DBM", "40")
    point = bench("point").point(-30.0)
    print(point)
    assert point.gain_db == pytest.approx(GAIN_DB, abs=0.01)
    assert point.output_dbm == pytest.approx(-4.0, abs=0.01)
    assert point.delivered_dbm == pytest.approx(-30.0, abs=0.001)
    assert point.supply_w == pytest.approx(0.05, rel=1e-4)
    swing = math.sqrt(100 * watts(point.output_dbm))
    cb = point.stress["xdut.xcore.xstage2.xqcb"]
    assert cb["vcb_min"] == pytest.approx(1.2 - swing, abs=1e-3)
    assert cb["vce_max"] == pytest.approx(1.1 + swing, abs=1e-3)
    ce = point.stress["xdut.xcore.xstage1.xqce"]
    assert ce["vce_max"] == pytest.approx(0.3, abs=1e-3)


def test_compression_reads_rapp(bench, capsys):
    figures = compression.measure_compression(bench("compression"))
    print(figures)
    assert figures["small_signal_gain_db"] == pytest.approx(GAIN_DB, abs=0.01)
    assert abs(figures["output_dbm"] - 5.0) <= 0.05
    assert figures["compression_db"] == pytest.approx(1.16, abs=0.02)
    swing = math.sqrt(100 * watts(figures["output_dbm"]))
    assert figures["stage1_cb_vcb_min_v"] == pytest.approx(1.2 - swing / 2, abs=1e-3)
    assert figures["stage2_cb_vcb_min_v"] == pytest.approx(1.2 - swing, abs=1e-3)
    assert figures["cb_vcb_max_v"] == pytest.approx(1.2 + swing, abs=1e-3)
    assert figures["ce_vce_max_v"] == pytest.approx(0.3, abs=1e-3)


def test_unreachable_output_fails(bench, monkeypatch, capsys):
    monkeypatch.setenv("STAND_IN_SATURATION_DBM", "4.0")
    with pytest.raises(SearchError):
        compression.measure_compression(bench("compression"))
    assert "compression_db" not in capsys.readouterr().out


def test_pae_at_one_db(bench):
    figures = pae.measure_pae(bench("pae"))
    print(figures)
    assert figures["compression_db"] == pytest.approx(1.0, abs=0.05)
    added = watts(figures["p1db_out_dbm"]) - watts(figures["p1db_in_dbm"])
    assert figures["pae_pct"] == pytest.approx(100 * added / 0.05, rel=1e-3)


@pytest.mark.parametrize("mode", ["op", "nodata", "crash"])
def test_failed_simulation_fails(bench, monkeypatch, mode):
    monkeypatch.setenv("STAND_IN_MODE", mode)
    with pytest.raises(MeasurementError):
        bench("failed").point(-30.0)


def test_hot_reference_fails(bench, monkeypatch):
    monkeypatch.setattr(compression, "SMALL_SIGNAL_DBM", -10.0)
    with pytest.raises(MeasurementError):
        bench("hot").small_signal()
