#!/usr/bin/env python3
# Transient gain from the gain bench's waves

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.spectrum import span, spur_dbc  # noqa: E402
from measure.waveform import MeasurementError, dbm, fundamental, read_table  # noqa: E402

FREQUENCY = 24.125e9
SOURCE_OHMS = 50
LOAD_OHMS = 50


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        table = read_table(folder / "gain_wave.txt", ["v(src)", "v(out)"])
        time, source, output = table["time"], table["v(src)"], table["v(out)"]

        # gain in two settled windows of 80 cycles
        gains = []
        for first in (80, 160):
            start = first / FREQUENCY
            available = dbm(abs(fundamental(time, source, FREQUENCY, start, 80)) ** 2 / (8 * SOURCE_OHMS))
            delivered = dbm(abs(fundamental(time, output, FREQUENCY, start, 80)) ** 2 / (2 * LOAD_OHMS))
            gains.append(delivered - available)

        # spurs over both windows
        spur = spur_dbc(*span(time, output, FREQUENCY, 80, 240), FREQUENCY, 60e9)
    except MeasurementError as error:
        print(f"gain_post: {error}", file=sys.stderr)
        return 1

    print(f"input_dbm = {available:.4f}")
    print(f"output_dbm = {delivered:.4f}")
    print(f"gain_db = {gains[-1]:.4f}")
    print(f"gain_drift_db = {abs(gains[-1] - gains[0]):.4f}")
    print(f"spur_dbc = {spur:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
