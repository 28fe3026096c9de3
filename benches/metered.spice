* epicascode with ammeters

* the blocks of epicascode_open, joined through 0 V sources at the core's RF ports, at the
* pins of bias_ctrl and at the detector's supply
.subckt metered rf_in rf_out vdet vref iref_in vcc vdig enable trim3 trim2 trim1 trim0 gnd
Xinput rf_in b1 gnd input_match
Vb1 b1 b1core 0
Xinterstage c1 b2 vcc interstage_match
Vc1 c1core c1 0
Vb2 b2 b2core 0
Xoutput c2 rf_out vcc gnd output_match
Vc2 c2core c2 0
Xcore b1core c1core b2core c2core iref vbias gnd1 gnd2 gndb sub follow follow epicascode_core
* the product's operating-point guesses
.nodeset v(follow)=1.0
.nodeset v(xcontrol.x)=1.3 v(xcontrol.switch_gate)=0 v(xcontrol.sense)=1.5
.nodeset v(xdetector.bias)=1.95 v(vdet)=1.25 v(vref)=1.25
Xcontrol iref_in iref_out vbias_out enable trim3 trim2 trim1 trim0 vcc_control vdig gnd bias_ctrl
Vcontrol vcc vcc_control 0
Viref iref_out iref 0
Vvbias vbias_out vbias 0
Xdetector rf_out vdet vref vbias_detector gndd sub detector
Vdetector vbias vbias_detector 0
Xreturnd gndd gnd ground_return l=10p
Xreturn1 gnd1 gnd ground_return l=12.5p
Xreturn2 gnd2 gnd ground_return l=10.3p
Xreturnb gndb gnd ground_return l=17p
Xreturns sub gnd ground_return l=3p
XCdecouple1 vcc gnd cap_cmim w=52u l=52u
XCdecouple2 vcc gnd cap_cmim w=52u l=52u
.ends metered

.subckt metered_fixture rf_in rf_out vsup
Rsupply vsup vsup1 0.1
Lsupply vsup1 vcc 0.5n
Xcontrols vcc iref_in vdig enable trim3 trim2 trim1 trim0 bench_controls
Xdut rf_in rf_out vdet vref iref_in vcc vdig enable trim3 trim2 trim1 trim0 0 metered
* monitor ADC inputs, 0.5 pF of sampling capacitor each
Cadc_det vdet 0 0.5p
Cadc_ref vref 0 0.5p
.ends metered_fixture
