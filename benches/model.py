#!/usr/bin/env python3
# Amplifier model fit

import math
import sys
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import report, spice  # noqa: E402
from measure.testbench import AmplifierBench, CONTROLS, TOP, progress  # noqa: E402
from measure.waveform import MeasurementError, harmonics, read_table  # noqa: E402
from model import amplifier  # noqa: E402

FREQUENCY = amplifier.CENTER_FREQUENCY
SOURCE_OHMS = 50.0
LOAD_OHMS = 50.0

# S21 grid, 18 to 30 GHz in 1 GHz steps, which leaves 24.125 GHz out
GRID_START = 18e9
GRID_STOP = 30e9
GRID_POINTS = 13

# Drive levels, as the output in dBm that the band-pass fit's gain at 24.125 GHz would give. Compression
# follows the output level more than the drive, so the levels reach a similar depth at every corner.
# At tt (S21 17.5 dB) the top level is -4.5 dBm available, 2.8 dB of compression.
LINEAR_OUTPUT_DBM = (-15.0, -1.0, 3.0, 6.0, 8.0, 9.5, 11.0, 12.0, 13.0)

# Shift the levels down together so the top drive stays at or under 0 dBm available, 4.5 dB above
# the tt top. A broken circuit with little gain would otherwise ask for volts at the input.
MAX_DRIVE_DBM = 0.0

# Hold every level 24 cycles (1 ns), measured over the last 8. On the schematic at tt the output
# settled within 0.003 dB and 0.06 degrees of a 2.5 ns hold at every level up to 4 dB of compression.
HOLD_CYCLES = 24
EDGE_CYCLES = 2
WINDOW_CYCLES = 8

# Take 80 steps a cycle, as the compression bench does, for a gain within 0.07 dB of the AC S21.
STEPS_PER_CYCLE = 80

# The two halves of a step's window must agree this closely, or the step has not settled and is dropped.
SETTLE_DB = 0.02
SETTLE_DEGREES = 0.25
MAX_COMPRESSION_DB = 3.0

# Fit order 5. On the extracted core at tt a cubic missed the steps by up to 0.11 dB and 0.7 degrees,
# and order 5 by 0.06 dB and 0.4 degrees. Order 7 fitted to 0.02 dB, but its cubic term put OIP3 at
# 22.0 dBm against 19.9 dBm from a two-tone run of the transistors (order 5: 19.5 dBm).
ORDER = 5

SPARAM_TEMPLATE = ROOT / "benches" / "model_sparam.sp.in"
STEPS_TEMPLATE = ROOT / "benches" / "model_steps.sp.in"
SPARAM_COLUMNS = ["frequency", "s21_real", "s21_imag"]


@dataclass
class Step:
    drive_dbm: float
    incident: float
    output: complex
    compression_db: float
    drift_db: float
    drift_degrees: float

    @property
    def settled(self):
        return abs(self.drift_db) <= SETTLE_DB and abs(self.drift_degrees) <= SETTLE_DEGREES


def read_sparameters(path, frequencies):
    """Read S21 from an ngspice wrdata table of frequency, s21_real and s21_imag."""
    table = read_table(path, SPARAM_COLUMNS[1:], scale="frequency", minimum_rows=1)
    frequencies = np.asarray(frequencies, dtype=float)
    if table["frequency"].size != frequencies.size:
        raise MeasurementError(f"{path}: {table['frequency'].size} frequencies, expected {frequencies.size}")
    if np.any(np.abs(table["frequency"] - frequencies) > 1e-6 * frequencies):
        raise MeasurementError(f"{path}: frequencies {table['frequency']} differ from {frequencies}")
    return table["s21_real"] + 1j * table["s21_imag"]


def envelope_points(drives_dbm, period):
    """PWL corners of the EMF envelope: each level held, then a ramp of EDGE_CYCLES to the next."""
    points = []
    for index, drive in enumerate(drives_dbm):
        emf = math.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (drive / 10))
        start = index * HOLD_CYCLES * period
        points.append((start + (EDGE_CYCLES * period if index else 0.0), emf))
        points.append((start + HOLD_CYCLES * period, emf))
    return points


def drive_levels(gain_db):
    """Available drive in dBm for each of LINEAR_OUTPUT_DBM at the given small-signal gain."""
    shift = max(0.0, LINEAR_OUTPUT_DBM[-1] - gain_db - MAX_DRIVE_DBM)
    if shift:
        progress(f"S21 of {gain_db:.2f} dB would need {LINEAR_OUTPUT_DBM[-1] - gain_db:.2f} dBm; "
                 f"levels lowered by {shift:.2f} dB")
    return [round(level - gain_db - shift, 2) for level in LINEAR_OUTPUT_DBM]


