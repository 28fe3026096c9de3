# Power-up stress bench on a stand-in simulator

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import powerup  # noqa: E402
import standin  # noqa: E402
from measure.testbench import AmplifierBench  # noqa: E402
from measure.waveform import MeasurementError  # noqa: E402

NETLIST = """\
* epicascode_core
* stand-in cells
.subckt cell b c vcb gnd
XQce mid b emit gnd npn13G2 Nx=1
XQcb c vcb mid gnd npn13G2 Nx=1
.ends cell
.subckt epicascode_core b1 c1 b2 c2 iref vcc gnd
Xstage1 b1 c1 vcb gnd cell
Xstage2 b2 c2 vcb gnd cell
XQfollow fcoll iref bias gnd npn13G2 Nx=1
.ends epicascode_core
"""

TOP = """\
* top
.subckt epicascode rf_in rf_out vdet vref iref vcc vdig enable trim3 trim2 trim1 trim0 gnd
Xcore rf_in c1 c1 c2 iref vcc gnd epicascode_core
.ends epicascode
"""

# The stand-in ramps every node with the supply. The follower collector overshoots to
# 2.6 V at 1 ns, and a stage 2 CB collector to 3.0 V at 2 ns; the supply current
# settles at 20 mA unless STAND_IN_DRIFT is set.
SIMULATOR = """\
#!{python}
import os, sys
import numpy as np

deck = open(sys.argv[-1]).read().split("\\n")
step, stop = (float(x) for x in next(l for l in deck if l.startswith("tran ")).split()[1:3])
names = next(l for l in deck if l.startswith("wrdata ")).split()
data, vectors = names[1], names[2:]

time = np.arange(0, stop + step / 2, step)
ramp = np.clip(time / 1e-9, 0, 1)
bump = lambda at, width: np.exp(-((time - at) / width) ** 2)
columns = [time]
for vector in vectors:
    node = vector[2:-1]
    if vector == "i(vsupply)":
        drift = 0.004 * time / stop if os.environ.get("STAND_IN_DRIFT") else 0
        columns.append(-(0.02 + drift) * ramp)
    elif node == "xdut.xcore.fcoll":
        columns.append(2.5 * ramp + 0.1 * bump(1e-9, 0.2e-9))
    elif node == "xdut.xcore.bias":
        columns.append(1.0 * ramp)
    elif node == "xdut.c2":
        columns.append(2.0 * ramp + 1.0 * bump(2e-9, 0.2e-9))
    elif node.endswith(".mid"):
        columns.append(1.0 * ramp)
    elif node == "xdut.xcore.vcb":
        columns.append(1.8 * ramp)
    else:
        columns.append(0.8 * ramp)
np.savetxt(data, np.column_stack(columns), header=" ".join(["time"] + vectors), comments="")
print("Circuit: stand-in")
"""


@pytest.fixture
def bench(tmp_path, monkeypatch):
    top = standin.install(tmp_path, monkeypatch, SIMULATOR, NETLIST, TOP)

    # coarsen the stand-in's steps
    monkeypatch.setattr(powerup, "STEP", 20e-12)
    return lambda: AmplifierBench("powerup", top=top, extra_nodes=("vsup",))


def test_peaks_name_the_devices(bench, capsys):
    figures = powerup.measure_powerup(bench())
    print(figures)
    assert figures["ce_vce_max_v"] == pytest.approx(2.6 - 1.0, abs=2e-3)
    assert figures["cb_vcb_max_v"] == pytest.approx(3.0 - 1.8, abs=2e-3)
    assert figures["supply_ma"] == pytest.approx(20.0, rel=1e-3)
    log = capsys.readouterr().err
    assert "at xdut.xcore.xqfollow" in log
    assert "at xdut.xcore.xstage2.xqcb" in log
    assert "cells.spice (epicascode_core, untitled)" in log


def test_unsettled_supply_fails(bench, monkeypatch):
    monkeypatch.setenv("STAND_IN_DRIFT", "1")
    with pytest.raises(MeasurementError, match="still moves"):
        powerup.measure_powerup(bench())


def test_core_defined_in_top_fails(bench, tmp_path):
    (tmp_path / "top.spice").write_text(NETLIST + TOP)
    with pytest.raises(MeasurementError, match="defines epicascode_core again"):
        bench()


def test_netlist_without_core_fails(bench, tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST.replace("epicascode_core", "other_core"))
    with pytest.raises(MeasurementError, match="has no epicascode_core"):
        bench()
