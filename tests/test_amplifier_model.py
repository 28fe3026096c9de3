# Amplifier model and its bench helpers

import cmath
import importlib.util
import math
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(1, str(ROOT / "tests"))

import standin  # noqa: E402
from measure.waveform import MeasurementError  # noqa: E402
from model import amplifier  # noqa: E402
from model.amplifier import BandPass, FitError, Polynomial  # noqa: E402

# benches/model.py shares its name with the model package, so it is loaded under another name.
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model_bench)

GRID = np.arange(18e9, 30.5e9, 1e9)
CENTER = 24.125e9
KNOWN = BandPass(10 ** (25 / 20) * cmath.exp(1j * math.radians(30)), (22.5e9, 26.0e9), (4.0, 2.0), 12e-12)


def row_limit(name):
    limits = tomllib.loads((ROOT / "signoff" / "epicascode.limits.toml").read_text())
    return next(spec["max"] for spec in limits["spec"] if spec["name"] == name)


AGREEMENT_DB = row_limit("model_agreement")

# A pure cubic, y = c1 x + c3 x |x|^2, with c1 = 20 dB and c3 = -|c3| real.
C1 = 10.0
C3 = -2.0e4


def cubic_oip3_dbm(c1, c3):
    # Two tones x = A (e^{jwt} + e^{-jwt}) give |x|^2 = 2A^2 + A^2 (e^{2jwt} + e^{-2jwt}), so
    # x |x|^2 = A^3 (3 e^{jwt} + 3 e^{-jwt} + e^{3jwt} + e^{-3jwt}). Each tone is c1 A + 3 c3 A^3
    # and each IM3 product is |c3| A^3. The small-signal lines c1 A and |c3| A^3 cross at
    # A^2 = |c1/c3|, where each tone carries |c1|^2 A^2 / 2 = |c1|^3 / (2 |c3|) watts.
    return 10 * math.log10(abs(c1) ** 3 / (2 * abs(c3)) / 1e-3)


def cubic_p1db_dbm(c1, c3):
    # One tone: y = (c1 - |c3| A^2) A. The gain falls by 1 dB where 1 - |c3/c1| A^2 = 10^(-1/20),
    # so A^2 = (1 - 10^(-1/20)) |c1/c3|, and the output is |c1| A 10^(-1/20) there.
    square = (1 - 10 ** (-1 / 20)) * abs(c1 / c3)
    return 10 * math.log10(abs(c1) ** 2 * square * 10 ** (-1 / 10) / 2 / 1e-3)


# Cubic figures by hand

def test_cubic_oip3_matches_hand_working():
    assert amplifier.oip3_dbm(Polynomial(C1, C3)) == pytest.approx(cubic_oip3_dbm(C1, C3), abs=0.05)


def test_cubic_p1db_matches_hand_working():
    assert amplifier.p1db_dbm(Polynomial(C1, C3)) == pytest.approx(cubic_p1db_dbm(C1, C3), abs=0.01)


def test_doubling_c3_lowers_both_figures_by_3_db():
    single = Polynomial(C1, C3)
    double = Polynomial(C1, 2 * C3)
    shift = 10 * math.log10(2)
    assert amplifier.oip3_dbm(single) - amplifier.oip3_dbm(double) == pytest.approx(shift, abs=0.01)
    assert amplifier.p1db_dbm(single) - amplifier.p1db_dbm(double) == pytest.approx(shift, abs=0.01)


def test_oip3_ignores_the_phase_of_c3():
    rotated = Polynomial(C1, abs(C3) * cmath.exp(1j * math.radians(100)))
    assert amplifier.oip3_dbm(rotated) == pytest.approx(cubic_oip3_dbm(C1, C3), abs=0.05)


def test_two_tone_drive_keeps_c5_out_of_oip3():
    # c5 compresses by 10 dB where c3 alone compresses by about 1 dB
    strong = Polynomial(C1, C3, -0.5 * C3 ** 2 / C1)
    assert amplifier.oip3_dbm(strong) == pytest.approx(cubic_oip3_dbm(C1, C3), abs=0.02)


def test_expansion_has_no_p1db():
    with pytest.raises(FitError):
        amplifier.p1db_dbm(Polynomial(C1, -C3))


