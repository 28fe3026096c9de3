# epicascode

epicascode is a 24 GHz two-stage, class-A cascode driver amplifier for the transmit chain of a
short-range automotive radar on IHP SG13G2. Each stage is a row of npn13G2 cascode cells, and lumped
L-sections match the input and the output to 50 ohm, with a 6 dB attenuator ahead of the input
match that rates the amplifier for 0 dBm of overdrive into a 2:1 load. The interstage network gives
stage 1 a load line and stage 2 a conjugate match. A current mirror with a replica cell and one emitter follower sets both
stages from a 1.25 mA reference. bias_ctrl makes that reference from a 62.5 uA bench reference with a
4-bit trim against temperature, and cuts the bias in power-down. A detector on `rf_out` gives the
chip's monitor ADC a DC voltage, vdet - vref, that rises with the output power. A small controller
in SystemVerilog sequences the wake-up and sets the trim from the chip's temperature code. The core,
bias_ctrl and the detector are drawn, and every bench simulates all three extracted. The user's
document is the [datasheet](doc/datasheet.rst).

```
rf_in -> input_match -> [ stage1 ] -> interstage_match -> [ stage2 ] -> output_match -> rf_out
                          ^    ^                            ^    ^                              |
                       bias1  vcb1        bias           bias2  vcb2                detector (drawn)
                          \______________ epicascode_core (drawn) ________/            |      |
                                gnd1, gnd2, gndb: metal returns    sub: every substrate tie  vdet  vref
                                          ^ iref, vbias ------------------------------------ vbias
                     iref_in -> bias_ctrl (drawn; trim3..0, enable) <- epicascode_ctrl (RTL, 50 MHz)
```

## Getting started

```
make          # draws the core, runs the typical-corner testbenches and prints the results table
make check    # draws the core, runs the project tests and signoff run on every configuration (what CI runs)
```

Both install the Python packages of `requirements.txt` first. The testbenches need ngspice with
XSPICE and its Icarus co-simulation library (`ivlng`), the IHP SG13G2 PDK under `$PDK_ROOT`,
KLayout's Python module (`$PYTHON_EXE`, or `klayout` from `requirements.txt`), Icarus Verilog,
OpenROAD-flow-scripts in `$FLOW_HOME` with Yosys and OpenROAD, and `signoff`, the project's sign-off
tool. Only a last line of `SIGNOFF PASS`
from `signoff run` is a sign-off. `SIGNOFF OPEN` means that every failing item is in
`signoff/pending`, which CI prints.

| configuration | kind | what it judges | verdict now |
|---|---|---|---|
| `signoff/core.toml` | analog | DRC, LVS and extraction of the drawn core, its stage 2 current at four corners, the layout fault | SIGNOFF PASS |
| `signoff/bias_ctrl.toml` | analog | DRC, LVS and extraction of the drawn bias_ctrl, its reference at the table's code at four corners, the layout fault | SIGNOFF PASS |
| `signoff/detector.toml` | analog | DRC, LVS and extraction of the drawn detector, its reading at 5 dBm at four corners, the layout fault | SIGNOFF PASS |
| `signoff/epicascode.toml` | models | every row of the specification and the project's own rows, on the extracted core, bias_ctrl and detector with the controller, and the circuit and logic faults | SIGNOFF OPEN: s21_mismatch (three seeds fail their operating point), detector_range_top and the listed miss output_damping_decade, all in `signoff/pending` |

The planted faults are patches in `tests/faults/` that signoff applies to a copy of the project:

| fault | slip | caught by |
|---|---|---|
| decoupling_tenth | the supply decoupling MIMs drawn at a tenth of their side | stability: mu_min 0.13 to 0.23 at the four corners |
| plate_return_left_out | the via stacks from the bypass plates' bottom plates to the ground strap left out of the layout | LVS of `signoff/core.toml` |
| output_mirror_tenth | bias_ctrl's output mirror drawn and written with 4 um fingers for 40 um, 40 um in all for 400 um, a tenth of the reference | oip3 (model) |
| bias_ctrl_mirror_gates_cut | the vias that join the mirror's gate tracks to `iref_in` left out of bias_ctrl's layout | LVS of `signoff/bias_ctrl.toml` |
| detector_tap_stack_left_out | the via stack from the detector's tap line up to its series plate left out | LVS of `signoff/detector.toml` |
| ready_one_cycle_early | the controller's settle count ends one value early | logic_bench: 200 failures |
| vbias_entry_narrow | the vbias entry drawn 0.4 um wide on Metal3 for 3.4 um | current_density: 3.36 at slow_hot |
| output_damping_decade | the output damping resistor drawn at 10 kohm | nothing: a listed miss in `signoff/pending`, because no stability case needs the resistor (`make damping`) |

## Results

