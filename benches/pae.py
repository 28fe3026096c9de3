#!/usr/bin/env python3
# Power-added efficiency at 1 dB compression

import sys

from compression import TARGET_DBM, Fixture, progress
from measure import report
from measure.drive_search import SearchError, compression_level, secant_search
from measure.waveform import watts

COMPRESSION_DB = 1.0
TOLERANCE_DB = 0.05
MAX_POINTS = 6
FIRST_SLOPE = 1.0
MAX_STEP_DB = 6.0


def measure_pae(fixture):
    # small-signal reference
    reference = fixture.small_signal()
    small_signal_gain = reference.gain_db

    # search the drive for 1 dB of compression
    def measure(drive_dbm):
        result = fixture.point(drive_dbm)
        return compression_level(small_signal_gain - result.gain_db), result

    # Tolerance on the level: 0.05 dB about 1 dB of compression is 0.21 dB of dB.
    tolerance = compression_level(COMPRESSION_DB + TOLERANCE_DB) - compression_level(COMPRESSION_DB)
    found, _ = secant_search(
        measure, compression_level(COMPRESSION_DB), TARGET_DBM - small_signal_gain,
        first_slope=FIRST_SLOPE, tolerance=tolerance, max_points=MAX_POINTS,
        max_step=MAX_STEP_DB, report=progress)
    final = found.result
    compression = small_signal_gain - final.gain_db
    if abs(compression - COMPRESSION_DB) > TOLERANCE_DB:
        raise SearchError(f"search ended at {compression:.3f} dB of compression")

    # take the added power over the supply power
    added_w = watts(final.output_dbm) - watts(final.delivered_dbm)
    return {
        "pae_pct": 100 * added_w / final.supply_w,
        "p1db_out_dbm": final.output_dbm,
        "p1db_in_dbm": final.drive_dbm,
        "delivered_dbm": final.delivered_dbm,
        "compression_db": compression,
        "small_signal_gain_db": small_signal_gain,
        "supply_mw": 1e3 * final.supply_w,
    }


if __name__ == "__main__":
    sys.exit(report.emit("pae", lambda: measure_pae(Fixture("pae"))))