def test_compression_sweep_reads_the_power_conventions():
    # 1 mW available from 50 ohm is a 0.632 V peak EMF, and 20 dB of gain gives 100 mW
    assert amplifier.source_wave(math.sqrt(8 * 50 * 1e-3)) == pytest.approx(amplifier.amplitude(0.0))
    assert amplifier.compression_sweep(Polynomial(C1, 0j), [0.0])[0] == pytest.approx(20.0)


# Polynomial fit

def test_polynomial_fit_recovers_coefficients():
    truth = Polynomial(18 * cmath.exp(1.2j), 4e4 * cmath.exp(-1.3j), 1e8 * cmath.exp(-1.0j))
    drives = amplifier.amplitude(np.array([-40.0, -26, -22, -19, -17, -15.5, -14, -13, -12]))
    fitted, error_db, error_degrees = amplifier.fit_polynomial(drives, truth(drives))
    for name in ("c1", "c3", "c5"):
        assert abs(getattr(fitted, name) / getattr(truth, name) - 1) < 1e-6, name
    assert error_db < 1e-6 and error_degrees < 1e-6


@pytest.mark.parametrize("drives, outputs", [
    ([], []),
    ([1e-3, 2e-3, np.nan, 4e-3, 5e-3], [1e-2] * 5),
    ([1e-3, 2e-3, 3e-3, 4e-3], [1e-2, 2e-2, 3e-2, 4e-2]),
    ([1e-3] * 6, [1e-2] * 6),
    ([0.0, 1e-3, 2e-3, 3e-3, 4e-3], [0.0, 1e-2, 2e-2, 3e-2, 4e-2]),
    ([1e-3, 2e-3, 3e-3, 4e-3, 5e-3], [1e-2, 2e-2, 3e-2]),
    (["a", "b", "c", "d", "e"], [1e-2] * 5),
])
def test_polynomial_fit_refuses_bad_input(drives, outputs):
    with pytest.raises(FitError):
        amplifier.fit_polynomial(drives, outputs)


# Band-pass fit

def test_band_pass_fit_recovers_known_parameters():
    fitted, error_db = amplifier.fit_band_pass(GRID, KNOWN.response(GRID))
    assert error_db < 1e-6
    assert fitted.centers == pytest.approx(KNOWN.centers, rel=1e-6)
    assert fitted.qualities == pytest.approx(KNOWN.qualities, rel=1e-5)
    assert abs(fitted.gain / KNOWN.gain - 1) < 1e-5
    assert fitted.delay == pytest.approx(KNOWN.delay, rel=1e-5)


def test_band_pass_fit_in_db_recovers_magnitude():
    fitted, _ = amplifier.fit_band_pass(GRID, KNOWN.gain_db(GRID))
    assert fitted.centers == pytest.approx(KNOWN.centers, rel=1e-6)
    assert fitted.qualities == pytest.approx(KNOWN.qualities, rel=1e-5)
    assert abs(fitted.gain) == pytest.approx(abs(KNOWN.gain), rel=1e-6)
    assert fitted.gain_db(24.125e9) == pytest.approx(KNOWN.gain_db(24.125e9), abs=1e-6)


def test_band_pass_fit_that_cannot_converge_raises():
    with pytest.raises(FitError):
        amplifier.fit_band_pass(GRID, KNOWN.response(GRID), iterations=1)


@pytest.mark.parametrize("frequencies, samples", [
    ([], []),
    (GRID, np.where(GRID == 24e9, np.nan, KNOWN.gain_db(GRID))),
    (GRID[:6], KNOWN.gain_db(GRID[:6])),
    (GRID, KNOWN.gain_db(GRID)[:-1]),
    (np.full(13, 24e9), KNOWN.gain_db(GRID)),
    (GRID, np.zeros(13, dtype=complex)),
])
def test_band_pass_fit_refuses_bad_input(frequencies, samples):
    with pytest.raises(FitError):
        amplifier.fit_band_pass(frequencies, samples)


# Gain error

@pytest.mark.parametrize("offset_db", [0.8, -0.8])
def test_gain_error_reads_offset_either_way(offset_db):
    transistors = KNOWN.response(24.125e9)
    shifted = BandPass(KNOWN.gain * 10 ** (offset_db / 20), KNOWN.centers, KNOWN.qualities, KNOWN.delay)
    assert amplifier.gain_error_db(shifted.response(24.125e9), transistors) == pytest.approx(0.8, abs=1e-9)


