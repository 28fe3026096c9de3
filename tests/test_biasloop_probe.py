# Bias loop probe tests

import cmath
import math
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "biasloop.sp"
OUTPUT_OHM = 1000.0
LOAD_OHM = 2000.0
NORMAL_HZ = 1e9


def pole(hz):
    return [NORMAL_HZ / hz, 1.0]


def second_order(hz, q):
    ratio = NORMAL_HZ / hz
    return [ratio * ratio, ratio / q, 1.0]


def multiply(*polynomials):
    product = [1.0]
    for factor in polynomials:
        result = [0.0] * (len(product) + len(factor) - 1)
        for i, a in enumerate(product):
            for k, b in enumerate(factor):
                result[i + k] += a * b
        product = result
    return product


def evaluate(coefficients, s):
    value = 0j
    for c in coefficients:
        value = value * s + c
    return value


def expected_margin(gain, numerator, denominator):
    """Worse margin of the first and last unity-gain crossings, from the closed form."""
    share = LOAD_OHM / (LOAD_OHM + OUTPUT_OHM)
    points = 60000
    crossings = []
    previous = None
    unwrap = 0.0
    for n in range(points + 1):
        hz = 1e6 * 10 ** (5.5 * n / points)
        s = 1j * hz / NORMAL_HZ
        loop = gain * share * evaluate(numerator, s) / evaluate(denominator, s)
        magnitude = 20 * math.log10(abs(loop))
        phase = math.degrees(cmath.phase(loop))
        if previous is not None:
            while phase + unwrap - previous[2] > 180:
                unwrap -= 360
            while phase + unwrap - previous[2] < -180:
                unwrap += 360
        phase += unwrap
        if previous is not None and previous[1] > 0 >= magnitude:
            x = previous[1] / (previous[1] - magnitude)
            crossings.append((previous[0] + x * (hz - previous[0]),
                              180 + previous[2] + x * (phase - previous[2])))
        previous = (hz, magnitude, phase)
    first, last = crossings[0], crossings[-1]
    return first if first[1] <= last[1] else last


def bench_parts():
    text = BENCH.read_text()
    probe = [line for line in text.splitlines()
             if re.match(r"(Vinject|Vammeter|Iinject)\s", line)]
    start = text.index("* loop gain")
    end = text.index(".endc")
    return probe, text[start:end]


def run_probe(tmp_path, gain, numerator, denominator, drop=None):
    """Run the testbench's own probe and measurement on a loop of ideal elements."""
    probe, measure = bench_parts()
    assert len(probe) == 3, "testbench probe lines not found"
    if drop:
        probe = [line for line in probe if not line.startswith(drop)]
    numbers = lambda values: " ".join(f"{v:.9g}" for v in values)
    copies = []
    for side in ("v", "i"):
        copies += [
            f"Afilter_{side} feed_{side} drive_{side} loop",
            f"Rout_{side} drive_{side} follow_{side} {OUTPUT_OHM:g}",
            f"Rload_{side} feed_{side} 0 {LOAD_OHM:g}",
        ]
    deck = "\n".join(
        ["* bias loop probe check"] + copies
        + [f".model loop s_xfer(gain={-gain:g} num_coeff=[{numbers(numerator)}] "
           f"den_coeff=[{numbers(denominator)}] denormalized_freq={2 * math.pi * NORMAL_HZ:.9g})"]
        + probe
        + [".control", "set num_threads=1", measure, ".endc", ".end", ""])
    path = tmp_path / "probe.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result.returncode, figures


CASES = {
    # two poles, one crossing
    "two_pole": (50, [1.0], multiply(pole(20e6), pole(2e9))),
    # twice the gain, which a lost factor of 2 would confuse with the case above
    "two_pole_double_gain": (100, [1.0], multiply(pole(20e6), pole(2e9))),
    # a notch below the crossing, so the first crossing is the worse
    "notch_first_worse": (75, second_order(300e6, 5), multiply(pole(20e6), second_order(300e6, 0.5))),
    # a resonant peak above the crossing, so the last crossing is the worse
    "peak_last_worse": (50, second_order(3e9, 0.5),
                        multiply(pole(20e6), pole(2e9), second_order(3e9, 5))),
}


@pytest.mark.parametrize("name", sorted(CASES))
def test_known_loop(tmp_path, name):
    gain, numerator, denominator = CASES[name]
    unity_hz, margin = expected_margin(gain, numerator, denominator)
    print(f"{name}: expect {margin:.2f} deg at {unity_hz / 1e6:.1f} MHz")
    code, figures = run_probe(tmp_path, gain, numerator, denominator)
    print(f"{name}: testbench printed {figures}")
    assert code == 0
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["unity_gain_hz"] == pytest.approx(unity_hz, rel=0.02)


def test_crossings_differ(tmp_path):
    _, notch = expected_margin(*CASES["notch_first_worse"])
    _, peak = expected_margin(*CASES["peak_last_worse"])
    code, figures = run_probe(tmp_path, *CASES["notch_first_worse"])
    print(f"notch: first {figures['margin_first']:.1f}, last {figures['margin_last']:.1f} deg")
    assert code == 0 and figures["margin_first"] < figures["margin_last"] - 30
    code, figures = run_probe(tmp_path, *CASES["peak_last_worse"])
    print(f"peak: first {figures['margin_first']:.1f}, last {figures['margin_last']:.1f} deg")
    assert code == 0 and figures["margin_last"] < figures["margin_first"] - 30


def test_positive_feedback_fails(tmp_path):
    gain, numerator, denominator = CASES["two_pole"]
    code, figures = run_probe(tmp_path, -gain, numerator, denominator)
    print(f"positive feedback: exit {code}, {figures}")
    assert code != 0
    assert "phase_margin_deg" not in figures


def test_low_gain_fails(tmp_path):
    code, figures = run_probe(tmp_path, 1, [1.0], multiply(pole(20e6), pole(2e9)))
    print(f"gain below 0 dB: exit {code}, {figures}")
    assert code != 0
    assert "phase_margin_deg" not in figures


def test_missing_probe_fails(tmp_path):
    gain, numerator, denominator = CASES["two_pole"]
    code, figures = run_probe(tmp_path, gain, numerator, denominator, drop="Vammeter")
    print(f"no ammeter: exit {code}, {figures}")
    assert "phase_margin_deg" not in figures
