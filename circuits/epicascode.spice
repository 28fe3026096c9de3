* epicascode amplifier
.include input_match.spice
.include interstage_match.spice
.include output_match.spice
.include ground_return.spice

* The drawn blocks (the core, bias_ctrl and the detector) are not included here. A deck includes
* their schematics, and a bench script the sign-off netlist, ahead of this file, because ngspice
* keeps the first of two definitions.

.subckt epicascode rf_in rf_out vdet vref iref_in vcc vdig enable trim3 trim2 trim1 trim0 gnd
Xamplifier rf_in rf_out vdet vref iref_in vcc vdig enable trim3 trim2 trim1 trim0 gnd follow follow epicascode_open
.ends epicascode

* amplifier with the bias loop open
* The mirror loop crosses the net from the follower output (follow) to the replica feed (feed) once.
* The top joins them, and the biasloop testbench opens the loop there.
.subckt epicascode_open rf_in rf_out vdet vref iref_in vcc vdig enable trim3 trim2 trim1 trim0 gnd follow feed

* matches
Xinput rf_in b1 gnd input_match
Xinterstage c1 b2 vcc interstage_match
Xoutput c2 rf_out vcc gnd output_match

* core
Xcore b1 c1 b2 c2 iref vbias gnd1 gnd2 gndb sub follow feed epicascode_core

* operating-point guesses
* From all nodes at zero, bias_ctrl's output mirror first drives tens of milliamperes into iref, and
* the self-heating HBTs then stop the operating point on a NaN at 125 C. The guesses sit here, not in
* the blocks, because extraction drops a block's own. They only seed the search. Guesses for iref
* and vbias themselves put a NaN into the first iteration at two mismatch seeds of the drawn blocks.
.nodeset v(follow)=1.0
.nodeset v(xcontrol.x)=1.3 v(xcontrol.switch_gate)=0 v(xcontrol.sense)=1.5
.nodeset v(xdetector.bias)=1.95 v(vdet)=1.25 v(vref)=1.25

* bias control
Xcontrol iref_in iref vbias enable trim3 trim2 trim1 trim0 vcc vdig gnd bias_ctrl

* output power detector
* Its tap and shunt plates return through their own strap to the pad ground.
Xdetector rf_out vdet vref vbias gndd sub detector
Xreturnd gndd gnd ground_return l=10p

* ground returns
* the drawn core's estimates (layout/returns.py): each emitter drops through three via stacks to a
* TopMetal1 strap that runs along its row to the core's edge
Xreturn1 gnd1 gnd ground_return l=12.5p
Xreturn2 gnd2 gnd ground_return l=10.3p
* the bias ground carries no RF, 30 um of strap
Xreturnb gndb gnd ground_return l=17p
* Every substrate tie of the core leaves on sub. At 10 pH on its own the substrate coupling took mu
* below 1 near 115 GHz at fast_cold, before the output absorber, so the ties are meshed densely.
Xreturns sub gnd ground_return l=3p

* supply decoupling
* 2 x 4 pF beside the feed inductors, 1.7 ohm at 24 GHz
XCdecouple1 vcc gnd cap_cmim w=52u l=52u
XCdecouple2 vcc gnd cap_cmim w=52u l=52u
.ends epicascode_open
