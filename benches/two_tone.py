#!/usr/bin/env python3
# Two-tone OIP3 of the transistors beside the model's

import importlib.util
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import report  # noqa: E402
from measure.testbench import AmplifierBench, TOP, progress  # noqa: E402
from measure.waveform import MeasurementError  # noqa: E402
from model import amplifier  # noqa: E402

# Load the model bench under another name, because benches/model.py shares its name with the package.
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model_bench)

FREQUENCY = amplifier.CENTER_FREQUENCY
SPACING = amplifier.TONE_SPACING
SOURCE_OHMS = 50.0
LOAD_OHMS = 50.0
STEPS_PER_CYCLE = model_bench.STEPS_PER_CYCLE

# Two drive levels per tone, in dBm available, 4 dB apart so the IM3 slope can be checked. At
# -30 dBm a tone the peak envelope is -24 dBm, where one tone compresses by 0.1 dB.
TONE_DBM = (-30.0, -26.0)

# Measure over one beat period (10 ns) after 1 ns of settling, as the model bench's steps settle.
SETTLE_TIME = 1e-9
WINDOW = 1 / SPACING

# Offsets from the carrier harmonics, in half spacings, that the least-squares fit takes in: odd
# offsets around f0 and 3 f0, even ones around DC and 2 f0.
OFFSETS = {0: (2, 4, 6), 1: (-7, -5, -3, -1, 1, 3, 5, 7), 2: (-6, -4, -2, 0, 2, 4, 6),
           3: (-7, -5, -3, -1, 1, 3, 5, 7)}
SLOPE_LIMITS = (2.5, 3.5)

TEMPLATE = ROOT / "benches" / "two_tone.sp.in"


def spectrum(time, values, start, stop):
    """Amplitudes of the listed tones by least squares over [start, stop], keyed by frequency."""
    inside = (time >= start) & (time <= stop)
    sample_time, sample = time[inside] - start, values[inside]
    frequencies = [0.0]
    for harmonic, offsets in OFFSETS.items():
        frequencies += [harmonic * FREQUENCY + offset * SPACING / 2 for offset in offsets]
    if sample.size < 4 * len(frequencies):
        raise MeasurementError(f"{sample.size} samples for {len(frequencies)} tones")
    columns = [np.ones_like(sample_time)]
    for frequency in frequencies[1:]:
        phase = 2 * np.pi * frequency * sample_time
        columns += [np.cos(phase), np.sin(phase)]
    basis = np.column_stack(columns)
    coefficients, _, rank, _ = np.linalg.lstsq(basis, sample, rcond=None)
    if rank < basis.shape[1]:
        raise MeasurementError("two-tone fit is singular")
    amplitudes = np.hypot(coefficients[1::2], coefficients[2::2])
    return dict(zip(frequencies[1:], amplitudes))


class TwoTone(AmplifierBench):
    """epicascode between 50 ohm ports, driven by two tones 100 MHz apart around 24.125 GHz."""

    def __init__(self, prefix="two_tone", top=TOP):
        super().__init__(prefix, top, extra_nodes=("rf_in", "rf_out", "src"))
        self.vectors = ["v(rf_out)"]

    def point(self, tone_dbm):
        emf = math.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (tone_dbm / 10))
        lower, upper = FREQUENCY - SPACING / 2, FREQUENCY + SPACING / 2
        name, table = self.simulate(
            TEMPLATE,
            tone=f"{tone_dbm:g}",
            spacing=f"{SPACING / 1e6:g} MHz",
            amplitude=f"{emf:.6e}",
            lower=f"{lower:.6e}",
            upper=f"{upper:.6e}",
            source_ohms=f"{SOURCE_OHMS:g}",
            load_ohms=f"{LOAD_OHMS:g}",
            step=f"{1 / FREQUENCY / STEPS_PER_CYCLE:.6e}",
            stop=f"{SETTLE_TIME + WINDOW:.6e}")

        # read tones and third-order products at the load
        amplitudes = spectrum(table["time"], table["v(rf_out)"], SETTLE_TIME, SETTLE_TIME + WINDOW)

        def load_dbm(frequency):
            return amplifier.power_dbm(amplifier.load_wave(amplitudes[frequency], LOAD_OHMS))

        tones = [load_dbm(lower), load_dbm(upper)]
        products = [load_dbm(lower - SPACING), load_dbm(upper + SPACING)]
        intercepts = [tone + (tone - product) / 2 for tone, product in zip(tones, products)]
        progress(f"{name}: {tone_dbm:g} dBm a tone, tones {tones[0]:.3f} and {tones[1]:.3f} dBm, "
                 f"IM3 {products[0]:.3f} and {products[1]:.3f} dBm, "
                 f"OIP3 {intercepts[0]:.3f} and {intercepts[1]:.3f} dBm")
        return tones, products, intercepts


def measure_two_tone():
    # transistors
    bench = TwoTone()
    points = [bench.point(tone) for tone in TONE_DBM]
    slope = (np.mean(points[1][1]) - np.mean(points[0][1])) / (TONE_DBM[1] - TONE_DBM[0])
    progress(f"IM3 slope {slope:.3f} dB/dB from {TONE_DBM[0]:g} to {TONE_DBM[1]:g} dBm a tone")
    if not SLOPE_LIMITS[0] <= slope <= SLOPE_LIMITS[1]:
        raise MeasurementError(f"IM3 slope {slope:.2f} dB/dB is not near 3, so the products "
                               "are not third-order")

    # model
    model = model_bench.measure_model(model_bench.ModelBench())
    return {
        "oip3_dbm": float(np.mean(points[0][2])),
        "oip3_upper_drive_dbm": float(np.mean(points[1][2])),
        "im3_slope": slope,
        "model_oip3_dbm": model["oip3_dbm"],
    }


if __name__ == "__main__":
    sys.exit(report.emit("two_tone", measure_two_tone))
