* bias control: reference trim and power-down

* logic gates on vdig
* minimum-length devices, the PMOS twice the NMOS for equal edges; they drive gates only
.subckt bias_inverter in out vdig gnd
XMp out in vdig vdig sg13_lv_pmos w=1u l=0.13u
XMn out in gnd gnd sg13_lv_nmos w=0.5u l=0.13u
.ends bias_inverter

* trim branch
* The mirror gate stays on the reference, and the bit steers the drain current between the output
* and vcc, so no gate charge moves when a bit switches. Both switches run at the mirror's current
* density with their gates at vdig, so the drain sits at one voltage in either state.
.subckt trim_branch bit gate_ref x vcc vdig gnd width=1u fingers=1
* 4 um and 2 um swing the spill gate within about 0.1 ns of the bit, so the branch's current is
* neither lost nor split for long while the pair crosses over
XMinvert_p bit_b bit vdig vdig sg13_lv_pmos w=4u l=0.13u
XMinvert_n bit_b bit gnd gnd sg13_lv_nmos w=2u l=0.13u
XMmirror drain gate_ref gnd gnd sg13_hv_nmos w={width} l=2u ng={fingers}
XMsteer x bit drain gnd sg13_hv_nmos w={2*width} l=0.45u ng=1
XMspill vcc bit_b drain gnd sg13_hv_nmos w={2*width} l=0.45u ng=1
.ends trim_branch

.subckt bias_ctrl iref_in iref vbias enable trim3 trim2 trim1 trim0 vcc vdig gnd

* power-down order
* The reference comes on at once, and vbias only once the sense leg sees the reference at the
* output mirror, because with vbias up and no reference the follower takes the whole of vbias
* across its collector and emitter. A supply ramp with enable already high would otherwise do that.
* Both go off together. A reference held on after vbias drove the follower and the stages into
* saturation for as long as it lasted.
Xbuffer1 enable enable_b vdig gnd bias_inverter
Xbuffer2 enable_b enable_on vdig gnd bias_inverter

* cascode bias
* A long diode fed from vcc holds the cascode gates at 1.17 to 1.25 V over the corners, about
* vdig. They must not hang on vdig, because the reference diode then lets iref_in float up to vcc
* whenever vdig is down with vcc up, and iref and vbias run on without it.
XRcascode vcc cascode gnd rppd w=0.5u l=270u
XMcascode_bias cascode cascode gnd gnd sg13_hv_nmos w=1u l=2u

* reference input
* 62.5 uA from the bench into 15 unit fingers of 2 x 2 um
* Every mirror drain sits under a cascode, the reference's too, so all of them work at about one
* drain voltage and the ratios hold at every corner.
XMreference reference iref_in gnd gnd sg13_hv_nmos w=30u l=2u ng=15
XMreference_cascode iref_in cascode reference gnd sg13_hv_nmos w=60u l=0.45u ng=2
* 2 um holds iref_in within a few millivolts of ground with the 62.5 uA in it
XMcut iref_in enable_b gnd gnd sg13_lv_nmos w=2u l=0.13u

* trim mirror
* 46 um always on and 2, 4, 8 and 16 um steered sink (46 + 2 code) / 30 of the reference, so code
* 7 gives 1.25 mA at iref
XMbase base iref_in gnd gnd sg13_hv_nmos w=46u l=2u ng=23
XMbase_cascode x cascode base gnd sg13_hv_nmos w=92u l=0.45u ng=4
Xtrim0 trim0 iref_in x vcc vdig gnd trim_branch width=2u fingers=1
Xtrim1 trim1 iref_in x vcc vdig gnd trim_branch width=4u fingers=2
Xtrim2 trim2 iref_in x vcc vdig gnd trim_branch width=8u fingers=4
Xtrim3 trim3 iref_in x vcc vdig gnd trim_branch width=16u fingers=8

* output mirror
* ratio 10.1 to iref; 400 um keeps the output within about 2% of saturation with the 0.44 V that
* lies between vcc and iref at slow_cold
* The diode's 39.6 um finger, against output fingers of 40 um, sets the 10.1, because the output's
* drain sits about 0.2 V nearer vcc than the diode's. Code 7 then gives 1.255 mA at tt.
XMdiode x x vcc vcc sg13_hv_pmos w=39.6u l=1u ng=1
* 10 kohm and the output gates filter x over about 20 ns. On a carry the falling bits release the
* diode before the rising bit's branch has left its spill switch, and the drawn branch drains
* (about 70 fF each) kick x by some 40 mV for half a nanosecond. 5 kohm let that through as a 1.7%
* dip of the stage currents.
XRfilter x filtered gnd rppd w=0.5u l=19.2u
XMoutput iref filtered vcc vcc sg13_hv_pmos w=400u l=1u ng=10
* 100 kohm gives iref a path to ground in power-down and in the operating-point search
XRbleed iref gnd gnd rppd w=0.5u l=192u

* reference sense
* a quarter of the diode current into 50 kohm, about 1.2 V at code 0
XMsense sense filtered vcc vcc sg13_hv_pmos w=10u l=1u ng=1
XRsense sense gnd gnd rppd w=0.5u l=96u

* vbias switch
* 800 um drops about 15 mV at 1.8 mA at slow_cold. The gate is pulled down only with enable and
* the sensed reference both present.
* 20 um each sinks the 12 uA of the 200 kohm hold with the gate near ground, even at vdig = 1.08 V
XMenable switch_gate enable_on pull gnd sg13_hv_nmos w=20u l=0.45u ng=1
XMsensed pull sense gnd gnd sg13_hv_nmos w=20u l=0.45u ng=1
XMswitch vbias switch_gate vcc vcc sg13_hv_pmos w=800u l=0.45u ng=8

* switch release
* Without enable a 20 um PMOS lifts the gate to vcc within a nanosecond. 200 kohm holds the gate
* off while neither path drives it, which its gate-source capacitance keeps through a supply ramp.
XMrelease switch_gate release vcc vcc sg13_hv_pmos w=20u l=0.45u ng=1
* 100 kohm and a 2 um NMOS draw about 25 uA, in power-down only, to hold the release PMOS on
XRrelease vcc release gnd rppd w=0.5u l=192u
XMrelease_on release enable_b gnd gnd sg13_hv_nmos w=2u l=0.45u
XRhold vcc switch_gate gnd rppd w=0.5u l=385u
.ends bias_ctrl
