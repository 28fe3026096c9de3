# S-parameter plot from the sparam bench

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

RUNS = Path("build/signoff/epicascode.sim.sparam/spec/sparam")
CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold")


def main():
    figure, (gain, match) = plt.subplots(2, 1, figsize=(6.4, 6.0), sharex=True)

    # read each corner's sweep
    for corner in CORNERS:
        path = RUNS / corner / "sparam_sweep.txt"
        if not path.is_file():
            print(f"plot_sparam: no sweep at {path}; run signoff sim for {corner} first", file=sys.stderr)
            return 1
        table = np.loadtxt(path)
        frequency = table[:, 0] / 1e9
        s11 = table[:, 1] + 1j * table[:, 2]
        s21 = table[:, 4] + 1j * table[:, 5]
        gain.plot(frequency, 20 * np.log10(abs(s21)), label=corner)
        match.plot(frequency, 20 * np.log10(abs(s11)), label=corner)
        print(f"plot_sparam: read {path}")

    # mark the band and the limits
    for axis in (gain, match):
        axis.axvspan(22, 26, color="0.9")
        axis.grid(True, linewidth=0.4)
        axis.set_xlim(10, 40)
    gain.axhline(12, color="k", linewidth=0.8, linestyle="--")
    match.axhline(-10, color="k", linewidth=0.8, linestyle="--")
    gain.set_ylim(-10, 35)
    match.set_ylim(-30, 0)
    gain.set_ylabel("S21 (dB)")
    match.set_ylabel("S11 (dB)")
    match.set_xlabel("frequency (GHz)")
    gain.legend(fontsize=8)
    gain.set_title("epicascode, extracted core, sparam bench", fontsize=10)

    figure.tight_layout()
    figure.savefig("doc/sparam.png", dpi=90)
    print("plot_sparam: wrote doc/sparam.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