class ModelBench(AmplifierBench):
    """epicascode between 50 ohm ports, for S21 and a stepped drive at 24.125 GHz."""

    def __init__(self, prefix="model", top=TOP):
        super().__init__(prefix, top, extra_nodes=("rf_in", "rf_out", "src"))
        self.vectors = ["v(src)", "v(rf_out)"]

    def write_deck(self, template, outputs, **values):
        """Write one deck from the template; each of `outputs` names a data file NAME_OUTPUT.txt."""
        self.count += 1
        name = f"{self.prefix}{self.count}"
        deck = self.folder / f"{name}.sp"
        paths = {output: self.folder / f"{name}_{output}.txt" for output in outputs}
        deck.write_text(Template(Path(template).read_text()).substitute(
            header=self.header.resolve(),
            netlist=self.netlist.resolve(),
            top=self.top,
            controls=CONTROLS,
            **{f"{output}_data": path.name for output, path in paths.items()},
            **values))
        for path in paths.values():
            if path.exists():
                path.unlink()
        return name, deck, paths

    def sparameters(self, frequencies):
        """S21 at evenly spaced frequencies, from an ngspice run of its own."""
        name, deck, paths = self.write_deck(
            SPARAM_TEMPLATE, ("s21",),
            source_ohms=f"{SOURCE_OHMS:g}",
            load_ohms=f"{LOAD_OHMS:g}",
            points=len(frequencies),
            start=f"{frequencies[0]:.6e}",
            stop=f"{frequencies[-1]:.6e}")
        spice.run(deck, self.environment)
        return name, read_sparameters(paths["s21"], frequencies)

    def grid(self):
        """S21 on the grid that the band-pass pair is fitted to."""
        frequencies = np.linspace(GRID_START, GRID_STOP, GRID_POINTS)
        name, grid = self.sparameters(frequencies)
        progress(f"{name}: S21 {20 * np.log10(np.abs(grid)).min():.2f} to "
                 f"{20 * np.log10(np.abs(grid)).max():.2f} dB from {GRID_START / 1e9:g} to "
                 f"{GRID_STOP / 1e9:g} GHz")
        return frequencies, grid

    def reference(self):
        """S21 at 24.125 GHz for the agreement check.

        It comes from a separate ngspice run whose result no fit sees, so that the check
        compares the transient's c1 with an AC figure the model was not built from.
        """
        name, s21 = self.sparameters([FREQUENCY])
        progress(f"{name}: S21 {20 * math.log10(abs(s21[0])):.3f} dB at {FREQUENCY / 1e9:.3f} GHz")
        return s21[0]

    def stepped(self, drives_dbm):
        """The complex output wave of every drive level, referred to the source's phase."""
        period = 1 / FREQUENCY
        points = envelope_points(drives_dbm, period)
        stop = points[-1][0] + period / 2
        name, table = self.simulate(
            STEPS_TEMPLATE,
            envelope=" ".join(f"{time:.6e} {value:.6e}" for time, value in points),
            frequency=f"{FREQUENCY:.6e}",
            source_ohms=f"{SOURCE_OHMS:g}",
            load_ohms=f"{LOAD_OHMS:g}",
            step=f"{period / STEPS_PER_CYCLE:.6e}",
            stop=f"{stop:.6e}")
        time = table["time"]

        def phasor(vector, start, cycles):
            return harmonics(time, table[vector], FREQUENCY, start, cycles)[1]

        steps = []
        half = WINDOW_CYCLES // 2
        for index, drive in enumerate(drives_dbm):
            end = (index + 1) * HOLD_CYCLES * period
            start = end - WINDOW_CYCLES * period

            # measure the source and the output over the window
            source = phasor("v(src)", start, WINDOW_CYCLES)
            emf = points[2 * index][1]
            if abs(abs(source) - emf) > 1e-3 * emf:
                raise MeasurementError(
                    f"{name}: source reads {abs(source):.4e} V at {drive} dBm, set to {emf:.4e} V")
            reference = source.conjugate() / abs(source)
            incident = amplifier.source_wave(abs(source), SOURCE_OHMS)
            output = amplifier.load_wave(phasor("v(rf_out)", start, WINDOW_CYCLES), LOAD_OHMS) * reference

            # compare the window's halves
            early = phasor("v(rf_out)", start, half) * phasor("v(src)", start, half).conjugate()
            late = phasor("v(rf_out)", start + half * period, half) * \
                phasor("v(src)", start + half * period, half).conjugate()
            drift = late / early
            gain_db = 20 * math.log10(abs(output / incident))
            small_signal_db = 20 * math.log10(abs(steps[0].output / steps[0].incident)) if steps else gain_db
            step = Step(drive, incident, output, small_signal_db - gain_db,
                        20 * math.log10(abs(drift)), math.degrees(np.angle(drift)))
            steps.append(step)
            progress(f"{name}: {drive:.2f} dBm available, {amplifier.power_dbm(output):.3f} dBm out, "
                     f"gain {gain_db:.3f} dB at {math.degrees(np.angle(output)):.2f} deg, "
                     f"compression {step.compression_db:.3f} dB, "
                     f"drift {step.drift_db:+.4f} dB {step.drift_degrees:+.3f} deg")
        return steps


