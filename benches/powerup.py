#!/usr/bin/env python3
# Junction stress through power-up

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import report, stress  # noqa: E402
from measure.testbench import AmplifierBench, progress  # noqa: E402
from measure.waveform import MeasurementError  # noqa: E402

TEMPLATE = ROOT / "benches" / "powerup.sp.in"
# bias_ctrl's 20 ns gate filter still moved the supply current by 1.6% from 80 to 100 ns, so the
# run ends at 200 ns
RAMP = 1e-9
STOP = 200e-9
STEP = 20e-12
SETTLED_FROM = 180e-9


def measure_powerup(bench):
    _, table = bench.simulate(
        TEMPLATE, ramp=f"{RAMP:.3e}", step=f"{STEP:.3e}", stop=f"{STOP:.3e}",
        source_ohms="50", load_ohms="50")

    # the supply must have settled, or the run missed the end of the start-up
    time = table["time"]
    current = -table["i(vsupply)"][time >= SETTLED_FROM]
    if current.size < 2 or not current.mean() > 0:
        raise MeasurementError("no supply current after the ramp")
    drift = (current.max() - current.min()) / current.mean()
    if drift > 0.01:
        raise MeasurementError(f"supply current still moves by {100 * drift:.1f}% at {STOP * 1e9:g} ns")

    figures = {"supply_ma": 1e3 * current[-1]}
    for figure, (value, device) in stress.rated_stress(stress.peak_stress(table, bench.devices), bench.devices).items():
        progress(f"{figure}: {value:.3f} V at {device}")
        figures[figure] = value
    return figures


if __name__ == "__main__":
    sys.exit(report.emit("powerup", lambda: measure_powerup(AmplifierBench("powerup", extra_nodes=("vsup",)))))
