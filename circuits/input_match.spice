* input match
.include inductor.spice

.subckt input_match rf_in b1 gnd

* input attenuator
* A 6 dB T attenuator takes 6 dB off any overdrive before stage 1, whose CB otherwise reaches 3.7 V
* at 0 dBm in, and spends gain that slow_hot can spare. 16.7, 66.7 and 16.7 ohm in 50 ohm.
XRattenuator_in rf_in tee gnd rppd w=12u l=0.5u
XRattenuator_shunt tee gnd gnd rppd w=3u l=0.5u
XRattenuator_out tee match gnd rppd w=12u l=0.5u

* input shunt
* 2.0 nH holds the network input at DC and cancels the source side of the network
Xshunt match gnd inductor l=2.0n

* DC block
* 35 x 35 um, 1.84 pF
XCblock match mid cap_cmim w=35u l=35u

* lowpass section
* the stage 1 base is near 140 ohm in parallel with 27 fF, and a shunt arm on the 50 ohm side can only
* step up, so the shunt MIM sits at the base
Xseries mid b1 inductor l=0.253n
* 4.1 x 4.1 um, 25 fF
XCshunt b1 gnd cap_cmim w=4.1u l=4.1u

* absorber
* 50 ohm on an 18 fF MIM loads the pad above 100 GHz, where the input is otherwise nearly a pure
* reactance that leaves no margin in mu for reverse transmission; at 24 GHz it draws 0.08 dB
XRabsorb rf_in absorb gnd rppd w=4u l=0.5u
XCabsorb absorb gnd cap_cmim w=3.5u l=3.5u
.ends input_match
