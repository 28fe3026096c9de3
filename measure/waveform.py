# Waveform tables and harmonic analysis

import math
import warnings
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    pass


def read_table(path, names, scale="time", minimum_rows=2):
    """Read an ngspice wrdata file with one scale column (time or frequency) and the given vectors."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no waveform file")

    # check the header against the vectors asked for
    with path.open() as stream:
        header = stream.readline().split()
    if len(header) != len(names) + 1 or header[0].lower() != scale:
        raise MeasurementError(
            f"{path}: header has {len(header)} columns, expected {scale} and {len(names)} vectors")

    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error")
            data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (ValueError, UserWarning) as error:
        raise MeasurementError(f"{path}: garbled waveform ({error})") from None
    if data.shape[0] < minimum_rows or data.shape[1] != len(names) + 1:
        raise MeasurementError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: waveform holds values that are not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path}: {scale} does not rise")

    table = {scale: data[:, 0]}
    for column, name in enumerate(names, start=1):
        table[name] = data[:, column]
    return table


def harmonics(time, values, frequency, start, cycles, order=8):
    """Fit DC and the first `order` harmonics over whole cycles from `start`.

    Returns complex phasors: element 0 is the mean, and element k gives
    values ~ |X_k| cos(2 pi k f t + arg X_k) with t counted from zero.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise MeasurementError("time and values differ in shape")
    if frequency <= 0 or cycles < 1 or int(cycles) != cycles:
        raise MeasurementError(f"bad analysis window: {cycles} cycles at {frequency} Hz")

    period = 1.0 / frequency
    stop = start + cycles * period
    slack = 1e-6 * period
    if time.size == 0 or time[0] > start + slack or time[-1] < stop - slack:
        raise MeasurementError(
            f"waveform does not cover {start:.4g} s to {stop:.4g} s")
    inside = (time >= start - slack) & (time <= stop + slack)
    sample_time = time[inside]
    sample = values[inside]

    # demand enough samples for the fitted harmonics
    if sample.size < 4 * order * cycles or np.max(np.diff(sample_time)) > period / (2 * order + 1):
        raise MeasurementError(
            f"waveform too coarse for {order} harmonics: {sample.size} samples in {cycles} cycles")
    if not np.all(np.isfinite(sample)):
        raise MeasurementError("waveform holds values that are not finite")

    # fit a Fourier series by least squares
    # A least-squares fit stays exact on the simulator's uneven time steps,
    # where a plain sum over samples would weight dense stretches more.
    phase = 2 * math.pi * frequency * sample_time
    columns = [np.ones_like(phase)]
    for k in range(1, order + 1):
        columns.append(np.cos(k * phase))
        columns.append(np.sin(k * phase))
    basis = np.column_stack(columns)
    coefficients, _, rank, _ = np.linalg.lstsq(basis, sample, rcond=None)
    if rank < basis.shape[1]:
        raise MeasurementError("harmonic fit is singular")

    result = np.empty(order + 1, dtype=complex)
    result[0] = coefficients[0]
    result[1:] = coefficients[1::2] - 1j * coefficients[2::2]
    return result


def fundamental(time, values, frequency, start, cycles):
    return harmonics(time, values, frequency, start, cycles)[1]


def cycle_mean(time, values, frequency, start, cycles):
    return harmonics(time, values, frequency, start, cycles)[0].real


def window_means(time, values, starts, width):
    """Time-weighted means of values over [start, start + width) for each start, on uneven steps."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    starts = np.asarray(starts, dtype=float)
    if time.shape != values.shape or time.ndim != 1 or time.size < 2:
        raise MeasurementError("time and values differ in shape")
    if not width > 0:
        raise MeasurementError(f"window of {width} s")
    if starts.size and (starts.min() < time[0] or starts.max() + width > time[-1]):
        raise MeasurementError("windows reach past the waveform")
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)))
    return (np.interp(starts + width, time, integral) - np.interp(starts, time, integral)) / width


def dbm(watts):
    if not watts > 0:
        raise MeasurementError(f"power {watts} W has no dBm value")
    return 10 * math.log10(watts / 1e-3)


def watts(power_dbm):
    return 1e-3 * 10 ** (power_dbm / 10)
