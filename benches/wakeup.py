#!/usr/bin/env python3
# Wake-up and power-down under the controller

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import report, stress  # noqa: E402
from measure.controller import (  # noqa: E402
    CLOCK_PERIOD, OUTPUT_DELAY, compile_controller, crossing, logic_supply, parameter, stdcells)
from measure.testbench import STAGE_FEEDS, AmplifierBench, progress  # noqa: E402
from measure.waveform import MeasurementError, fundamental, watts, window_means  # noqa: E402

TEMPLATE = ROOT / "benches" / "wakeup.sp.in"

FREQUENCY = 24.125e9
DRIVE_DBM = -30.0
SOURCE_OHMS = 50.0

# Change enable between clock edges, which rise on multiples of 20 ns. Enable comes after the
# controller has held the temperature code from reset, so the bias wakes at the table's code.
RESET_RELEASE = 15e-9
ENABLE_ON = 105e-9
FINAL_DELAY = 300e-9
OFF_TIME = 400e-9
SECOND_WAKE = 400e-9

# Read the gain over the last 8 cycles of a 24-cycle burst, after the matches have rung down.
WINDOW_CYCLES = 24
READ_CYCLES = 8
STEP = 1e-10
RING_DOWN = 10e-9

# A stage current within 2% of its final value keeps the gain within 0.1 dB: the trim runs moved
# S21 by 1.0 dB for 20% of current at slow_hot, the steepest corner.
CURRENT_TOLERANCE = 0.02
VBIAS = "xdut.xamplifier.vbias"


def settling_time(time, currents, start, final, quiet):
    """Last time from start to final, outside the quiet mask's gaps, that a current lies more than
    CURRENT_TOLERANCE from its mean over the 20 ns before final; start if none does."""
    settled = start
    for stage, current in currents.items():
        final_current = float(np.mean(current[(time >= final - 20e-9) & (time < final)]))
        if not final_current > 0:
            raise MeasurementError(f"{stage} draws {final_current * 1e3:.3f} mA before the last burst")
        outside = quiet & (time >= start) & (time < final) & (np.abs(current / final_current - 1) > CURRENT_TOLERANCE)
        last = float(time[outside][-1]) if outside.any() else start
        progress(f"{stage}: {final_current * 1e3:.2f} mA, within {100 * CURRENT_TOLERANCE:g}% from "
                 f"{last * 1e9:.2f} ns")
        settled = max(settled, last)
    return settled


def burst_gain_db(table, start, amplitude):
    period = 1.0 / FREQUENCY
    read_start = start + (WINDOW_CYCLES - READ_CYCLES) * period
    output = fundamental(table["time"], table["v(rf_out)"], FREQUENCY, read_start, READ_CYCLES)
    return 20 * math.log10(2 * abs(output) / amplitude)


