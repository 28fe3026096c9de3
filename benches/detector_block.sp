* detector block reading at 5 dBm

.include ../circuits/detector.spice

.param vdd=2.5

* 5 dBm on 50 ohm is 0.5623 V of amplitude, so the source behind 50 ohm swings twice that.
.param amplitude=0.5623
.param frequency=24.125G

* bias and drive
Vbias vbias 0 {vdd - 0.02}
Vsource source 0 sin(0 {2*amplitude} {frequency})
Rsource source rf_out 50
Rload rf_out 0 50

Xdut rf_out vdet vref vbias 0 0 detector
* monitor ADC inputs, 0.5 pF of sampling capacitor each
Cadc_det vdet 0 0.5p
Cadc_ref vref 0 0.5p

.control
set num_threads=1
save v(vdet) v(vref)

* 40 steps a carrier cycle for 10 ns, then average over the last 12 cycles
tran 1.0363p 10n 0 1.0363p
let period = 1/24.125e9
let start = 10n - 12*period
meas tran vdet_v avg v(vdet) from=$&start to=10n
meas tran vref_v avg v(vref) from=$&start to=10n
let reading_5dbm_mv = 1000*(vdet_v - vref_v)
print vdet_v vref_v reading_5dbm_mv
.endc
.end
