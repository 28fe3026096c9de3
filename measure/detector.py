# Output power detector: nominal law and figures

import math
from dataclasses import dataclass

import numpy as np

from .waveform import MeasurementError

LOAD_OHMS = 50.0


@dataclass(frozen=True)
class Level:
    output_dbm: float
    reading_v: float
    tap_w: float = 0.0
    output_w: float = 0.0


@dataclass(frozen=True)
class Law:
    """reading = gain * A + log * ln(A) + offset, with A the output amplitude in volts on 50 ohm."""
    gain: float
    log: float
    offset: float

    def reading(self, power_dbm):
        amplitude = output_amplitude(power_dbm)
        return self.gain * amplitude + self.log * math.log(amplitude) + self.offset

    def power(self, reading_v, low_dbm=-20.0, high_dbm=20.0):
        """Output power in dBm that the law gives for a reading, by bisection."""
        if not math.isfinite(reading_v):
            raise MeasurementError(f"reading {reading_v} is not finite")
        low, high = low_dbm, high_dbm
        if not self.reading(low) < self.reading(high):
            raise MeasurementError("the law does not rise over its range")
        if not self.reading(low) <= reading_v <= self.reading(high):
            raise MeasurementError(
                f"reading {1e3 * reading_v:.2f} mV lies outside the law's {low_dbm} to {high_dbm} dBm")
        for _ in range(60):
            middle = (low + high) / 2
            if self.reading(middle) < reading_v:
                low = middle
            else:
                high = middle
        return (low + high) / 2


def output_amplitude(power_dbm):
    return math.sqrt(2 * LOAD_OHMS * 1e-3 * 10 ** (power_dbm / 10))


def check_levels(levels):
    if not levels:
        raise MeasurementError("no detector levels")
    for level in levels:
        values = (level.output_dbm, level.reading_v, level.tap_w, level.output_w)
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise MeasurementError(f"detector level {level} holds a value that is not a finite number")
    return sorted(levels, key=lambda level: level.output_dbm)


def within(levels, low_dbm, high_dbm, name):
    """The levels from low_dbm to high_dbm, which must be covered by levels on either side or at the ends."""
    ordered = check_levels(levels)
    if ordered[0].output_dbm > low_dbm or ordered[-1].output_dbm < high_dbm:
        raise MeasurementError(
            f"{name}: levels span {ordered[0].output_dbm:.2f} to {ordered[-1].output_dbm:.2f} dBm, "
            f"not {low_dbm} to {high_dbm} dBm")
    return ordered


def fit_law(levels, low_dbm=-5.0, high_dbm=10.0):
    """Least-squares law through the levels from low_dbm to high_dbm."""
    ordered = within(levels, low_dbm, high_dbm, "law fit")
    chosen = [level for level in ordered if low_dbm <= level.output_dbm <= high_dbm]
    if len(chosen) < 5:
        raise MeasurementError(f"{len(chosen)} levels to fit the law, at least 5 needed")
    amplitudes = np.array([output_amplitude(level.output_dbm) for level in chosen])
    basis = np.column_stack([amplitudes, np.log(amplitudes), np.ones_like(amplitudes)])
    readings = np.array([level.reading_v for level in chosen])
    (gain, log, offset), _, rank, _ = np.linalg.lstsq(basis, readings, rcond=None)
    if rank < 3:
        raise MeasurementError("law fit is singular")
    return Law(float(gain), float(log), float(offset))


def slope_min(levels, low_dbm=-5.0, high_dbm=10.0):
    """Smallest rise of the reading in mV/dB between adjacent levels that reach into low_dbm to high_dbm.

    A reading that falls, or two levels at one power, gives a slope of zero or below.
    """
    ordered = within(levels, low_dbm, high_dbm, "range")
    slopes = []
    for lower, upper in zip(ordered, ordered[1:]):
        if upper.output_dbm < low_dbm or lower.output_dbm > high_dbm:
            continue
        step = upper.output_dbm - lower.output_dbm
        rise = 1e3 * (upper.reading_v - lower.reading_v)
        slopes.append(rise / step if step > 0 else -math.inf)
    if not slopes:
        raise MeasurementError("no pair of levels in the range")
    return min(slopes)


def reading_errors(levels, law, low_dbm=0.0, high_dbm=10.0):
    """Power read by the law less the true output power, in dB, for each level from low_dbm to high_dbm."""
    ordered = within(levels, low_dbm, high_dbm, "reading error")
    chosen = [level for level in ordered if low_dbm <= level.output_dbm <= high_dbm]
    if len(chosen) < 2:
        raise MeasurementError(f"{len(chosen)} levels from {low_dbm} to {high_dbm} dBm")
    return [(level.output_dbm, law.power(level.reading_v) - level.output_dbm) for level in chosen]


def error_at(levels, law, power_dbm):
    """Reading error at one output power, interpolated between the two levels around it."""
    ordered = within(levels, power_dbm, power_dbm, "reading error")
    below = [level for level in ordered if level.output_dbm <= power_dbm][-1]
    above = [level for level in ordered if level.output_dbm >= power_dbm][0]
    errors = [law.power(level.reading_v) - level.output_dbm for level in (below, above)]
    if above.output_dbm == below.output_dbm:
        return errors[0]
    share = (power_dbm - below.output_dbm) / (above.output_dbm - below.output_dbm)
    return errors[0] + share * (errors[1] - errors[0])


def tap_loss_pct(levels, low_dbm=-5.0, high_dbm=10.0):
    """Largest share of the output power that the tap takes, over the levels from low_dbm to high_dbm."""
    ordered = within(levels, low_dbm, high_dbm, "tap loss")
    shares = []
    for level in ordered:
        if low_dbm <= level.output_dbm <= high_dbm:
            if not level.output_w > 0:
                raise MeasurementError(f"output power {level.output_w} W at {level.output_dbm:.2f} dBm")
            shares.append(100 * level.tap_w / level.output_w)
    if not shares:
        raise MeasurementError("no level for the tap loss")
    return max(shares)


def settling_time(time, reading, step_time, band):
    """Time after step_time at which the reading last lies outside band of its final value.

    The final value is the mean over the last tenth of the record, which must hold within a fifth of
    the band over its two halves.
    """
    time = np.asarray(time, dtype=float)
    reading = np.asarray(reading, dtype=float)
    if time.shape != reading.shape or time.ndim != 1 or time.size < 20:
        raise MeasurementError("settling record is too short or misshapen")
    if not step_time < time[-1]:
        raise MeasurementError("the record ends before the step")
    tail = time >= time[-1] - 0.1 * (time[-1] - step_time)
    halves = np.array_split(reading[tail], 2)
    final = float(np.mean(reading[tail]))
    if final == 0 or abs(np.mean(halves[0]) - np.mean(halves[1])) > 0.2 * band * abs(final):
        raise MeasurementError(f"the reading has not settled by the end of the record ({1e3 * final:.2f} mV)")
    after = time > step_time
    outside = after & (np.abs(reading - final) > band * abs(final))
    if not np.any(outside):
        return 0.0, final
    return float(time[outside][-1] - step_time), final
