# epicascode

epicascode is a 24 GHz two-stage, class-A cascode driver amplifier for the transmit chain of a
short-range automotive radar on IHP SG13G2. Each stage is a row of npn13G2 cascode cells, and lumped
L-sections match the input and the output to 50 ohm. The interstage network gives stage 1 a load line
and stage 2 a conjugate match. A current mirror with a replica cell and one emitter follower sets both
stages from a 1.25 mA reference at `iref`. It gives 26.7 dB at 24.125 GHz at typical, and at least
20 dB from 22 to 26 GHz over -40 to 125 C and 2.5 V plus or minus 5%, in 52 mW.

```
rf_in -> input_match -> [ stage1 ] -> interstage_match -> [ stage2 ] -> output_match -> rf_out
                          ^    ^                            ^    ^
                       bias1  vcb1        bias           bias2  vcb2        (iref, vcc, grounds)
                          \______________ epicascode_core ________________/
```

## Getting started

```
make          # runs the typical-corner testbenches and prints the results table
make check    # runs the project tests and signoff run on every configuration (what CI runs)
```

Both install the Python packages of `requirements.txt` first. The testbenches need ngspice, the
IHP SG13G2 PDK under `$PDK_ROOT` and `signoff`, the project's sign-off tool. Only a last line of
`SIGNOFF PASS` from `signoff run` is a sign-off. `SIGNOFF OPEN` means that every failing item is in
`signoff/pending`, which CI prints.

## Results

Every figure below is from the schematic with estimated wire loads (the core is not drawn yet), from
`signoff sim signoff/epicascode.toml BENCH --corner tt --samples 0`, or `--samples 20` for the
mismatch rows.

| row | limit | tt | bench | status |
|---|---|---|---|---|
| function_typical, function | gain at least 12 dB | 26.7 dB | gain | met at every corner (worst 22.7 dB, slow_hot) |
| s21_center | at least 12 dB | 26.7 dB | sparam | met at every corner (worst 22.7 dB, slow_hot) |
| s21_band | at least 9 dB, 22 to 26 GHz | 24.6 dB | sparam | met at every corner (worst 20.3 dB, slow_hot) |
| s11_center | at most -10 dB | -26.3 dB | sparam | met at every corner (worst -21.4 dB, fast_cold) |
| stability | mu above 1, 1 to 60 GHz | 1.070 | sparam | met at every corner (worst 1.063, slow_hot) |
| s21_mismatch | at least 12 dB, 20 seeds | 26.4 dB worst | sparam | met |
| compression | at most 1 dB at 5 dBm out | 0.30 dB | compression | met at every corner (worst 0.41 dB, slow_hot) |
| dc_power | at most 60 mW | 51.8 mW | dcpower | met |
| dc_power_mismatch | at most 60 mW, 20 seeds | 57.3 mW worst | dcpower | met |
| bias_loop_stability | at least 45 degrees | 60.1 degrees | biasloop | met at every corner (worst 60.1 degrees) |
| oip3 | at least 12 dBm (model) | | model | not built |
| model_agreement | at most 0.5 dB (model) | | model | not built |
| wiring_estimate | at most 25% | | wirecap | not built (no layout) |
| logic_bench, logic_reset, flow rows | 0 failures, no negative slack | | logic, flow | not built |
| pae (stretch) | at least 12% | 13.5% | pae | met |
| bias_recovery (stretch) | at most 4 ns | 1.06 ns | recovery | met at every corner (worst 1.23 ns, fast_cold) |

The project adds rows of its own, from the same runs:

| row | limit | worst | bench | status |
|---|---|---|---|---|
| compression_mismatch | at most 1 dB, 20 seeds at tt | 0.37 dB | compression | met |
| gain_spur | at most -40 dBc, 0.25 to 60 GHz | -93.0 dBc | gain | met at every corner |
| interstage_ring | at most -40 dB, 4 ns after a kick at the stage 2 base | -58.6 dB, slow_hot | kick | met at every corner |
| output_ring | at most -40 dB, 4 ns after a kick at the stage 2 collector | -58.1 dB, slow_hot | kick | met at every corner |
| ce_vce_stress | at most 1.4 V (BVCEO) | 1.14 V, fast_cold | compression | met at every corner |
| cb_vcb_stress | at most 3.8 V (BVCBO) | 1.40 V, fast_cold | compression | met at every corner |
| stage2_cb_headroom | at least -0.3 V | -0.23 V, fast_cold | compression | met at every corner |
| stage2_ce_headroom | at least -0.45 V | -0.40 V, slow_cold | compression | met at every corner |

