# ngspice batch runs

import os
import re
import shutil
import subprocess
from pathlib import Path

from .waveform import MeasurementError

# ngspice exits with 0 after many failures, so its log is read as well.
FAILURES = (
    re.compile(r"^\s*error\b|error:", re.IGNORECASE | re.MULTILINE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"transient op started", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
)


def prepare(folder):
    """Put the PDK's .spiceinit beside the decks and name the PDK."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasurementError("PDK_ROOT is not set")
    spiceinit = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise MeasurementError(f"{spiceinit}: not found")
    shutil.copyfile(spiceinit, Path(folder) / ".spiceinit")
    environment = dict(os.environ)
    environment["PDK"] = "ihp-sg13g2"
    return environment


def check_log(text, name="ngspice"):
    for pattern in FAILURES:
        match = pattern.search(text)
        if match:
            line = text[text.rfind("\n", 0, match.start()) + 1:text.find("\n", match.end())]
            raise MeasurementError(f"{name}: {line.strip()}")


def run(deck, environment):
    """Run one deck in batch mode in its own folder and check its log."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    with log.open("w") as stream:
        completed = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=deck.parent, env=environment,
            stdout=stream, stderr=subprocess.STDOUT, check=False)
    text = log.read_text(errors="replace")
    if completed.returncode != 0:
        raise MeasurementError(f"{deck.name}: ngspice exited with {completed.returncode}, see {log}")
    check_log(text, deck.name)
    return text
