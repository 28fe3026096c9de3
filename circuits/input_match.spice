* input match
.include inductor.spice

.subckt input_match rf_in b1 gnd

* pad shunt
* 1.5 nH to ground holds the pad at DC and tunes out part of the pad side of the network
Xshunt rf_in gnd inductor l=1.5n

* DC block
* 28 x 28 um, 1.2 pF, -j5.5 ohm at 24 GHz
XCblock rf_in mid cap_cmim w=28u l=28u

* series tuning
* 0.30 nH with the shunt MIM steps the 140 ohm base down to 50 ohm
Xseries mid b1 inductor l=0.30n
* 6 x 6 um, 52 fF, the shunt arm of the lowpass L-section
XCshunt b1 gnd cap_cmim w=5.9u l=5.9u
.ends input_match
