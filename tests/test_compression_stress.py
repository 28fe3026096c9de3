# Worst-case stress picking and HBT roles

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import compression  # noqa: E402
from measure import netlist, stress  # noqa: E402
from measure.waveform import MeasurementError  # noqa: E402

NETLIST = """\
* two cascode cells and a follower
.subckt cell b c bias vcb gnd
XQce mid b emit gnd npn13G2 Nx=1
XQcb c vcb mid gnd npn13G2
+ Nx=1
XRemitter emit gnd gnd rppd w=4u l=0.5u
.ends cell
.subckt stage1 b1 c1 bias1 vcb1 gnd1
Xcell1 b1 c1 bias1 vcb1 gnd1 cell
.ends stage1
.subckt stage2 b2 c2 bias2 vcb2 gnd2
Xcell1 b2 c2 bias2 vcb2 gnd2 cell
.ends stage2
.subckt core b1 c1 b2 c2 iref vcc gnd
Xstage1 b1 c1 bias vcb gnd stage1
Xstage2 b2 c2 bias vcb gnd stage2
XQfollow fcoll iref bias gnd npn13G2 Nx=1
.ends core
"""

TOP = """\
* top
.include core.spice
.subckt core b1 c1 b2 c2 iref vcc gnd
* a second definition, which must be ignored
XQstray c1 b1 0 gnd npn13G2
.ends core
.subckt epicascode rf_in rf_out iref vcc gnd
Xcore rf_in c1 b2 c2 iref vcc gnd core
.ends epicascode
"""


@pytest.fixture
def devices(tmp_path):
    (tmp_path / "core.spice").write_text(NETLIST)
    (tmp_path / "top.spice").write_text(TOP)
    subcircuits = netlist.read_subcircuits([tmp_path / "top.spice"])
    return netlist.flatten_hbts(
        subcircuits, "epicascode", "xdut", ["rf_in", "rf_out", "iref", "vcc", "0"])


def test_worst_in_both_orders():
    for values in ({"a": 1.2, "b": 1.3}, {"b": 1.3, "a": 1.2}):
        assert stress.worst(values) == ("b", 1.3)
        assert stress.worst(values, highest=False) == ("a", 1.2)


def test_worst_of_nothing_fails():
    with pytest.raises(MeasurementError):
        stress.worst({})


def test_roles_and_flat_names(devices):
    found = {device.name: device for device in devices}
    print(sorted(found))
    assert set(found) == {
        "xdut.xcore.xstage1.xcell1.xqce", "xdut.xcore.xstage1.xcell1.xqcb",
        "xdut.xcore.xstage2.xcell1.xqce", "xdut.xcore.xstage2.xcell1.xqcb",
        "xdut.xcore.xqfollow"}
    cb = found["xdut.xcore.xstage2.xcell1.xqcb"]
    assert cb.role == "cb"
    assert (cb.collector, cb.base, cb.emitter) == (
        "xdut.c2", "xdut.xcore.vcb", "xdut.xcore.xstage2.xcell1.mid")
    ce = found["xdut.xcore.xstage1.xcell1.xqce"]
    assert ce.role == "ce"
    assert (ce.collector, ce.base, ce.emitter) == (
        "xdut.xcore.xstage1.xcell1.mid", "rf_in", "xdut.xcore.xstage1.xcell1.emit")
    assert found["xdut.xcore.xqfollow"].role == "other"


def test_unfinished_netlist_fails(tmp_path):
    path = tmp_path / "cut.spice"
    path.write_text(NETLIST.replace(".ends core\n", ""))
    with pytest.raises(MeasurementError):
        netlist.read_subcircuits([path])


def test_peak_stress_reads_each_terminal():
    device = netlist.Hbt("q", "c", "b", "e")
    time = np.array([0.0, 1.0, 2.0])
    table = {"time": time, "v(c)": np.array([2.0, 1.0, 1.5]),
             "v(b)": np.array([0.9, 1.2, 0.8]), "v(e)": np.array([0.1, 0.2, 0.3])}
    peaks = stress.peak_stress(table, [device])["q"]
    assert peaks["vce_max"] == pytest.approx(1.9)
    assert peaks["vcb_max"] == pytest.approx(1.1)
    assert peaks["vcb_min"] == pytest.approx(-0.2)
    with pytest.raises(MeasurementError):
        stress.peak_stress({"time": time, "v(c)": time}, [device])


def figures_for(devices, values):
    point = compression.Point(0, 0, 0, 0, 0, stress={
        device.name: values.get(device.name, {"vce_max": 0.5, "vcb_max": 0.5, "vcb_min": 0.5})
        for device in devices})
    return compression.stress_figures(
        point, devices, {"stage1": "xdut.c1", "stage2": "xdut.c2"})


@pytest.mark.parametrize("reverse", [False, True])
def test_stress_figures_pick_worst(devices, reverse):
    ordered = list(reversed(devices)) if reverse else list(devices)
    values = {
        "xdut.xcore.xstage1.xcell1.xqce": {"vce_max": 1.10, "vcb_max": 0.3, "vcb_min": 0.1},
        "xdut.xcore.xqfollow": {"vce_max": 1.25, "vcb_max": 0.4, "vcb_min": 0.2},
        "xdut.xcore.xstage1.xcell1.xqcb": {"vce_max": 2.0, "vcb_max": 1.2, "vcb_min": 0.15},
        "xdut.xcore.xstage2.xcell1.xqcb": {"vce_max": 2.3, "vcb_max": 1.4, "vcb_min": -0.25},
    }
    figures = figures_for(ordered, values)
    assert figures["ce_vce_max_v"] == (1.25, "xdut.xcore.xqfollow")
    assert figures["cb_vcb_max_v"] == (1.4, "xdut.xcore.xstage2.xcell1.xqcb")
    assert figures["vce_max_v"] == (2.3, "xdut.xcore.xstage2.xcell1.xqcb")
    assert figures["stage1_cb_vcb_min_v"] == (0.15, "xdut.xcore.xstage1.xcell1.xqcb")
    assert figures["stage2_cb_vcb_min_v"] == (-0.25, "xdut.xcore.xstage2.xcell1.xqcb")
    assert figures["stage1_ce_vcb_min_v"] == (0.1, "xdut.xcore.xstage1.xcell1.xqce")
    assert figures["stage2_ce_vcb_min_v"] == (0.5, "xdut.xcore.xstage2.xcell1.xqce")

    # swap which device is worst
    values["xdut.xcore.xstage1.xcell1.xqce"]["vce_max"] = 1.30
    values["xdut.xcore.xstage1.xcell1.xqcb"]["vcb_max"] = 1.5
    values["xdut.xcore.xstage2.xcell1.xqce"] = {"vce_max": 0.9, "vcb_max": 0.2, "vcb_min": -0.4}
    figures = figures_for(ordered, values)
    assert figures["stage2_ce_vcb_min_v"] == (-0.4, "xdut.xcore.xstage2.xcell1.xqce")
    assert figures["ce_vce_max_v"] == (1.30, "xdut.xcore.xstage1.xcell1.xqce")
    assert figures["cb_vcb_max_v"] == (1.5, "xdut.xcore.xstage1.xcell1.xqcb")
    assert figures["vcb_max_v"] == (1.5, "xdut.xcore.xstage1.xcell1.xqcb")
