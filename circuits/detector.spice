* output power detector

* detector side
* four Nx = 1 devices in parallel average their VBE mismatch against the reference side's
.subckt detector_side base emitter collector_feed gnd sub
XQ1 collector base emitter sub npn13G2 Nx=1
XQ2 collector base emitter sub npn13G2 Nx=1
XQ3 collector base emitter sub npn13G2 Nx=1
XQ4 collector base emitter sub npn13G2 Nx=1
* The collectors sit on the base bias node, not on vbias. Fed from vbias, they rose 2.6 V in a 1 ns
* supply ramp while the filter held the emitters near ground. 1 kohm and the plate keep the two
* sides' collector pulses apart.
XRcollector collector_feed collector sub rppd w=0.5u l=1.92u
XCcollector collector gnd cap_cmim w=5u l=5u
* 31 kohm sets 40 uA with the emitter near 1.2 V
XRemitter emitter gnd sub rppd w=0.5u l=60u
XCfilter emitter gnd cap_cmim w=18.25u l=18.25u
.ends detector_side

.subckt detector rf_out vdet vref vbias gnd sub

* base bias
* 5 kohm from vbias carries the divider's 20 uA and both sides' 80 uA, so the bias node sits near
* 0.8 of vbias
XRtop vbias bias sub rppd w=0.5u l=9.6u
XRbottom bias gnd sub rppd w=0.5u l=190u
* 0.94 pF makes the bias node the slowest of the detector's nodes in a supply ramp
XCbias bias gnd cap_cmim w=25u l=25u

* tap
* 24 fF into 9.4 fF, the devices' 24 fF and about 7 fF of drawn wiring, a ratio of about 0.42
XCtap rf_out tap cap_cmim w=4u l=4u
XCshunt tap gnd cap_cmim w=2.5u l=2.5u
XRbase bias tap sub rppd w=0.5u l=9.6u
Xdetect tap vdet bias gnd sub detector_side

* reference
XCtap_ref gnd tap_ref cap_cmim w=4u l=4u
XCshunt_ref tap_ref gnd cap_cmim w=2.5u l=2.5u
XRbase_ref bias tap_ref sub rppd w=0.5u l=9.6u
Xreference tap_ref vref bias gnd sub detector_side
.ends detector