Every figure below but those of s21_mismatch and dc_power_mismatch is from `make check` (`signoff run
signoff/epicascode.toml`) in the clean-clone run of commit 483b2dc, whose logs are in `build/signoff/epicascode/spec/BENCH/CORNER`.
The same figures come from `signoff sim signoff/epicascode.toml BENCH --corner CORNER`. The core,
bias_ctrl and the detector are extracted. The matches, the inductors and the supply decoupling are
schematic, with the drawn estimates of the core's ground returns. Every corner runs with bias_ctrl
at the trim code of the controller's table for its temperature. The model rows are from the Python
model fitted at each corner. The rows s21_mismatch and dc_power_mismatch are from the clean-clone
run of commit e534816, which has bias_ctrl's present layout. Three of the 20 mismatch seeds of
`sparam` fail their operating point there, so s21_mismatch has no figure and stands in
`signoff/pending` (see the failure notes).

| row | limit | tt | worst | bench | status |
|---|---|---|---|---|---|
| function_typical, function | gain at least 12 dB | 17.4 dB | 15.3 dB, slow_hot | gain | met |
| s21_center | at least 12 dB | 17.4 dB | 15.3 dB, slow_hot | sparam | met |
| s21_band | at least 9 dB, 22 to 26 GHz | 14.0 dB | 13.1 dB, slow_hot | sparam | met |
| s11_center | at most -10 dB | -23.4 dB | -21.7 dB, slow_cold | sparam | met |
| stability | mu above 1, 1 to 60 GHz | 1.073 | 1.065, slow_hot | sparam | met |
| s21_mismatch | at least 12 dB, 20 seeds at tt | | 16.8 dB over the 17 seeds that ran | sparam | no figure, in `signoff/pending` |
| compression | at most 1 dB at 5 dBm out | 0.33 dB | 0.51 dB, slow_cold | compression | met |
| dc_power | at most 60 mW at tt | 54.1 mW | | dcpower | met |
| dc_power_mismatch | at most 60 mW, 20 seeds at tt | | 58.2 mW | dcpower | met |
| bias_loop_stability | at least 45 degrees | 64.2 degrees | 64.2 degrees, tt | biasloop | met |
| oip3 (model) | at least 12 dBm | 19.4 dBm | 17.0 dBm, slow_hot | model | met |
| model_agreement (model) | at most 0.5 dB, 20 log abs(c1) against S21 of a separate AC run | 0.03 dB | 0.07 dB, fast_cold | model | met |
| wiring_estimate | at most 25% | 22.4% | | wirecap | met |
| logic_bench, logic_reset | no failure, no unknown output | 0, 0 | | logic | met |
| flow_routing | no route violation | 0 | | flow | met |
| flow setup and hold slack | not negative, slow and fast, 5% derate | | 0.103 ns, hold at fast | flow | met |
| pae (stretch) | at least 12% at tt | 11.76% | | pae | missed |
| bias_recovery (stretch) | at most 4 ns | 0.07 ns | 0.46 ns, fast_cold | recovery | met |

PAE stood at 12.02% before this work. The detector's tap and the drawn bias_ctrl took it to 11.76%.

The project adds rows of its own, from the same runs:

