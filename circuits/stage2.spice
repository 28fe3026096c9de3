* output cascode stage
.include cascode_cell.spice

.subckt stage2 b2 c2 bias2 vcb2 gnd2 sub

* cascode cells
* ten cells, 12.5 mA in all, for 9.2 mA peak at 5 dBm out of 85 ohm
Xcell1 b2 c2 bias2 vcb2 gnd2 sub cascode_cell
Xcell2 b2 c2 bias2 vcb2 gnd2 sub cascode_cell
Xcell3 b2 c2 bias2 vcb2 gnd2 sub cascode_cell
Xcell4 b2 c2 bias2 vcb2 gnd2 sub cascode_cell
Xcell5 b2 c2 bias2 vcb2 gnd2 sub cascode_cell
Xcell6 b2 c2 bias2 vcb2 gnd2 sub cascode_cell
Xcell7 b2 c2 bias2 vcb2 gnd2 sub cascode_cell
Xcell8 b2 c2 bias2 vcb2 gnd2 sub cascode_cell
Xcell9 b2 c2 bias2 vcb2 gnd2 sub cascode_cell
Xcell10 b2 c2 bias2 vcb2 gnd2 sub cascode_cell

* cascode base bypass
* one 10 x 10 um plate against each CB base; one shared plate of 2 pF left about 7 pH in the base, and with the ground return the output showed |S22| above 1 near 55 GHz
XCbypass1 vcb2 gnd2 sub cap_rfcmim w=10u l=10u wfeed=5u
XCbypass2 vcb2 gnd2 sub cap_rfcmim w=10u l=10u wfeed=5u
XCbypass3 vcb2 gnd2 sub cap_rfcmim w=10u l=10u wfeed=5u
XCbypass4 vcb2 gnd2 sub cap_rfcmim w=10u l=10u wfeed=5u
XCbypass5 vcb2 gnd2 sub cap_rfcmim w=10u l=10u wfeed=5u
XCbypass6 vcb2 gnd2 sub cap_rfcmim w=10u l=10u wfeed=5u
XCbypass7 vcb2 gnd2 sub cap_rfcmim w=10u l=10u wfeed=5u
XCbypass8 vcb2 gnd2 sub cap_rfcmim w=10u l=10u wfeed=5u
XCbypass9 vcb2 gnd2 sub cap_rfcmim w=10u l=10u wfeed=5u
XCbypass10 vcb2 gnd2 sub cap_rfcmim w=10u l=10u wfeed=5u

* bias bus bypass
* 26 x 26 um, 1 pF against the 30 ohm of ten ballasts in parallel
XCbias bias2 gnd2 cap_cmim w=26u l=26u
.ends stage2
