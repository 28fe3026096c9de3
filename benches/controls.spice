* bench controls: reference, logic supply, enable and trim
* Written by benches/controls.py from the trim table of rtl/epicascode_ctrl.sv. Do not edit.

.func temp_code(t) {min(7, max(0, floor((t + 40) / 20.625)))}
.func table_trim(c) {c < 0.5 ? 2 : c < 1.5 ? 4 : c < 2.5 ? 5 : c < 3.5 ? 7 : c < 4.5 ? 8 : c < 5.5 ? 10 : c < 6.5 ? 11 : 13}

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
Vdigital vdig 0 {vdig}
Renable vdig enable 1k
Bcode code 0 v = table_trim(temp_code(temper))
Xtrim code trim3 trim2 trim1 trim0 bench_trim
.ends bench_logic

* trim bits of the code at node code, each through 1 kohm
* The code is rounded first, because a code from a node voltage can sit just under its integer.
.subckt bench_trim code trim3 trim2 trim1 trim0
Btrim3 trim3_source 0 v = {vdig} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
Rtrim3 trim3_source trim3 1k
Btrim2 trim2_source 0 v = {vdig} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
Rtrim2 trim2_source trim2 1k
Btrim1 trim1_source 0 v = {vdig} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
Rtrim1 trim1_source trim1 1k
Btrim0 trim0_source 0 v = {vdig} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
Rtrim0 trim0_source trim0 1k
.ends bench_trim