def usable_steps(steps):
    """The settled steps below MAX_COMPRESSION_DB, up to the first that reaches it.

    Where too few have settled, as with a starved bias that is still moving, the unsettled ones
    below MAX_COMPRESSION_DB are kept as well and the log says so.
    """
    if not steps[0].settled:
        raise MeasurementError(
            f"small-signal step has not settled: drift {steps[0].drift_db:+.4f} dB "
            f"{steps[0].drift_degrees:+.3f} deg")
    below = []
    for step in steps:
        if step.compression_db >= MAX_COMPRESSION_DB:
            dropped = [f"{later.drive_dbm:g}" for later in steps[steps.index(step):]]
            progress(f"dropped {', '.join(dropped)} dBm: {step.drive_dbm:g} dBm compresses by "
                     f"{step.compression_db:.2f} dB, not below {MAX_COMPRESSION_DB:g} dB")
            break
        below.append(step)
    needed = (ORDER + 1) // 2 + 2
    kept = [step for step in below if step.settled]
    for step in below:
        if not step.settled:
            progress(f"{step.drive_dbm:g} dBm not settled: drift {step.drift_db:+.4f} dB "
                     f"{step.drift_degrees:+.3f} deg")
    if len(kept) < needed:
        progress(f"only {len(kept)} steps settled, so the fit takes all {len(below)} below "
                 f"{MAX_COMPRESSION_DB:g} dB of compression")
        kept = below
    if len(kept) < needed:
        raise MeasurementError(f"{len(kept)} usable steps, at least {needed} needed for the fit")
    return kept


def write_points(path, steps):
    """The fitted steps as complex input and output waves, for the datasheet's plots."""
    rows = [(step.incident.real, step.incident.imag, step.output.real, step.output.imag) for step in steps]
    np.savetxt(path, rows, delimiter=",", fmt="%.9g",
               header="incident_real,incident_imag,output_real,output_imag", comments="")


def fit_band(frequencies, grid):
    """Fit the band-pass pair to the S21 grid."""
    try:
        band, error_db = amplifier.fit_band_pass(frequencies, grid)
    except amplifier.FitError as error:
        raise MeasurementError(f"band-pass fit: {error}") from None
    progress(f"band-pass fit: {band.describe()}, RMS error {error_db:.4f} dB")
    return band


def fit_envelope(steps):
    """Fit the polynomial to the steps."""
    try:
        envelope, error_db, error_degrees = amplifier.fit_polynomial(
            [step.incident for step in steps], [step.output for step in steps], ORDER)
    except amplifier.FitError as error:
        raise MeasurementError(f"polynomial fit: {error}") from None
    progress(f"polynomial fit: {envelope.describe()} (sqrt(W) units), "
             f"worst error {error_db:.4f} dB, {error_degrees:.3f} deg")
    return envelope


def measure_model(bench):
    # fit the band-pass pair
    band = fit_band(*bench.grid())

    # step the drive and fit the polynomial
    steps = usable_steps(bench.stepped(drive_levels(float(band.gain_db(FREQUENCY)))))
    top = steps[-1]
    progress(f"fit uses {len(steps)} steps up to {top.drive_dbm:g} dBm, "
             f"{top.compression_db:.3f} dB compression")
    model = amplifier.Amplifier(band, fit_envelope(steps))
    write_points(bench.folder / "model_points.csv", steps)

    # check the model against S21 from its own AC run
    reference = bench.reference()
    try:
        figures = {
            "oip3_dbm": model.oip3_dbm(),
            "gain_error_db": model.gain_error_db(reference),
        }
        interpolation_db = amplifier.gain_error_db(band.response(FREQUENCY), reference)
    except amplifier.FitError as error:
        raise MeasurementError(f"model: {error}") from None
    progress(f"c1 {model.gain_db():.3f} dB, S21 {20 * math.log10(abs(reference)):.3f} dB at "
             f"{FREQUENCY / 1e9:.3f} GHz, {figures['gain_error_db']:.3f} dB apart")
    progress(f"band-pass fit {float(band.gain_db(FREQUENCY)):.3f} dB at {FREQUENCY / 1e9:.3f} GHz, "
             f"{interpolation_db:.3f} dB of interpolation error")

    # P1dB has no row, so a polynomial that expands instead is logged and leaves it out
    try:
        figures["p1db_dbm"] = model.p1db_dbm()
    except amplifier.FitError as error:
        progress(f"no P1dB: {error}")
    if "p1db_dbm" in figures and top.compression_db < 1.0:
        progress(f"P1dB lies above the top step ({top.compression_db:.2f} dB compression), "
                 "so the polynomial extrapolates it")
    return figures


if __name__ == "__main__":
    sys.exit(report.emit("model", lambda: measure_model(ModelBench())))
