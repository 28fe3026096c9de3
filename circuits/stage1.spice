* first cascode stage
.include cascode_cell.spice

.subckt stage1 b1 c1 bias1 vcb1 gnd1 sub

* cascode cells
* four cells, 5 mA in all, for a 150 to 300 ohm load line at +1.5 dBm
Xcell1 b1 c1 bias1 vcb1 gnd1 sub cascode_cell
Xcell2 b1 c1 bias1 vcb1 gnd1 sub cascode_cell
Xcell3 b1 c1 bias1 vcb1 gnd1 sub cascode_cell
Xcell4 b1 c1 bias1 vcb1 gnd1 sub cascode_cell

* cascode base bypass
* one 10 x 10 um plate against each CB base, 0.15 pF and about 8 pH, so the base sees no shared lead
XCbypass1 vcb1 gnd1 sub cap_rfcmim w=10u l=10u wfeed=5u
XCbypass2 vcb1 gnd1 sub cap_rfcmim w=10u l=10u wfeed=5u
XCbypass3 vcb1 gnd1 sub cap_rfcmim w=10u l=10u wfeed=5u
XCbypass4 vcb1 gnd1 sub cap_rfcmim w=10u l=10u wfeed=5u

* bias bus bypass
* 18 x 18 um, 0.5 pF: holds the bias bus at RF ground, so the ballasts load the base and no RF reaches the follower
XCbias bias1 gnd1 cap_cmim w=18u l=18u
.ends stage1
