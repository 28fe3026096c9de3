# Spur and settling tests

import numpy as np
import pytest

from measure.spectrum import settle_time, span, spur_dbc
from measure.waveform import MeasurementError

FREQUENCY = 24.125e9


def sampled(cycles=240, points=40):
    return np.arange(int(cycles * points) + 1) / (FREQUENCY * points)


def test_spur_is_found_at_its_level():
    time = sampled()
    wave = np.cos(2 * np.pi * FREQUENCY * time) + 10 ** (-50 / 20) * np.cos(2 * np.pi * 37e9 * time)
    wave += 0.1 * np.cos(2 * np.pi * 2 * FREQUENCY * time)
    assert spur_dbc(*span(time, wave, FREQUENCY, 80, 240), FREQUENCY, 60e9) == pytest.approx(-50, abs=1.0)


def test_spur_a_factor_of_ten_lower_reads_20_db_lower():
    time = sampled()
    wave = np.cos(2 * np.pi * FREQUENCY * time) + 10 ** (-70 / 20) * np.cos(2 * np.pi * 9.3e9 * time)
    assert spur_dbc(*span(time, wave, FREQUENCY, 80, 240), FREQUENCY, 60e9) == pytest.approx(-70, abs=1.0)


def test_harmonics_and_clean_drive_give_no_spur():
    time = sampled()
    wave = np.cos(2 * np.pi * FREQUENCY * time) + 0.2 * np.cos(2 * np.pi * 2 * FREQUENCY * time + 1)
    assert spur_dbc(*span(time, wave, FREQUENCY, 80, 240), FREQUENCY, 60e9) < -80


def test_short_wave_fails():
    time = sampled(cycles=100)
    with pytest.raises(MeasurementError):
        span(time, np.cos(2 * np.pi * FREQUENCY * time), FREQUENCY, 80, 160)


def test_short_span_fails_the_guard():
    time = sampled()
    with pytest.raises(MeasurementError):
        spur_dbc(*span(time, np.cos(2 * np.pi * FREQUENCY * time), FREQUENCY, 80, 90), FREQUENCY, 60e9)


def test_settle_time_of_an_exponential():
    time = sampled(cycles=1000)
    step = 10e-9
    tau = 1e-9
    level = 1 + 0.2 * (time >= step) * (1 - np.exp(-(time - step) / tau))
    wave = level * (1 + 0.5 * np.cos(2 * np.pi * FREQUENCY * time))
    rising = tau * np.log(0.2 / (0.01 * 1.2))
    falling = tau * np.log(0.2 / (0.01 * 0.8))
    assert settle_time(time, wave, FREQUENCY, step, 40e-9, 0.01) == pytest.approx(rising, abs=2 / FREQUENCY)
    assert settle_time(time, 2 - wave, FREQUENCY, step, 40e-9, 0.01) == pytest.approx(falling, abs=2 / FREQUENCY)


def test_settle_time_fails_on_a_wave_still_moving():
    time = sampled(cycles=1000)
    with pytest.raises(MeasurementError):
        settle_time(time, 1 + 0.5 * time / time[-1], FREQUENCY, 10e-9, 40e-9, 0.01)
