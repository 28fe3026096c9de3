* epicascode matching network losses

.include ../circuits/epicascode_core.spice
.include ../circuits/bias_ctrl.spice
.include ../circuits/detector.spice
.include ../circuits/epicascode.spice
.include fixture.spice
.include metered.spice

.param vdd=2.5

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
