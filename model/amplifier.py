# Quasi-memoryless amplifier model

"""Gain against frequency and AM-AM/AM-PM of epicascode.

Signals are complex envelopes of power waves in 50 ohm, as peak values in
sqrt(W). The input x is the wave a source of 50 ohm offers, so its available
power is |x|^2 / 2. The output y is the wave into a 50 ohm load, so the power
delivered to the load is |y|^2 / 2. With these waves the small-signal gain y/x
is S21.

Small-signal gain against frequency, two second-order band-pass sections:

    G(f) = G0 exp(-j 2 pi f tau) H1(f) H2(f)
    Hk(f) = 1 / (1 + j Qk (f/fk - fk/f))

Large-signal envelope at the carrier, an odd complex polynomial:

    y = (c1 + c3 |x|^2 + c5 |x|^4) x
"""

import cmath
import math
from dataclasses import dataclass

import numpy as np

CENTER_FREQUENCY = 24.125e9
REFERENCE_OHMS = 50.0
TONE_SPACING = 100e6


class FitError(ValueError):
    pass


# Power conventions

def power_dbm(amplitude):
    """Power of a wave of peak amplitude |amplitude| sqrt(W), in dBm."""
    power = abs(amplitude) ** 2 / 2
    if not power > 0:
        raise FitError(f"amplitude {amplitude} has no power in dBm")
    return 10 * math.log10(power / 1e-3)


def amplitude(power):
    """Peak wave amplitude in sqrt(W) of a power in dBm, or of an array of them."""
    value = np.sqrt(2e-3 * 10 ** (np.asarray(power, dtype=float) / 10))
    return float(value) if value.ndim == 0 else value


def source_wave(emf, ohms=REFERENCE_OHMS):
    """Incident wave of a source of peak EMF `emf` volts behind `ohms`: available power emf^2 / 8R."""
    return emf / (2 * math.sqrt(ohms))


def load_wave(voltage, ohms=REFERENCE_OHMS):
    """Wave into a load of `ohms` with peak voltage `voltage` across it: power |v|^2 / 2R."""
    return voltage / math.sqrt(ohms)


# Gain against frequency

