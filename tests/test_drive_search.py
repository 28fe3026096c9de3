# Drive search on analytic curves

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.drive_search import SearchError, secant_search  # noqa: E402
from measure.waveform import dbm, watts  # noqa: E402

GAIN_DB = 26.0
TARGET_DBM = 5.0


def rapp(gain_db, saturation_dbm, knee=2.0):
    """Output power in dBm of a Rapp amplifier with amplitude exponent `knee`."""
    def curve(drive_dbm):
        linear = watts(drive_dbm + gain_db)
        ratio = linear / watts(saturation_dbm)
        return dbm(linear / (1 + ratio ** knee) ** (1 / knee))
    return curve


def saturation_for(compression_db, output_dbm, knee=2.0):
    """Saturated power that gives `compression_db` at `output_dbm`."""
    ratio = (10 ** (knee * compression_db / 10) - 1) ** (1 / knee)
    return output_dbm - 10 * math.log10(ratio / (1 + ratio ** knee) ** (1 / knee))


def true_compression(curve, gain_db, output_dbm):
    low, high = output_dbm - gain_db - 20, output_dbm - gain_db + 20
    for _ in range(200):
        middle = 0.5 * (low + high)
        if curve(middle) < output_dbm:
            low = middle
        else:
            high = middle
    return gain_db - (curve(low) - low)


def search(curve, gain_db, max_points=4):
    counted = []

    def measure(drive_dbm):
        counted.append(drive_dbm)
        output = curve(drive_dbm)
        return output, output - drive_dbm

    point, points = secant_search(
        measure, TARGET_DBM, TARGET_DBM - gain_db, first_slope=1.0,
        tolerance=0.05, max_points=max_points, report=print)
    assert len(counted) == len(points) <= max_points
    return point, gain_db - point.result


def test_rapp_reads_true_compression():
    curve = rapp(GAIN_DB, saturation_for(1.16, TARGET_DBM))
    assert true_compression(curve, GAIN_DB, TARGET_DBM) == pytest.approx(1.16, abs=1e-6)
    point, compression = search(curve, GAIN_DB)
    print(f"Rapp p = 2: {compression:.4f} dB at {point.value:.3f} dBm out")
    assert abs(point.value - TARGET_DBM) <= 0.05
    assert compression == pytest.approx(1.16, abs=0.02)
    assert compression > 1.0


def test_expansion_reads_negative():
    def curve(drive_dbm):
        return drive_dbm + GAIN_DB + 0.3 / (1 + math.exp(-(drive_dbm + 24)))
    point, compression = search(curve, GAIN_DB)
    print(f"expanding curve: {compression:.4f} dB")
    assert compression < -0.2


def test_unreachable_curve_fails():
    curve = rapp(GAIN_DB, 4.0)
    with pytest.raises(SearchError):
        search(curve, GAIN_DB)


def test_too_few_points_fail():
    curve = rapp(GAIN_DB, saturation_for(1.16, TARGET_DBM))
    with pytest.raises(SearchError):
        search(curve, GAIN_DB, max_points=1)


def test_garbled_measurement_fails():
    with pytest.raises(SearchError):
        secant_search(lambda drive: (math.nan, None), TARGET_DBM, -21.0, first_slope=1.0)


def test_one_db_point_on_rapp():
    curve = rapp(GAIN_DB, 8.0)

    def measure(drive_dbm):
        compression = GAIN_DB - (curve(drive_dbm) - drive_dbm)
        return compression, None

    point, points = secant_search(
        measure, 1.0, TARGET_DBM - GAIN_DB, first_slope=0.4, tolerance=0.05,
        max_points=4, report=print)
    assert abs(point.value - 1.0) <= 0.05
    assert GAIN_DB - (curve(point.drive_dbm) - point.drive_dbm) == pytest.approx(point.value)