| row | limit | worst | bench | status |
|---|---|---|---|---|
| wide_stability | mu above 1, 1 to 300 GHz | 1.042, fast_cold | wideband | met |
| short_load_ring | at most -40 dB, 2.5 ns after a kick at the collector, 1 ohm and 20 pH at rf_out | -46.9 dB, slow_hot | kick | met |
| interstage_ring | at most -40 dB, 2.5 ns after a kick at the stage 2 base | -53.4 dB, slow_hot | kick | met |
| output_ring | at most -40 dB, 2.5 ns after a kick at the stage 2 collector | -49.8 dB, slow_hot | kick | met |
| gain_spur | at most -40 dBc, 0.25 to 60 GHz | -92.9 dBc | gain | met |
| compression_mismatch | at most 1 dB, 20 seeds at tt | 0.43 dB | compression | met |
| ce_vce_stress | at most 1.4 V (BVCEO) at 5 dBm out | 1.05 V, fast_cold | compression | met |
| cb_vcb_stress | at most 3.8 V (BVCBO) at 5 dBm out | 1.56 V, fast_cold | compression | met |
| stage2_cb_headroom | at least -0.3 V at 5 dBm out | -0.20 V, slow_cold | compression | met |
| stage2_cb_headroom_hot_low | at least -0.3 V at 5 dBm out, fast devices at 125 C and 2.375 V | -0.02 V | compression | met |
| stage2_ce_headroom | at least -0.45 V at 5 dBm out | -0.41 V, slow_hot | compression | met |
| powerup_ce_vce_stress | at most 1.4 V through a 1 ns supply ramp, enable high | 1.04 V, fast_cold | powerup | met |
| powerup_cb_vcb_stress | at most 3.8 V through a 1 ns supply ramp, enable high | 2.53 V, fast_cold | powerup | met |
| bias_ctrl_power | at most 1 mW of bias_ctrl's own draw at tt | 0.75 mW | biasctrl | met |
| vbias_switch_drop | at most 30 mV at slow_cold | 19.4 mV | biasctrl | met |
| iref_headroom | at least 0.35 V between vcc and iref at slow_cold | 0.46 V | biasctrl | met |
| trim_range_low, trim_range_high | code 0 at least 20% under 1.25 mA, code 15 at least 20% over | -23.2% (fast_cold), +23.0% (slow_cold) | biasctrl | met |
| wakeup_ready | ready no earlier than the stage currents settle within 2% | 23.6 ns to spare, slow_cold | wakeup | met |
| wakeup_gain | at most 0.2 dB between the gain at ready and 300 ns later | 0.016 dB, slow_hot | wakeup | met |
| powerdown_ce_vce_stress | at most 1.4 V through wake-up, power-down and wake-up | 1.04 V, fast_cold | wakeup | met |
| powerdown_cb_vcb_stress | at most 3.8 V through wake-up, power-down and wake-up | 2.63 V, fast_cold | wakeup | met |
| rated_input_ce_vce | at most 1.4 V at 0 dBm in, 50 ohm and 2:1 at eight phases, fast_cold at -40 C and 125 C | 1.21 V, 125 C | ruggedness | met |
| rated_input_cb_vcb | at most 3.8 V, the same cases | 3.15 V, 125 C | ruggedness | met |
| rated_input_veb | at most 1.0 V of reverse VEB, the same cases | 0.65 V, 125 C, a detector device | ruggedness | met |
| trim_step | at most 1% beyond the span of the stage 2 current before and after, each adjacent step of the table while ready is high | 0.82%, slow_cold | trimstep | met |
| current_density | at most 1 of the PDK's limit for 11 years at 105 C, 5 dBm out, slow_hot | 0.71, stage 1 divider contacts | current_density | met |
| current_density_hot | the same at ff, 125 C, 2.625 V | 0.95, bias_ctrl's vbias switch straps, booked at the whole vbias current of 3.8 mA | current_density | met |
| detector_tap_loss | at most 2% of the output power, -5 to 10 dBm out | 0.41%, slow_hot | detector | met |
| detector_range_top | the output at 0 dBm available at least 10 dBm | 9.0 dBm, slow_hot | detector | missed, in `signoff/pending` |
| detector_slope | at least 5 mV/dB, -5 dBm to the top of the range | 6.3 mV/dB, slow_cold | detector | met |
| detector_reading_error | at most 1.5 dB, 0 dBm to the top of the range | 0.89 dB, slow_hot | detector | met |
| detector_response | within 2% in at most 100 ns after a 10 dB step down from the top of the range | 4.7 ns, tt | detector | met |
| detector_mismatch | at most 1.5 dB at 0 dBm out, 20 seeds at tt | 0.24 dB | detector_match | met |
| detector_power | at most 0.3 mW at tt | 0.25 mW | detector_power | met |
| detector_power_down | at most 1 uW in power-down | under 0.0001 uW | detector_power | met |
| stage2_current (core.toml) | 11.25 to 13.75 mA, the drawn core alone | 12.36 to 12.54 mA | corebias | met |
| bias_ctrl_reference (bias_ctrl.toml) | within 2% of its design value at the table's code, bias_ctrl alone | -1.89%, slow_hot and slow_cold | biasctrl_block | met |
| detector_reading (detector.toml) | within 1.5 dB of the nominal law at 5 dBm, the detector alone | 162.5 to 187.3 mV against 142.5 to 219.4 mV | detector_block | met |

The figures at every corner, from the same runs:

