* epicascode stability to 300 GHz

.include ../circuits/epicascode_core.spice
.include ../circuits/bias_ctrl.spice
.include ../circuits/detector.spice
.include ../circuits/epicascode.spice
.include fixture.spice

.param vdd=2.5

* supply
Vsupply vsup 0 {vdd}

* forward and reverse copies
V1 src1 0 dc 0 ac 1
R1 src1 in 50
R2 out 0 50
Xfwd in out vsup fixture

R3 in_r 0 50
V4 src4 0 dc 0 ac 1
R4 src4 out_r 50
Xrev in_r out_r vsup fixture

.control
set num_threads=1
op

* sweep 1 to 300 GHz in 100 MHz steps
ac lin 2991 1e9 300e9
let s11 = 2*v(in) - 1
let s21 = 2*v(out)
let s12 = 2*v(in_r)
let s22 = 2*v(out_r) - 1

* stability factor mu
let delta = s11*s22 - s12*s21
let s11conj = real(s11) - j(imag(s11))
let mu = (1 - mag(s11)^2)/(mag(s22 - delta*s11conj) + mag(s12*s21))
let wide_mu_min = vecmin(mu)
let wide_mu_freq_ghz = 0
let index = 0
while index < length(mu)
  if mu[index] = wide_mu_min
    let wide_mu_freq_ghz = real(frequency[index])/1e9
  end
  let index = index + 1
end
let wide_s22_max = vecmax(mag(s22))
let wide_s11_max = vecmax(mag(s11))
print wide_mu_min wide_mu_freq_ghz wide_s22_max wide_s11_max
wrdata wideband_sweep.txt mu s11 s22 s12 s21
.endc
.end
