#!/usr/bin/env python3
# Bias recovery from the recovery bench's waves

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import report  # noqa: E402
from measure.spectrum import settle_time  # noqa: E402
from measure.waveform import read_table  # noqa: E402

FREQUENCY = 24.125e9
TOLERANCE = 0.01
STEP_UP = 3e-9
STEP_DOWN = 15e-9
STOP = 27e-9


def measure():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    table = read_table(folder / "recovery_wave.txt", ["v(src)", "i(vsupply)"])
    time, supply = table["time"], table["i(vsupply)"]

    # supply current after each step
    edge = 2 / FREQUENCY
    rise = settle_time(time, -supply, FREQUENCY, STEP_UP + edge, STEP_DOWN, TOLERANCE)
    fall = settle_time(time, -supply, FREQUENCY, STEP_DOWN + edge, STOP, TOLERANCE)
    return {"settle_up_ns": rise * 1e9, "settle_down_ns": fall * 1e9, "settle_ns": max(rise, fall) * 1e9}


if __name__ == "__main__":
    sys.exit(report.emit("recovery_post", measure))
