# Waveform reading, harmonic analysis and ngspice log checks

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import spice  # noqa: E402
from measure.waveform import (  # noqa: E402
    MeasurementError, cycle_mean, fundamental, harmonics, read_table, window_means)

FREQUENCY = 24.125e9
PERIOD = 1 / FREQUENCY


def uneven_time(stop, seed=7):
    # steps between 1/80 and 1/40 of a period, as the simulator takes them
    generator = np.random.default_rng(seed)
    steps = generator.uniform(PERIOD / 80, PERIOD / 40, int(2 * stop / (PERIOD / 60)))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def test_sinusoid_amplitude_and_phase():
    time = uneven_time(20 * PERIOD)
    phase = 2 * math.pi * FREQUENCY * time
    values = 0.7 + 0.25 * np.cos(phase + 0.6) + 0.05 * np.cos(3 * phase - 1.0)
    phasor = fundamental(time, values, FREQUENCY, 5 * PERIOD, 10)
    print(f"amplitude {abs(phasor):.6f}, phase {np.angle(phasor):.6f}")
    assert abs(phasor) == pytest.approx(0.25, rel=1e-4)
    assert np.angle(phasor) == pytest.approx(0.6, abs=1e-4)
    assert cycle_mean(time, values, FREQUENCY, 5 * PERIOD, 10) == pytest.approx(0.7, abs=1e-5)


def test_sine_reads_minus_quarter_turn():
    time = uneven_time(12 * PERIOD)
    values = -0.1 * np.sin(2 * math.pi * FREQUENCY * time)
    phasor = fundamental(time, values, FREQUENCY, PERIOD, 10)
    assert abs(phasor) == pytest.approx(0.1, rel=1e-4)
    assert np.angle(phasor) == pytest.approx(math.pi / 2, abs=1e-4)


def test_harmonic_order():
    time = uneven_time(12 * PERIOD)
    phase = 2 * math.pi * FREQUENCY * time
    result = harmonics(time, 0.3 * np.cos(2 * phase), FREQUENCY, PERIOD, 10)
    assert abs(result[1]) < 1e-6
    assert abs(result[2]) == pytest.approx(0.3, rel=1e-4)


def test_short_waveform_fails():
    time = uneven_time(8 * PERIOD)
    values = np.cos(2 * math.pi * FREQUENCY * time)
    with pytest.raises(MeasurementError):
        fundamental(time, values, FREQUENCY, PERIOD, 10)


def test_coarse_waveform_fails():
    time = np.arange(0, 12 * PERIOD, PERIOD / 8)
    with pytest.raises(MeasurementError):
        fundamental(time, np.cos(2 * math.pi * FREQUENCY * time), FREQUENCY, PERIOD, 10)


def write_table(path, rows, names=("v(a)", "v(b)")):
    lines = [" ".join(("time",) + tuple(names))]
    lines += [" ".join(f"{value:.8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_table_reads_columns(tmp_path):
    path = tmp_path / "wave.txt"
    write_table(path, [(0, 1, 2), (1e-12, 3, 4), (2e-12, 5, 6)])
    table = read_table(path, ["v(a)", "v(b)"])
    assert list(table["v(b)"]) == [2, 4, 6]
    assert list(table["time"]) == [0, 1e-12, 2e-12]


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "absent.txt", ["v(a)", "v(b)"])


def test_missing_vector_fails(tmp_path):
    path = tmp_path / "wave.txt"
    write_table(path, [(0, 1), (1e-12, 3)], names=("v(a)",))
    with pytest.raises(MeasurementError):
        read_table(path, ["v(a)", "v(b)"])


@pytest.mark.parametrize("body", [
    "0 1 2\n1e-12 3\n",
    "0 1 2\n1e-12 x 4\n",
    "0 1 2\n1e-12 nan 4\n",
    "0 1 2\n0 3 4\n",
    "",
])
def test_garbled_table_fails(tmp_path, body):
    path = tmp_path / "wave.txt"
    path.write_text("time v(a) v(b)\n" + body)
    with pytest.raises(MeasurementError):
        read_table(path, ["v(a)", "v(b)"])


@pytest.mark.parametrize("line", [
    "Error: no such vector v(xdut.c9)",
    " Reference value :  0.00000e+00Error: cannot open the rawfile",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1e-21: trouble with node",
    "Note: Transient op started",
    "Warning: v(xdut.c9): no such vector",
])
def test_failed_ngspice_log_fails(line):
    text = f"Circuit: * point\n{line}\nNo. of Data Rows : 15435\n"
    with pytest.raises(MeasurementError):
        spice.check_log(text)


def test_clean_ngspice_log_passes():
    spice.check_log("Note: Starting dynamic gmin stepping\n"
                    "Note: Dynamic gmin stepping completed\nNo. of Data Rows : 15435\n")


def test_window_means_remove_a_carrier_on_uneven_steps():
    # 3 mA of DC under 5 mA of 24 GHz carrier, on steps that double halfway
    time = np.concatenate((np.arange(0, 2e-9, 0.5e-12), np.arange(2e-9, 4e-9, 1e-12)))
    values = 3e-3 + 5e-3 * np.sin(2 * np.pi * 24e9 * time)
    means = window_means(time, values, [0.1e-9, 1.9e-9, 3.0e-9], 12 / 24e9)
    assert means == pytest.approx([3e-3] * 3, abs=2e-6)


def test_window_means_of_a_ramp_are_its_midpoints():
    time = np.linspace(0, 10e-9, 101)
    means = window_means(time, time * 1e6, [1e-9, 5e-9], 2e-9)
    assert means == pytest.approx([2e-3, 6e-3], rel=1e-9)


def test_window_means_past_the_end_fail():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasurementError):
        window_means(time, time, [9e-9], 2e-9)
