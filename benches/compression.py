#!/usr/bin/env python3
# Gain compression at 5 dBm output

import math
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import report, stress  # noqa: E402
from measure.drive_search import secant_search  # noqa: E402
from measure.testbench import TOP, AmplifierBench, progress  # noqa: E402
from measure.waveform import MeasurementError, cycle_mean, dbm, fundamental, watts  # noqa: E402

FREQUENCY = 24.125e9
SOURCE_OHMS = 50.0
LOAD_OHMS = 50.0
# Measure 3 ns after the drive starts. The bias settles within 1% in 1.3 ns (recovery bench), and
# 15 ns read within 0.0015 dB of 3 ns at all four corners.
SETTLE_TIME = 3e-9
CYCLES = 10

# Take 80 steps a cycle. Gear integration damps the tuned networks and reads
# the gain 0.33 dB under the AC S21 at 40 steps, 0.07 dB under at 80.
STEPS_PER_CYCLE = 80

SMALL_SIGNAL_DBM = -50.0
REFERENCE_CEILING_DBM = -15.0
TARGET_DBM = 5.0
TOLERANCE_DB = 0.05
MAX_POINTS = 4

TEMPLATE = ROOT / "benches" / "compression_point.sp.in"
STAGE_PORTS = {"stage1": "c1", "stage2": "c2"}


@dataclass
class Point:
    drive_dbm: float
    output_dbm: float
    gain_db: float
    delivered_dbm: float
    supply_w: float
    stress: dict
    table: dict = None


class Fixture(AmplifierBench):
    """The 50 ohm testbench around epicascode, one transient per drive level."""

    def __init__(self, prefix, top=TOP):
        super().__init__(prefix, top, extra_nodes=("rf_in", "rf_out", "src", "vsup"))
        self.stage_collectors = {stage: self.core_ports[port] for stage, port in STAGE_PORTS.items()}

    def point(self, drive_dbm):
        period = 1.0 / FREQUENCY
        amplitude = math.sqrt(8 * SOURCE_OHMS * watts(drive_dbm))
        name, table = self.simulate(
            TEMPLATE,
            drive=f"{drive_dbm:.3f}",
            amplitude=f"{amplitude:.6e}",
            frequency=f"{FREQUENCY:.6e}",
            source_ohms=f"{SOURCE_OHMS:g}",
            load_ohms=f"{LOAD_OHMS:g}",
            step=f"{period / STEPS_PER_CYCLE:.6e}",
            stop=f"{SETTLE_TIME + (CYCLES + 0.5) * period:.6e}")

        # measure output, input and supply over whole cycles
        time = table["time"]

        def phasor(vector):
            return fundamental(time, table[vector], FREQUENCY, SETTLE_TIME, CYCLES)

        output = phasor("v(rf_out)")
        output_w = abs(output) ** 2 / (2 * LOAD_OHMS)
        source = phasor("v(src)")
        if abs(abs(source) - amplitude) > 1e-3 * amplitude:
            raise MeasurementError(
                f"{name}: source reads {abs(source):.4e} V, set to {amplitude:.4e} V")
        terminal = phasor("v(rf_in)")
        current = (source - terminal) / SOURCE_OHMS
        delivered_w = 0.5 * (terminal * current.conjugate()).real
        supply_w = -cycle_mean(time, table["v(vsup)"] * table["i(vsupply)"],
                               FREQUENCY, SETTLE_TIME, CYCLES)
        if not supply_w > 0:
            raise MeasurementError(f"{name}: supply delivers {supply_w} W")

        result = Point(
            drive_dbm=drive_dbm,
            output_dbm=dbm(output_w),
            gain_db=dbm(output_w) - drive_dbm,
            delivered_dbm=dbm(delivered_w),
            supply_w=supply_w,
            stress=stress.peak_stress(table, self.devices),
            table=table)
        progress(f"{name}: {drive_dbm:.3f} dBm available, {result.output_dbm:.3f} dBm out, "
                 f"gain {result.gain_db:.3f} dB, supply {1e3 * supply_w:.2f} mW")
        return result

    def small_signal(self):
        reference = self.point(SMALL_SIGNAL_DBM)
        if reference.output_dbm >= REFERENCE_CEILING_DBM:
            raise MeasurementError(
                f"small-signal output {reference.output_dbm:.2f} dBm is not below "
                f"{REFERENCE_CEILING_DBM} dBm, so the reference is compressed")
        return reference


def stress_figures(point, devices, stage_collectors):
    """Worst peak VCE and VCB over the HBTs, by role and stage."""
    def pick(key, chosen, highest=True):
        name, value = stress.worst(
            {device.name: point.stress[device.name][key] for device in chosen}, highest)
        return value, name

    common_base = [d for d in devices if d.role == "cb"]
    figures = stress.rated_stress(point.stress, devices)
    figures["vce_max_v"] = pick("vce_max", devices)
    figures["vcb_max_v"] = pick("vcb_max", devices)
    for stage, collector in stage_collectors.items():
        chosen = [d for d in common_base if d.collector == collector]
        if not chosen:
            raise MeasurementError(f"no CB device on {collector}")
        figures[f"{stage}_cb_vcb_min_v"] = pick("vcb_min", chosen, highest=False)

        # the CE devices under this stage's CB devices
        below = [d for d in devices if d.role == "ce" and d.collector in {cb.emitter for cb in chosen}]
        if not below:
            raise MeasurementError(f"no CE device under the CB devices on {collector}")
        figures[f"{stage}_ce_vcb_min_v"] = pick("vcb_min", below, highest=False)
    return figures


def search_output(fixture):
    """Small-signal gain and the point within TOLERANCE_DB of TARGET_DBM out."""
    reference = fixture.small_signal()
    small_signal_gain = reference.gain_db

    # search the drive for 5 dBm out
    def measure(drive_dbm):
        result = fixture.point(drive_dbm)
        return result.output_dbm, result

    found, _ = secant_search(
        measure, TARGET_DBM, TARGET_DBM - small_signal_gain, first_slope=1.0,
        tolerance=TOLERANCE_DB, max_points=MAX_POINTS, report=progress)
    return small_signal_gain, found.result


def measure_compression(fixture):
    small_signal_gain, final = search_output(fixture)

    # collect the figures
    figures = {
        "compression_db": small_signal_gain - final.gain_db,
        "output_dbm": final.output_dbm,
        "input_dbm": final.drive_dbm,
        "small_signal_gain_db": small_signal_gain,
    }
    stress_table = stress_figures(final, fixture.devices, fixture.stage_collectors)
    for figure, (value, device) in stress_table.items():
        progress(f"{figure}: {value:.3f} V at {device}")
        figures[figure] = value
    return figures


if __name__ == "__main__":
    sys.exit(report.emit("compression", lambda: measure_compression(Fixture("compression"))))