@dataclass(frozen=True)
class BandPass:
    """G(f) = G0 exp(-j 2 pi f delay) H1(f) H2(f); G0 is complex."""

    gain: complex
    centers: tuple
    qualities: tuple
    delay: float = 0.0

    def response(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        result = self.gain * np.exp(-2j * np.pi * frequency * self.delay)
        for center, quality in zip(self.centers, self.qualities):
            result = result * section(frequency, center, quality)
        return result

    def gain_db(self, frequency):
        return 20 * np.log10(np.abs(self.response(frequency)))

    def describe(self):
        sections = ", ".join(f"f{k} = {center / 1e9:.4f} GHz, Q{k} = {quality:.4f}"
                             for k, (center, quality)
                             in enumerate(zip(self.centers, self.qualities), start=1))
        return (f"|G0| = {20 * math.log10(abs(self.gain)):.4f} dB, "
                f"arg G0 = {math.degrees(cmath.phase(self.gain)):.2f} deg, "
                f"tau = {self.delay * 1e12:.3f} ps, {sections}")


def section(frequency, center, quality):
    """Hk(f) = 1 / (1 + j Qk (f/fk - fk/f))."""
    return 1 / (1 + 1j * quality * (frequency / center - center / frequency))


# Envelope nonlinearity

@dataclass(frozen=True)
class Polynomial:
    """y = (c1 + c3 |x|^2 + c5 |x|^4) x, with x and y in sqrt(W) peak."""

    c1: complex
    c3: complex
    c5: complex = 0j

    def __call__(self, x):
        x = np.asarray(x, dtype=complex)
        return self.gain(x) * x

    def gain(self, x):
        square = np.abs(np.asarray(x, dtype=complex)) ** 2
        return self.c1 + self.c3 * square + self.c5 * square ** 2

    def describe(self):
        def show(name, value):
            return f"{name} = {abs(value):.6e} at {math.degrees(cmath.phase(value)):.2f} deg"
        return ", ".join(show(name, value) for name, value
                         in (("c1", self.c1), ("c3", self.c3), ("c5", self.c5)))


@dataclass(frozen=True)
class Amplifier:
    """The polynomial at the carrier, shaped against frequency by the band-pass pair.

    y = (c1 + c3 |x|^2 + c5 |x|^4) x G(f) / G(f0), for an envelope x at the
    frequency f. The polynomial comes from the transient and G(f) from AC runs,
    so the small-signal gain at f0 is c1, not G(f0).
    """

    band: BandPass
    envelope: Polynomial

    def __call__(self, x, frequency=CENTER_FREQUENCY):
        return self.envelope(x) * self.shape(frequency)

    def shape(self, frequency):
        return self.band.response(frequency) / self.band.response(CENTER_FREQUENCY)

    def gain_db(self, frequency=CENTER_FREQUENCY):
        """Small-signal gain 20 log |c1 G(f) / G(f0)|, so 20 log |c1| at f0."""
        return float(20 * np.log10(np.abs(self.envelope.c1 * self.shape(frequency))))

    def gain_error_db(self, transistor_s21, frequency=CENTER_FREQUENCY):
        """Distance in dB of the small-signal gain from S21 of the transistors at one frequency."""
        return gain_error_db(self.envelope.c1 * self.shape(frequency), transistor_s21)

    def p1db_dbm(self):
        return p1db_dbm(self.envelope)

    def oip3_dbm(self):
        return oip3_dbm(self.envelope)


# Figures

def compression_sweep(polynomial, drives_dbm):
    """Output power in dBm against available input power in dBm, one tone."""
    return np.array([power_dbm(polynomial(amplitude(drive))) for drive in drives_dbm])


def p1db_dbm(polynomial, points=400, bisections=60):
    """Output power at 1 dB gain compression from a single-tone power sweep.

    The sweep runs from 60 dB below |c1/c3| to 20 dB above it, in input power,
    and the first drive that compresses by 1 dB is refined by bisection.
    """
    _check_polynomial(polynomial)
    scale_dbm = power_dbm(math.sqrt(abs(polynomial.c1 / polynomial.c3)))
    drives = np.linspace(scale_dbm - 60, scale_dbm + 20, points)
    small_signal_db = 20 * math.log10(abs(polynomial.c1))

    def compression(drive):
        return small_signal_db - (power_dbm(polynomial(amplitude(drive))) - drive)

    compressed = [compression(drive) >= 1.0 for drive in drives]
    if compressed[0]:
        raise FitError("the polynomial compresses by 1 dB at the smallest drive")
    if not any(compressed):
        raise FitError("the polynomial never compresses by 1 dB")
    index = compressed.index(True)
    low, high = drives[index - 1], drives[index]
    for _ in range(bisections):
        middle = (low + high) / 2
        if compression(middle) >= 1.0:
            high = middle
        else:
            low = middle
    drive = (low + high) / 2
    return power_dbm(polynomial(amplitude(drive)))


def two_tone_drive(polynomial):
    """Tone amplitude in sqrt(W) for the OIP3 extrapolation.

    Each tone is set 40 dB under the cubic intercept (|x|^2 = 1e-4 |c1/c3|) and
    further down if needed, so that |c5| |x|^2 <= 1e-4 |c3|. The c5 term then
    moves IM3 by under 0.01 dB, and the tone is compressed by under 0.003 dB.
    """
    _check_polynomial(polynomial)
    square = 1e-4 * abs(polynomial.c1 / polynomial.c3)
    if polynomial.c5 != 0:
        square = min(square, 1e-4 * abs(polynomial.c3 / polynomial.c5))
    return math.sqrt(square)


def two_tone(polynomial, tone, spacing=TONE_SPACING, samples=64):
    """Tone and IM3 output amplitudes of x(t) = A (exp(j pi df t) + exp(-j pi df t)), the larger of each pair.

    The envelope repeats every 2/df. The DFT over one repetition puts the tones
    at bins +-1 and the third-order products at bins +-3, with no leakage
    because y(t) is a trigonometric polynomial of degree 5 in pi df t.
    """
    period = 2 / spacing
    time = np.arange(samples) * period / samples
    x = tone * (np.exp(1j * np.pi * spacing * time) + np.exp(-1j * np.pi * spacing * time))
    spectrum = np.fft.fft(polynomial(x)) / samples
    tones = max(abs(spectrum[1]), abs(spectrum[-1]))
    products = max(abs(spectrum[3]), abs(spectrum[-3]))
    return tones, products


def oip3_dbm(polynomial, spacing=TONE_SPACING):
    """Output third-order intercept per tone, OIP3 = P_tone + (P_tone - P_IM3) / 2, in dBm."""
    tones, products = two_tone(polynomial, two_tone_drive(polynomial), spacing)
    if not products > 0:
        raise FitError("the polynomial gives no third-order product")
    tone_dbm = power_dbm(tones)
    return tone_dbm + (tone_dbm - power_dbm(products)) / 2


def gain_error_db(model_gain, transistor_gain):
    """|20 log |model gain| - 20 log |transistor S21||, both complex or linear at one frequency."""
    model_db = 20 * math.log10(_magnitude(model_gain, "model gain"))
    transistor_db = 20 * math.log10(_magnitude(transistor_gain, "transistor S21"))
    return abs(model_db - transistor_db)


# Fits

def fit_band_pass(frequencies, samples, iterations=200):
    """Fit G(f) to S21 samples, complex or in dB (a real array is taken as dB).

    The magnitude in dB is fitted first by Levenberg-Marquardt from a fixed set
    of starts, with fk and Qk kept positive as logarithms. For complex samples
    the phase of G0 and the delay tau then follow by linear least squares from
    the unwrapped phase that the two sections leave over. Returns the BandPass
    and the fit's RMS error in dB.
    """
    frequencies = _real_array(frequencies, "frequencies")
    samples = np.asarray(samples)
    if samples.shape != frequencies.shape:
        raise FitError(f"{samples.size} samples for {frequencies.size} frequencies")
    complex_samples = np.iscomplexobj(samples)
    if complex_samples:
        samples = samples.astype(complex)
        if not np.all(np.isfinite(samples)):
            raise FitError("S21 samples are not finite")
        if np.any(samples == 0):
            raise FitError("S21 samples hold zeros")
        magnitude_db = 20 * np.log10(np.abs(samples))
    else:
        magnitude_db = _real_array(samples, "S21 in dB")
    if frequencies.size < 7:
        raise FitError(f"{frequencies.size} samples, at least 7 needed")
    if np.any(frequencies <= 0):
        raise FitError("frequencies must be positive")
    order = np.argsort(frequencies)
    frequencies, magnitude_db, samples = frequencies[order], magnitude_db[order], samples[order]
    if np.any(np.diff(frequencies) <= 0):
        raise FitError("frequencies repeat")

    # fit the magnitude from every start
    best = None
    peak = frequencies[np.argmax(magnitude_db)]
    for stagger in (0.0, 0.03, 0.06, 0.1):
        for quality in (1.0, 2.0, 4.0, 8.0):
            start = np.array([np.max(magnitude_db), math.log(peak * (1 - stagger)), math.log(quality),
                              math.log(peak * (1 + stagger)), math.log(quality)])
            found = _levenberg_marquardt(
                lambda parameters: _magnitude_residual(parameters, frequencies, magnitude_db),
                start, iterations)
            if found is not None and (best is None or found[1] < best[1]):
                best = found
    if best is None:
        raise FitError("band-pass fit did not converge from any start")
    parameters, cost = best
    gain_db, centers, qualities = _unpack(parameters)
    ranked = np.argsort(centers)
    band = BandPass(10 ** (gain_db / 20), tuple(centers[ranked]), tuple(qualities[ranked]))
    error_db = math.sqrt(2 * cost / frequencies.size)

    # fit the phase of G0 and the delay
    if complex_samples:
        leftover = np.unwrap(np.angle(samples / band.response(frequencies)))
        basis = np.column_stack([np.ones_like(frequencies), -2 * np.pi * frequencies])
        (phase, delay), _, rank, _ = np.linalg.lstsq(basis, leftover, rcond=None)
        if rank < 2 or not (np.isfinite(phase) and np.isfinite(delay)):
            raise FitError("phase fit failed")
        band = BandPass(band.gain * cmath.exp(1j * phase), band.centers, band.qualities, float(delay))
    return band, error_db


def fit_polynomial(drives, outputs, order=5):
    """Fit y = (c1 + c3 |x|^2 + c5 |x|^4) x to (input amplitude, complex output) points.

    The fit is linear least squares on the complex gain y/x against |x|^2, so
    every point counts by its relative error and the small-signal points set c1.
    Order 3 drops c5. Returns the Polynomial and the worst error of the fitted
    gain in dB and in degrees.
    """
    if order not in (3, 5):
        raise FitError(f"order {order}: only 3 and 5 are fitted")
    drives = _real_array(drives, "input amplitudes")
    outputs = np.asarray(outputs)
    if outputs.shape != drives.shape:
        raise FitError(f"{outputs.size} outputs for {drives.size} input amplitudes")
    outputs = outputs.astype(complex)
    if not np.all(np.isfinite(outputs)):
        raise FitError("output amplitudes are not finite")
    terms = (order + 1) // 2
    if drives.size < terms + 2:
        raise FitError(f"{drives.size} points, at least {terms + 2} needed for order {order}")
    if np.any(drives <= 0) or np.any(outputs == 0):
        raise FitError("input and output amplitudes must be nonzero")

    # solve for the gain polynomial in scaled |x|^2
    gains = outputs / drives
    scale = np.max(drives) ** 2
    power = drives ** 2 / scale
    basis = np.column_stack([power ** k for k in range(terms)]).astype(complex)
    solution, _, rank, _ = np.linalg.lstsq(basis / gains[:, None], np.ones_like(gains), rcond=None)
    if rank < terms or not np.all(np.isfinite(solution)):
        raise FitError("polynomial fit is singular; the drives do not spread enough")
    coefficients = [solution[k] / scale ** k for k in range(terms)] + [0j] * (3 - terms)
    polynomial = Polynomial(*coefficients)

    fitted = polynomial.gain(drives)
    if np.any(fitted == 0):
        raise FitError("fitted gain passes through zero")
    ratio = fitted / gains
    error_db = float(np.max(np.abs(20 * np.log10(np.abs(ratio)))))
    error_degrees = float(np.max(np.abs(np.degrees(np.angle(ratio)))))
    return polynomial, error_db, error_degrees


def _levenberg_marquardt(residual, start, iterations, damping=1e-3, step=1e-6):
    """Minimise sum(r^2)/2 over a fixed count of iterations; None unless it converged."""
    parameters = np.array(start, dtype=float)
    errors = residual(parameters)
    cost = 0.5 * float(errors @ errors)
    converged = False
    for _ in range(iterations):
        jacobian = np.empty((errors.size, parameters.size))
        for column in range(parameters.size):
            shifted = parameters.copy()
            shifted[column] += step
            jacobian[:, column] = (residual(shifted) - errors) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ errors
        if not (np.all(np.isfinite(normal)) and np.all(np.isfinite(gradient))):
            return None
        try:
            change = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
        except np.linalg.LinAlgError:
            return None
        trial = parameters + change
        trial_errors = residual(trial)
        trial_cost = 0.5 * float(trial_errors @ trial_errors)
        if np.isfinite(trial_cost) and trial_cost < cost:
            settled = cost - trial_cost <= 1e-12 * (1 + cost) and np.max(np.abs(change)) < 1e-8
            parameters, errors, cost = trial, trial_errors, trial_cost
            damping = max(damping / 10, 1e-12)
            if settled:
                converged = True
                break
        else:
            damping *= 10
            if damping > 1e12:
                converged = np.max(np.abs(gradient)) < 1e-6 * (1 + cost)
                break
    if not converged or not np.isfinite(cost):
        return None
    return parameters, cost


def _magnitude_residual(parameters, frequencies, magnitude_db):
    gain_db, centers, qualities = _unpack(parameters)
    model = np.full_like(frequencies, gain_db)
    for center, quality in zip(centers, qualities):
        model -= 10 * np.log10(1 + (quality * (frequencies / center - center / frequencies)) ** 2)
    return model - magnitude_db


def _unpack(parameters):
    with np.errstate(over="ignore"):
        centers = np.exp(parameters[[1, 3]])
        qualities = np.exp(parameters[[2, 4]])
    return parameters[0], centers, qualities


def _real_array(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise FitError(f"{name} are not numbers") from None
    if array.ndim != 1 or array.size == 0:
        raise FitError(f"{name}: expected a non-empty list")
    if not np.all(np.isfinite(array)):
        raise FitError(f"{name} are not finite")
    return array


def _magnitude(value, name):
    try:
        magnitude = abs(complex(value))
    except (TypeError, ValueError):
        raise FitError(f"{name} {value!r} is not a number") from None
    if not (math.isfinite(magnitude) and magnitude > 0):
        raise FitError(f"{name} {value} has no gain in dB")
    return magnitude


def _check_polynomial(polynomial):
    values = (polynomial.c1, polynomial.c3, polynomial.c5)
    if not all(cmath.isfinite(value) for value in values):
        raise FitError("polynomial coefficients are not finite")
    if polynomial.c1 == 0 or polynomial.c3 == 0:
        raise FitError("polynomial needs nonzero c1 and c3")
