* epicascode kicked transient

.include ../circuits/epicascode.spice

.param vdd=2.5

* supply, reference and amplifier
* 0.1 ohm and 0.5 nH of package and bond wire; a 1.25 mA bench reference with 100 kohm and 0.1 pF;
* 50 ohm at both ports
.subckt rig
Vsupply vsup 0 {vdd}
Rsupply vsup vsup1 0.1
Lsupply vsup1 vcc 0.5n
Iref vcc iref 1.25m
Rref vcc iref 100k
Cref vcc iref 0.1p
Rsource rf_in 0 50
Rload rf_out 0 50
Xdut rf_in rf_out iref vcc 0 epicascode
.ends rig

* kicks
* a 2 ps, 1 mA pulse at 1 ns holds energy to beyond 100 GHz; one copy is kicked at the stage 2 base
* and one at the stage 2 collector, so a pole of the interstage or of the output rings where it is seen
Xinterstage rig
Ikick1 0 xinterstage.xdut.xamplifier.b2 dc 0 pwl(0 0 1n 0 1.001n 1m 1.003n 1m 1.004n 0)
Xoutput rig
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
