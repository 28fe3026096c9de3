#!/usr/bin/env python3
# DC power and bias with no RF

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import report  # noqa: E402
from measure.testbench import AmplifierBench, progress  # noqa: E402
from measure.waveform import MeasurementError, read_table  # noqa: E402

TEMPLATE = ROOT / "benches" / "dcpower.sp.in"
CORE_NETS = ("c1", "c2", "b1", "b2", "vcb1", "vcb2", "gnd1", "gnd2", "gndb", "iref")
SETTLE_MW = 0.01


def last(table, node):
    return table[f"v({node})"][-1]


def measure_dcpower(bench):
    core = {name: bench.core_net(name) for name in CORE_NETS}
    bench.vectors += ["v(collector)", "v(emitter)"]
    bench.vectors += [f"i(l.xdut.xamplifier.{network}.xfeed.lcoil)" for network in ("xinterstage", "xoutput")]
    bench.vectors += [f"v({node})" for node in core.values() if f"v({node})" not in bench.vectors]
    _, table = bench.simulate(TEMPLATE, load=core["vcb2"], sink="sink.txt", source="source.txt")

    # settle from the operating point
    time = table["time"]
    power = -1e3 * table["v(vsup)"] * table["i(vsupply)"]
    early = power[(time >= 160e-9) & (time < 180e-9)].mean()
    late = power[time >= 180e-9].mean()
    if abs(late - early) > SETTLE_MW:
        raise MeasurementError(f"power still moves by {abs(late - early):.4f} mW at 200 ns")
    figures = {"power_mw": power[-1], "settle_mw": abs(late - early)}

    # stage currents
    # each stage's collectors draw through one feed inductor; stage 2 reads about 0.45% low, the share
    # that the 1 kohm output damping resistor carries
    figures["stage1_ma"] = 1e3 * table["i(l.xdut.xamplifier.xinterstage.xfeed.lcoil)"][-1]
    figures["stage2_ma"] = 1e3 * table["i(l.xdut.xamplifier.xoutput.xfeed.lcoil)"][-1]

    groups, follower, _ = bench.cells()
    stages = {owner: [ce for ce, _ in pairs] for owner, pairs in groups.items()}

    # cell currents from the emitter resistors
    emitter_ohm = last(table, "emitter") / 1e-3
    for owner, ground in (("stage1", "gnd1"), ("stage2", "gnd2"), ("replica", "gndb")):
        currents = [1e3 * (last(table, device.emitter) - last(table, core[ground])) / emitter_ohm
                    for device in stages[owner]]
        if owner == "replica":
            figures["replica_ma"] = currents[0]
        else:
            figures[f"{owner}_cell_min_ma"] = min(currents)
            figures[f"{owner}_cell_max_ma"] = max(currents)
    collector_ohm = last(table, "collector") / 100e-6
    figures["follower_ma"] = 1e3 * (last(table, "vcc") - last(table, follower.collector)) / collector_ohm

    # cascode bases and CE collector-base voltages
    figures["vcb1_v"] = last(table, core["vcb1"])
    figures["vcb2_v"] = last(table, core["vcb2"])
    for owner in ("stage1", "stage2"):
        figures[f"{owner}_ce_vcb_min_v"] = min(
            last(table, device.collector) - last(table, device.base) for device in stages[owner])
    replica = stages["replica"][0]
    figures["replica_ce_vcb_v"] = last(table, replica.collector) - last(table, replica.base)

    # collector-emitter voltages of the bias devices
    def vce(device):
        return float(np.max(table[f"v({device.collector})"] - table[f"v({device.emitter})"]))

    figures["follower_vce_v"] = vce(follower)
    figures["replica_ce_vce_v"] = vce(replica)
    figures["stage2_cb_vcb_v"] = last(table, core["c2"]) - last(table, core["vcb2"])

    # cascode base load
    vector = [f"v({core['vcb2']})"]
    sunk = read_table(bench.folder / "sink.txt", vector)[vector[0]][-1]
    sourced = read_table(bench.folder / "source.txt", vector)[vector[0]][-1]
    figures["vcb2_sink_shift_mv"] = 1e3 * (figures["vcb2_v"] - sunk)
    figures["vcb2_source_shift_mv"] = 1e3 * (sourced - figures["vcb2_v"])
    for figure, value in figures.items():
        progress(f"{figure}: {value:.4f}")
    return figures


if __name__ == "__main__":
    sys.exit(report.emit("dcpower", lambda: measure_dcpower(AmplifierBench("dcpower", extra_nodes=("vsup", "vcc")))))
