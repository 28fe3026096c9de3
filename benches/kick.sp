* epicascode kicked transient

.include ../circuits/epicascode_core.spice
.include ../circuits/bias_ctrl.spice
.include ../circuits/detector.spice
.include ../circuits/epicascode.spice
.include fixture.spice

.param vdd=2.5

* supply
Vsupply vsup 0 {vdd}

* kicks
* a 2 ps, 1 mA pulse at 0.5 ns holds energy to beyond 100 GHz; one copy is kicked at the stage 2 base
* and one at the stage 2 collector, so a pole of the interstage or of the output rings where it is seen
R1 in1 0 50
R2 out1 0 50
Xinterstage in1 out1 vsup fixture
Ikick1 0 xinterstage.xdut.xamplifier.b2 dc 0 pwl(0 0 0.5n 0 0.501n 1m 0.503n 1m 0.504n 0)
R3 in2 0 50
R4 out2 0 50
Xoutput in2 out2 vsup fixture
Ikick2 0 xoutput.xdut.xamplifier.c2 dc 0 pwl(0 0 0.5n 0 0.501n 1m 0.503n 1m 0.504n 0)

* near-short load
* 1 ohm and 20 pH at rf_out, as a probe or an inductive bias tee can present, kicked at the collector
R5 in3 0 50
Xshort in3 out3 vsup fixture
Rshort out3 short 1
Lshort short 0 20p
Ikick3 0 xshort.xdut.xamplifier.c2 dc 0 pwl(0 0 0.5n 0 0.501n 1m 0.503n 1m 0.504n 0)

.control
set num_threads=1
tran 0.2p 4n 0 0.2p

* ring in the first nanosecond and 2.5 ns later
meas tran interstage_early pp v(xinterstage.xdut.xamplifier.b2) from=0.5n to=1.5n
meas tran interstage_late pp v(xinterstage.xdut.xamplifier.b2) from=3n to=4n
meas tran output_early pp v(xoutput.xdut.xamplifier.c2) from=0.5n to=1.5n
meas tran output_late pp v(xoutput.xdut.xamplifier.c2) from=3n to=4n
meas tran short_early pp v(xshort.xdut.xamplifier.c2) from=0.5n to=1.5n
meas tran short_late pp v(xshort.xdut.xamplifier.c2) from=3n to=4n
let interstage_ring_db = db(interstage_late/interstage_early)
let output_ring_db = db(output_late/output_early)
let short_ring_db = db(short_late/short_early)
print interstage_ring_db output_ring_db short_ring_db
.endc
.end
