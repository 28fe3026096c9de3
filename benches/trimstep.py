#!/usr/bin/env python3
# Trim steps while ready is high, under the controller

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import report  # noqa: E402
from measure.controller import (  # noqa: E402
    RTL, compile_controller, crossing, logic_supply, stdcells, trim_code)
from measure.testbench import STAGE_FEEDS, AmplifierBench, progress  # noqa: E402
from measure.waveform import MeasurementError, fundamental, watts  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))

import controls  # noqa: E402

TEMPLATE = ROOT / "benches" / "trimstep.sp.in"
RTL_TABLE = tuple(controls.read_table(RTL.read_text()))

# Release reset and raise enable between edges, after the controller has held the first code.
RESET_RELEASE = 15e-9
ENABLE_ON = 105e-9
EDGE = 0.2e-9

# Change temp_code 10 ns after an edge and give each change 160 ns. The new code holds four edges
# before the trim moves, and the stage currents settle within 0.1% about 30 ns after a step.
FIRST_CHANGE = 270e-9
SPACING = 160e-9
SETTLED_WINDOW = 30e-9
STEP = 1e-10

# Every adjacent pair of the table, up and back down, with no carrier.
SWEEP = (0, 1, 2, 3, 4, 5, 6, 7, 6, 5, 4, 3, 2, 1, 0)

# The carrier run crosses 7 to 8 and back with a carrier over each step. The gain is read every
# 8 cycles, after 10 ns of carrier for the matches to ring down.
CARRIER_SWEEP = (3, 4, 3)
FREQUENCY = 24.125e9
DRIVE_DBM = -30.0
SOURCE_OHMS = 50.0
CARRIER_START = 30e-9
CARRIER_STOP = 130e-9
RING_DOWN = 10e-9
READ_CYCLES = 8
GAIN_TOLERANCE_DB = 0.2


def change_times(sweep):
    return [FIRST_CHANGE + index * SPACING for index in range(len(sweep) - 1)]


def temp_waves(sweep, vdig):
    """PWL pairs for temp_code bits 2, 1 and 0, each change with an EDGE-long ramp."""
    waves = []
    for bit in (2, 1, 0):
        levels = [(code >> bit) & 1 for code in sweep]
        points = [(0.0, levels[0])]
        for time, before, after in zip(change_times(sweep), levels, levels[1:]):
            if after != before:
                points += [(time, before), (time + EDGE, after)]
        waves.append(" ".join(f"{time:.4e} {level * vdig:.4g}" for time, level in points))
    return waves


