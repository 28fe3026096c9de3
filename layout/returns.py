# Drawn return inductance of the stage grounds

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import core  # noqa: E402

# Rules of the top's ground_return block: 5 pH a via stack, 0.4 pH/um of strap.
STACK_PH = 5.0
STRAP_PH_PER_UM = 0.4
STACKS_PER_EMITTER = 3
STACKS_PER_SUBSTRATE_TIE = 9
SUBSTRATE_STRAPS = (2, 2, 1)
PORT_X = 1.5


def strap_inductance(positions, stacks):
    """Effective inductance of cells that return equal currents along one strap to a port at PORT_X.

    The voltage at each cell is the sum over the strap segments between it and the port of the
    segment's inductance times the current of every cell beyond; the stage sees their mean over
    the total current.
    """
    positions = sorted(positions)
    count = len(positions)
    voltages = []
    for cell, x in enumerate(positions):
        voltage, start = 0.0, PORT_X
        for segment, end in enumerate(positions[:cell + 1]):
            voltage += STRAP_PH_PER_UM * (end - start) * (count - segment)
            start = end
        voltages.append(voltage + STACK_PH / stacks)
    return sum(voltages) / count / count


def main():
    row0, row1, row2 = core.ROWS
    strap_y = sum(core.GND_LOW) / 2

    # stage 1: four emitters on the lower strap of row 0
    stage1 = strap_inductance(core.COLUMNS[:4], STACKS_PER_EMITTER)

    # stage 2: five emitters on each of rows 1 and 2, row 2 reaching the port down the left joiner
    row = strap_inductance(core.COLUMNS[:5], STACKS_PER_EMITTER)
    joiner = STRAP_PH_PER_UM * (row2 - row1)
    stage2 = 1 / (1 / row + 1 / (row + joiner))

    # substrate: each row's ties return on its own TopMetal2 straps, the rows in parallel
    rows = [strap_inductance(core.COLUMNS[:5], STACKS_PER_SUBSTRATE_TIE) / straps for straps in SUBSTRATE_STRAPS]
    substrate = 1 / sum(1 / value for value in rows)

    print(f"rules: {STACK_PH} pH a via stack, {STRAP_PH_PER_UM} pH/um of strap, "
          f"{STACKS_PER_EMITTER} stacks an emitter, port at x {PORT_X} um")
    print(f"stage 1 return (gnd1): {stage1:.1f} pH over {len(core.COLUMNS[:4])} cells")
    print(f"stage 2 return (gnd2): {stage2:.1f} pH, each row {row:.1f} pH, the joiner to row 2 {joiner:.1f} pH "
          f"at y {row1 + strap_y:.1f} to {row2 + strap_y:.1f} um")
    print(f"substrate return (sub): {substrate:.1f} pH, rows {', '.join(f'{value:.1f}' for value in rows)} pH")


if __name__ == "__main__":
    main()
