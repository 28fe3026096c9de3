# Trim-step bench measurements

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import trimstep  # noqa: E402
from measure import controller  # noqa: E402
from measure.waveform import MeasurementError  # noqa: E402

TIME = np.arange(0, 200e-9, 0.1e-9)
VDIG = 1.2


def step(before, after, at=50e-9, tau=5e-9, dip=0.0, dip_at=52e-9):
    """A first-order step from before to after at at, with a short dip of dip (fraction) at dip_at."""
    values = np.where(TIME < at, before, after + (before - after) * np.exp(-(TIME - at) / tau))
    values = values - dip * before * ((TIME >= dip_at) & (TIME < dip_at + 1e-9))
    return values


def trim_table(codes):
    """Trim lines that carry codes[k] from k * 50 ns."""
    table = {"time": TIME}
    index = np.minimum((TIME // 50e-9).astype(int), len(codes) - 1)
    for bit in range(4):
        table[f"v(trim{bit})"] = VDIG * ((np.array(codes)[index] >> bit) & 1)
    return table


def test_a_clean_step_stays_in_its_span():
    values = step(10e-3, 10.4e-3)
    assert trimstep.excursion_pct(TIME, values, 40e-9, 200e-9, 10e-3, 10.4e-3) == pytest.approx(0, abs=1e-9)


def test_a_dip_on_an_upward_step_reads_against_the_lower_end():
    # 1% of 10 mA below the lower end
    values = step(10e-3, 10.4e-3, dip=0.01, dip_at=45e-9)
    assert trimstep.excursion_pct(TIME, values, 40e-9, 200e-9, 10e-3, 10.4e-3) == pytest.approx(1.0, rel=1e-6)


def test_an_overshoot_on_a_downward_step_reads_against_the_upper_end():
    values = step(10.4e-3, 10e-3)
    values[(TIME >= 45e-9) & (TIME < 46e-9)] = 10.4e-3 * 1.02
    assert trimstep.excursion_pct(TIME, values, 40e-9, 200e-9, 10.4e-3, 10e-3) == pytest.approx(2.0, rel=1e-6)


def test_the_worse_side_wins_in_either_order():
    values = np.full_like(TIME, 10e-3)
    values[100] = 10e-3 * 0.995
    values[200] = 10.4e-3 * 1.012
    for before, after in ((10e-3, 10.4e-3), (10.4e-3, 10e-3)):
        assert trimstep.excursion_pct(TIME, values, 0, 200e-9, before, after) == pytest.approx(1.2, rel=1e-6)


def test_an_empty_window_fails():
    with pytest.raises(MeasurementError):
        trimstep.excursion_pct(TIME, step(1e-3, 2e-3), 300e-9, 400e-9, 1e-3, 2e-3)


def test_a_dead_stage_fails():
    with pytest.raises(MeasurementError):
        trimstep.excursion_pct(TIME, np.zeros_like(TIME), 0, 100e-9, 0.0, 0.0)


def test_settling_of_an_exponential():
    # a step of half the final value comes within 1% of it after tau ln(50)
    values = step(10e-3, 20e-3, at=50e-9, tau=5e-9)
    settled = trimstep.settling_ns(TIME, values, 50e-9, 200e-9, 20e-3, 0.01)
    assert settled == pytest.approx(5 * np.log(50), abs=0.2)


def test_temp_waves_change_only_the_bits_that_move():
    sweep = (3, 4, 3)
    bit2, bit1, bit0 = trimstep.temp_waves(sweep, VDIG)
    first, second = trimstep.change_times(sweep)
    # 3 is 011 and 4 is 100, so every bit moves at both changes
    for wave, start in ((bit2, 0), (bit1, 1), (bit0, 1)):
        values = [float(word) for word in wave.split()]
        assert values[1] == pytest.approx(start * VDIG)
        assert values[2::4] == pytest.approx([first, second])
        assert values[-1] == pytest.approx(start * VDIG)
    assert len(trimstep.temp_waves((1, 1), VDIG)[0].split()) == 2


def test_trim_code_reads_the_lines():
    table = trim_table([2, 8, 13])
    assert controller.trim_code(table, 10e-9, VDIG) == 2
    assert controller.trim_code(table, 60e-9, VDIG) == 8
    assert controller.trim_code(table, 110e-9, VDIG) == 13


def test_a_trim_line_between_levels_fails():
    table = trim_table([2])
    table["v(trim1)"] = np.full_like(TIME, VDIG / 2)
    with pytest.raises(MeasurementError):
        controller.trim_code(table, 10e-9, VDIG)


def test_the_first_trim_edge_is_found():
    table = trim_table([7, 8])
    assert trimstep.first_trim_edge(table, 20e-9, 100e-9, VDIG) == pytest.approx(50e-9, abs=0.11e-9)
    with pytest.raises(MeasurementError):
        trimstep.first_trim_edge(table, 60e-9, 100e-9, VDIG)


def test_the_table_comes_from_the_rtl():
    assert trimstep.RTL_TABLE == (2, 4, 5, 7, 8, 10, 11, 13)
