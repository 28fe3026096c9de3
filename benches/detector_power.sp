* epicascode detector supply

.include ../circuits/epicascode_core.spice
.include ../circuits/bias_ctrl.spice
.include ../circuits/detector.spice
.include ../circuits/epicascode.spice
.include fixture.spice
.include metered.spice

.param vdd=2.5

* supply
Vsupply vsup 0 {vdd}
Vsupply_p vsup_p 0 {vdd}

* metered copy
* enabled at the table's code until 300 ns, in power-down after
Rsupply vsup vsup1 0.1
Lsupply vsup1 vcc 0.5n
Xreference vcc iref_in bench_reference
Vdigital vdig 0 {vdig}
Benable enable_source 0 v = time < 300n ? {vdig} : 0
Renable enable_source enable 1k
Bcode trim_code 0 v = table_trim(temp_code(temper))
Xtrim trim_code trim3 trim2 trim1 trim0 bench_trim
Rsource rf_in 0 50
Rload rf_out 0 50
Xmetered rf_in rf_out vdet vref iref_in vcc vdig enable trim3 trim2 trim1 trim0 0 metered
* monitor ADC inputs, 0.5 pF of sampling capacitor each
Cadc_det vdet 0 0.5p
Cadc_ref vref 0 0.5p

* product copy, enabled throughout
Rsource_p rf_in_p 0 50
Rload_p rf_out_p 0 50
Xproduct rf_in_p rf_out_p vsup_p fixture

.control
set num_threads=1
tran 0.5n 600n

* check the metered copy against the product
meas tran supply_ma find i(vsupply) at=299n
meas tran product_ma find i(vsupply_p) at=299n
let copy_error = abs(supply_ma/product_ma - 1)
if copy_error > 1e-3
  echo error: the metered copy draws $&supply_ma A against the product's $&product_ma A
  quit 1
end

* detector supply, enabled and in power-down
meas tran on_a find i(v.xmetered.vdetector) at=299n
meas tran on_v find v(xmetered.vbias) at=299n
meas tran off_a find i(v.xmetered.vdetector) at=599n
meas tran off_v find v(xmetered.vbias) at=599n
let detector_mw = 1000*on_a*on_v
let detector_off_uw = 1e6*abs(off_a*off_v)
print detector_mw
print detector_off_uw
.endc
.end
