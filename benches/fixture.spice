* amplifier testbench fixture
.include controls.spice

* supply, controls and amplifier
* 0.1 ohm and 0.5 nH of package and bond wire from the bench supply
.subckt fixture rf_in rf_out vsup
Rsupply vsup vsup1 0.1
Lsupply vsup1 vcc 0.5n
Xcontrols vcc iref_in vdig enable trim3 trim2 trim1 trim0 bench_controls
Xdut rf_in rf_out vdet vref iref_in vcc vdig enable trim3 trim2 trim1 trim0 0 epicascode
* monitor ADC inputs, 0.5 pF of sampling capacitor each
Cadc_det vdet 0 0.5p
Cadc_ref vref 0 0.5p
.ends fixture
