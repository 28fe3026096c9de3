# Logic bench script on stand-in tools

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic_bench)

BENCH_LOG = """\
logic bench: WAKE_CYCLES 12, settling 150.0 ns, clock 20.0 ns
checks = 5826
ready_rises = 57
ready_after_enable_min = 5
ready_after_enable_max = 22
ready_after_reset_max = 19
failures = 3
benches/logic/ctrl_tb.sv:346: $finish called at 33580000 (1ps)
"""
RESET_LOG = """\
samples = 234
unknown_outputs = 1
"""

# The stand-in vvp prints the log named after the image, or exits with STAND_IN_VVP_EXIT.
VVP = """\
#!{python}
import os, sys
from pathlib import Path
image = Path(sys.argv[-1]).stem
print(Path(os.environ["STAND_IN_LOGS"], image + ".txt").read_text(), end="")
sys.exit(int(os.environ.get("STAND_IN_VVP_EXIT", "0")))
"""
IVERILOG = """\
#!{python}
import os, sys
sys.exit(int(os.environ.get("STAND_IN_IVERILOG_EXIT", "0")))
"""


@pytest.fixture
def tools(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    for name, text in (("vvp", VVP), ("iverilog", IVERILOG)):
        path = folder / name
        path.write_text(text.format(python=sys.executable))
        path.chmod(0o755)
    logs = tmp_path / "logs"
    logs.mkdir()
    (logs / "ctrl_tb.txt").write_text(BENCH_LOG)
    (logs / "reset_tb.txt").write_text(RESET_LOG)
    monkeypatch.setenv("PATH", str(folder))
    monkeypatch.setenv("STAND_IN_LOGS", str(logs))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    return logs


def test_figure_reads_a_count():
    assert logic_bench.figure(BENCH_LOG, "failures") == 3
    assert logic_bench.figure(RESET_LOG, "unknown_outputs") == 1


@pytest.mark.parametrize("text", [
    "checks = 10\n",
    "failures = \n",
    "failures = 2.5\n",
    "failures = x\n",
    "failures = -1\n",
    "failures = 0\nfailures = 0\n",
])
def test_figure_refuses_a_missing_or_garbled_line(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.figure(text, "failures")


def test_figures_refuse_a_bench_that_checked_nothing():
    with pytest.raises(logic_bench.BenchError, match="checked nothing"):
        logic_bench.figures("checks = 0\nready_rises = 0\nfailures = 0\n", ("checks", "ready_rises", "failures"))


def test_main_prints_the_figures(tools, capsys):
    assert logic_bench.main() == 0
    assert capsys.readouterr().out.splitlines() == [
        "failures = 3",
        "unknown_outputs = 1",
        "ready_after_enable_min = 5",
        "ready_after_enable_max = 22",
        "ready_after_reset_max = 19",
    ]


def test_main_fails_without_a_ready_delay(tools, capsys):
    (tools / "ctrl_tb.txt").write_text(BENCH_LOG.replace("ready_after_reset_max = 19\n", ""))
    with pytest.raises(logic_bench.BenchError, match="ready_after_reset_max"):
        logic_bench.main()
    assert capsys.readouterr().out == ""


def test_main_fails_without_a_figure_line(tools, capsys):
    (tools / "reset_tb.txt").write_text("samples = 234\n")
    with pytest.raises(logic_bench.BenchError, match="unknown_outputs"):
        logic_bench.main()
    assert capsys.readouterr().out == ""


def test_main_fails_on_a_compile_error(tools, monkeypatch):
    monkeypatch.setenv("STAND_IN_IVERILOG_EXIT", "1")
    with pytest.raises(logic_bench.BenchError, match="iverilog exited"):
        logic_bench.main()


def test_main_fails_on_a_simulator_crash(tools, monkeypatch):
    monkeypatch.setenv("STAND_IN_VVP_EXIT", "134")
    with pytest.raises(logic_bench.BenchError, match="vvp exited"):
        logic_bench.main()


def test_main_fails_without_the_tools(tools, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(logic_bench.BenchError, match="not on PATH"):
        logic_bench.main()
