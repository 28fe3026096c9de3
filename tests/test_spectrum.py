"""Tone and spur measurement tests"""

import numpy as np
import pytest

from measure.spectrum import MeasurementError, read_waves, spur_dbc, tone, window

FREQUENCY = 24.125e9


def sampled(cycles=240, points=40):
    return np.arange(int(cycles * points) + 1) / (FREQUENCY * points)


def test_tone_reads_amplitude_and_phase():
    time = sampled()
    wave = 0.3 * np.cos(2 * np.pi * FREQUENCY * time - 0.7) + 0.05
    span_time, span_wave = window(time, wave, FREQUENCY, 80, 160)
    found = tone(span_time, span_wave, FREQUENCY)
    assert abs(found) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(found) == pytest.approx(-0.7, abs=1e-3)


def test_tone_tells_sine_from_inverted_sine():
    time = sampled()
    span_time, span_wave = window(time, np.sin(2 * np.pi * FREQUENCY * time), FREQUENCY, 80, 160)
    _, inverted = window(time, -np.sin(2 * np.pi * FREQUENCY * time), FREQUENCY, 80, 160)
    assert np.angle(tone(span_time, span_wave, FREQUENCY)) == pytest.approx(-np.pi / 2, abs=1e-3)
    assert np.angle(tone(span_time, inverted, FREQUENCY)) == pytest.approx(np.pi / 2, abs=1e-3)


def test_spur_is_found_at_its_level():
    time = sampled()
    wave = np.cos(2 * np.pi * FREQUENCY * time) + 10 ** (-50 / 20) * np.cos(2 * np.pi * 37e9 * time)
    wave += 0.1 * np.cos(2 * np.pi * 2 * FREQUENCY * time)
    span_time, span_wave = window(time, wave, FREQUENCY, 80, 240)
    assert spur_dbc(span_time, span_wave, FREQUENCY, 60e9) == pytest.approx(-50, abs=1.0)


def test_harmonics_and_clean_drive_give_no_spur():
    time = sampled()
    wave = np.cos(2 * np.pi * FREQUENCY * time) + 0.2 * np.cos(2 * np.pi * 2 * FREQUENCY * time + 1)
    span_time, span_wave = window(time, wave, FREQUENCY, 80, 240)
    assert spur_dbc(span_time, span_wave, FREQUENCY, 60e9) < -80


def test_short_wave_fails():
    time = sampled(cycles=100)
    with pytest.raises(MeasurementError):
        window(time, np.cos(2 * np.pi * FREQUENCY * time), FREQUENCY, 80, 160)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasurementError):
        read_waves(tmp_path / "absent.txt", 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 0\n1e-12 nan 1e-12 2\n")
    with pytest.raises(MeasurementError):
        read_waves(garbled, 2)
    wrong = tmp_path / "wrong.txt"
    wrong.write_text("0 1 0 2\n1e-12 1 1e-12 2\n")
    with pytest.raises(MeasurementError):
        read_waves(wrong, 1)


def test_settle_time_of_an_exponential():
    from measure.spectrum import settle_time

    time = sampled(cycles=1000)
    step = 10e-9
    tau = 1e-9
    level = 1 + 0.2 * (time >= step) * (1 - np.exp(-(time - step) / tau))
    wave = level * (1 + 0.5 * np.cos(2 * np.pi * FREQUENCY * time))
    expected = tau * np.log(0.2 / (0.01 * 1.2))
    assert settle_time(time, wave, FREQUENCY, step, 40e-9, 0.01) == pytest.approx(expected, abs=2 / FREQUENCY)
    falling = tau * np.log(0.2 / (0.01 * 0.8))
    assert settle_time(time, 2 - wave, FREQUENCY, step, 40e-9, 0.01) == pytest.approx(falling, abs=2 / FREQUENCY)


def test_settle_time_fails_on_a_wave_still_moving():
    from measure.spectrum import settle_time

    time = sampled(cycles=1000)
    wave = 1 + 0.5 * time / time[-1]
    with pytest.raises(MeasurementError):
        settle_time(time, wave, FREQUENCY, 10e-9, 40e-9, 0.01)
