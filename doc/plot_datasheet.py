#!/usr/bin/env python3
# Datasheet plots from a sign-off run

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import amplifier  # noqa: E402

CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold")
DOC = ROOT / "doc"


def need(path):
    if not path.is_file():
        raise SystemExit(f"plot_datasheet: no {path}; run signoff run signoff/epicascode.toml first")
    print(f"plot_datasheet: read {path}", file=sys.stderr)
    return path


def plot_sparam(runs):
    figure, (gain, match) = plt.subplots(2, 1, figsize=(6.4, 6.0), sharex=True)

    # read each corner's sweep
    for corner in CORNERS:
        table = np.loadtxt(need(runs / "sparam" / corner / "sparam_sweep.txt"))
        frequency = table[:, 0] / 1e9
        s11 = table[:, 1] + 1j * table[:, 2]
        s21 = table[:, 4] + 1j * table[:, 5]
        gain.plot(frequency, 20 * np.log10(abs(s21)), label=corner)
        match.plot(frequency, 20 * np.log10(abs(s11)), label=corner)

    # mark the band and the limits
    for axis in (gain, match):
        axis.axvspan(22, 26, color="0.9")
        axis.grid(True, linewidth=0.4)
        axis.set_xlim(10, 40)
    gain.axhline(12, color="k", linewidth=0.8, linestyle="--")
    match.axhline(-10, color="k", linewidth=0.8, linestyle="--")
    gain.set_ylim(-10, 35)
    gain.set_ylabel("S21 (dB)")
    match.set_ylabel("S11 (dB)")
    match.set_xlabel("frequency (GHz)")
    gain.legend(fontsize=8, loc="lower center", ncol=4)
    gain.set_title("epicascode, extracted core, four corners")
    figure.tight_layout()
    figure.savefig(DOC / "sparam.png", dpi=90)


def plot_compression(runs):
    table = np.loadtxt(need(runs / "model" / "tt" / "model_points.csv"), delimiter=",", skiprows=1)
    incident = table[:, 0] + 1j * table[:, 1]
    output = table[:, 2] + 1j * table[:, 3]
    envelope, _, _ = amplifier.fit_polynomial(incident.real, output, 5)

    # sweep the model over the fitted drives only
    # Past the top step the polynomial turns down and the output falls, which the transistors do not.
    points_in = [amplifier.power_dbm(abs(wave)) for wave in incident]
    drives = np.linspace(min(points_in), max(points_in), 200)
    waves = amplifier.amplitude(drives)
    model_out = envelope(waves)
    small = envelope.c1

    figure, (power, phase) = plt.subplots(2, 1, figsize=(6.4, 6.0), sharex=True)
    power.plot(drives, [amplifier.power_dbm(abs(wave)) for wave in model_out],
               label="model output, fitted range")
    power.plot(points_in, [amplifier.power_dbm(abs(wave)) for wave in output], "o", label="transistor output")
    gain = power.twinx()
    gain.plot(drives, 20 * np.log10(abs(model_out / waves)), color="C2", label="model gain, fitted range")
    gain.plot(points_in, 20 * np.log10(abs(output / incident)), "s", color="C2", markersize=4,
              label="transistor gain")
    gain.set_ylabel("gain (dB)")
    phase.plot(drives, np.degrees(np.angle(model_out / waves / small)), label="model, fitted range")
    phase.plot(points_in, np.degrees(np.angle(output / incident / small)), "o", label="transistors")
    power.set_ylabel("output power (dBm)")
    phase.set_ylabel("AM-PM (degrees)")
    phase.set_xlabel("available input power (dBm)")
    for axis in (power, phase):
        axis.grid(True, linewidth=0.4)
    lines = power.get_legend_handles_labels()[0] + gain.get_legend_handles_labels()[0]
    power.legend(lines, [line.get_label() for line in lines], fontsize=8, loc="lower center")
    phase.legend(fontsize=8)
    power.set_title("24.125 GHz, tt, extracted core and model")
    figure.tight_layout()
    figure.savefig(DOC / "compression.png", dpi=90)


def plot_wakeup(runs):
    table = np.loadtxt(need(runs / "wakeup" / "tt" / "wakeup_trace.csv"), delimiter=",", skiprows=1)
    time = table[:, 0]
    shown = time <= 400
    ready = time[np.argmax(table[:, 2] > table[:, 2].max() / 2)]

    figure, (logic, current) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    logic.plot(time[shown], table[shown, 1], label="bias_on")
    logic.plot(time[shown], table[shown, 2], label="ready")
    logic.plot(time[shown], table[shown, 5], label="vbias")
    current.plot(time[shown], table[shown, 3], label="stage 1")
    current.plot(time[shown], table[shown, 4], label="stage 2")

    # mark the -30 dBm burst that reads the gain at ready
    for axis in (logic, current):
        axis.axvspan(ready, ready + 2, color="0.85", label="RF burst" if axis is current else None)
        axis.grid(True, linewidth=0.4)
        axis.legend(fontsize=8, loc="center right")
    logic.set_ylabel("voltage (V)")
    current.set_ylabel("collector current (mA),\nmean over 12 carrier cycles")
    current.set_xlabel("time (ns)")
    logic.set_title("wake-up under the controller, tt, extracted core")
    figure.tight_layout()
    figure.savefig(DOC / "wakeup.png", dpi=90)


def plot_detector(runs):
    sys.path.insert(0, str(ROOT / "benches"))
    import detector_law
    from detector import LAW

    figure, axis = plt.subplots(figsize=(6.4, 4.2))
    for corner in CORNERS:
        levels = detector_law.read_levels(need(runs / "detector" / corner / "detector_levels.txt"))
        axis.plot([level.output_dbm for level in levels], [1e3 * level.reading_v for level in levels],
                  marker="o", markersize=3, label=corner)

    # draw the nominal law over the range
    power = np.linspace(-5, 10, 61)
    axis.plot(power, [1e3 * LAW.reading(value) for value in power], color="k", linewidth=0.8,
              linestyle="--", label="nominal law")
    axis.axvspan(-5, 10, color="0.93")
    axis.grid(True, linewidth=0.4)
    axis.set_xlabel("output power (dBm)")
    axis.set_ylabel("vdet - vref (mV)")
    axis.legend(fontsize=8, loc="upper left")
    axis.set_title("detector, extracted blocks, four corners")
    figure.tight_layout()
    figure.savefig(DOC / "detector.png", dpi=90)


def main():
    runs = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "epicascode" / "spec"
    plot_sparam(runs)
    plot_compression(runs)
    plot_wakeup(runs)
    plot_detector(runs)
    print("plot_datasheet: wrote doc/sparam.png, doc/compression.png, doc/wakeup.png and doc/detector.png",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
