#!/usr/bin/env python3
# Transient gain from the gain bench's waves

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import report  # noqa: E402
from measure.spectrum import span, spur_dbc  # noqa: E402
from measure.waveform import dbm, fundamental, read_table  # noqa: E402

FREQUENCY = 24.125e9
SOURCE_OHMS = 50
LOAD_OHMS = 50


def measure():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    table = read_table(folder / "gain_wave.txt", ["v(src)", "v(out)"])
    time, source, output = table["time"], table["v(src)"], table["v(out)"]

    # gain in two settled windows of 80 cycles
    gains = []
    for first in (80, 160):
        start = first / FREQUENCY
        available = dbm(abs(fundamental(time, source, FREQUENCY, start, 80)) ** 2 / (8 * SOURCE_OHMS))
        delivered = dbm(abs(fundamental(time, output, FREQUENCY, start, 80)) ** 2 / (2 * LOAD_OHMS))
        gains.append(delivered - available)

    return {
        "input_dbm": available,
        "output_dbm": delivered,
        "gain_db": gains[-1],
        "gain_drift_db": abs(gains[-1] - gains[0]),
        "spur_dbc": spur_dbc(*span(time, output, FREQUENCY, 80, 240), FREQUENCY, 60e9),
    }


if __name__ == "__main__":
    sys.exit(report.emit("gain_post", measure))
