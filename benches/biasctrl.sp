* epicascode bias control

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
* The trim is driven here: the table's code for this temperature until 300 ns, then code 0 until
* 600 ns and code 15 after. One transient keeps the operating point, which a new search after each
* code failed to find at 125 C.
Rsupply vsup vsup1 0.1
Lsupply vsup1 vcc 0.5n
Xreference vcc iref_in bench_reference
Vdigital vdig 0 {vdig}
Renable vdig enable 1k
Xtrim trim_code trim3 trim2 trim1 trim0 bench_trim
Rsource rf_in 0 50
Rload rf_out 0 50
Xmetered rf_in rf_out vdet vref iref_in vcc vdig enable trim3 trim2 trim1 trim0 0 metered
* monitor ADC inputs, 0.5 pF of sampling capacitor each
Cadc_det vdet 0 0.5p
Cadc_ref vref 0 0.5p

* product copy at the table's code
Rsource_p rf_in_p 0 50
Rload_p rf_out_p 0 50
Xproduct rf_in_p rf_out_p vsup_p fixture

Bcode trim_code 0 v = time < 300n ? table_trim(temp_code(temper)) : (time < 600n ? 0 : 15)

.control
set num_threads=1

* table code, checked against the product
tran 0.5n 900n
meas tran supply_ma find i(vsupply) at=299n
meas tran product_ma find i(vsupply_p) at=299n
let copy_error = abs(supply_ma/product_ma - 1)
if copy_error > 1e-3
  echo error: the metered copy draws $&supply_ma A against the product's $&product_ma A
  quit 1
end
meas tran table_code find v(trim_code) at=299n
meas tran vcc_v find v(vcc) at=299n
meas tran control_a find i(v.xmetered.vcontrol) at=299n
meas tran iref_a find i(v.xmetered.viref) at=299n
meas tran vbias_a find i(v.xmetered.vvbias) at=299n
meas tran vbias_v find v(xmetered.vbias) at=299n
meas tran iref_v find v(xmetered.iref) at=299n
meas tran vdig_a find i(vdigital) at=299n
meas tran vdig_v find v(vdig) at=299n

* own draw beyond the currents passed to the core, the bench reference included
let control_mw = 1000*((control_a - iref_a - vbias_a + 62.5u)*vcc_v - vdig_a*vdig_v)
let vbias_drop_mv = 1000*(vcc_v - vbias_v)
let iref_headroom_v = vcc_v - iref_v
let table_iref_ma = 1000*iref_a
print table_iref_ma
print control_mw
print vbias_drop_mv
print iref_headroom_v

* trim range
meas tran low_a find i(v.xmetered.viref) at=599n
let trim_low_pct = 100*(low_a/1.25m - 1)
print trim_low_pct
meas tran high_a find i(v.xmetered.viref) at=899n
let trim_high_pct = 100*(high_a/1.25m - 1)
print trim_high_pct
.endc
.end
