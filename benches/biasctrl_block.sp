* bias_ctrl block reference

.include ../circuits/bias_ctrl.spice
.include controls.spice

.param vdd=2.5

* supply, reference and logic at the table's code for this temperature
Vsupply vcc 0 {vdd}
Xcontrols vcc iref_in vdig enable trim3 trim2 trim1 trim0 bench_controls

* core loads
* iref is held at the core's iref node, which the product bench (benches/biasctrl.sp, iref_v) finds at
* 1.80 V at tt, 1.71 V at slow_hot, 1.91 V at slow_cold and 1.86 V at fast_cold. The load follows the
* corner, because the output falls by 0.4% at tt and 1.4% at slow_hot when iref rises from 1.8 to 1.9 V.
* vbias draws about 1.8 mA.
Biref iref_load 0 v = temper > 76 ? 1.71 : (temper > -7 ? 1.80 : ({vdd} > 2.5 ? 1.86 : 1.91))
Vammeter iref iref_load 0
Vvbias vbias vbias_load 0
Rvbias vbias_load 0 {vdd/1.8m}

Xdut iref_in iref vbias enable trim3 trim2 trim1 trim0 vcc vdig 0 bias_ctrl

.control
set num_threads=1

* settle, then average over the last 50 ns
tran 0.5n 300n
meas tran iref_a avg i(vammeter) from=250n to=300n
meas tran vbias_a avg i(vvbias) from=250n to=300n
meas tran iref_v avg v(iref) from=250n to=300n
meas tran code find v(xcontrols.xlogic.code) at=300n

* output against its design value, 62.5 uA x (46 + 2 code) / 30 x 10.1
let iref_ma = 1000*iref_a
let design_ma = 1000*62.5u*(46 + 2*code)/30*10.1
let reference_error_pct = 100*(iref_ma/design_ma - 1)
let vbias_ma = 1000*vbias_a
print code iref_v iref_ma design_ma reference_error_pct vbias_ma
.endc
.end
