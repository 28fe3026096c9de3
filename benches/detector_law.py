#!/usr/bin/env python3
# Nominal detector law from a tt run

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import detector  # noqa: E402
from measure.waveform import MeasurementError  # noqa: E402

BENCH = ROOT / "benches" / "detector.py"
LINE = re.compile(r"^LAW = detector\.Law\(.*\)$", re.M)


def read_levels(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no levels file")
    lines = path.read_text().split("\n")
    if lines[0].split() != ["output_dbm", "reading_v"]:
        raise MeasurementError(f"{path}: header {lines[0]!r}")
    levels = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            output_dbm, reading_v = (float(field) for field in line.split())
        except ValueError:
            raise MeasurementError(f"{path}:{number}: {line!r} is not two numbers") from None
        levels.append(detector.Level(output_dbm, reading_v))
    return levels


def main(path):
    law = detector.fit_law(read_levels(path))
    print(f"fitted from {path}: {law}", file=sys.stderr)

    # write the constants into the bench
    text = BENCH.read_text()
    if len(LINE.findall(text)) != 1:
        raise MeasurementError(f"{BENCH} holds no single LAW line")
    line = f"LAW = detector.Law(gain={law.gain:.6f}, log={law.log:.6f}, offset={law.offset:.6f})"
    BENCH.write_text(LINE.sub(line, text))
    print(line)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: detector_law.py LEVELS_FILE")
    try:
        main(sys.argv[1])
    except MeasurementError as error:
        sys.exit(str(error))
