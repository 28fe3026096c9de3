* epicascode transient gain

.include ../circuits/epicascode.spice

.param vdd=2.5
.param freq=24.125e9

* drive
* -45 dBm available: the gain is near 25 dB at tt and 29 dB at fast_cold, so the output stays
* below -15 dBm and the figure is small-signal at every corner
.param pin_dbm=-45
.param vsource={sqrt(8*50*1e-3*pow(10, pin_dbm/10))}

* supply
* 0.1 ohm and 0.5 nH of package and bond wire
Vsupply vsup 0 {vdd}
Rsupply vsup vsup1 0.1
Lsupply vsup1 vcc 0.5n

* reference current
* bench source: 1.25 mA with 100 kohm and 0.1 pF
Iref vcc iref 1.25m
Rref vcc iref 100k
Cref vcc iref 0.1p

* 50 ohm source and load
Vsource src 0 dc 0 sin(0 {vsource} {freq})
Rsource src in 50
Rload out 0 50

Xdut in out iref vcc 0 epicascode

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
