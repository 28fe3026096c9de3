* interstage match
.include inductor.spice

.subckt interstage_match c1 b2 vcc

* collector feed
* 0.61 nH to the bypassed supply resonates the stage 1 output and sets its 250 ohm load line
Xfeed vcc c1 inductor l=0.61n

* coupling
* 7 x 7 um, 69 fF: the series arm that steps stage 2's 60 ohm base up to the load line
XCcouple c1 mid cap_cmim w=6.8u l=6.8u
* 67 pH trims the base reactance, so stage 2 sees its conjugate
Xseries mid b2 inductor l=67p
.ends interstage_match
