* output match
.include inductor.spice

.subckt output_match c2 rf_out vcc gnd

* collector feed
* 0.31 nH to the bypassed supply tunes the stage 2 output and its 33 fF of drawn bus, and is the shunt
* arm of the match
Xfeed vcc c2 inductor l=0.31n
* 1 kohm across the feed de-Qs it. No stability case needs it: with the stage and substrate returns
* at twice their estimates and a 1 nH supply lead, mu_min from 1 to 300 GHz reads 1.052 with it and
* 1.050 without at fast_cold, 1.048 and 1.046 at the fast-HBT, slow-passive crossing (make damping,
* extracted). It stays for the output match: S22 at fast_cold reads -5.0 dB with it, -2.9 dB without.
XRdamp vcc c2 gnd rppd w=1u l=3.58u

* series arm and DC block
* 11.25 x 11.25 um, 190 fF: 50 ohm up to 76 ohm at the collector, below the 87 ohm of a power match, so it
* swings less at 5 dBm out and the stage 2 CB stays above -0.3 V at ff, 125 C and 2.375 V. The
* detector's tap adds about 17 fF at rf_out, which took the collector load to 83 ohm with 165 fF here.
XCout c2 rf_out cap_cmim w=11.25u l=11.25u

* pad shunt
* 1.5 kohm keeps |S22| clear of 1 below the band, where the series MIM leaves the pad open
XRpad rf_out gnd gnd rppd w=1u l=5.5u

* absorber
* 50 ohm on an 18 fF MIM loads the pad above 100 GHz; with it the output stays stable up to 10 pH on
* the substrate return, where 6 pH alone gave mu 0.986 at 136 GHz at a fast-HBT, slow-passive crossing
XRabsorb rf_out absorb gnd rppd w=4u l=0.5u
XCabsorb absorb gnd cap_cmim w=3.5u l=3.5u
.ends output_match
