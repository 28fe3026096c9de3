#!/usr/bin/env python3
# Controller logic bench and reset test in Icarus

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "epicascode_ctrl.sv"
BENCH = ROOT / "benches" / "logic"
TOOLS = ("iverilog", "vvp")
FIGURE_LINE = re.compile(r"^\s*\w+\s*=")

# top, its sources ahead of the RTL, and the figures it must print
SIMULATIONS = {
    "ctrl_tb": ([BENCH / "amplifier_model.sv", BENCH / "ctrl_tb.sv"],
                ("checks", "ready_rises", "ready_after_enable_min", "ready_after_enable_max",
                 "ready_after_reset_max", "failures")),
    "reset_tb": ([BENCH / "reset_tb.sv"], ("samples", "unknown_outputs")),
}

# figures passed on to signoff, in this order
REPORTED = ("failures", "unknown_outputs", "ready_after_enable_min", "ready_after_enable_max",
            "ready_after_reset_max")


class BenchError(Exception):
    pass


def progress(message):
    print(message, file=sys.stderr, flush=True)


def figure(text, name):
    """The count on the one line 'name = N' of a simulation log."""
    lines = re.findall(rf"^\s*{re.escape(name)}\s*=(.*)$", text, re.MULTILINE)
    if not lines:
        raise BenchError(f"no '{name} = N' line in the log")
    if len(lines) > 1:
        raise BenchError(f"{len(lines)} '{name} = N' lines in the log, expected one")
    value = lines[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise BenchError(f"'{name} = {value}' is not a count")
    return int(value)


def figures(text, names):
    found = {name: figure(text, name) for name in names}
    for name in ("checks", "samples"):
        if found.get(name) == 0:
            raise BenchError(f"{name} = 0: the simulation checked nothing")
    return found


def run(command, log):
    progress("  " + " ".join(str(word) for word in command))
    try:
        result = subprocess.run([str(word) for word in command], capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{command[0]} did not start: {error}") from error
    log.write_text(result.stdout + result.stderr)

    # Echo the simulator, but leave its figure lines to the log, where signoff cannot take them for ours
    for line in (result.stdout + result.stderr).splitlines():
        if not FIGURE_LINE.match(line):
            progress("    " + line)
    if result.returncode != 0:
        raise BenchError(f"{Path(command[0]).name} exited with {result.returncode}, log in {log}")
    return result.stdout


def simulate(top, sources, names, folder):
    progress(f"{top}: compiling")
    image = folder / f"{top}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", BENCH, "-s", top, "-o", image, *sources, RTL],
        folder / f"{top}.compile.log")
    progress(f"{top}: simulating")
    text = run(["vvp", "-n", image], folder / f"{top}.log")
    return figures(text, names)


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"not on PATH: {', '.join(missing)}")

    results = {}
    for top, (sources, names) in SIMULATIONS.items():
        found = simulate(top, sources, names, folder)
        progress(f"{top}: " + ", ".join(f"{name} {value}" for name, value in found.items()))
        results.update(found)
    for name in REPORTED:
        print(f"{name} = {results[name]}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        progress(f"logic: {error}")
        sys.exit(1)
