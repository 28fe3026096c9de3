# Secant search on drive level

import math
from dataclasses import dataclass
from typing import Any


class SearchError(Exception):
    pass


@dataclass
class SearchPoint:
    drive_dbm: float
    value: float
    result: Any = None


def _next_drive(points, target, first_slope, max_step):
    last = points[-1]
    error = last.value - target

    # take the slope from the last two points, else the first guess
    slope = first_slope
    if len(points) >= 2:
        before = points[-2]
        if last.drive_dbm != before.drive_dbm:
            secant = (last.value - before.value) / (last.drive_dbm - before.drive_dbm)
            # A secant of the wrong sign or nearly flat means the curve has
            # saturated or folded over, so keep the guessed slope instead.
            if secant * first_slope > 0 and abs(secant) > 0.02 * abs(first_slope):
                slope = secant

    step = -error / slope
    step = max(-max_step, min(max_step, step))
    drive = last.drive_dbm + step

    # stay inside a bracket once one is found
    below = [p.drive_dbm for p in points if (p.value - target) * first_slope < 0]
    above = [p.drive_dbm for p in points if (p.value - target) * first_slope > 0]
    if below and above:
        low, high = max(below), min(above)
        if low < high and not low < drive < high:
            drive = 0.5 * (low + high)
    return drive


def secant_search(measure, target, start_dbm, first_slope, tolerance=0.05,
                  max_points=4, max_step=10.0, report=None):
    """Find the drive at which measure(drive) is within tolerance of target.

    measure(drive_dbm) returns (value, result). first_slope is the expected
    d(value)/d(drive) and sets the first step and the direction of the curve.
    Raises SearchError when max_points measurements do not reach the target.
    """
    if first_slope == 0 or not math.isfinite(first_slope):
        raise SearchError("first slope must be finite and non-zero")

    points = []
    drive = start_dbm
    for count in range(1, max_points + 1):
        value, result = measure(drive)
        if not math.isfinite(value):
            raise SearchError(f"point {count} at {drive:.3f} dBm gave {value}")
        point = SearchPoint(drive, value, result)
        points.append(point)
        if report:
            report(f"point {count}: drive {drive:.3f} dBm, value {value:.3f}, target {target:.3f}")
        if abs(value - target) <= tolerance:
            return point, points
        drive = _next_drive(points, target, first_slope, max_step)

    values = ", ".join(f"{p.value:.3f} at {p.drive_dbm:.3f} dBm" for p in points)
    raise SearchError(
        f"target {target:.3f} not reached within {tolerance} in {max_points} points ({values})")


def compression_level(compression_db, floor_db=0.01):
    """Compression in dB of dB, which rises about 1 dB per dB of drive.

    Third-order distortion compresses the gain in proportion to input power,
    so a secant search on this level converges in few points where one on the
    compression itself creeps up a convex curve. Expansion reads as the floor.
    """
    return 10 * math.log10(max(compression_db, floor_db))
