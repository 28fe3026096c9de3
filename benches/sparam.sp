* epicascode S-parameters

.include ../circuits/epicascode_core.spice
.include ../circuits/bias_ctrl.spice
.include ../circuits/detector.spice
.include ../circuits/epicascode.spice
.include fixture.spice

.param vdd=2.5

* supply
Vsupply vsup 0 {vdd}

* ports
* ngspice's sp analysis crashes on this circuit, so the waves come from ac runs of three copies:
* forward, reverse, and one with quiet ports that is driven at stage 1's collector
V1 src1 0 dc 0 ac 1
R1 src1 in 50
R2 out 0 50
Xfwd in out vsup fixture

R3 in_r 0 50
V4 src4 0 dc 0 ac 1
R4 src4 out_r 50
Xrev in_r out_r vsup fixture

R5 in_p 0 50
R6 out_p 0 50
Xprobe in_p out_p vsup fixture
Iprobe 0 xprobe.xdut.xamplifier.c1 dc 0 ac 1

.control
set num_threads=1
op

* centre frequency
ac lin 1 24.125e9 24.125e9
let s21_db = db(2*v(out))
let s11_db = db(2*v(in) - 1)
let s22_db = db(2*v(out_r) - 1)
print s21_db s11_db s22_db

* stage 1 load line
let stage1_load_real = real(v(xprobe.xdut.xamplifier.c1))
let stage1_load_imag = imag(v(xprobe.xdut.xamplifier.c1))
print stage1_load_real stage1_load_imag

* sweep 1 to 60 GHz in 100 MHz steps
ac lin 591 1e9 60e9
let s11 = 2*v(in) - 1
let s21 = 2*v(out)
let s12 = 2*v(in_r)
let s22 = 2*v(out_r) - 1
let s21db = db(s21)
meas ac s21_band_min_db min s21db from=22e9 to=26e9

* stability factor mu
let delta = s11*s22 - s12*s21
let s11conj = real(s11) - j(imag(s11))
let mu = (1 - mag(s11)^2)/(mag(s22 - delta*s11conj) + mag(s12*s21))
meas ac mu_min min mu from=1e9 to=60e9
wrdata sparam_sweep.txt s11 s21 s12 s22 mu
.endc
.end
