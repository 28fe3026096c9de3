# Detector law and figures

import math

import numpy as np
import pytest

from measure import detector
from measure.detector import Law, Level
from measure.waveform import MeasurementError

LAW = Law(gain=0.44, log=-0.0129, offset=0.05)


def levels_from(law, powers, shift_db=0.0):
    """Levels whose readings follow the law at powers shifted by shift_db."""
    return [Level(output_dbm=power, reading_v=law.reading(power + shift_db), tap_w=0.0, output_w=1e-3)
            for power in powers]


def test_law_reads_back_its_own_power():
    print("law round trip")
    for power in (-5.0, 0.0, 4.3, 10.0):
        assert LAW.power(LAW.reading(power)) == pytest.approx(power, abs=1e-6)


def test_fit_recovers_the_law():
    print("fit of a known law")
    fitted = detector.fit_law(levels_from(LAW, np.arange(-6.0, 11.0, 1.5)))
    assert fitted.gain == pytest.approx(LAW.gain, rel=1e-6)
    assert fitted.log == pytest.approx(LAW.log, rel=1e-6)
    assert fitted.offset == pytest.approx(LAW.offset, rel=1e-6)


def test_fit_needs_the_range_covered():
    print("fit with the top of the range missing")
    with pytest.raises(MeasurementError):
        detector.fit_law(levels_from(LAW, np.arange(-6.0, 8.0, 1.5)))


def test_reading_error_of_a_shifted_curve():
    print("curve reading 1 dB high and 1 dB low")
    powers = np.arange(-6.0, 11.5, 1.5)
    for shift in (1.0, -1.0):
        errors = detector.reading_errors(levels_from(LAW, powers, shift), LAW)
        assert [error for _, error in errors] == pytest.approx([shift] * len(errors), abs=1e-6)
        assert all(0.0 <= power <= 10.0 for power, _ in errors)


def test_error_at_interpolates():
    print("error at 0 dBm between two levels")
    levels = [Level(-1.0, LAW.reading(-0.5)), Level(1.0, LAW.reading(2.5))]
    # errors +0.5 dB at -1 dBm and +1.5 dB at +1 dBm
    assert detector.error_at(levels, LAW, 0.0) == pytest.approx(1.0, abs=1e-6)
    assert detector.error_at(list(reversed(levels)), LAW, 0.0) == pytest.approx(1.0, abs=1e-6)
    with pytest.raises(MeasurementError):
        detector.error_at(levels, LAW, 2.0)


def test_slope_of_a_straight_line():
    print("slope of 8 mV/dB, with a flatter pair in either order")
    levels = [Level(power, 0.008 * power) for power in np.arange(-6.0, 11.0, 1.0)]
    assert detector.slope_min(levels) == pytest.approx(8.0)
    flat = levels[:5] + [Level(levels[5].output_dbm, levels[4].reading_v + 0.004)] + levels[6:]
    assert detector.slope_min(flat) == pytest.approx(4.0)
    assert detector.slope_min(list(reversed(flat))) == pytest.approx(4.0)


def test_falling_reading_gives_a_negative_slope():
    print("reading that falls at 3 dBm")
    levels = [Level(power, 0.008 * power) for power in np.arange(-6.0, 11.0, 1.0)]
    levels[9] = Level(levels[9].output_dbm, levels[8].reading_v - 0.001)
    assert detector.slope_min(levels) < 0


def test_slope_outside_the_range_is_ignored():
    print("a flat pair below -5 dBm")
    levels = [Level(power, 0.008 * power) for power in np.arange(-9.0, 11.0, 1.0)]
    levels[0] = Level(levels[0].output_dbm, levels[1].reading_v)
    assert detector.slope_min(levels) == pytest.approx(8.0)


def test_tap_loss_takes_the_largest_share():
    print("tap shares of 1% and 3%")
    levels = [Level(power, 0.01 * power, tap_w=0.01e-3, output_w=1e-3) for power in np.arange(-6.0, 11.0, 1.0)]
    levels[7] = Level(levels[7].output_dbm, levels[7].reading_v, tap_w=0.03e-3, output_w=1e-3)
    assert detector.tap_loss_pct(levels) == pytest.approx(3.0)
    assert detector.tap_loss_pct(list(reversed(levels))) == pytest.approx(3.0)


def test_garbled_levels_fail():
    print("a level with a reading that is not a number")
    levels = levels_from(LAW, np.arange(-6.0, 11.0, 1.5))
    levels[3] = Level(levels[3].output_dbm, math.nan)
    with pytest.raises(MeasurementError):
        detector.slope_min(levels)
    with pytest.raises(MeasurementError):
        detector.slope_min([])


def test_law_refuses_a_reading_off_its_range():
    print("reading beyond the law's range")
    with pytest.raises(MeasurementError):
        LAW.power(LAW.reading(25.0))
    with pytest.raises(MeasurementError):
        Law(0.0, 0.0, 0.0).power(0.1)


def test_settling_time_of_an_exponential():
    print("exponential with a 5 ns time constant settles within 2% in 19.6 ns")
    time = np.linspace(0.0, 200e-9, 20001)
    reading = 0.1 + 0.3 * np.exp(-np.clip(time - 10e-9, 0.0, None) / 5e-9)
    settle, final = detector.settling_time(time, reading, 10e-9, 0.02)
    # 0.3 exp(-t / 5 ns) = 0.002 at t = 5 ns ln(150)
    assert settle == pytest.approx(5e-9 * math.log(150), rel=1e-3)
    assert final == pytest.approx(0.1, rel=1e-6)


def test_settling_time_of_a_rising_step():
    print("rising exponential, the other sign")
    time = np.linspace(0.0, 200e-9, 20001)
    reading = 0.4 - 0.3 * np.exp(-np.clip(time - 10e-9, 0.0, None) / 5e-9)
    settle, _ = detector.settling_time(time, reading, 10e-9, 0.02)
    assert settle == pytest.approx(5e-9 * math.log(0.3 / 0.008), rel=1e-3)


def test_settling_needs_a_settled_end():
    print("a record that still moves at its end")
    time = np.linspace(0.0, 40e-9, 4001)
    reading = 0.1 + 0.3 * np.exp(-time / 20e-9)
    with pytest.raises(MeasurementError):
        detector.settling_time(time, reading, 0.0, 0.02)


def test_law_file_round_trip(tmp_path):
    print("levels file of a known law")
    import sys
    sys.path.insert(0, "benches")
    import detector_law
    path = tmp_path / "detector_levels.txt"
    lines = ["output_dbm reading_v"] + [f"{power:.5f} {LAW.reading(power):.9e}" for power in np.arange(-6.0, 11.0, 1.5)]
    path.write_text("\n".join(lines) + "\n")
    fitted = detector.fit_law(detector_law.read_levels(path))
    assert fitted.gain == pytest.approx(LAW.gain, rel=1e-5)

    # garble one line, then the header
    path.write_text("\n".join(lines[:3] + ["1.5 x"] + lines[4:]) + "\n")
    with pytest.raises(MeasurementError):
        detector_law.read_levels(path)
    path.write_text("\n".join(["power reading"] + lines[1:]) + "\n")
    with pytest.raises(MeasurementError):
        detector_law.read_levels(path)
    with pytest.raises(MeasurementError):
        detector_law.read_levels(tmp_path / "missing.txt")