| figure | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| trim code (controller's table) | 7 | 13 | 2 | 2 |
| S21 at 24.125 GHz (sparam) | 17.4 dB | 15.3 dB | 15.8 dB | 18.3 dB |
| lowest S21, 22 to 26 GHz (sparam) | 14.0 dB | 13.1 dB | 13.9 dB | 13.8 dB |
| S11 at 24.125 GHz (sparam) | -23.4 dB | -22.0 dB | -21.7 dB | -25.0 dB |
| S22 at 24.125 GHz (sparam) | -3.7 dB | -4.0 dB | -3.9 dB | -3.8 dB |
| mu_min, 1 to 60 GHz (sparam) | 1.073 | 1.065 | 1.067 | 1.081 |
| mu_min, 1 to 300 GHz (wideband) | 1.055 | 1.065 | 1.062 | 1.042 |
| compression at 5 dBm out (compression) | 0.33 dB | 0.45 dB | 0.51 dB | 0.47 dB |
| OIP3 (model) | 19.4 dBm | 17.0 dBm | 17.5 dBm | 17.9 dBm |
| P1dB at the output (model) | 8.3 dBm | 6.7 dBm | 6.9 dBm | 7.6 dBm |
| bias loop phase margin (biasloop) | 64.2 degrees | 66.2 degrees | 66.5 degrees | 64.5 degrees |
| ready margin after enable (wakeup) | 30.1 ns | 24.1 ns | 23.6 ns | 34.2 ns |
| stage 2 current outside its span through a trim step (trimstep) | 0.55% | 0.60% | 0.82% | 0.53% |

S22 is close to that of a power match, so the gain moves with the load. From S22 alone, with S12
neglected, a 2:1 load at the output moves the gain by -2.2 to +1.7 dB at fast_cold and by -2.2 to
+1.6 dB at slow_hot.

### Rated input

The amplifier is rated to survive 0 dBm available into 50 ohm and into a 2:1 load at any phase (see
the datasheet's absolute maximum ratings). The `ruggedness` bench drives 0 dBm for 15 ns into 50 ohm,
then steps the load through 50 ohm and the 2:1 load at 0 to 315 degrees, 5 ns each, and prints the
worst junction voltages over every HBT and the output into 50 ohm. Its rows run at fast_cold, at
-40 C and 125 C. `make ruggedness` runs it at the four corners and four crossings, each at its own
temperature, outside CI. The figures below are from its run with the steered trim and the output
mirror at 10.1, before the detector was added and bias_ctrl drawn, and were not run again. With the
detector, the rows of `make check` read 1.21 V VCE, 3.15 V VCB and 0.65 V of reverse VEB at worst
(fast_cold at 125 C); the reverse VEB is a detector device's, whose emitter holds its filtered peak
while the base swings down:

| corner | output into 50 ohm | CE VCE (1.4 V) | CB VCB (3.8 V) | VE - VB, most positive |
|---|---|---|---|---|
| tt | 10.8 dBm | 1.085 V | 2.723 V | -0.413 V |
| slow_hot | 9.1 dBm | 1.007 V | 2.404 V | -0.429 V |
| slow_cold | 9.8 dBm | 1.098 V | 2.286 V | -0.467 V |
| fast_cold | 11.5 dBm | 1.205 V | 2.983 V | -0.431 V |
| fast_hot_high (ff, 125 C, 2.625 V) | 11.5 dBm | 1.215 V | 3.197 V | -0.380 V |
| fast_hot_low (ff, 125 C, 2.375 V) | 10.8 dBm | 1.023 V | 2.831 V | -0.396 V |
| hbt_slow_passive_fast_hot (125 C) | 9.2 dBm | 0.996 V | 2.509 V | -0.496 V |
| hbt_fast_passive_slow_cold (-40 C) | 11.7 dBm | 1.232 V | 2.957 V | -0.342 V |

With fast HBTs the CE peak is set by the stage 1 CE at 90 or 135 degrees, and the CB peak at most
corners by a stage 2 CB at 315 degrees. No amplifier HBT's emitter-base junction is reverse biased at any load.

The `drive_cycle` bench holds 0 dBm into 50 ohm while the amplifier powers down, wakes, and steps to
trim codes 0 and 15 and back to the table's code. It has no row, and runs by hand with `signoff sim
signoff/epicascode.toml drive_cycle --corner fast_cold` (add `--at temp=125` for 125 C). With the
detector, the drawn bias_ctrl and its 10 kohm gate filter, its peaks at fast_cold are 1.17 V VCE
(stage 1 CE, driven) and 3.28 V VCB (stage 1 CB in power-down), and the detector's emitter-base
junctions see at most 0.24 V of reverse bias, while waking. The run at 125 C was not repeated with
this design; with the earlier bias_ctrl it read 1.26 V and 3.21 V. The filter makes the reference
outlast vbias in power-down, which sets the stage 1 CB peak.

![S21 and S11 at the four corners](doc/sparam.png)

`python3 doc/plot_datasheet.py` draws `doc/sparam.png`, `doc/compression.png`, `doc/wakeup.png` and
`doc/detector.png` from the runs of `make check`. The committed ones are from the clean-clone run below.

## Ports

| port | direction | function |
|---|---|---|
| rf_in | input | 50 ohm RF input behind a 6 dB attenuator, DC grounded through it |
| rf_out | output | 50 ohm RF output, AC coupled |
| vdet, vref | output | detector output and its reference, read as vdet - vref by the monitor ADC (0.5 pF each in the benches) |
| iref_in | input | 62.5 uA reference current, sunk from the supply side |
| vcc | supply | 2.5 V plus or minus 5% |
| vdig | supply | 1.2 V logic supply plus or minus 10%; power-down needs it: with vdig at 0 V and vcc up, `enable` cannot cut the bias, and the amplifier stays partly on |
| enable | input | bias on (1.2 V logic), from the controller's `bias_on` |
| trim3 to trim0 | input | reference trim code (1.2 V logic), from the controller's `trim` |
| gnd | ground | common ground |

The drawn core, `epicascode_core`, has the ports below. The top joins each ground to `gnd` through
its own return.

| port | function |
|---|---|
| b1, c1, b2, c2 | stage bases and collectors |
| iref | reference input and follower base |
| vbias | supply of the bias block (the follower collector, the stage 1 cascode-base divider and the stage 2 cascode-base stack) |
| gnd1, gnd2 | stage returns, metal only, with no substrate tie (12.5 and 10.3 pH drawn) |
| gndb | bias return, metal only (17 pH) |
| sub | every npn13G2 substrate, rppd bulk, cap_rfcmim ring and ptap1 tie (3 pH) |
| follow, feed | follower output and replica feed, joined by the top; the biasloop bench opens the loop there |

The detector, `detector`, has the ports `rf_out`, `vdet`, `vref`, `vbias`, `gnd` (metal return only)
and `sub` (every substrate tie). The top returns its `gnd` to `gnd` through 10 pH and joins its `sub`
to the core's.

## Bias control and controller

bias_ctrl (`circuits/bias_ctrl.spice`) is drawn by `layout/bias_ctrl.py` and simulated extracted.
A diode of 30 um of sg13_hv_nmos (15 units of 2 x 2 um) takes the 62.5 uA bench reference. A mirror
of 46 um, plus branches of 2, 4, 8 and 16 um selected by `trim0` to `trim3`, sinks
(46 + 2 code)/30 of it from a PMOS mirror of ratio 10
(10.1 in geometry, for the output's smaller drain voltage), whose output is the core's `iref`.
Code 7 gives 1.25 mA by design and 1.257 mA at tt, code 0 0.96 mA and code 15 1.59 mA (`biasctrl`),
and the step is 3.3% of 1.25 mA. Every trim branch stays on, and a pair of switches steers
its drain current into the PMOS diode or into vcc, so no mirror gate moves when a bit changes. Each
mirror drain, the reference diode's too, sits under a cascode whose gate is held by a long diode fed
from vcc (1.17 to 1.25 V), so all of them share one drain voltage. The output mirror's gate is filtered from the diode through 10 kohm, over
about 20 ns, because on a carry (7 to 8) the falling bits release the diode before the rising bit
takes it, and the drawn branch drains then kick the diode's node. An 800 um PMOS switches `vbias`.
It is pulled on only while `enable` is high and a sense leg of the output mirror carries the
reference, so vbias never comes up ahead of the reference, not even when the supply ramps with
`enable` already high. When `enable` falls, the reference diode is shorted and a 20 um PMOS releases
the switch within a nanosecond, so both go off together.

The controller (`rtl/epicascode_ctrl.sv`) runs on vdig at 50 MHz and has 18 flip-flops with an
asynchronous reset. `enable` and `temp_code` come from the radar's sequencer in the same clock
domain, so they are not synchronised. A new `temp_code` becomes the held code on the fourth edge in
a row that samples it, so a code that flips at a bin edge leaves the trim still. The table code in
the table below is that of the held code, which is 0 after reset. Inputs are sampled on the rising
edge of `clk`:

| at the edge | bias_on | trim | settle count | ready |
|---|---|---|---|---|
| `rst_n` low (at once) | 0 | 0 | 0 | 0 |
| `enable` low | `enable` at the previous edge | table code if `bias_on` was low, else one step toward it | 0 | 0 |
| `enable` high, `bias_on` low | 1 | table code of `temp_code` | 0 | 0 |
| `enable` high, `bias_on` high, trim off its table code | 1 | one step toward the table code | 0 | unchanged |
| `enable` high, `bias_on` high, trim at its table code | 1 | unchanged | plus 1, up to WAKE_CYCLES - 1 | 1 once the count is full |

So `ready` rises WAKE_CYCLES = 6 edges (120 ns) after `bias_on`, or after the last trim step. When
`enable` falls, `ready` drops on the first edge that sees it, and `bias_on` one edge later. With a
held code, `ready` rises 6 edges after the first edge that samples `enable`. A `temp_code` that
changes just before or after `enable` delays it to at most 22 edges, for a change from 0 to 7, and
`enable` held high from reset with `temp_code` at 7 gives 19. An `enable` that drops for one cycle
leaves the bias on, and `ready` returns 5 edges after it (`make logic`, which checks each case with
its exact count). The count was set at four times the stage currents' settling after `bias_on`
(29.0 ns at slow_hot) before the output mirror's gate was filtered. The `wakeup` bench now reads that
settling at 102 to 112 ns after `enable` with the 10 kohm gate filter, which leaves `ready` 23.6 ns
to spare at slow_cold (`make check`).

`temp_code` is the sensor's 20.6 C bin above -40 C (0 for -40 to -19.4 C, 7 from 104.4 C). The
table aims to hold the gain over temperature. The HBTs lose gain as they heat, so the table raises
the reference by about 2.5% for every 10 C, from 0.83 of 1.25 mA in the coldest bin to 1.20 in the
hottest. The middle bin that holds 27 C gets code 7, the design's 1.25 mA. The cold end also lowers
the stage 2 collector current where stage2_ce_headroom has the least margin, and the hot end raises
it where S21 is lowest.

| temp_code | temperature | trim code | reference by design | reason |
|---|---|---|---|---|
| 0 | -40 to -19.4 C | 2 | 1.042 mA (0.83) | the cold end: S21 at slow_cold is 15.9 dB at code 2 against 16.5 dB at code 8, and the table was set where stage2_ce_headroom read -0.42 V against -0.435 V with the fixed 1.25 mA reference of the drawn-core sign-off |
| 1 | -19.4 to 1.3 C | 4 | 1.125 mA (0.90) | 2.5% of 1.25 mA for every 10 C between the ends |
| 2 | 1.3 to 21.9 C | 5 | 1.167 mA (0.93) | as for 1 |
| 3 | 21.9 to 42.5 C | 7 | 1.250 mA (1.00) | holds 27 C, the design's 1.25 mA |
| 4 | 42.5 to 63.1 C | 8 | 1.292 mA (1.03) | as for 1 |
| 5 | 63.1 to 83.8 C | 10 | 1.375 mA (1.10) | as for 1 |
| 6 | 83.8 to 104.4 C | 11 | 1.417 mA (1.13) | as for 1 |
| 7 | 104.4 to 125 C | 13 | 1.500 mA (1.20) | the hot end: S21 at slow_hot is 15.4 dB at code 13 against 14.9 dB at code 8 |

With the table, S21 at 24.125 GHz lies 0.47 dB apart at slow_cold and slow_hot. At the centre code 8
at both, it lay 1.58 dB apart with the earlier bias_ctrl. These S21 figures are from the `sparam`
bench on the extracted core, the table's codes from `make check`, and code 8 from hand runs of `signoff sim
signoff/epicascode.toml sparam --corner CORNER` on a copy of the project with the bench trim held at
8. The reference by design is (46 + 2 code)/30 x 62.5 uA x 10. The figures in the reason column
were taken with the earlier bias_ctrl, whose 45 fingers and unmatched drain voltages gave 1.248 mA at
code 7 and tt, against 1.255 mA now (`biasctrl` at tt).

`make controls` rewrites `benches/controls.spice` from the table in the RTL, and every bench drives
the trim through it at the code for its corner's temperature. `make logic` and `make flow` run the
controller's bench and flow on their own.

## Amplifier model

`model/amplifier.py` is a quasi-memoryless model of the amplifier. Its gain against frequency is
G(f) = G0 exp(-j 2 pi f tau) H1(f) H2(f), with two second-order band-pass sections H(f) = 1/(1 + j Q
(f/f0 - f0/f)). Its AM-AM and AM-PM are the complex odd polynomial y = (c1 + c3 abs(x)^2 + c5
abs(x)^4) x in the input wave x (sqrt(W), peak). A single-tone sweep gives P1dB, and a two-tone
envelope with tones 100 MHz apart gives OIP3 from the tones and the third-order products at a drive
where c5 moves the result by less than 0.01 dB.

The `model` bench fits the model at each corner in CI. The band-pass pair is fitted to the extracted
amplifier's S21 on a 1 GHz grid from 18 to 30 GHz that leaves 24.125 GHz out, and the polynomial to
one stepped transient at 24.125 GHz of 9 drive levels, 1 ns each, below 3 dB of compression. The
model's own gain at 24.125 GHz is 20 log abs(c1). After both fits the bench runs a separate AC
analysis at 24.125 GHz, whose S21 enters no fit, and model_agreement compares the model's gain with
it. The bench prints the model's OIP3, P1dB and that gain error. `make two-tone` compares the model with a two-tone transient of the extracted amplifier at tt, outside CI. The
transistors gave 19.8 dBm at -30 dBm a tone and 19.5 dBm at -26 dBm a tone (IM3 slope 3.08 dB/dB),
and the model 19.5 dBm.

## Layout

![The drawn core](doc/core_layout.png)

`layout/core.py` draws the core with klayout.db from the PDK's npn13G2 cell and PCells, and `make
layout` writes `build/gds/epicascode_core.gds`. The core is 164.2 x 130.2 um (21,384 um2), against a
plan of 150 x 150 um (22,500 um2). Stage 1 and the replica fill the bottom row, and stage 2 fills the
two rows above. In each cell the CB sits directly above its CE, turned 90 degrees, and the cascode
node is a Metal2 strap 1.2 um wide and about 6 um long from a pad on the CE collector. Its extracted
capacitance is 1.64 to 1.68 fF, and the area and perimeter estimate reads 20.5 to 22.4% below that
(`wirecap`). The estimate counts only capacitance to substrate, and the coupling inside the npn13G2
cell accounts for most of the rest. Each CB base goes straight to its 10 x 10 um bypass plate, each
emitter drops through its 50 ohm rppd and three via stacks to the stage's TopMetal1 return strap, and
a TopMetal2 mesh over the straps carries `sub`. The collector buses run on TopMetal1 and TopMetal2.

Every DC path is drawn for the PDK's current density for 11 years at 105 C, with square contacts in
each rppd head in place of the kit's single bar. `make layout` also writes
`build/gds/epicascode_core.paths.json`, which names each path's narrowest section and via stacks,
and the `current_density` bench measures them in the GDS against the currents at 5 dBm out.

![The drawn bias_ctrl](doc/bias_ctrl_layout.png)

`layout/bias_ctrl.py` draws bias_ctrl, 112.5 x 110.2 um. The NMOS mirror units of 2 x 2 um (the
reference's 15, the base mirror's 23 and the trim branches' 1, 2, 4 and 8) lie in three rows placed
about a common centroid, with a dummy at each row end, so the reference and base centroids lie within
0.5 um of each other. The cascodes, the steering switches and the logic sit above them. Substrate
ties run as strips below the mirror, between the mirror and the cascodes, and under the logic, and one
upright tie stands among the cascodes, whose fingers are up to 32 um tall. Every part of each n+
diffusion outside the n-wells so lies within 13.5 um of a tie (printed by `make layout`, which stops above the 20 um of
the kit's latch-up rule LU.b). The kit's DRC deck that signoff runs passes a diffusion when any part
of it is near a tie, so it does not show this. The output
mirror's ten fingers of 40 um flank its diode of 39.6 um in one row, with a dummy at each end, and the
vbias switch's eight fingers of 100 um run along the right edge beside the vcc, iref and vbias trunks.
Each finger extracts as its own device, so the widths were chosen for few fingers: 113 devices in all.

![The drawn detector](doc/detector_layout.png)

`layout/detector.py` draws the detector, 64.6 x 38.3 um. The four detector devices and the four
reference devices stand in one row in one orientation, ordered R D R D D R D R about a common centroid.
`rf_out` enters on TopMetal1 into the series tap plate, and the tap runs along the detector's bases on
a narrow Metal1 line, which adds 6.85 fF to the tap node (extracted). The filter and bias plates lie
above the row with the resistors under them.

Both scripts write a path list beside their GDS, and the `current_density` bench checks those paths
too, bias_ctrl's with the vbias and iref currents and the detector's with its own feed current.

The top models the drawn returns with the estimates of `layout/returns.py` (5 pH a via stack, 0.4 pH/um
of strap). At twice those estimates mu stays above 1 at fast_cold and at the fast-HBT, slow-passive
crossing (`make returns`, see the design review). `make picture` redraws `doc/core_layout.png` from the
built GDS.

## CI time

`HOME=$(mktemp -d) bash .ci/run` on a fresh clone of commit e534816 (bias_ctrl with its upright
substrate tie) exited 0 in 43.9 minutes of wall time and 261 minutes of CPU time on 8 cores, with
SIGNOFF PASS for the three drawn blocks and SIGNOFF OPEN for `signoff/epicascode.toml`, every open
item in `signoff/pending`. The next run, of commit d740bce (documents only), took 46.6 minutes and
289 CPU minutes. That is over the 30 minutes that CI is to keep to, and this has not been mended
yet. Clean-clone runs of commits c5c1f2c, 483b2dc and 74a5d08 took 28.3, 29.9 and 31.4 minutes,
and 170, 176 and 187 CPU minutes. The times are as `/usr/bin/time` reported them for the
whole script (user and system time of every process it waited for). The two ruggedness runs set the
wall time, and their rows are listed first so that signoff starts them early. In the run of e534816
they took 31 minutes (fast_cold at -40 C) and 23 minutes (at 125 C). The run at -40 C took as long
on its own, with bias_ctrl's layout before the tie too: 1852 s at 74a5d08 and 1865 s at e534816
(`signoff sim signoff/epicascode.toml ruggedness --corner fast_cold --at temp=-40 --samples 0 -j 1`,
hand runs side by side). At 261 to 289 CPU minutes, 2 cores would take over 130 minutes, beyond CI's 120.
The extracted bias_ctrl costs far more than its schematic: the first drawn one, with 455 devices, ran the `gain` deck at tt in 51 s of CPU against 31 s with the
schematic (hand runs of one deck), which is why the final one is drawn with 113. The detector's
benches add about 30 CPU minutes.

Before the detector, a clean-clone run of commit 6251eaf took 20.3 minutes and 76.9 CPU minutes,
and one of d4dc524 20.7 minutes and 79.3 CPU minutes. Each bench's CPU time below was measured once
on the extracted core, from its own `signoff sim` run with `/usr/bin/time`, before bias_ctrl was
added unless the row says otherwise:

| bench | transient steps or points, one run | CPU per run | runs in CI |
|---|---|---|---|
| sparam | 592 AC points, three copies | 17 s | 4 corners and 20 seeds, and 8 for the two circuit faults |
| wideband | 2991 AC points, two copies | 25 s | 4 corners |
| gain | 20,000 steps (10 ns at 0.5 ps) | 106 s | 4 corners |
| compression | 3 points of 6,600 steps (3.4 ns at 0.52 ps) | 123 to 139 s | 5 corners (one at 125 C and 2.375 V) and 20 seeds |
| pae | 5 points of 6,600 steps | 214 s | tt |
| kick | 20,000 steps (4 ns at 0.2 ps), three copies | 310 to 326 s | 4 corners |
| recovery | 27,000 steps (27 ns at 1 ps) | 157 s | 4 corners |
| powerup | 10,000 steps or more (200 ns, 20 ps at most), with bias_ctrl | 24 s for 100 ns before bias_ctrl was drawn | 4 corners |
| dcpower | 1,000 steps and 2 x 250 | 15 s | tt and 20 seeds |
| biasloop | 548 AC points, two copies | 10 s | 4 corners |
| wirecap | no simulation | 4 s | tt |
| biasctrl | 1,800 steps (900 ns at 0.5 ns), two copies, with bias_ctrl | 30 s | 4 corners |
| model | 13 AC points and 9 steps of 24 cycles at 80 steps a cycle, with bias_ctrl | 127 to 134 s | 4 corners, and 4 for the model fault |
| wakeup | 1.3 us, 0.1 ns at most and two bursts of 24 cycles, with bias_ctrl and the RTL | 134 s | 4 corners |
| trimstep | 2.51 us at 0.1 ns at most (25,100 steps or more), no carrier, with bias_ctrl and the RTL | 34 to 55 s | 4 corners |
| logic | Icarus, 5,826 checks and 234 reset samples | under 1 s | once, and once for the logic fault |
| flow | the stock flow on 2 cores and two timing sessions | 91 to 104 s | once |
| ruggedness | 60 ns at 0.52 ps a step (115,800 steps), with bias_ctrl | 569 s (fast_cold at 125 C) | fast_cold at -40 C and 125 C |
| current_density | the compression search, 3 points of 6,600 steps, and the GDS paths | 105 s (slow_hot) | slow_hot, fast_cold at 125 C, and once for the layout fault |
| detector | 13 drive levels of 3 ns and a 10 dB step with 15 ns after it, 40 steps a cycle (about 52,000 steps), with bias_ctrl and the detector drawn | 314 s (wall, within the clean-clone run) | 4 corners |
| detector_match | 2 drive levels of 3 ns (about 5,800 steps) | 18 s (wall, within the clean-clone run) | 20 seeds at tt |
| detector_power | 1,200 steps (600 ns at 0.5 ns), two copies | 41 s (wall, within the clean-clone run) | 4 corners |

## Changes from the source design

The design ports the two-stage cascode amplifier of the source paper (a high-gain, low-power 24 GHz
CMOS power amplifier for short-range automotive radar, sections 2.2 and 2.3) from a 0.13 um RF CMOS
process to SG13G2.

| change | reason |
|---|---|
| MOS cascodes become npn13G2 cascodes, four cells of Nx = 1 in stage 1 and ten in stage 2, 1.25 mA each | The HBT's speed suits 24 GHz, and the common-base device keeps the common-emitter device below its 1.4 V BVCEO. Repeated Nx = 1 cells average the device mismatch. |
| Each cell has a 50 ohm emitter resistor and a 300 ohm base ballast | With the plan's cells the matched gain was about 46 dB. Degeneration steadies gain and match over the corners, and the ballasts de-Q each base. |
| Each CB base goes straight to its own bypass plate | A 150 ohm base resistor first damped the plates near 180 GHz, but under overdrive it let the base follow the collector and took the CE past BVCEO. The pad absorbers keep mu above 1 to 300 GHz without it. |
| A 6 dB T attenuator ahead of stage 1 | It takes 6 dB off any overdrive before the stages, so the amplifier is rated at 0 dBm available into any 2:1 load, and costs gain that slow_hot can spare. |
| The stage 2 cascode base comes from a two-level diode stack, tapped a little below its top | A divider that followed the supply took the CE past BVCEO under overdrive at 2.625 V. The tap lifts vcb2 at 125 C, where the trim raises the cell current, and lowers it at -40 C. |
| Transmission lines become lumped inductors with Q = 15 at 24.125 GHz, outside the drawn core | The PDK has no inductor model. The loss of a Q = 15 spiral is in every simulation. |
| The supply is 2.5 V instead of 1.5 V | Two stacked HBTs need about 1.8 V before the collector swings at 5 dBm out. |
| A current mirror with a replica cascode cell and one emitter follower sets both stages | The replica runs at the stages' current density, so the ratio is the cell count over temperature and beta, and one follower keeps its own mismatch common to both stages. |
| A 2 pF MIM holds the follower collector | A 1 ns supply ramp otherwise took the follower to VCE 1.80 V at fast_cold. |
| The interstage gives stage 1 a 150 to 300 ohm load line and stage 2 a conjugate match | A conjugate match of stage 1's high output resistance would clip it near -10 dBm. |
| Each CB base has its own bypass plate, the substrate has its own port, and the output feed is damped by 1 kohm | A shared bypass, and substrate terminals on the stage returns, made the output resistance negative from 30 to 60 GHz and near 180 GHz. |
| Each pad has a 50 ohm absorber on an 18 fF MIM, and the output pad a 1.5 kohm shunt | The absorbers keep mu above 1 up to 300 GHz with margin for the substrate return, and the shunt keeps it above 1 below the band, where the series MIM leaves the pad open. |
| A trimmed reference and a power-down switch on the bias supply, with a controller in SystemVerilog | The source design has a fixed bias. The trim holds the gain over -40 to 125 C, and the power-down cuts the bias block's supply as well as the reference, so no follower is left with the supply across it. |
| The bias reference is 62.5 uA from the bench, mirrored up on chip | Trimming a 1.25 mA reference by mirroring it again would cost 3.1 mW. Mirroring up costs 0.74 mW at tt. |

## Documents

- `doc/datasheet.rst` is the user's datasheet.
- `doc/design_review.rst` keeps the reviews of the plan and the tests or runs that cover each finding,
  with the crossing runs.
- `doc/failures.rst` keeps each design failure with its cause and fix.