@pytest.mark.parametrize("model, transistors", [(0.0, 10.0), (10.0, float("nan")), (float("inf"), 10.0)])
def test_gain_error_refuses_bad_gain(model, transistors):
    with pytest.raises(FitError):
        amplifier.gain_error_db(model, transistors)


def offset_model(offset_db):
    """The band-pass pair KNOWN with c1 set offset_db away from its S21 at the centre."""
    c1 = KNOWN.response(CENTER) * 10 ** (offset_db / 20) * cmath.exp(0.7j)
    return amplifier.Amplifier(KNOWN, Polynomial(complex(c1), C3))


def test_model_gain_is_c1_at_the_centre_and_shaped_off_it():
    model = offset_model(1.0)
    assert model.gain_db() == pytest.approx(20 * math.log10(abs(model.envelope.c1)), abs=1e-9)
    assert model.gain_db(26e9) - model.gain_db() == pytest.approx(
        float(KNOWN.gain_db(26e9) - KNOWN.gain_db(CENTER)), abs=1e-9)


@pytest.mark.parametrize("offset_db, expected_db, fails", [
    (1.0, 1.0, True), (-1.0, 1.0, True), (0.3, 0.3, False), (-0.3, 0.3, False)])
def test_model_gain_error_measures_c1_against_s21(offset_db, expected_db, fails):
    # the band-pass pair matches S21 exactly, so only c1 can make the error
    figure = offset_model(offset_db).gain_error_db(KNOWN.response(CENTER))
    assert figure == pytest.approx(expected_db, abs=1e-9)
    assert (figure > AGREEMENT_DB) is fails


@pytest.mark.parametrize("s21", [float("nan"), 0j, None, "garbled", complex("inf")])
def test_model_gain_error_refuses_bad_s21(s21):
    with pytest.raises(FitError):
        offset_model(0.0).gain_error_db(s21)


# Bench helpers

def write_table(path, text):
    path.write_text(text)
    return path


def test_sparameter_table_reads_back(tmp_path):
    path = write_table(tmp_path / "s21.txt",
                       " frequency s21_real s21_imag\n 1.8e10 1.0 2.0\n 1.9e10 3.0 -4.0\n")
    assert np.allclose(model_bench.read_sparameters(path, [18e9, 19e9]), [1 + 2j, 3 - 4j])


@pytest.mark.parametrize("text", [
    "",
    " frequency s21_real\n 1.8e10 1.0\n 1.9e10 3.0\n",
    " frequency s21_real s21_imag\n 1.8e10 1.0 2.0\n",
    " frequency s21_real s21_imag\n 1.8e10 1.0 2.0\n 1.9e10 3.0 nan\n",
    " frequency s21_real s21_imag\n 1.8e10 1.0 2.0\n 1.9e10 3.0 -4.0 5.0\n",
    " frequency s21_real s21_imag\n 1.8e10 1.0 2.0\n 1.9e10 3.0 **garbled**\n",
    " frequency s21_real s21_imag\n 1.8e10 1.0 2.0\n 2.0e10 3.0 -4.0\n",
])
def test_garbled_sparameter_table_fails(tmp_path, text):
    path = write_table(tmp_path / "s21.txt", text)
    with pytest.raises(MeasurementError):
        model_bench.read_sparameters(path, [18e9, 19e9])


def test_missing_sparameter_table_fails(tmp_path):
    with pytest.raises(MeasurementError):
        model_bench.read_sparameters(tmp_path / "absent.txt", [18e9])


def make_steps(compressions, drift_db=0.0):
    steps = []
    for index, compression in enumerate(compressions):
        steps.append(model_bench.Step(-40.0 + 3 * index, 1e-3 * (index + 1), 1e-2 + 0j,
                                      compression, drift_db, 0.0))
    return steps


def test_steps_at_3_db_compression_are_dropped():
    kept = model_bench.usable_steps(make_steps([0, 0.1, 0.3, 0.7, 1.5, 2.6, 3.1, 4.0]))
    assert [step.compression_db for step in kept] == [0, 0.1, 0.3, 0.7, 1.5, 2.6]


def test_too_few_steps_under_3_db_fail():
    with pytest.raises(MeasurementError):
        model_bench.usable_steps(make_steps([0, 0.5, 1.5, 3.2, 5.0, 7.0]))


