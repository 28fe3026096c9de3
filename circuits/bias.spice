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

* cascode base divider
* 1.3 mA at 0.75 of the supply with a 350 ohm source, which splits the slow_cold headroom
* between the CE and the stage 2 CB at 0.77 V peak swing
XRtop vcc vcb sub rppd w=2u l=3.31u
XRbottom vcb gndb sub rppd w=2u l=10.6u
XCvcb vcb gndb cap_cmim w=25u l=25u
* 50 ohm isolates the two stages' cascode bases from each other at RF, and keeps vcb2 within
* 50 mV for 100 uA
XRvcb1 vcb vcb1 sub rppd w=4u l=0.5u
XRvcb2 vcb vcb2 sub rppd w=4u l=0.5u
.ends bias
