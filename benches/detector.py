#!/usr/bin/env python3
# Output power detector over the output range

import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import detector, netlist, report  # noqa: E402
from measure.testbench import AmplifierBench, progress  # noqa: E402
from measure.waveform import MeasurementError, cycle_mean, dbm, fundamental, watts, window_means  # noqa: E402

TEMPLATE = ROOT / "benches" / "detector.sp.in"

FREQUENCY = 24.125e9
SOURCE_OHMS = 50.0
LOAD_OHMS = 50.0

# Take 40 steps a cycle. The output reads about 0.3 dB low against 80 steps, but the detector
# reads the same waveform, so its law and errors hold.
STEPS_PER_CYCLE = 40

# Step the drive up in 2.25 dB steps, 3 ns a level, and read the last 12 cycles of each. A rising
# step settles quickly, because the detector charges through its own emitter. The last level is
# the rated input, 0 dBm available.
SWEEP_DRIVES_DBM = [-27.0 + 2.25 * k for k in range(13)]
MATCH_DRIVES_DBM = [-18.5, -16.5]
LEVEL_TIME = 3e-9
READ_CYCLES = 12
RAMP = 20e-12

# Step down by 10 dB from the level nearest 10 dBm out, after 3 ns, and record 15 ns. A falling
# step slews the filter at the bias current and is the slow direction. A reading that has not
# settled by the end of the record gives no figure.
RESPONSE_STEP_DB = 10.0
RESPONSE_BEFORE = 3e-9
RESPONSE_AFTER = 15e-9
RESPONSE_BAND = 0.02
RESPONSE_AVERAGE_CYCLES = 4

# nominal law, written by `make detector-law` from the tt run of this bench (detector_levels.txt)
LAW = detector.Law(gain=0.438087, log=-0.024910, offset=-0.083417)

RANGE_DBM = (-5.0, 10.0)
ERROR_DBM = (0.0, 10.0)
MATCH_DBM = 0.0
CAPACITORS = ("cap_cmim", "cap_rfcmim")


class DetectorBench(AmplifierBench):
    """epicascode with its detector, driven by a tone whose amplitude steps through levels."""

    def __init__(self, prefix):
        super().__init__(prefix, extra_nodes=("rf_out", "vdet", "vref", "src"))
        self.tap_current, self.tap_sign = self.find_tap()
        self.vectors.append(self.tap_current)

    def find_tap(self):
        """The current into the tap plate on rf_out, from the plate model's series resistor."""
        if self.detector_path is None:
            raise MeasurementError("no single detector in the amplifier")
        definition = netlist.read_subcircuits([self.netlist, self.top])["detector"]
        port = definition.ports[0]
        plates = [(child, nodes) for child, nodes, model in definition.instances
                  if model in CAPACITORS and port in nodes[:2]]
        if len(plates) != 1:
            raise MeasurementError(f"{len(plates)} capacitors on the detector's {port}, expected one")
        child, nodes = plates[0]
        progress(f"tap: {self.detector_path}.{child} on {' '.join(nodes[:2])}")
        return f"@r.{self.detector_path}.{child}.r1[i]", 1.0 if nodes[0] == port else -1.0

    def run(self, title, drives, times):
        """One transient through the drive levels; level k holds from times[k] to times[k + 1]."""
        period = 1.0 / FREQUENCY
        points = []
        for drive_dbm, start, stop in zip(drives, times, times[1:]):
            amplitude = math.sqrt(8 * SOURCE_OHMS * watts(drive_dbm))
            points += [(start + (RAMP if start > 0 else 0.0), amplitude), (stop, amplitude)]
        envelope = ", ".join(f"{time:.6e}, {value:.6e}" for time, value in points)
        return self.simulate(
            TEMPLATE,
            title=title,
            envelope=envelope,
            frequency=f"{FREQUENCY:.6e}",
            source_ohms=f"{SOURCE_OHMS:g}",
            load_ohms=f"{LOAD_OHMS:g}",
            step=f"{period / STEPS_PER_CYCLE:.6e}",
            stop=f"{times[-1]:.6e}")

    def levels(self, drives):
        """Output power, reading and tap power at the end of each drive level."""
        period = 1.0 / FREQUENCY
        times = [LEVEL_TIME * k for k in range(len(drives) + 1)]
        name, table = self.run(f"{len(drives)} drive levels", drives, times)
        time = table["time"]
        reading = table["v(vdet)"] - table["v(vref)"]
        tap = self.tap_sign * table["v(rf_out)"] * table[self.tap_current]
        found = []
        for drive_dbm, stop in zip(drives, times[1:]):
            start = stop - (READ_CYCLES + 1) * period
            output_w = abs(fundamental(time, table["v(rf_out)"], FREQUENCY, start, READ_CYCLES)) ** 2 / (2 * LOAD_OHMS)
            level = detector.Level(
                output_dbm=dbm(output_w),
                reading_v=cycle_mean(time, reading, FREQUENCY, start, READ_CYCLES),
                tap_w=cycle_mean(time, tap, FREQUENCY, start, READ_CYCLES),
                output_w=output_w)
            progress(f"{name}: {drive_dbm:.1f} dBm available, {level.output_dbm:.2f} dBm out, "
                     f"reading {1e3 * level.reading_v:.2f} mV, tap {100 * level.tap_w / output_w:.3f}%")
            found.append(level)
        return found

    def response(self, high_dbm):
        """Settling time of the reading after the drive steps down by RESPONSE_STEP_DB."""
        period = 1.0 / FREQUENCY
        low_dbm = high_dbm - RESPONSE_STEP_DB
        times = [0.0, RESPONSE_BEFORE, RESPONSE_BEFORE + RESPONSE_AFTER]
        name, table = self.run(f"{RESPONSE_STEP_DB:g} dB step down", [high_dbm, low_dbm], times)
        time = table["time"]
        reading = table["v(vdet)"] - table["v(vref)"]

        # average over whole cycles before judging, because the filter ripples at the carrier
        width = RESPONSE_AVERAGE_CYCLES * period
        starts = np.arange(RESPONSE_BEFORE, times[-1] - width - period / 2, period)
        means = window_means(time, reading, starts, width)
        settle, final = detector.settling_time(starts + width, means, RESPONSE_BEFORE, RESPONSE_BAND)
        progress(f"{name}: {high_dbm:.1f} to {low_dbm:.1f} dBm available, reading settles to "
                 f"{1e3 * final:.2f} mV within {100 * RESPONSE_BAND:g}% in {1e9 * settle:.2f} ns")
        return settle