def test_unsettled_small_signal_step_fails():
    with pytest.raises(MeasurementError):
        model_bench.usable_steps(make_steps([0, 0.1, 0.3, 0.7, 1.5, 2.6], drift_db=0.1))


def test_envelope_holds_each_level_for_whole_cycles():
    period = 1 / 24.125e9
    points = model_bench.envelope_points([-40.0, -20.0], period)
    assert points[0] == (0.0, pytest.approx(math.sqrt(8 * 50 * 1e-7)))
    assert points[1][0] == pytest.approx(model_bench.HOLD_CYCLES * period)
    assert points[2][0] == pytest.approx((model_bench.HOLD_CYCLES + model_bench.EDGE_CYCLES) * period)
    assert points[3] == (pytest.approx(2 * model_bench.HOLD_CYCLES * period),
                         pytest.approx(math.sqrt(8 * 50 * 1e-5)))


# Model bench on a stand-in simulator

NETLIST = standin.CELL_NETLIST
TOP = standin.CELL_TOP

# The stand-in answers the AC deck with S21 of the band-pass pair KNOWN, and the stepped deck with
# the cubic y = (c1 + c3 |x|^2) x applied to the source's own envelope, in the model's waves.
SIMULATOR = """\
#!{python}
import cmath, math, os, re, sys
import numpy as np

deck = open(sys.argv[-1]).read()
mode = os.environ.get("STAND_IN_MODE", "")
if mode == "crash":
    sys.exit(3)
print("Circuit: stand-in")
c1 = complex(os.environ["STAND_IN_C1"])
c3 = complex(os.environ["STAND_IN_C3"])
offset = float(os.environ.get("STAND_IN_OFFSET_DB", "0"))

def s21(frequency):
    result = {gain} * np.exp(-2j * np.pi * frequency * {delay})
    for center, quality in {sections}:
        result = result / (1 + 1j * quality * (frequency / center - center / frequency))
    return result

if "ac lin" in deck:
    runs = re.findall(r"^ac lin (\\S+) (\\S+) (\\S+)$", deck, re.MULTILINE)
    files = re.findall(r"^wrdata (\\S+) s21_real s21_imag$", deck, re.MULTILINE)
    for (points, start, stop), name in zip(runs, files):
        frequency = np.linspace(float(start), float(stop), int(points))
        value = s21(frequency)
        if int(points) == 1:
            value = value * 10 ** (offset / 20)
        if int(points) == 1 and mode == "missing_reference":
            continue
        with open(name, "w") as stream:
            stream.write(" frequency s21_real s21_imag\\n")
            for f, v in zip(frequency, value):
                stream.write(f" {f:.10e} {v.real:.10e} {v.imag:.10e}\\n")
            if mode == "garbled" or (int(points) == 1 and mode == "garbled_reference"):
                stream.write(" garbled\\n")
    sys.exit(0)

corners = [float(x) for x in re.search(r"pwl\\(([^)]*)\\)", deck).group(1).split()]
frequency = float(re.search(r"sin\\(2\\*\\S+\\*(\\S+)\\*time\\)", deck).group(1))
step, stop = (float(x) for x in re.search(r"^tran (\\S+) (\\S+)", deck, re.MULTILINE).groups())
names = re.search(r"^wrdata (.*)$", deck, re.MULTILINE).group(1).split()
data, vectors = names[0], names[1:]

time = np.arange(0, stop + step / 2, step)
emf = np.interp(time, corners[0::2], corners[1::2])
x = -1j * emf / (2 * math.sqrt(50))
y = (c1 + c3 * np.abs(x) ** 2) * x
carrier = np.exp(2j * np.pi * frequency * time)
columns = {"v(src)": emf * np.sin(2 * np.pi * frequency * time),
           "v(rf_out)": np.real(math.sqrt(50) * y * carrier)}
if mode == "ringing":
    columns["v(rf_out)"] *= 1 + 0.01 * np.sin(2 * np.pi * 1e9 * time)
table = np.column_stack([time] + [columns[vector] for vector in vectors])
np.savetxt(data, table, header=" ".join(["time"] + vectors), comments="")
"""

# c1 equals the stand-in's S21 at the centre, 23.45 dB, turned by 0.3 rad
STAND_IN_C1 = complex(abs(KNOWN.response(CENTER))) * cmath.exp(0.3j)