def measure_wakeup(bench):
    folder = bench.folder
    cycles = parameter("WAKE_CYCLES")
    vdig = logic_supply()
    image = compile_controller(folder)
    progress(f"controller compiled, WAKE_CYCLES {cycles}")

    # The first edge after ENABLE_ON raises bias_on, and ready follows a full count later.
    first_edge = math.ceil(ENABLE_ON / CLOCK_PERIOD) * CLOCK_PERIOD
    ready_expected = first_edge + cycles * CLOCK_PERIOD + OUTPUT_DELAY
    final = ready_expected + FINAL_DELAY
    burst = WINDOW_CYCLES / FREQUENCY
    off = final + burst + 10e-9
    second = off + OFF_TIME
    stop = second + SECOND_WAKE
    windows = " + ".join(
        f"(time >= {start:.6e} && time < {start + burst:.6e} ? 1 : 0)" for start in (ready_expected, final))
    edge = 0.2e-9
    enable_wave = " ".join(f"{t:.4e} {v}" for t, v in (
        (0, 0), (ENABLE_ON, 0), (ENABLE_ON + edge, "{vdig}"), (off, "{vdig}"), (off + edge, 0),
        (second, 0), (second + edge, "{vdig}")))
    amplitude = math.sqrt(8 * SOURCE_OHMS * watts(DRIVE_DBM))

    _, table = bench.simulate(
        TEMPLATE, image=image, stdcells=stdcells(),
        reset_release=f"{RESET_RELEASE:.4e}", reset_rise=f"{RESET_RELEASE + edge:.4e}",
        enable_wave=enable_wave, windows=windows, amplitude=f"{amplitude:.6e}",
        frequency=f"{FREQUENCY:.6e}", step=f"{STEP:.3e}", stop=f"{stop:.4e}")
    time = table["time"]

    # controller outputs
    bias_on = crossing(time, table["v(bias_on_level)"], vdig / 2, ENABLE_ON)
    ready = crossing(time, table["v(ready_level)"], vdig / 2, ENABLE_ON)
    progress(f"bias_on at {bias_on * 1e9:.2f} ns, ready at {ready * 1e9:.2f} ns")
    if abs(ready - ready_expected) > 1e-9:
        raise MeasurementError(f"ready at {ready * 1e9:.2f} ns, the burst at {ready_expected * 1e9:.2f} ns")

    # settling on the stage currents, away from the burst at ready, whose RF and ring-down reach the
    # feeds
    quiet = ~((time >= ready_expected) & (time < ready_expected + burst + RING_DOWN))
    settled = settling_time(time, {stage: table[vector] for stage, vector in STAGE_FEEDS.items()},
                            bias_on, final, quiet)

    # gain at ready and at the end
    ready_gain = burst_gain_db(table, ready_expected, amplitude)
    final_gain = burst_gain_db(table, final, amplitude)
    progress(f"gain {ready_gain:.3f} dB at ready, {final_gain:.3f} dB {FINAL_DELAY * 1e9:g} ns later")

    # trace for the datasheet, every 0.5 ns
    # The stage currents are means over 12 carrier cycles, because the bursts' RF current in the
    # feed inductors would read as a bias step at single samples.
    average = 12 / FREQUENCY
    starts = np.arange(0.0, time[-1] - average, 0.5e-9)
    sample = np.searchsorted(time, starts)
    stage_means = [1e3 * window_means(time, table[STAGE_FEEDS[stage]], starts, average) for stage in ("stage1", "stage2")]
    columns = [1e9 * starts, table["v(bias_on_level)"][sample], table["v(ready_level)"][sample],
               *stage_means, table[f"v({VBIAS})"][sample]]
    np.savetxt(folder / "wakeup_trace.csv", np.column_stack(columns), delimiter=",", fmt="%.6g",
               header="time_ns,bias_on_v,ready_v,stage1_ma,stage2_ma,vbias_v", comments="")

    # power-down current and junction stress through both wakes and the power-down
    supply = -table["i(vsupply)"]
    asleep = supply[(time >= second - 20e-9) & (time < second)]
    figures = {
        "ready_ns": 1e9 * (ready - ENABLE_ON),
        "settle_ns": 1e9 * (settled - ENABLE_ON),
        "ready_margin_ns": 1e9 * (ready - settled),
        "ready_gain_error_db": abs(ready_gain - final_gain),
        "gain_db": final_gain,
        "powerdown_ma": 1e3 * float(np.mean(asleep)),
    }
    for figure, (value, device) in stress.rated_stress(stress.peak_stress(table, bench.devices), bench.devices).items():
        progress(f"{figure}: {value:.3f} V at {device}")
        figures[figure] = value
    return figures


class WakeupBench(AmplifierBench):
    def __init__(self):
        super().__init__("wakeup", extra_nodes=("rf_out", "bias_on_level", "ready_level", VBIAS))
        self.vectors += list(STAGE_FEEDS.values())


if __name__ == "__main__":
    sys.exit(report.emit("wakeup", lambda: measure_wakeup(WakeupBench())))
