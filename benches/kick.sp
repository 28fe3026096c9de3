* epicascode kicked transient

.include ../circuits/epicascode.spice
.include fixture.spice

.param vdd=2.5

* supply
Vsupply vsup 0 {vdd}

* kicks
* a 2 ps, 1 mA pulse at 1 ns holds energy to beyond 100 GHz; one copy is kicked at the stage 2 base
* and one at the stage 2 collector, so a pole of the interstage or of the output rings where it is seen
R1 in1 0 50
R2 out1 0 50
Xinterstage in1 out1 vsup fixture
Ikick1 0 xinterstage.xdut.xamplifier.b2 dc 0 pwl(0 0 1n 0 1.001n 1m 1.003n 1m 1.004n 0)
R3 in2 0 50
R4 out2 0 50
Xoutput in2 out2 vsup fixture
Ikick2 0 xoutput.xdut.xamplifier.c2 dc 0 pwl(0 0 1n 0 1.001n 1m 1.003n 1m 1.004n 0)

.control
set num_threads=1
tran 0.2p 7n 0 0.2p

* ring in the first and the last 2 ns
meas tran interstage_early pp v(xinterstage.xdut.xamplifier.b2) from=1n to=3n
meas tran interstage_late pp v(xinterstage.xdut.xamplifier.b2) from=5n to=7n
meas tran output_early pp v(xoutput.xdut.xamplifier.c2) from=1n to=3n
meas tran output_late pp v(xoutput.xdut.xamplifier.c2) from=5n to=7n
let interstage_ring_db = db(interstage_late/interstage_early)
let output_ring_db = db(output_late/output_early)
print interstage_ring_db output_ring_db
.endc
.end
