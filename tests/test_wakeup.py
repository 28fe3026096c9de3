# Wake-up bench measurements

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import wakeup  # noqa: E402
from measure import controller  # noqa: E402
from measure.waveform import MeasurementError  # noqa: E402

TIME = np.arange(0, 400e-9, 0.1e-9)
QUIET = np.ones_like(TIME, dtype=bool)


def rising(tau, final=10e-3, start=50e-9):
    """A current that starts at start and rises to final with time constant tau."""
    return np.where(TIME < start, 0.0, final * (1 - np.exp(-(TIME - start) / tau)))


def test_crossing_finds_the_ramp():
    ramp = np.clip((TIME - 100e-9) / 10e-9, 0, 1) * 1.2
    assert wakeup.crossing(TIME, ramp, 0.6, 50e-9) == pytest.approx(105e-9, abs=0.11e-9)


def test_crossing_without_a_rise_fails():
    with pytest.raises(MeasurementError):
        wakeup.crossing(TIME, np.zeros_like(TIME), 0.6, 50e-9)


def test_settling_of_an_exponential():
    # 2% of a first-order rise is reached after tau ln(50)
    settled = wakeup.settling_time(TIME, {"stage1": rising(5e-9)}, 50e-9, 350e-9, QUIET)
    assert settled == pytest.approx(50e-9 + 5e-9 * math.log(50), abs=0.2e-9)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_settling_takes_the_later_stage_in_either_order(order):
    currents = {"slow": rising(10e-9), "fast": rising(2e-9, final=4e-3)}
    settled = wakeup.settling_time(TIME, {name: currents[name] for name in order}, 50e-9, 350e-9, QUIET)
    assert settled == pytest.approx(50e-9 + 10e-9 * math.log(50), abs=0.2e-9)


def test_settling_skips_the_quiet_gaps():
    current = rising(2e-9)
    current[(TIME >= 200e-9) & (TIME < 211e-9)] *= 1.5
    quiet = ~((TIME >= 200e-9) & (TIME < 211e-9))
    assert wakeup.settling_time(TIME, {"stage1": current}, 50e-9, 350e-9, quiet) < 100e-9
    assert wakeup.settling_time(TIME, {"stage1": current}, 50e-9, 350e-9, QUIET) > 200e-9


def test_settling_without_current_fails():
    with pytest.raises(MeasurementError):
        wakeup.settling_time(TIME, {"stage1": np.zeros_like(TIME)}, 50e-9, 350e-9, QUIET)


def test_burst_gain_of_a_known_sine():
    # The source EMF of amplitude A gives A/2 across a matched load, so an output of 5 A reads 20 dB.
    period = 1 / wakeup.FREQUENCY
    time = np.arange(0, (wakeup.WINDOW_CYCLES + 1) * period, period / 80)
    table = {"time": time, "v(rf_out)": 0.05 * np.sin(2 * np.pi * wakeup.FREQUENCY * time + 0.3)}
    assert wakeup.burst_gain_db(table, 0.0, 0.01) == pytest.approx(20.0, abs=0.01)


def test_wake_count_is_read_from_the_rtl():
    assert controller.parameter("WAKE_CYCLES") == 6


def test_a_missing_parameter_fails():
    with pytest.raises(MeasurementError):
        controller.parameter("NO_SUCH_COUNT")
