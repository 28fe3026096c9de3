* current-mirror bias
.include cascode_cell.spice

.subckt bias iref bias1 bias2 vcb1 vcb2 vcc gndb follow feed

* replica cell
* a cascode cell like the stages' own, so the mirror ratio is the cell count over temperature and beta
Xreplica rbase iref rfeed vcb gndb cascode_cell

* emitter follower
* one follower feeds the replica and both stages, so its own mismatch moves them together
XQfollow fcoll iref follow gndb npn13G2 Nx=1
* 2.5 kohm drops 0.5 V at 0.2 mA, so VCE stays near 1.1 V below BVCEO
XRcoll vcc fcoll gndb rppd w=0.5u l=4.54u
* 4.8 kohm pulls 0.2 mA from the 0.96 V bias node
XRpull follow gndb gndb rppd w=0.5u l=8.96u

* feed resistors
* scaled 1 : 1/4 : 1/10 with the cell count, so each base sees the replica's drop
XRfeedref feed rfeed gndb rppd w=0.5u l=1.65u
XRfeed1 follow bias1 gndb rppd w=2u l=1.65u
XRfeed2 follow bias2 gndb rppd w=5u l=1.65u

* loop compensation
* 0.5 pF on the reference node sets the dominant pole of the mirror loop
XCcomp iref gndb cap_cmim w=18u l=18u

* cascode base divider
* 1 mA at 0.76 of the supply, 460 ohm source, holds the CE VCB above -0.3 V at slow_cold
XRtop vcc vcb gndb rppd w=2u l=4.35u
XRbottom vcb gndb gndb rppd w=2u l=14.3u
XCvcb vcb gndb cap_cmim w=25u l=25u
* 100 ohm isolates the two stages' cascode bases from each other at RF
XRvcb1 vcb vcb1 gndb rppd w=2u l=0.5u
XRvcb2 vcb vcb2 gndb rppd w=2u l=0.5u
.ends bias
