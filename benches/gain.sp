* epicascode transient gain

.include ../circuits/epicascode_core.spice
.include ../circuits/bias_ctrl.spice
.include ../circuits/detector.spice
.include ../circuits/epicascode.spice
.include fixture.spice

.param vdd=2.5
.param freq=24.125e9

* drive
* -45 dBm available: the gain is near 27 dB at tt and 29.5 dB at fast_cold, so the output stays
* below -15 dBm and the figure is small-signal at every corner
.param pin_dbm=-45
.param vsource={sqrt(8*50*1e-3*pow(10, pin_dbm/10))}

* supply
Vsupply vsup 0 {vdd}

* 50 ohm source and load
Vsource src 0 dc 0 sin(0 {vsource} {freq})
Rsource src in 50
Rload out 0 50

Xamplifier in out vsup fixture

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* run 240 cycles from the operating point
* gear at 40 steps a cycle damps the tuned networks and reads 0.3 dB low, so take 80
tran 0.5p 10n 0 0.5p
linearize v(src) v(out)
wrdata gain_wave.txt v(src) v(out)
.endc
.end
