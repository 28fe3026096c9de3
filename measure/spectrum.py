# Spurs and settling on uniformly sampled waves

import numpy as np

from .waveform import MeasurementError


def span(time, values, frequency, first_cycle, last_cycle):
    """The samples from cycle first_cycle up to cycle last_cycle."""
    start, stop = first_cycle / frequency, last_cycle / frequency
    keep = (time >= start - 1e-16) & (time < stop - 1e-16)
    if time[-1] < stop * (1 - 1e-6) or keep.sum() < 8 * (last_cycle - first_cycle):
        raise MeasurementError(f"the wave ends at {time[-1]:.4g} s, before cycle {last_cycle} at {stop:.4g} s, or is too sparse")
    return time[keep], values[keep]


def _tone(time, values, frequency):
    step = np.gradient(time)
    return 2 * np.sum(values * np.exp(-2j * np.pi * frequency * time) * step) / (time[-1] - time[0] + step[-1])


def spur_dbc(time, values, frequency, stop, resolution=0.25e9, guard=1e9):
    """Largest tone from `resolution` to `stop` that is not the drive or its harmonics, in dB below the drive.

    A four-term Blackman-Harris window keeps the drive's leakage 92 dB down beyond four bins,
    which `guard` must cover."""
    if 4 / (time[-1] - time[0]) > guard:
        raise MeasurementError(f"a span of {time[-1] - time[0]:.3g} s is too short for a {guard:.3g} Hz guard")
    phase = 2 * np.pi * (time - time[0]) / (time[-1] - time[0])
    taper = 0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase) - 0.01168 * np.cos(3 * phase)
    carrier = abs(_tone(time, values * taper, frequency))
    if carrier == 0:
        raise MeasurementError("no drive tone in the wave")

    # scan every bin outside the guard bands
    worst = -np.inf
    for probe in np.arange(resolution, stop + resolution / 2, resolution):
        harmonic = round(probe / frequency)
        if harmonic >= 1 and abs(probe - harmonic * frequency) < guard:
            continue
        worst = max(worst, 20 * np.log10(abs(_tone(time, values * taper, probe)) / carrier + 1e-30))
    return worst


def cycle_means(time, values, frequency):
    """The mean of a uniformly sampled wave over each whole cycle, with the cycles' start times."""
    cycles = int(np.floor((time[-1] - time[0]) * frequency + 1e-6))
    starts = time[0] + np.arange(cycles) / frequency
    index = np.searchsorted(time, np.append(starts, starts[-1] + 1 / frequency) - 1e-16)
    means = np.array([values[index[k]:index[k + 1]].mean() for k in range(cycles)])
    return starts, means


def settle_time(time, values, frequency, step, end, tolerance):
    """Time from `step` until the cycle means stay within `tolerance` (relative) of their value over the
    last 5 ns before `end`."""
    starts, means = cycle_means(time, values, frequency)
    after = (starts >= step) & (starts + 1 / frequency <= end)
    final_window = after & (starts >= end - 5e-9)
    if final_window.sum() < 10 or after.sum() <= final_window.sum():
        raise MeasurementError(f"too few cycles between {step:.3g} s and {end:.3g} s")
    final = means[final_window].mean()
    outside = np.flatnonzero(after & (abs(means - final) > tolerance * abs(final)))
    if outside.size and starts[outside[-1]] >= end - 5e-9:
        raise MeasurementError("the cycle means had not settled before the final window")
    return 0.0 if not outside.size else starts[outside[-1]] + 1 / frequency - step
