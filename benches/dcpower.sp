* epicascode DC power and bias

.include ../circuits/epicascode_core.spice
.include ../circuits/epicascode.spice
.include fixture.spice

.param vdd=2.5

* amplifier
* The load at vcb2 is stepped by alter rather than given to other copies, because every copy draws
* its own mismatch and the shift would then include the spread between copies.
Vmain vmain 0 {vdd}
Rsource in 0 50
Rload out 0 50
Xmain in out vmain fixture
Iload xmain.xdut.xamplifier.xcore.vcb2 0 dc 0

* resistor calibration
* a copy of the follower's collector rppd (XRcoll of the bias block, same w and l) with a known
* current gives its resistance at this corner and temperature
Icalibrate 0 calibrate 100u
XRcalibrate calibrate 0 0 rppd w=1u l=4.73u

.control
set num_threads=1

* settle from the operating point
tran 0.2n 200n
let last = length(time) - 1
let power = -1000*v(vmain)*i(vmain)
meas tran power_early avg power from=160n to=180n
meas tran power_late avg power from=180n to=200n
let settle_mw = abs(power_late - power_early)
print settle_mw
if settle_mw > 0.01
  echo error: power still moves by $&settle_mw mW at 200 ns
  quit 1
end
let power_mw = power[last]
print power_mw

* stage currents
* each stage's collectors draw through one feed inductor, so its branch current is the stage total;
* stage 2 reads about 0.45% low, the share that the 1 kohm output damping resistor carries
let feed1 = i(l.xmain.xdut.xamplifier.xinterstage.xfeed.lcoil)
let feed2 = i(l.xmain.xdut.xamplifier.xoutput.xfeed.lcoil)
let stage1_ma = 1000*feed1[last]
let stage2_ma = 1000*feed2[last]
print stage1_ma stage2_ma

* cell currents
* a cell's share of its stage is its share of the voltage across the 50 ohm emitter resistors
let ground1 = v(xmain.xdut.xamplifier.gnd1)
let ground2 = v(xmain.xdut.xamplifier.gnd2)
let emitter1 = vector(4)
foreach k 1 2 3 4
  let drop = v(xmain.xdut.xamplifier.xcore.xstage1.xcell{$k}.emit) - ground1
  let emitter1[$k - 1] = drop[last]
end
let emitter2 = vector(10)
foreach k 1 2 3 4 5 6 7 8 9 10
  let drop = v(xmain.xdut.xamplifier.xcore.xstage2.xcell{$k}.emit) - ground2
  let emitter2[$k - 1] = drop[last]
end
let stage1_cell_min_ma = stage1_ma*vecmin(emitter1)/(4*mean(emitter1))
let stage1_cell_max_ma = stage1_ma*vecmax(emitter1)/(4*mean(emitter1))
let stage2_cell_min_ma = stage2_ma*vecmin(emitter2)/(10*mean(emitter2))
let stage2_cell_max_ma = stage2_ma*vecmax(emitter2)/(10*mean(emitter2))
print stage1_cell_min_ma stage1_cell_max_ma stage2_cell_min_ma stage2_cell_max_ma

* bias currents
* the replica's emitter resistor is scaled by stage 2's, whose current is known
let replica_drop = v(xmain.xdut.xamplifier.xcore.xbias.xreplica.emit) - v(xmain.xdut.xamplifier.gndb)
let replica_ma = stage2_ma*replica_drop[last]/(10*mean(emitter2))
let collector_drop = v(xmain.vcc) - v(xmain.xdut.xamplifier.xcore.xbias.fcoll)
let calibrate_ohm = v(calibrate)/100u
let follower_ma = 1000*collector_drop[last]/calibrate_ohm[last]
print replica_ma follower_ma

* cascode bases
let vcb1 = v(xmain.xdut.xamplifier.xcore.vcb1)
let vcb2 = v(xmain.xdut.xamplifier.xcore.vcb2)
let vcb1_v = vcb1[last]
let vcb2_v = vcb2[last]
print vcb1_v vcb2_v

* CE collector-base voltages
let base1 = v(xmain.xdut.xamplifier.b1)
let base2 = v(xmain.xdut.xamplifier.b2)
let stage1_vcb = vector(4)
foreach k 1 2 3 4
  let vcb = v(xmain.xdut.xamplifier.xcore.xstage1.xcell{$k}.mid) - base1
  let stage1_vcb[$k - 1] = vcb[last]
end
let stage2_vcb = vector(10)
foreach k 1 2 3 4 5 6 7 8 9 10
  let vcb = v(xmain.xdut.xamplifier.xcore.xstage2.xcell{$k}.mid) - base2
  let stage2_vcb[$k - 1] = vcb[last]
end
let stage1_ce_vcb_min_v = vecmin(stage1_vcb)
let stage2_ce_vcb_min_v = vecmin(stage2_vcb)
let replica_vcb = v(xmain.xdut.xamplifier.xcore.xbias.xreplica.mid) - v(xmain.xdut.xamplifier.xcore.xbias.rbase)
let replica_ce_vcb_v = replica_vcb[last]
print stage1_ce_vcb_min_v stage2_ce_vcb_min_v replica_ce_vcb_v

* collector-emitter voltages of the bias devices
let follower_vce = v(xmain.xdut.xamplifier.xcore.xbias.fcoll) - v(xmain.xdut.follow)
let replica_vce = v(xmain.xdut.xamplifier.xcore.xbias.xreplica.mid) - v(xmain.xdut.xamplifier.xcore.xbias.xreplica.emit)
let follower_vce_v = vecmax(follower_vce)
let replica_ce_vce_v = vecmax(replica_vce)
print follower_vce_v replica_ce_vce_v

* cascode base load
* sink and then source 100 uA at vcb2, each from its own operating point
let stage2_cb_vcb = v(xmain.xdut.xamplifier.c2) - vcb2
let stage2_cb_vcb_v = stage2_cb_vcb[last]
print stage2_cb_vcb_v
set vcb2_nominal = "$&vcb2_v"
alter iload dc = 100u
tran 0.2n 50n
let sunk = v(xmain.xdut.xamplifier.xcore.vcb2)
let vcb2_sink_shift_mv = 1000*($vcb2_nominal - sunk[length(sunk) - 1])
print vcb2_sink_shift_mv
alter iload dc = -100u
tran 0.2n 50n
let sourced = v(xmain.xdut.xamplifier.xcore.vcb2)
let vcb2_source_shift_mv = 1000*(sourced[length(sourced) - 1] - $vcb2_nominal)
print vcb2_source_shift_mv
.endc
.end
