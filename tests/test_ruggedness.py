# Ruggedness bench on a stand-in simulator

import cmath
import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import ruggedness  # noqa: E402
import standin  # noqa: E402
from measure.testbench import AmplifierBench  # noqa: E402
from measure.waveform import MeasurementError  # noqa: E402

# The stand-in holds every node still but for a few bumps, each 20 ps wide:
# the stage 2 CE collector 0.5 V up at 10.6 ns (the 270 degree load) and 0.3 V up at 6.6 ns
# (90 degrees), or the other way round with STAND_IN_SWAP; the stage 2 collector 1.0 V up at
# 5.6 ns (45 degrees); the stage 1 emitter 0.6 V up at 8.6 ns (180 degrees); and the stage 1
# collector 2.0 V up at 7.1 ns, inside the time left out after a load change. rf_out carries
# a 1 V sine, 10 dBm into 50 ohm.
SIMULATOR = """\
#!{python}
import math, os, sys
import numpy as np

deck = open(sys.argv[-1]).read().split("\\n")
step, stop, start = (float(x) for x in next(l for l in deck if l.startswith("tran ")).split()[1:4])
names = next(l for l in deck if l.startswith("wrdata ")).split()
data, vectors = names[1], names[2:]
if os.environ.get("STAND_IN_DROP"):
    vectors = vectors[:-1]
coarse = 4 if os.environ.get("STAND_IN_COARSE") else 1

time = np.arange(start, stop, step * coarse)
bump = lambda at, height: height * np.exp(-((time - at) / 20e-12) ** 2)
swap = bool(os.environ.get("STAND_IN_SWAP"))
levels = {"xdut.xcore.xstage1.mid": 1.0, "xdut.xcore.xstage2.mid": 1.0, "xdut.vcb": 1.8,
          "xdut.c1": 2.5, "xdut.c2": 2.5}
columns = [time]
for vector in vectors:
    node = vector[2:-1]
    value = np.full_like(time, levels.get(node, 0.8))
    if node == "rf_out":
        value = np.sin(2 * math.pi * 24.125e9 * time)
    elif node == "xdut.xcore.xstage2.mid":
        value += bump(10.6e-9, 0.3 if swap else 0.5) + bump(6.6e-9, 0.5 if swap else 0.3)
    elif node == "xdut.c2":
        value += bump(5.6e-9, 1.0)
    elif node == "xdut.xcore.xstage1.emit":
        value += bump(8.6e-9, 0.6)
    elif node == "xdut.c1":
        value += bump(7.1e-9, 2.0)
    columns.append(value)
np.savetxt(data, np.column_stack(columns), header=" ".join(["time"] + vectors), comments="")
print("Circuit: stand-in")
"""


@pytest.fixture
def bench(tmp_path, monkeypatch):
    top = standin.install(tmp_path, monkeypatch, SIMULATOR, standin.CELL_NETLIST, standin.CELL_TOP)

    # shorten the schedule for the stand-in
    for name, value in (("HEAT", 3e-9), ("DWELL", 1e-9), ("SKIP", 0.2e-9), ("STEPS_PER_CYCLE", 40),
                        ("POWER_CYCLES", 10)):
        monkeypatch.setattr(ruggedness, name, value)
    return lambda: AmplifierBench("ruggedness", top=top, extra_nodes=("rf_in", "rf_out"))


def test_loads_lie_on_the_two_to_one_circle():
    table = ruggedness.loads()
    print("nine loads, 50 ohm first, then |Gamma| = 1/3 every 45 degrees")
    assert [name for name, _ in table][:2] == ["50 ohm", "2:1 at 0 degrees"]
    assert table[0][1] == 50
    for (_, impedance), phase in zip(table[1:], range(0, 360, 45)):
        gamma = (impedance - 50) / (impedance + 50)
        assert abs(gamma) == pytest.approx(1 / 3)
        assert math.degrees(cmath.phase(gamma)) % 360 == pytest.approx(phase, abs=1e-6)
    assert table[1][1] == pytest.approx(100)
    assert table[3][1] == pytest.approx(40 + 30j)
    assert table[5][1] == pytest.approx(25)


def test_load_lines_realise_each_impedance():
    lines = ruggedness.load_lines(ruggedness.loads(), 24.125e9).splitlines()
    print("\n".join(lines[:6]))
    omega = 2 * math.pi * 24.125e9

    def value(prefix):
        return float(next(line for line in lines if line.startswith(prefix)).split()[-1])

    assert value("Rload1 ") == pytest.approx(100, rel=1e-4)
    assert value("Lload3 ") * omega == pytest.approx(30, rel=1e-3)
    assert 1 / (value("Cload7 ") * omega) == pytest.approx(30, rel=1e-3)
    assert value("Rload5 ") == pytest.approx(25, rel=1e-4)

    # the first load is on from time zero, the last stays on to the end
    switches = [line for line in lines if line.startswith("Bswitch")]
    assert len(switches) == 9
    assert "rise(time - 2.0000e-08)" in switches[0] and "(1 - rise" in switches[0]
    assert "(1 - rise" not in switches[-1]
    assert re.search(r"rise\(time - 5\.5000e-08\)", switches[-1])


def test_worst_peaks_name_device_and_load(bench, capsys):
    figures = ruggedness.measure_ruggedness(bench())
    print(figures)
    assert figures["output_dbm"] == pytest.approx(10.0, abs=0.01)
    assert figures["ce_vce_max_v"] == pytest.approx(1.5 - 0.8, abs=2e-3)
    assert figures["cb_vcb_max_v"] == pytest.approx(3.5 - 1.8, abs=2e-3)
    assert figures["veb_max_v"] == pytest.approx(1.4 - 0.8, abs=2e-3)
    log = capsys.readouterr().err
    assert "worst ce_vce_max_v: 0.700 V at xdut.xcore.xstage2.xqce (ce) on 2:1 at 270 degrees" in log
    assert "worst cb_vcb_max_v: 1.700 V at xdut.xcore.xstage2.xqcb (cb) on 2:1 at 45 degrees" in log
    assert "worst veb_max_v: 0.600 V at xdut.xcore.xstage1.xqce (ce) on 2:1 at 180 degrees" in log


def test_worst_load_follows_the_peak(bench, monkeypatch, capsys):
    monkeypatch.setenv("STAND_IN_SWAP", "1")
    figures = ruggedness.measure_ruggedness(bench())
    print(figures)
    assert figures["ce_vce_max_v"] == pytest.approx(0.7, abs=2e-3)
    assert "worst ce_vce_max_v: 0.700 V at xdut.xcore.xstage2.xqce (ce) on 2:1 at 90 degrees" in capsys.readouterr().err


def test_switching_transient_is_left_out(bench, monkeypatch):
    print("a 2 V bump 0.1 ns after a load change must not set the CB peak")
    monkeypatch.setattr(ruggedness, "SKIP", 0.05e-9)
    figures = ruggedness.measure_ruggedness(bench())
    assert figures["cb_vcb_max_v"] == pytest.approx(4.5 - 1.8, abs=2e-3)


def test_missing_vector_fails(bench, monkeypatch):
    monkeypatch.setenv("STAND_IN_DROP", "1")
    with pytest.raises(MeasurementError, match="columns"):
        ruggedness.measure_ruggedness(bench())


def test_coarse_waveform_fails(bench, monkeypatch):
    monkeypatch.setenv("STAND_IN_COARSE", "1")
    with pytest.raises(MeasurementError, match="coarse|samples"):
        ruggedness.measure_ruggedness(bench())
