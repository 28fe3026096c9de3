#!/usr/bin/env python3
# Junction stress at the rated drive through power-down, wake-up and trim steps

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import report  # noqa: E402
from measure.testbench import AmplifierBench, progress  # noqa: E402
from ruggedness import AMPLITUDE, FREQUENCY, SOURCE_OHMS, STEPS_PER_CYCLE, TAIL_STEPS, describe, window_stress  # noqa: E402

TEMPLATE = ROOT / "benches" / "drive_cycle.sp.in"
EDGE = 0.1e-9

# Heat 10 ns at the rated drive, then cut the bias for 15 ns and wake it for 25 ns, all with the
# drive on, then hold the trim at code 0, 15 and the table's code for 8 ns each. Each phase runs
# to the time beside it.
HEAT = 10e-9
PHASES = [("driven", HEAT), ("powered down", 25e-9), ("waking", 50e-9), ("trim code 0", 58e-9),
          ("trim code 15", 66e-9), ("table trim code", 74e-9)]
SHOWN = 2e-9


def measure_drive_cycle(bench):
    step = 1 / FREQUENCY / STEPS_PER_CYCLE
    ends = dict(PHASES)
    _, data = bench.simulate(
        TEMPLATE, amplitude=f"{AMPLITUDE:.6e}", frequency=f"{FREQUENCY:.6e}", source_ohms=f"{SOURCE_OHMS:g}",
        load_ohms=f"{SOURCE_OHMS:g}", enable_off=f"{HEAT:.4e}", enable_off_end=f"{HEAT + EDGE:.4e}",
        enable_on=f"{ends['powered down']:.4e}", enable_on_end=f"{ends['powered down'] + EDGE:.4e}",
        trim_low=f"{ends['waking']:.4e}", trim_high=f"{ends['trim code 0']:.4e}",
        trim_back=f"{ends['trim code 15']:.4e}", step=f"{step:.6e}",
        stop=f"{PHASES[-1][1] + TAIL_STEPS * step:.6e}", start=f"{HEAT - SHOWN:.6e}")

    # worst peaks over each phase, edges included
    named = {device.name: device for device in bench.devices}
    figures = {}
    starts = [HEAT - SHOWN] + [end for _, end in PHASES[:-1]]
    for start, (phase, stop) in zip(starts, PHASES):
        rated = window_stress(data, bench.devices, start, stop)
        progress(f"{phase}, {start * 1e9:.0f} to {stop * 1e9:.0f} ns: " + ", ".join(
            f"{figure} {value:.3f} V at {describe(named[device])}" for figure, (value, device) in rated.items()))
        for figure, (value, _) in rated.items():
            figures[figure] = max(value, figures.get(figure, -math.inf))
    return figures


if __name__ == "__main__":
    sys.exit(report.emit("drive_cycle", lambda: measure_drive_cycle(
        AmplifierBench("drive_cycle", extra_nodes=("rf_in", "rf_out")))))