def mean(time, values, start, stop):
    window = (time >= start) & (time < stop)
    if not window.any():
        raise MeasurementError(f"no samples from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    return float(np.mean(values[window]))


def excursion_pct(time, values, start, stop, before, after):
    """How far values leave the span of before and after between start and stop, in % of the span's
    near end; 0 inside the span."""
    window = (time >= start) & (time < stop)
    if not window.any():
        raise MeasurementError(f"no samples from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    low, high = min(before, after), max(before, after)
    if not low > 0:
        raise MeasurementError(f"a stage current of {low * 1e3:.3f} mA")
    under = (low - float(values[window].min())) / low
    over = (float(values[window].max()) - high) / high
    return 100 * max(under, over, 0.0)


def settling_ns(time, values, start, stop, final, tolerance):
    """Time from start to the last sample before stop that lies more than tolerance from final."""
    outside = (time >= start) & (time < stop) & (np.abs(values / final - 1) > tolerance)
    if not outside.any():
        return 0.0
    return 1e9 * (float(time[outside][-1]) - start)


def check_steps(table, sweep, vdig):
    """Check that ready stays high and that each change ends at the table's code."""
    time = table["time"]
    changes = change_times(sweep)
    ready = table["v(ready_level)"][time >= changes[0]]
    if ready.min() < vdig / 2:
        raise MeasurementError("ready fell during the trim steps")
    for start, code in zip(changes + [time[-1] + 1e-12], sweep):
        expected = RTL_TABLE[code]
        found = trim_code(table, start - 1e-9, vdig)
        if found != expected:
            raise MeasurementError(f"trim {found} at {(start - 1e-9) * 1e9:.1f} ns, expected {expected} "
                                   f"for temp_code {code}")


def first_trim_edge(table, start, stop, vdig):
    """First time from start to stop that a trim line crosses vdig / 2."""
    time = table["time"]
    window = (time >= start) & (time < stop)
    moved = np.zeros_like(time, dtype=bool)
    for bit in range(4):
        level = table[f"v(trim{bit})"] > vdig / 2
        moved |= window & (level != level[np.searchsorted(time, start)])
    if not moved.any():
        raise MeasurementError(f"no trim line moves from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    return float(time[np.argmax(moved)])


def judge_steps(table, sweep, vdig):
    time = table["time"]
    current = {stage: np.abs(table[vector]) for stage, vector in STAGE_FEEDS.items()}
    worst = {stage: 0.0 for stage in current}
    settle = 0.0
    for start, old, new in zip(change_times(sweep), sweep, sweep[1:]):
        stop = start + SPACING
        edge = first_trim_edge(table, start, stop, vdig)
        line = [f"code {RTL_TABLE[old]} to {RTL_TABLE[new]} at {edge * 1e9:.1f} ns:"]
        for stage, values in current.items():
            before = mean(time, values, start - SETTLED_WINDOW, start)
            after = mean(time, values, stop - SETTLED_WINDOW, stop)
            if (after - before) * (new - old) <= 0:
                raise MeasurementError(f"{stage} moves from {before * 1e3:.3f} to {after * 1e3:.3f} mA "
                                       f"for code {RTL_TABLE[old]} to {RTL_TABLE[new]}")
            excursion = excursion_pct(time, values, start, stop, before, after)
            worst[stage] = max(worst[stage], excursion)
            line.append(f"{stage} {before * 1e3:.3f} to {after * 1e3:.3f} mA, {excursion:.2f}% out")
            if stage == "stage2":
                settle = max(settle, settling_ns(time, values, edge, stop, after, 0.01))
        progress(" ".join(line))
    return worst, settle


def trace(table, start, stop, amplitude):
    """Gain every READ_CYCLES cycles from start to stop."""
    period = 1.0 / FREQUENCY
    times, gains = [], []
    read = start
    while read + READ_CYCLES * period <= stop:
        output = fundamental(table["time"], table["v(rf_out)"], FREQUENCY, read, READ_CYCLES)
        times.append(read + READ_CYCLES * period / 2)
        gains.append(20 * math.log10(2 * abs(output) / amplitude))
        read += READ_CYCLES * period
    return np.array(times), np.array(gains)


def judge_gain(table, sweep, amplitude, folder):
    """Gain through each carrier step against its span before and after."""
    figures = {}
    rows = []
    for start, old, new in zip(change_times(sweep), sweep, sweep[1:]):
        times, gains = trace(table, start + CARRIER_START + RING_DOWN, start + CARRIER_STOP, amplitude)
        steady = times < start + CARRIER_START + RING_DOWN + 10e-9
        final = times >= start + CARRIER_STOP - 10e-9
        before, after = float(np.mean(gains[steady])), float(np.mean(gains[final]))
        low, high = min(before, after), max(before, after)
        out = float(max(low - gains.min(), gains.max() - high, 0.0))
        off = np.abs(gains - after) > GAIN_TOLERANCE_DB
        name = f"{RTL_TABLE[old]}_to_{RTL_TABLE[new]}"
        progress(f"gain code {RTL_TABLE[old]} to {RTL_TABLE[new]}: {before:.3f} to {after:.3f} dB, "
                 f"{out:.3f} dB outside that span, {int(off.sum())} reads more than "
                 f"{GAIN_TOLERANCE_DB} dB from the final gain")
        figures[f"gain_step_{name}_db"] = after - before
        figures[f"gain_out_{name}_db"] = out
        rows += [(1e9 * time, gain, RTL_TABLE[old], RTL_TABLE[new]) for time, gain in zip(times, gains)]
    np.savetxt(folder / "trimstep_gain.csv", np.array(rows), delimiter=",", fmt="%.6g",
               header="time_ns,gain_db,code_from,code_to", comments="")
    return figures


def measure_trimstep(bench, carrier):
    folder = bench.folder
    vdig = logic_supply()
    image = compile_controller(folder)
    sweep = CARRIER_SWEEP if carrier else SWEEP
    changes = change_times(sweep)
    stop = changes[-1] + SPACING
    progress(f"controller compiled, {len(changes)} changes of temp_code to {stop * 1e9:.0f} ns")

    # carrier windows
    if carrier:
        amplitude = math.sqrt(8 * SOURCE_OHMS * watts(DRIVE_DBM))
        windows = " + ".join(f"(time >= {start + CARRIER_START:.6e} && time < {start + CARRIER_STOP:.6e} ? 1 : 0)"
                             for start in changes)
    else:
        amplitude, windows = 0.0, "0"

    temp2, temp1, temp0 = temp_waves(sweep, vdig)
    _, table = bench.simulate(
        TEMPLATE, image=image, stdcells=stdcells(),
        reset_release=f"{RESET_RELEASE:.4e}", reset_rise=f"{RESET_RELEASE + EDGE:.4e}",
        enable_on=f"{ENABLE_ON:.4e}", enable_rise=f"{ENABLE_ON + EDGE:.4e}",
        temp2_wave=temp2, temp1_wave=temp1, temp0_wave=temp0,
        drive=f"{DRIVE_DBM:g} dBm" if carrier else "no drive", windows=windows,
        amplitude=f"{amplitude:.6e}", frequency=f"{FREQUENCY:.6e}", step=f"{STEP:.3e}", stop=f"{stop:.4e}")
    time = table["time"]

    # controller
    ready = crossing(time, table["v(ready_level)"], vdig / 2, ENABLE_ON)
    progress(f"ready at {ready * 1e9:.2f} ns")
    if ready >= changes[0]:
        raise MeasurementError(f"ready at {ready * 1e9:.2f} ns, too late for the first change")
    check_steps(table, sweep, vdig)

    # steps, on the gain under a carrier, whose RF current fills the feeds, else on the currents
    if carrier:
        return judge_gain(table, sweep, amplitude, folder)
    worst, settle = judge_steps(table, sweep, vdig)
    return {
        "stage2_excursion_pct": worst["stage2"],
        "stage1_excursion_pct": worst["stage1"],
        "stage2_settle_ns": settle,
    }


class TrimStepBench(AmplifierBench):
    def __init__(self):
        super().__init__("trimstep")
        levels = ["ready_level", "bias_on_level", "trim3", "trim2", "trim1", "trim0", "rf_out"]
        self.vectors = [f"v({node})" for node in levels] + list(STAGE_FEEDS.values()) + ["i(vsupply)"]


if __name__ == "__main__":
    carrier = "--carrier" in sys.argv[1:]
    sys.exit(report.emit("trimstep", lambda: measure_trimstep(TrimStepBench(), carrier)))
