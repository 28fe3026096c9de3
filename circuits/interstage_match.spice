* interstage match
.include inductor.spice

.subckt interstage_match c1 b2 vcc

* collector feed
* 0.45 nH to the bypassed supply resonates the stage 1 output with its drawn bus, and sets its 260 to
* 300 ohm load line. The held CB bases and the wider cascode straps had pulled the passband about
* 1 GHz low with 0.55 nH.
Xfeed vcc c1 inductor l=0.45n

* coupling
* 6.4 x 6.4 um, 61 fF: the series arm that steps stage 2's 60 ohm base up to the load line
XCcouple c1 mid cap_cmim w=6.4u l=6.4u
* 76 pH trims the base reactance, so stage 2 sees its conjugate
Xseries mid b2 inductor l=76p
.ends interstage_match