def write_levels(bench, levels):
    path = bench.folder / "detector_levels.txt"
    with path.open("w") as stream:
        stream.write("output_dbm reading_v\n")
        for level in levels:
            stream.write(f"{level.output_dbm:.5f} {level.reading_v:.7e}\n")
    progress(f"levels: {path}")


def measure_sweep():
    bench = DetectorBench("detector")
    levels = bench.levels(SWEEP_DRIVES_DBM)
    write_levels(bench, levels)

    # response from the level nearest the top of the range
    top = min(zip(SWEEP_DRIVES_DBM, levels), key=lambda pair: abs(pair[1].output_dbm - RANGE_DBM[1]))
    settle = bench.response(top[0])

    # Judge the range up to the output at the rated input where the amplifier saturates below
    # its top. range_top_dbm says how far the range reached.
    top_dbm = max(level.output_dbm for level in levels)
    high_dbm = min(RANGE_DBM[1], top_dbm)
    if top_dbm < RANGE_DBM[1]:
        progress(f"the output reaches {top_dbm:.2f} dBm at the rated input, so the range is judged "
                 f"to there, short of {RANGE_DBM[1]:g} dBm")
    errors = detector.reading_errors(levels, LAW, ERROR_DBM[0], min(ERROR_DBM[1], high_dbm))
    for end in (ERROR_DBM[0], min(ERROR_DBM[1], high_dbm)):
        errors.append((end, detector.error_at(levels, LAW, end)))
    for output_dbm, error in errors:
        progress(f"{output_dbm:.2f} dBm out reads {output_dbm + error:.2f} dBm")
    return {
        "range_top_dbm": top_dbm,
        "slope_min_mv_db": detector.slope_min(levels, RANGE_DBM[0], high_dbm),
        "reading_error_db": max(abs(error) for _, error in errors),
        "tap_loss_pct": detector.tap_loss_pct(levels, RANGE_DBM[0], high_dbm),
        "response_ns": 1e9 * settle,
        "reading_5dbm_mv": 1e3 * float(np.interp(5.0, [level.output_dbm for level in levels],
                                                 [level.reading_v for level in levels])),
    }


def measure_match():
    bench = DetectorBench("match")
    levels = bench.levels(MATCH_DRIVES_DBM)
    error = detector.error_at(levels, LAW, MATCH_DBM)
    progress(f"{MATCH_DBM:g} dBm out reads {MATCH_DBM + error:.2f} dBm")
    return {"error_0dbm_db": abs(error)}


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--match", action="store_true", help="read at 0 dBm out only, for mismatch runs")
    arguments = parser.parse_args()
    if arguments.match:
        sys.exit(report.emit("detector_match", measure_match))
    sys.exit(report.emit("detector", measure_sweep))
