* amplifier testbench fixture

* supply, reference and amplifier
* 0.1 ohm and 0.5 nH of package and bond wire from the bench supply, and a 1.25 mA bench reference
* with 100 kohm and 0.1 pF
.subckt fixture rf_in rf_out vsup
Rsupply vsup vsup1 0.1
Lsupply vsup1 vcc 0.5n
Iref vcc iref 1.25m
Rref vcc iref 100k
Cref vcc iref 0.1p
Xdut rf_in rf_out iref vcc 0 epicascode
.ends fixture