The figures at the other corners, from the same command with `--corner`:

| figure | slow_hot | slow_cold | fast_cold |
|---|---|---|---|
| S21 at 24.125 GHz (sparam) | 22.7 dB | 24.5 dB | 29.4 dB |
| lowest S21, 22 to 26 GHz (sparam) | 20.3 dB | 22.3 dB | 24.9 dB |
| S11 at 24.125 GHz (sparam) | -24.7 dB | -32.1 dB | -21.4 dB |
| mu_min (sparam) | 1.063 | 1.064 | 1.078 |
| compression at 5 dBm out (compression) | 0.41 dB | 0.27 dB | 0.27 dB |
| bias loop phase margin (biasloop) | 60.5 degrees | 61.5 degrees | 60.2 degrees |

![S21 and S11 at the four corners](doc/sparam.png)

`doc/sparam.png` is made by `python3 doc/plot_sparam.py` after `signoff sim signoff/epicascode.toml sparam --samples 0`.

## Ports

| port | direction | function |
|---|---|---|
| rf_in | input | 50 ohm RF input, DC grounded through the pad inductor |
| rf_out | output | 50 ohm RF output, AC coupled |
| iref | input | 1.25 mA reference current, sunk from the supply side |
| vcc | supply | 2.5 V plus or minus 5% |
| gnd | ground | common ground |

## Changes from the source design

The design ports the two-stage cascode amplifier of the source paper (a high-gain, low-power 24 GHz
CMOS power amplifier for short-range automotive radar, sections 2.2 and 2.3) from a 0.13 um RF CMOS
process to SG13G2.

| change | reason |
|---|---|
| MOS cascodes become npn13G2 cascodes, four cells of Nx = 1 in stage 1 and ten in stage 2, 1.25 mA each | The HBT's speed suits 24 GHz, and the common-base device keeps the common-emitter device below its 1.4 V BVCEO. Repeated Nx = 1 cells average the device mismatch. |
| Each cell has a 50 ohm emitter resistor and a 300 ohm base ballast | With the plan's cells the matched gain was about 46 dB. Degeneration brings it to 27 dB, steadies gain and match over the corners, and the ballasts de-Q each base. |
| Transmission lines become lumped inductors with Q = 15 at 24.125 GHz, outside the drawn core | The PDK has no inductor model. The loss of a Q = 15 spiral is in every simulation. |
| The supply is 2.5 V instead of 1.5 V | Two stacked HBTs need about 1.8 V before the 0.77 V peak swing at 5 dBm out. |
| A current mirror with a replica cascode cell and one emitter follower sets both stages | The replica runs at the stages' current density, so the ratio is the cell count over temperature and beta, and one follower keeps its own mismatch common to both stages. |
| The interstage gives stage 1 a 150 to 300 ohm load line and stage 2 a conjugate match | A conjugate match of stage 1's high output resistance would clip it near -10 dBm. |
| Each CB base has its own bypass plate, each emitter goes straight down to the ground plane, and the output feed is damped by 1 kohm | A shared bypass and a 10 pH return made the output resistance negative from 30 to 60 GHz. |
| The output pad has a 1.5 kohm shunt to ground | It keeps mu above 1 below the band, where the series MIM leaves the pad open. |

## Layout requirements

The schematic assumes what the drawn core must deliver: 5 pH or less of return from each stage ground
(each emitter straight down to the TopMetal plane), one 10 x 10 um bypass plate against each CB base,
and a cascode node of one short Metal1 strap with at most 0.3 fF.

## Documents

- `doc/design_review.rst` keeps the review of the plan and the tests or runs that cover each finding.
- `doc/failures.rst` keeps each design failure with its cause and fix.
