#!/usr/bin/env python3
# Junction stress at the rated drive into 50 ohm and a 2:1 load

import cmath
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import report, stress  # noqa: E402
from measure.testbench import AmplifierBench, progress  # noqa: E402
from measure.waveform import MeasurementError, dbm, fundamental, watts  # noqa: E402

TEMPLATE = ROOT / "benches" / "ruggedness.sp.in"
FREQUENCY = 24.125e9
SOURCE_OHMS = 50.0
REFERENCE_OHMS = 50.0
DRIVE_DBM = 0.0
MISMATCH = 1 / 3
PHASES = [45 * k for k in range(8)]
AMPLITUDE = math.sqrt(8 * SOURCE_OHMS * watts(DRIVE_DBM))

# Heat for 15 ns on 50 ohm, three thermal time constants, then hold each load 5 ns. The bench
# switches cross-fade the loads in 0.5 ns along a smootherstep, whose first and second derivatives
# are zero at both ends: a raised cosine over 0.2 ns, whose second derivative jumps there, ended
# the run on a time step too small after the fade into 90 degrees. The first nanosecond after each
# change is left out of the peaks.
HEAT = 15e-9
DWELL = 5e-9
SKIP = 1e-9
RAMP = 0.5e-9
ON_SIEMENS = 100.0
OFF_SIEMENS = 1e-6
STEPS_PER_CYCLE = 80
POWER_CYCLES = 20

# Run half a step past the last window. A stop time on the output grid has ended a run on a
# time step too small at the stop itself.
TAIL_STEPS = 0.5

FIGURES = ("ce_vce_max_v", "cb_vcb_max_v", "veb_max_v")


def loads():
    """Name and impedance at the drive frequency of each load, 50 ohm first."""
    table = [("50 ohm", complex(REFERENCE_OHMS))]
    for phase in PHASES:
        gamma = cmath.rect(MISMATCH, math.radians(phase))
        table.append((f"2:1 at {phase} degrees", REFERENCE_OHMS * (1 + gamma) / (1 - gamma)))
    return table


def windows(count):
    """Start and stop of each load's time on the output, the first one from time zero."""
    return [(HEAT + index * DWELL if index else 0.0, HEAT + (index + 1) * DWELL) for index in range(count)]


def load_lines(table, frequency):
    """SPICE lines of the switched loads, each a series R with an L or a C."""
    omega = 2 * math.pi * frequency
    lines = [f".func ramp(x) {{min(max(x / {RAMP:.4e}, 0), 1)}}",
             ".func rise(x) {ramp(x) * ramp(x) * ramp(x) * (10 - 15 * ramp(x) + 6 * ramp(x) * ramp(x))}"]
    for index, ((name, impedance), (start, stop)) in enumerate(zip(table, windows(len(table)))):
        node = f"load{index}"

        # switch on at the window's start and off at its stop
        on = []
        if start:
            on.append(f"rise(time - {start:.4e})")
        if index < len(table) - 1:
            on.append(f"(1 - rise(time - {stop:.4e}))")
        lines.append(f"* {name}: {impedance.real:.2f} {impedance.imag:+.2f}j ohm")
        lines.append(f"Bswitch{index} rf_out {node}_a i = v(rf_out, {node}_a) * "
                     f"({OFF_SIEMENS:g} + {ON_SIEMENS:g} * {' * '.join(on)})")

        # realise the impedance at the drive frequency
        if abs(impedance.imag) < 1e-6:
            lines.append(f"Rload{index} {node}_a 0 {impedance.real:.4f}")
            continue
        lines.append(f"Rload{index} {node}_a {node}_b {impedance.real:.4f}")
        if impedance.imag > 0:
            lines.append(f"Lload{index} {node}_b 0 {impedance.imag / omega:.4e}")
        else:
            lines.append(f"Cload{index} {node}_b 0 {-1 / (omega * impedance.imag):.4e}")
    return "\n".join(lines)


def describe(device):
    """Device name with its role and, where the cascode node names it, its cell."""
    node = device.collector if device.role == "ce" else device.emitter if device.role == "cb" else ""
    cell = node.rsplit(".", 1)[-1][:-len("mid")].strip("_") if node.endswith("mid") else ""
    where = f" of {cell.replace('_', '.')}" if cell else ""
    return f"{device.name} ({device.role}{where})"


def window_stress(data, devices, start, stop):
    """Rated peaks over one window: figure name to (value, device)."""
    time = data["time"]
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < STEPS_PER_CYCLE * (stop - start) * FREQUENCY * 0.9:
        raise MeasurementError(
            f"{np.count_nonzero(inside)} samples from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    peaks = stress.peak_stress({key: values[inside] for key, values in data.items()}, devices)
    rated = stress.rated_stress(peaks, devices)
    rated["veb_max_v"] = stress.worst({device.name: peaks[device.name]["veb_max"] for device in devices})[::-1]
    return rated


def worst_over_loads(data, devices, table):
    """Worst of each figure over the loads, as (value, device, load)."""
    named = {device.name: device for device in devices}
    worst = {}
    for (load, _), (start, stop) in zip(table, windows(len(table))):
        rated = window_stress(data, devices, max(start, HEAT) + SKIP, stop)
        progress(f"{load}: " + ", ".join(
            f"{figure} {value:.3f} V at {describe(named[device])}" for figure, (value, device) in rated.items()))
        for figure, (value, device) in rated.items():
            if figure not in worst or value > worst[figure][0]:
                worst[figure] = (value, device, load)
    missing = set(FIGURES) - set(worst)
    if missing:
        raise MeasurementError(f"no figure for {', '.join(sorted(missing))}")
    return worst


def measure_ruggedness(bench):
    period = 1 / FREQUENCY
    step = period / STEPS_PER_CYCLE
    table = loads()
    spans = windows(len(table))
    _, data = bench.simulate(
        TEMPLATE, amplitude=f"{AMPLITUDE:.6e}", frequency=f"{FREQUENCY:.6e}", source_ohms=f"{SOURCE_OHMS:g}",
        loads=load_lines(table, FREQUENCY), step=f"{step:.6e}", stop=f"{spans[-1][1] + TAIL_STEPS * step:.6e}",
        start=f"{HEAT:.6e}")

    # saturated output power into 50 ohm, at the end of its window
    output = fundamental(data["time"], data["v(rf_out)"], FREQUENCY, spans[0][1] - POWER_CYCLES * period,
                         POWER_CYCLES)
    figures = {"output_dbm": dbm(abs(output) ** 2 / (2 * REFERENCE_OHMS))}
    progress(f"output into 50 ohm at {DRIVE_DBM:g} dBm available: {figures['output_dbm']:.2f} dBm")

    # worst peaks over the loads
    named = {device.name: device for device in bench.devices}
    for figure, (value, device, load) in worst_over_loads(data, bench.devices, table).items():
        progress(f"worst {figure}: {value:.3f} V at {describe(named[device])} on {load}")
        figures[figure] = value
    return figures


if __name__ == "__main__":
    sys.exit(report.emit("ruggedness", lambda: measure_ruggedness(
        AmplifierBench("ruggedness", extra_nodes=("rf_in", "rf_out")))))
