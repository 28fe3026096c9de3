#!/usr/bin/env python3
# Controller through the stock flow, with routed slack at each corner

import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "epicascode_ctrl"
PLATFORM = "ihp-sg13g2"
TOOLS = ("make", "yosys", "openroad")
CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
SLACKS = ("setup_slack_ns", "hold_slack_ns")


class FlowError(Exception):
    pass


def progress(message):
    print(message, file=sys.stderr, flush=True)


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def route_violations(log, drc_report):
    """The final violation count of detailed routing, from its log and its DRC report."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", log, re.MULTILINE)
    if not counts:
        raise FlowError("no violation count in the detailed-route log")
    finished = log.rfind("[INFO DRT-0198] Complete detail routing.")
    if finished < 0:
        raise FlowError("detailed routing did not complete")
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
    return max(int(counts[-1]), listed)


def slack_figures(text):
    """Setup and hold slack in ns from the output of flow/report.tcl."""
    found = {}
    for name in SLACKS:
        lines = re.findall(rf"^{name} = (.*)$", text, re.MULTILINE)
        if len(lines) != 1:
            raise FlowError(f"{len(lines)} '{name} = X' lines in the timing report, expected one")
        try:
            value = float(lines[0])
        except ValueError as error:
            raise FlowError(f"'{name} = {lines[0]}' is not a number") from error
        if not math.isfinite(value):
            raise FlowError(f"'{name} = {lines[0]}' is not finite")
        found[name] = value
    return found


def run_logged(command, log, env, cwd, echo):
    progress("  " + " ".join(command))
    with open(log, "w") as output:
        try:
            process = subprocess.Popen(command, cwd=cwd, env=env, stdout=subprocess.PIPE,
                                       stderr=subprocess.STDOUT, text=True, errors="replace")
        except OSError as error:
            raise FlowError(f"{command[0]} did not start: {error}") from error
        for line in process.stdout:
            output.write(line)
            if echo(line):
                progress("    " + line.rstrip())
        process.wait()
    if process.returncode != 0:
        raise FlowError(f"{Path(command[0]).name} exited with {process.returncode}, log in {log}")
    return read(log)


def flow_step(line):
    return line.startswith(("Running ", "Elapsed time", "Error", "[ERROR"))


def main():
    for name in ("SIGNOFF_DIR", "FLOW_HOME"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    flow_home = Path(os.environ["FLOW_HOME"]).resolve()
    work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    inside = [tree for tree in (flow_home, ROOT) if work == tree or tree in work.parents]
    if inside and ROOT / "build" not in work.parents:
        raise FlowError(f"run folder {work} lies inside {inside[0]}")
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no Makefile in FLOW_HOME {flow_home}")
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError(f"not on PATH: {', '.join(missing)}")

    # Start from an empty run folder outside the project and the flow
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    env = dict(os.environ, TMPDIR="/tmp", FLOW_HOME=str(flow_home))
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"

    # Run the flow to the final report, which leaves the routed database and its extraction
    progress("flow: synthesis to the final report")
    start = time.monotonic()
    run_logged(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
                f"WORK_HOME={work}", str(logs / "6_report.log")],
               work / "make.log", env, work, flow_step)
    wall = time.monotonic() - start
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    progress(f"flow: {wall:.0f} s wall, {cpu.ru_utime + cpu.ru_stime:.0f} s CPU")

    # Count violations left by detailed routing
    figures = {"route_violations": route_violations(read(logs / "5_2_route.log"),
                                                    read(reports / "5_route_drc.rpt"))}
    progress(f"flow: {figures['route_violations']} detailed-route violations")

    # Time each corner in a session of its own
    for corner, lib in CORNER_LIBS.items():
        progress(f"timing: {corner} corner")
        corner_env = dict(env,
                          CTRL_ODB=str(results / "6_final.odb"),
                          CTRL_SPEF=str(results / "6_final.spef"),
                          CTRL_SDC=str(FLOW / "constraint.sdc"),
                          CTRL_LIB=str(flow_home / "platforms" / PLATFORM / "lib" / lib))
        for name in ("CTRL_ODB", "CTRL_SPEF", "CTRL_LIB"):
            if not Path(corner_env[name]).is_file():
                raise FlowError(f"missing {corner_env[name]}")
        text = run_logged(["openroad", "-exit", "-no_init", "-no_splash", str(FLOW / "report.tcl")],
                          work / f"timing_{corner}.log", corner_env, work, lambda line: False)
        slacks = slack_figures(text)
        progress(f"timing: {corner} setup slack {slacks['setup_slack_ns']:.3f} ns, "
                 f"hold slack {slacks['hold_slack_ns']:.3f} ns")
        for name, value in slacks.items():
            figures[name.replace("_ns", f"_{corner}_ns")] = value

    print(f"route_violations = {figures['route_violations']}")
    for corner in CORNER_LIBS:
        for name in SLACKS:
            key = name.replace("_ns", f"_{corner}_ns")
            print(f"{key} = {figures[key]:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        progress(f"flow: {error}")
        sys.exit(1)
