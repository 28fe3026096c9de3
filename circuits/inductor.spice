* lumped inductor, Q = 15 at 24.125 GHz
.subckt inductor a b
.param l=1n

* loss
* the series R is fixed at the 24.125 GHz value, so Q rises with frequency as in a spiral's lower band
Lcoil a mid {l}
Rcoil mid b {2*3.14159265*24.125e9*l/15}
.ends inductor
