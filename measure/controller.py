# Controller RTL under ngspice's d_cosim

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from .waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "epicascode_ctrl.sv"
WRAPPER = ROOT / "benches" / "wakeup_top.sv"
STDCELLS = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

# The controller's outputs follow an edge by d_cosim's default delay of 1 ns.
CLOCK_PERIOD = 20e-9
OUTPUT_DELAY = 1e-9


def parameter(name):
    match = re.search(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", RTL.read_text())
    if not match:
        raise MeasurementError(f"no {name} in {RTL}")
    return int(match.group(1))


def logic_supply():
    value = float(os.environ.get("SIGNOFF_VDIG", "nan"))
    if not np.isfinite(value):
        raise MeasurementError("SIGNOFF_VDIG is not set")
    return value


def stdcells():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not (Path(pdk) / STDCELLS).is_file():
        raise MeasurementError(f"no standard cells at $PDK_ROOT/{STDCELLS}")
    return Path(pdk) / STDCELLS


def compile_controller(folder):
    """Compile the controller for d_cosim and return the image's name in the run folder."""
    if shutil.which("iverilog") is None:
        raise MeasurementError("iverilog is not on PATH")
    image = Path(folder) / "controller.vvp"
    result = subprocess.run(
        ["iverilog", "-g2012", "-s", "epicascode_ctrl_cosim", "-o", str(image), str(WRAPPER), str(RTL)],
        capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasurementError(f"iverilog exited with {result.returncode}: {result.stderr.strip()}")
    return image.name


def crossing(time, values, level, start):
    """First time at or after start that values rise through level."""
    above = (values >= level) & (time >= start)
    index = np.argmax(above)
    if not above[index]:
        raise MeasurementError(f"no rise through {level:g} after {start * 1e9:.1f} ns")
    return float(time[index])


def trim_code(table, time, vdig):
    """Trim code that the buffered trim lines carry at a time."""
    index = int(np.searchsorted(table["time"], time))
    if index >= len(table["time"]):
        raise MeasurementError(f"no sample at {time * 1e9:.1f} ns")
    code = 0
    for bit in range(4):
        level = float(table[f"v(trim{bit})"][index])
        if 0.2 * vdig < level < 0.8 * vdig:
            raise MeasurementError(f"trim{bit} at {level:.3f} V at {time * 1e9:.1f} ns, between levels")
        code |= (level > vdig / 2) << bit
    return code
