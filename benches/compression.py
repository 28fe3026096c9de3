#!/usr/bin/env python3
# Gain compression at 5 dBm output

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path
from string import Template

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import netlist, report, spice, stress  # noqa: E402
from measure.drive_search import SearchError, secant_search  # noqa: E402
from measure.waveform import (  # noqa: E402
    MeasurementError, cycle_mean, dbm, fundamental, read_table, watts)

FREQUENCY = 24.125e9
SOURCE_OHMS = 50.0
LOAD_OHMS = 50.0
SETTLE_TIME = 15e-9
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
TOP = ROOT / "circuits" / "epicascode.spice"
CORE = "epicascode_core"
STAGE_PORTS = {"stage1": "c1", "stage2": "c2"}


def progress(message):
    print(message, file=sys.stderr, flush=True)


@dataclass
class Point:
    drive_dbm: float
    output_dbm: float
    gain_db: float
    delivered_dbm: float
    supply_w: float
    stress: dict


class Fixture:
    """The 50 ohm testbench around epicascode, one transient per drive level."""

    def __init__(self, prefix, top=TOP):
        self.prefix = prefix
        self.top = Path(top).resolve()
        self.header = Path(self._environment("SIGNOFF_HEADER"))
        self.netlist = Path(self._environment("SIGNOFF_NETLIST"))
        self.folder = Path(self._environment("SIGNOFF_DIR"))
        self.folder.mkdir(parents=True, exist_ok=True)
        self.environment = spice.prepare(self.folder)
        self.count = 0

        # list the HBTs, the netlist's cells first as ngspice keeps them
        subcircuits = netlist.read_subcircuits([self.netlist, self.top])
        instances = {}
        self.devices = netlist.flatten_hbts(
            subcircuits, "epicascode", "xdut", ["rf_in", "rf_out", "iref", "vcc", "0"], instances)

        # find each stage's collector net at the core's ports
        cores = [mapping for name, mapping in instances.values() if name == CORE]
        if len(cores) != 1:
            raise MeasurementError(f"{len(cores)} instances of {CORE}, expected one")
        self.stage_collectors = {stage: cores[0][port] for stage, port in STAGE_PORTS.items()}
        progress(f"{len(self.devices)} HBTs: "
                 f"{sum(d.role == 'ce' for d in self.devices)} CE, "
                 f"{sum(d.role == 'cb' for d in self.devices)} CB")

        nodes = {"rf_in", "rf_out", "src", "vsup"}
        for device in self.devices:
            nodes.update((device.collector, device.base, device.emitter))
        nodes.discard("0")
        self.vectors = [f"v({node})" for node in sorted(nodes)] + ["i(vsupply)"]

    @staticmethod
    def _environment(name):
        value = os.environ.get(name)
        if not value:
            raise MeasurementError(f"{name} is not set")
        return value

    def point(self, drive_dbm):
        self.count += 1
        name = f"{self.prefix}{self.count}"
        period = 1.0 / FREQUENCY
        amplitude = math.sqrt(8 * SOURCE_OHMS * watts(drive_dbm))

        # write and run the deck
        deck = self.folder / f"{name}.sp"
        data = self.folder / f"{name}.txt"
        deck.write_text(Template(TEMPLATE.read_text()).substitute(
            drive=f"{drive_dbm:.3f}",
            header=self.header.resolve(),
            netlist=self.netlist.resolve(),
            top=self.top,
            amplitude=f"{amplitude:.6e}",
            frequency=f"{FREQUENCY:.6e}",
            source_ohms=f"{SOURCE_OHMS:g}",
            load_ohms=f"{LOAD_OHMS:g}",
            vectors=" ".join(self.vectors),
            step=f"{period / STEPS_PER_CYCLE:.6e}",
            stop=f"{SETTLE_TIME + (CYCLES + 0.5) * period:.6e}",
            data=data.name))
        if data.exists():
            data.unlink()
        spice.run(deck, self.environment)
        table = read_table(data, self.vectors)
        data.unlink()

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
            stress=stress.peak_stress(table, self.devices))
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

    unheld = [d for d in devices if d.role != "cb"]
    common_base = [d for d in devices if d.role == "cb"]
    figures = {
        "ce_vce_max_v": pick("vce_max", unheld),
        "cb_vcb_max_v": pick("vcb_max", common_base),
        "vce_max_v": pick("vce_max", devices),
        "vcb_max_v": pick("vcb_max", devices),
    }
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


def measure_compression(fixture):
    # small-signal reference
    reference = fixture.small_signal()
    small_signal_gain = reference.gain_db

    # search the drive for 5 dBm out
    def measure(drive_dbm):
        result = fixture.point(drive_dbm)
        return result.output_dbm, result

    found, _ = secant_search(
        measure, TARGET_DBM, TARGET_DBM - small_signal_gain, first_slope=1.0,
        tolerance=TOLERANCE_DB, max_points=MAX_POINTS, report=progress)
    final = found.result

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
