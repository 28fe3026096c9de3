* epicascode matching network losses

.include ../circuits/epicascode_core.spice
.include ../circuits/epicascode.spice
.include fixture.spice

.param vdd=2.5

* amplifier with ammeters
* the blocks of epicascode_open, joined through 0 V sources at the core's RF ports
.subckt metered rf_in rf_out iref vcc gnd
Xinput rf_in b1 gnd input_match
Vb1 b1 b1core 0
Xinterstage c1 b2 vcc interstage_match
Vc1 c1core c1 0
Vb2 b2 b2core 0
Xoutput c2 rf_out vcc gnd output_match
Vc2 c2core c2 0
Xcore b1core c1core b2core c2core iref vcc gnd1 gnd2 gndb sub follow follow epicascode_core
Xreturn1 gnd1 gnd ground_return l=12.5p
Xreturn2 gnd2 gnd ground_return l=10.3p
Xreturnb gndb gnd ground_return l=17p
Xreturns sub gnd ground_return l=3p
XCdecouple1 vcc gnd cap_cmim w=52u l=52u
XCdecouple2 vcc gnd cap_cmim w=52u l=52u
.ends metered

.subckt metered_fixture rf_in rf_out vsup
Rsupply vsup vsup1 0.1
Lsupply vsup1 vcc 0.5n
Iref vcc iref 1.25m
Rref vcc iref 100k
Cref vcc iref 0.1p
Xdut rf_in rf_out iref vcc 0 metered
.ends metered_fixture

* supply
Vsupply vsup 0 {vdd}

* metered and product copies
V1 src1 0 dc 0 ac 1
R1 src1 in 50
R2 out 0 50
Xmetered in out vsup metered_fixture

V3 src3 0 dc 0 ac 1
R3 src3 in_p 50
R4 out_p 0 50
Xproduct in_p out_p vsup fixture

.control
set num_threads=1
op
ac lin 1 24.125e9 24.125e9

* check the copy against the product
let s21_db = db(2*v(out))
let product_s21_db = db(2*v(out_p))
let copy_error_db = abs(s21_db - product_s21_db)
print s21_db product_s21_db
if copy_error_db > 0.01
  echo error: the metered copy differs from the product by $&copy_error_db dB
  quit 1
end

* power at each block boundary
let input_w = real(v(in)*conj((v(src1) - v(in))/50))/2
let b1_w = real(v(xmetered.xdut.b1)*conj(i(v.xmetered.xdut.vb1)))/2
let c1_w = real(v(xmetered.xdut.c1)*conj(i(v.xmetered.xdut.vc1)))/2
let b2_w = real(v(xmetered.xdut.b2)*conj(i(v.xmetered.xdut.vb2)))/2
let c2_w = real(v(xmetered.xdut.c2)*conj(i(v.xmetered.xdut.vc2)))/2
let output_w = mag(v(out))^2/100

* losses
let input_loss_db = 10*log10(input_w/b1_w)
let interstage_loss_db = 10*log10(c1_w/b2_w)
let output_loss_db = 10*log10(c2_w/output_w)
let stage1_gain_db = 10*log10(c1_w/b1_w)
let stage2_gain_db = 10*log10(c2_w/b2_w)
print input_loss_db interstage_loss_db output_loss_db stage1_gain_db stage2_gain_db
.endc
.end
