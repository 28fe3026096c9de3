# Stand-in simulator for the bench scripts

import os
import stat
import sys


def install(tmp_path, monkeypatch, simulator, netlist, top):
    """Put a stand-in ngspice on PATH, a stand-in PDK and the sign-off environment of a command bench."""
    binary = tmp_path / "bin"
    binary.mkdir()
    program = binary / "ngspice"
    program.write_text(simulator.replace("{python}", sys.executable, 1))
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    kit = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    kit.mkdir(parents=True)
    (kit / ".spiceinit").write_text("* stand-in\n")
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text(netlist)
    (tmp_path / "top.spice").write_text(top)

    monkeypatch.setenv("PATH", f"{binary}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    return tmp_path / "top.spice"
