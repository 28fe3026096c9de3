* epicascode bias recovery

.include ../circuits/epicascode_core.spice
.include ../circuits/bias_ctrl.spice
.include ../circuits/detector.spice
.include ../circuits/epicascode.spice
.include fixture.spice

.param vdd=2.5
.param freq=24.125e9

* drive
* -24 dBm for 3 ns, a 10 dB step up over two cycles to -14 dBm (near 5 dBm out at tt, behind the
* 6 dB input pad), held 12 ns, then the same step down, held 12 ns
.param vlow={sqrt(8*50*1e-3*pow(10, -24/10))}
.param vhigh={sqrt(8*50*1e-3*pow(10, -14/10))}
.param edge={2/freq}

* supply
Vsupply vsup 0 {vdd}

* 50 ohm source and load
* the envelope is a PWL control that an ideal multiplier applies to the carrier, outside the amplifier
Venvelope envelope 0 pwl(0 {vlow} 3n {vlow} {3n+edge} {vhigh} 15n {vhigh} {15n+edge} {vlow} 27n {vlow})
Bsource src 0 v={v(envelope)*sin(2*3.14159265358979*freq*time)}
Rsource src in 50
Rload out 0 50

Xamplifier in out vsup fixture

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 27n 0 1p
linearize v(src) i(vsupply)
wrdata recovery_wave.txt v(src) i(vsupply)
.endc
.end