def stand_in_c3(iip3_dbm, c1=STAND_IN_C1):
    # |c1/c3| is the square of the input amplitude at the intercept
    return -c1 / amplifier.amplitude(iip3_dbm) ** 2


@pytest.fixture
def bench(tmp_path, monkeypatch):
    simulator = SIMULATOR.replace("{gain}", repr(KNOWN.gain)).replace("{delay}", repr(KNOWN.delay))
    simulator = simulator.replace("{sections}", repr(list(zip(KNOWN.centers, KNOWN.qualities))))
    top = standin.install(tmp_path, monkeypatch, simulator, NETLIST, TOP)
    monkeypatch.setenv("STAND_IN_C1", repr(STAND_IN_C1))
    monkeypatch.setenv("STAND_IN_C3", repr(stand_in_c3(-3.0)))
    return lambda: model_bench.ModelBench(top=top)


def test_bench_recovers_the_stand_in(bench):
    figures = model_bench.measure_model(bench())
    print(figures)
    c3 = stand_in_c3(-3.0)
    assert figures["oip3_dbm"] == pytest.approx(cubic_oip3_dbm(STAND_IN_C1, c3), abs=0.05)
    assert figures["p1db_dbm"] == pytest.approx(cubic_p1db_dbm(STAND_IN_C1, c3), abs=0.05)
    assert figures["gain_error_db"] < 0.01


@pytest.mark.parametrize("offset_db, expected_db, fails", [
    (1.0, 1.0, True), (-1.0, 1.0, True), (0.3, 0.3, False), (-0.3, 0.3, False)])
def test_bench_catches_c1_off_s21(bench, monkeypatch, capsys, offset_db, expected_db, fails):
    # The AC runs still give S21 of KNOWN, so the fitted band-pass pair agrees with them
    # and only the transient's c1 is off.
    c1 = STAND_IN_C1 * 10 ** (offset_db / 20)
    monkeypatch.setenv("STAND_IN_C1", repr(c1))
    monkeypatch.setenv("STAND_IN_C3", repr(stand_in_c3(-3.0, c1)))
    figures = model_bench.measure_model(bench())
    log = capsys.readouterr().err
    assert figures["gain_error_db"] == pytest.approx(expected_db, abs=0.01)
    assert (figures["gain_error_db"] > AGREEMENT_DB) is fails
    assert "0.000 dB of interpolation error" in log


@pytest.mark.parametrize("offset_db", [0.8, -0.8])
def test_bench_reads_reference_offset_either_way(bench, monkeypatch, capsys, offset_db):
    monkeypatch.setenv("STAND_IN_OFFSET_DB", str(offset_db))
    figures = model_bench.measure_model(bench())
    log = capsys.readouterr().err
    assert figures["gain_error_db"] == pytest.approx(0.8, abs=0.01)

    # the offset reference moves neither the drive levels nor the band-pass fit
    assert "model2: -38.45 dBm available" in log
    assert "band-pass fit 23.448 dB at 24.125 GHz, 0.800 dB of interpolation error" in log


def test_bench_drops_steps_past_3_db(bench, monkeypatch, capsys):
    # With the intercept at -9 dBm the sixth level (-13.95 dBm) compresses by 3.3 dB.
    monkeypatch.setenv("STAND_IN_C3", repr(stand_in_c3(-9.0)))
    figures = model_bench.measure_model(bench())
    log = capsys.readouterr().err
    assert "dropped -13.95, -12.45, -11.45, -10.45 dBm" in log
    assert "fit uses 5 steps" in log
    assert figures["oip3_dbm"] == pytest.approx(cubic_oip3_dbm(STAND_IN_C1, stand_in_c3(-9.0)), abs=0.05)


@pytest.mark.parametrize("mode", ["crash", "garbled", "ringing"])
def test_bench_fails_on_bad_simulation(bench, monkeypatch, mode):
    monkeypatch.setenv("STAND_IN_MODE", mode)
    with pytest.raises(MeasurementError):
        model_bench.measure_model(bench())


@pytest.mark.parametrize("mode", ["missing_reference", "garbled_reference"])
def test_bench_fails_without_reference_s21(bench, monkeypatch, mode):
    monkeypatch.setenv("STAND_IN_MODE", mode)
    with pytest.raises(MeasurementError, match="model3_s21.txt"):
        model_bench.measure_model(bench())
