* epicascode core
.include stage1.spice
.include stage2.spice
.include bias.spice

.subckt epicascode_core b1 c1 b2 c2 iref vbias gnd1 gnd2 gndb sub follow feed

* gain stages
Xstage1 b1 c1 bias1 vcb1 gnd1 sub stage1
Xstage2 b2 c2 bias2 vcb2 gnd2 sub stage2

* bias
* vbias feeds the bias block alone, so a power-down switch can cut it with the reference and leave no
* follower with its full supply across it
Xbias iref bias1 bias2 vcb1 vcb2 vbias gndb sub follow feed bias
.ends epicascode_core
