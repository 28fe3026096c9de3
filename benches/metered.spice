* epicascode with ammeters

* the blocks of epicascode_open, joined through 0 V sources at the core's RF ports and at the
* pins of bias_ctrl
.subckt metered rf_in rf_out iref_in vcc vdig enable trim3 trim2 trim1 trim0 gnd
Xinput rf_in b1 gnd input_match
Vb1 b1 b1core 0
Xinterstage c1 b2 vcc interstage_match
Vc1 c1core c1 0
Vb2 b2 b2core 0
Xoutput c2 rf_out vcc gnd output_match
Vc2 c2core c2 0
Xcore b1core c1core b2core c2core iref vbias gnd1 gnd2 gndb sub follow follow epicascode_core
Xcontrol iref_in iref_out vbias_out enable trim3 trim2 trim1 trim0 vcc_control vdig gnd bias_ctrl
Vcontrol vcc vcc_control 0
Viref iref_out iref 0
Vvbias vbias_out vbias 0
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
Xdut rf_in rf_out iref_in vcc vdig enable trim3 trim2 trim1 trim0 0 metered
.ends metered_fixture
