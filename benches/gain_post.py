"""Transient gain from the gain bench's waves"""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.spectrum import MeasurementError, read_waves, spur_dbc, tone, window

FREQUENCY = 24.125e9
SOURCE_OHM = 50
LOAD_OHM = 50


def dbm(volts_peak, ohm):
    return 10 * math.log10(volts_peak**2 / (2 * ohm) / 1e-3)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        time, (source, output) = read_waves(folder / "gain_wave.txt", 2)

        # gain in two settled windows
        gains = []
        for first, last in ((80, 160), (160, 240)):
            span_time, span_source = window(time, source, FREQUENCY, first, last)
            _, span_output = window(time, output, FREQUENCY, first, last)
            available = dbm(abs(tone(span_time, span_source, FREQUENCY)), 4 * SOURCE_OHM)
            delivered = dbm(abs(tone(span_time, span_output, FREQUENCY)), LOAD_OHM)
            gains.append(delivered - available)

        # spurs over the whole settled span
        span_time, span_output = window(time, output, FREQUENCY, 80, 240)
        spur = spur_dbc(span_time, span_output, FREQUENCY, 60e9)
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
