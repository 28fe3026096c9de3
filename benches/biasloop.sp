* epicascode bias loop stability

.include ../circuits/epicascode_core.spice
.include ../circuits/bias_ctrl.spice
.include ../circuits/detector.spice
.include ../circuits/epicascode.spice
.include controls.spice

.param vdd=2.5

* amplifier with its bias loop open
* epicascode_open is the product top with the follower output (follow) and the replica feed (feed)
* apart, so the probe sits in the real loop with the real stage loads.
.subckt open_amplifier follow feed vsup
Rsupply vsup vsup1 0.1
Lsupply vsup1 vcc 0.5n
Xcontrols vcc iref_in vdig enable trim3 trim2 trim1 trim0 bench_controls
Rsource rf_in 0 50
Rload rf_out 0 50
Xamplifier rf_in rf_out vdet vref iref_in vcc vdig enable trim3 trim2 trim1 trim0 0 follow feed epicascode_open
* monitor ADC inputs, 0.5 pF of sampling capacitor each
Cadc_det vdet 0 0.5p
Cadc_ref vref 0 0.5p
.ends open_amplifier

* voltage injection
* v(feed) - v(follow) = 1, so the voltage loop gain is -v(follow)/v(feed)
Vvoltage vsup_v 0 {vdd}
Xvoltage follow_v feed_v vsup_v open_amplifier
Vinject feed_v follow_v dc 0 ac 1

* current injection
* 1 A into feed; the ammeter carries the part that flows back into the follower
Vcurrent vsup_i 0 {vdd}
Xcurrent follow_i feed_i vsup_i open_amplifier
Vammeter feed_i follow_i dc 0
Iinject 0 feed_i dc 0 ac 1

.control
set num_threads=1

* check the operating point
* stage 2 draws 9.4 to 15.6 mA through its feed inductor over the trim range when the mirror works
op
let stage2_ma = 1000*i(l.xvoltage.xamplifier.xoutput.xfeed.lcoil)
print stage2_ma
if stage2_ma < 8
  echo error: stage 2 draws $&stage2_ma mA, the operating point is wrong
  quit 1
end
if stage2_ma > 18
  echo error: stage 2 draws $&stage2_ma mA, the operating point is wrong
  quit 1
end

* loop gain
* Middlebrook's double injection, T = (Tv Ti - 1)/(Tv + Ti + 2), holds with loading on both sides.
* tests/test_biasloop_probe.py runs the probe lines and everything below on loops with a known margin.
ac dec 100 1e6 300e9
let tv = -v(follow_v)/v(feed_v)
let ti = i(vammeter)/(1 - i(vammeter))
let loopgain = (tv*ti - 1)/(tv + ti + 2)
let gain_db = db(loopgain)
let phase_deg = 180/pi*cph(loopgain)

* check negative feedback
* the loop gain must start with a phase near 0, or the probe sign or the loop is wrong
let dc_gain_db = gain_db[0]
let dc_phase_deg = phase_deg[0]
print dc_gain_db dc_phase_deg
if dc_gain_db < 6
  echo error: loop gain of $&dc_gain_db dB at 1 MHz is too low to measure a margin
  quit 1
end
if abs(dc_phase_deg) > 45
  echo error: loop phase of $&dc_phase_deg degrees at 1 MHz, not a negative feedback loop
  quit 1
end

* margin at the unity-gain crossings
* take the worse of the first and last crossing, in case the gain comes back above 0 dB
let unity_first = -1
let unity_last = -1
let phase_first = 0
let phase_last = 0
meas ac unity_first when gain_db=0 fall=1
meas ac unity_last when gain_db=0 fall=last
meas ac phase_first find phase_deg when gain_db=0 fall=1
meas ac phase_last find phase_deg when gain_db=0 fall=last
if unity_first < 0
  echo error: loop gain never falls through 0 dB
  quit 1
end
let margin_first = 180 + phase_first
let margin_last = 180 + phase_last
let phase_margin_deg = margin_first
let unity_gain_hz = unity_first
if margin_last < margin_first
  let phase_margin_deg = margin_last
  let unity_gain_hz = unity_last
end
print phase_margin_deg unity_gain_hz margin_first margin_last
.endc
.end
