#!/usr/bin/env python3
# Bench controls from the controller's trim table

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "epicascode_ctrl.sv"
OUTPUT = ROOT / "benches" / "controls.spice"

# temp_code is the sensor's 20.625 C bin above -40 C, limited to 0 to 7
TEMP_CODE = "min(7, max(0, floor((t + 40) / 20.625)))"

HEADER = """* bench controls: reference, logic supply, enable and trim
* Written by benches/controls.py from the trim table of rtl/epicascode_ctrl.sv. Do not edit.

"""

BODY = """
.subckt bench_controls vcc iref_in vdig enable trim3 trim2 trim1 trim0
Xreference vcc iref_in bench_reference
Xlogic vdig enable trim3 trim2 trim1 trim0 bench_logic
.ends bench_controls

* reference
* 62.5 uA with 2 Mohm and 0.1 pF, the same output conductance for its current as a 1.25 mA
* source with 100 kohm
.subckt bench_reference vcc iref_in
Iref vcc iref_in 62.5u
Rref vcc iref_in 2meg
Cref vcc iref_in 0.1p
.ends bench_reference

* logic supply and controller outputs
* enable held high and the trim at the table's code for this temperature
.subckt bench_logic vdig enable trim3 trim2 trim1 trim0
Vdigital vdig 0 {{vdig}}
Renable vdig enable 1k
Bcode code 0 v = table_trim(temp_code(temper))
Xtrim code trim3 trim2 trim1 trim0 bench_trim
.ends bench_logic

* trim bits of the code at node code, each through 1 kohm
* The code is rounded first, because a code from a node voltage can sit just under its integer.
.subckt bench_trim code trim3 trim2 trim1 trim0
{bits}
.ends bench_trim
"""


def read_table(text):
    """The eight trim codes of TRIM_TABLE, for temp_code 0 to 7."""
    match = re.search(r"TRIM_TABLE\s*=\s*\{([^}]*)\}", text)
    if not match:
        raise ValueError("no TRIM_TABLE in the RTL")
    entries = re.findall(r"4'd(\d+)", match.group(1))
    if len(entries) != 8 or len(entries) != len(match.group(1).split(",")):
        raise ValueError(f"TRIM_TABLE has {len(match.group(1).split(','))} entries, expected eight 4'dN codes")
    codes = [int(entry) for entry in entries]
    if any(code > 15 for code in codes):
        raise ValueError(f"TRIM_TABLE holds a code above 15: {codes}")
    # the concatenation lists temp_code 7 first
    return codes[::-1]


def render(codes):
    choice = " : ".join(f"c < {index + 0.5} ? {code}" for index, code in enumerate(codes[:-1]))
    lines = [
        f".func temp_code(t) {{{TEMP_CODE}}}",
        f".func table_trim(c) {{{choice} : {codes[-1]}}}",
    ]
    bits = []
    for bit in range(3, -1, -1):
        value = f"floor((v(code) + 0.5) / {2 ** bit}) - 2 * floor((v(code) + 0.5) / {2 ** (bit + 1)})"
        bits.append(f"Btrim{bit} trim{bit}_source 0 v = {{vdig}} * ({value})")
        bits.append(f"Rtrim{bit} trim{bit}_source trim{bit} 1k")
    return HEADER + "\n".join(lines) + "\n" + BODY.format(bits="\n".join(bits))


def main():
    codes = read_table(RTL.read_text())
    print(f"trim table, temp_code 0 to 7: {codes}", file=sys.stderr)
    text = render(codes)
    if "--check" in sys.argv:
        if OUTPUT.read_text() != text:
            print(f"{OUTPUT} differs from the table in {RTL}", file=sys.stderr)
            return 1
        return 0
    OUTPUT.write_text(text)
    print(f"wrote {OUTPUT}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
