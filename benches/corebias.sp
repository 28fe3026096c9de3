* epicascode core bias

.include ../circuits/epicascode_core.spice

.param vdd=2.5

* supply and reference
Vsupply vsup 0 {vdd}
Rsupply vsup vcc 0.1
Iref vcc iref 1.25m
Rref vcc iref 100k
Cref vcc iref 0.1p

* stage loads
* the feed inductors' series resistance, 6.1 and 4.0 ohm, and 50 ohm at each base through a DC block
Rfeed1 vcc c1 6.1
Rfeed2 vcc c2 4.0
Cblock1 base1 b1 1.8p
Rsource1 base1 0 50
Cblock2 base2 b2 60f
Rsource2 base2 0 50

Xcore b1 c1 b2 c2 iref vcc 0 0 0 0 follow follow epicascode_core

.control
set num_threads=1

* settle from the operating point
tran 0.2n 100n
let last = length(time) - 1
let stage1 = (v(vcc) - v(c1))/6.1
let stage2 = (v(vcc) - v(c2))/4.0
let stage1_ma = 1000*stage1[last]
let stage2_ma = 1000*stage2[last]
print stage1_ma stage2_ma
.endc
.end
