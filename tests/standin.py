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


# one cascode cell per stage, under the product top's ports
CELL_NETLIST = """\
* one cascode cell per stage
.subckt cell b c vcb gnd
XQce mid b emit gnd npn13G2 Nx=1
XQcb c vcb mid gnd npn13G2 Nx=1
.ends cell
.subckt epicascode_core b1 c1 b2 c2 vcb gnd
Xstage1 b1 c1 vcb gnd cell
Xstage2 b2 c2 vcb gnd cell
.ends epicascode_core
"""

CELL_TOP = """\
* top
.subckt epicascode rf_in rf_out vdet vref iref vcc vdig enable trim3 trim2 trim1 trim0 gnd
Xcore rf_in c1 c1 c2 vcb gnd epicascode_core
.ends epicascode
"""


def core_netlist(extra=""):
    """The core's devices as drawn: four stage 1 cells, ten stage 2 cells, the replica under iref,
    the follower and any extra lines."""
    cells = "\n".join(
        [f"Xs1c{n} b1 c1 vcb1 gnd1 cell" for n in range(4)]
        + [f"Xs2c{n} b2 c2 vcb2 gnd2 cell" for n in range(10)])
    return f"""\
* epicascode_core
.subckt cell b c vcb gnd
XQce mid b emit gnd npn13G2 Nx=1
XQcb c vcb mid gnd npn13G2 Nx=1
.ends cell
.subckt epicascode_core b1 c1 b2 c2 iref vbias gnd1 gnd2 gndb
{cells}
Xreplica rbase iref vcb gndb cell
XQfollow fcoll iref follow gndb npn13G2 Nx=1
{extra}.ends epicascode_core
"""
