* current-mirror bias
.include cascode_cell.spice

.subckt bias iref bias1 bias2 vcb1 vcb2 vcc gndb sub follow feed

* replica cell
* a cascode cell like the stages' own, so the mirror ratio is the cell count over temperature and beta;
* its CB keeps the reference CE below BVCEO
Xreplica rbase iref rfeed vcb gndb sub cascode_cell

* emitter follower
* one follower feeds the replica and both stages, so its own mismatch moves them together
XQfollow fcoll iref follow sub npn13G2 Nx=1
* 1.3 kohm drops 0.65 V at 0.5 mA, so VCE stays below 1.25 V at ff, 125 C and 2.625 V, under BVCEO
XRcoll vcc fcoll sub rppd w=1u l=4.73u
* 2 pF holds the collector for 2.6 ns at power-up, while the 0.5 pF on iref still holds the follower off;
* a 1 ns supply ramp otherwise puts the whole supply across it, above BVCEO
XCcoll fcoll gndb cap_cmim w=36.5u l=36.5u
* 2.1 kohm sets 0.5 mA, so 1/gm of 50 ohm keeps the bias bus time constants near 0.1 ns
XRpull follow gndb sub rppd w=1u l=7.8u

* feed resistors
* The follower output leaves at port follow and the replica feed enters at port feed. The top joins
* them, and the biasloop testbench opens the mirror loop there.
* 500, 125 and 50 ohm scale 1 : 1/4 : 1/10 with the cell count, so each base sees the replica's drop
XRfeedref feed rfeed sub rppd w=0.5u l=0.692u
XRfeed1 follow bias1 sub rppd w=2u l=0.692u
XRfeed2 follow bias2 sub rppd w=5u l=0.692u

* loop compensation
* 0.5 pF on the reference node sets the dominant pole of the mirror loop
XCcomp iref gndb cap_cmim w=18u l=18u

* stage 1 cascode base divider
* 0.64 mA at 0.75 of the supply with a 720 ohm source: half the current of the two-stage divider
* before it, which kept DC power within 60 mW over mismatch. 1.5 um wide, so each head has four
* contacts, rated 1.2 mA against the 0.8 to 1.0 mA that the current_density bench books to it.
XRtop vcc vcb sub rppd w=1.5u l=5.31u
XRbottom vcb gndb sub rppd w=1.5u l=16.9u
XCvcb vcb gndb cap_cmim w=25u l=25u
* 50 ohm keeps the divider's MIM and its return off the stage 1 bypass plates at RF
XRvcb1 vcb vcb1 sub rppd w=4u l=0.5u

* stage 2 cascode base stack
* Two diode levels hold vcb2 near two VBEs, so it follows the stage's own CE and CB over
* temperature and not the supply. A divider that followed the supply put the CE at 1.37 V VCE under
* overdrive at 2.625 V.
* Plain diodes fell too far at 125 C, where the trim raises the cells' current, and left the stage 2
* CE 6 mV short of its headroom at slow_hot. One device a level runs denser, so the stack rises by
* VT ln of the density, more at 125 C than at -40 C, and XRtap with XRdrop takes 7% of the upper
* VBE back off, more at -40 C. Together they lift vcb2 by about 28 mV at slow_hot and lower it by
* about 12 mV at slow_cold, where the stage 2 CB has the thinner headroom (compression, schematic).
* XRdrop returns to the middle node, so its current shows in the lower diode.
* 3 um wide, so each head has eight contacts for the 2.1 mA of ff, 125 C and 2.625 V
XRstack vcc stack_top sub rppd w=3u l=5.3u
XQstack_top stack_top stack_top stack sub npn13G2 Nx=1
XQstack_bottom stack stack gndb sub npn13G2 Nx=1
XRtap stack_top vcb2 sub rppd w=2u l=0.84u
XRdrop vcb2 stack sub rppd w=1u l=6.91u
.ends bias
