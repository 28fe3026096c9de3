# epicascode

epicascode is a 24 GHz two-stage, class-A cascode driver amplifier for the transmit chain of a
short-range automotive radar on IHP SG13G2. Each stage is a row of npn13G2 cascode cells, and lumped
L-sections match the input and the output to 50 ohm. The interstage network gives stage 1 a load line
and stage 2 a conjugate match. A current mirror with a replica cell and one emitter follower sets both
stages from a 1.25 mA reference at `iref`. On the extracted core it gives 25.3 dB at 24.125 GHz at
typical, and at least 19.1 dB from 22 to 26 GHz over -40 to 125 C and 2.5 V plus or minus 5%, in
51.6 mW.

```
rf_in -> input_match -> [ stage1 ] -> interstage_match -> [ stage2 ] -> output_match -> rf_out
                          ^    ^                            ^    ^
                       bias1  vcb1        bias           bias2  vcb2        (iref, vcc)
                          \______________ epicascode_core (drawn) ________/
                                gnd1, gnd2, gndb: metal returns    sub: every substrate tie
```

## Getting started

```
make          # draws the core, runs the typical-corner testbenches and prints the results table
make check    # draws the core, runs the project tests and signoff run on every configuration (what CI runs)
```

Both install the Python packages of `requirements.txt` first. The testbenches need ngspice, the
IHP SG13G2 PDK under `$PDK_ROOT`, KLayout's Python module (`$PYTHON_EXE`, or `klayout` from
`requirements.txt`) and `signoff`, the project's sign-off tool. Only a last line of `SIGNOFF PASS`
from `signoff run` is a sign-off. `SIGNOFF OPEN` means that every failing item is in
`signoff/pending`, which CI prints.

| configuration | kind | what it judges | verdict now |
|---|---|---|---|
| `signoff/core.toml` | analog | DRC, LVS and extraction of the drawn core, its stage 2 current at four corners, the layout fault | SIGNOFF PASS |
| `signoff/epicascode.toml` | models | every row of the specification and the project's own rows, on the extracted core, and the circuit faults | SIGNOFF OPEN |

The planted faults are patches in `tests/faults/` that signoff applies to a copy of the project:

| fault | slip | caught by |
|---|---|---|
| decoupling_tenth | the supply decoupling MIMs drawn at a tenth of their side | stability: mu_min 0.16 at slow_hot |
| plate_return_left_out | the via stacks from the bypass plates' bottom plates to the ground strap left out of the layout | LVS of `signoff/core.toml` |
| output_damping_decade | the output damping resistor drawn at 10 kohm | nothing: a listed miss in `signoff/pending`, because mu no longer depends on it |

## Results

Every figure below is from the extracted core, from `make check` (`signoff run
signoff/epicascode.toml`), whose logs are in `build/signoff/epicascode/spec/BENCH/CORNER`. The same
figures come from `signoff sim signoff/epicascode.toml BENCH --corner CORNER`. The matches, the
inductors and the supply decoupling outside the core are schematic, with the drawn estimates of the
core's ground returns.

| row | limit | tt | worst | bench | status |
|---|---|---|---|---|---|
| function_typical, function | gain at least 12 dB | 25.2 dB | 21.7 dB, slow_hot | gain | met |
| s21_center | at least 12 dB | 25.3 dB | 21.8 dB, slow_hot | sparam | met |
| s21_band | at least 9 dB, 22 to 26 GHz | 23.0 dB | 19.1 dB, slow_hot | sparam | met |
| s11_center | at most -10 dB | -26.9 dB | -20.5 dB, slow_hot | sparam | met |
| stability | mu above 1, 1 to 60 GHz | 1.070 | 1.063, slow_hot | sparam | met |
| s21_mismatch | at least 12 dB, 20 seeds at tt | | 24.5 dB | sparam | met |
| compression | at most 1 dB at 5 dBm out | 0.29 dB | 0.41 dB, slow_hot | compression | met |
| dc_power | at most 60 mW at tt | 51.6 mW | | dcpower | met |
| dc_power_mismatch | at most 60 mW, 20 seeds at tt | | 54.1 mW | dcpower | met |
| bias_loop_stability | at least 45 degrees | 60.3 degrees | 60.3 degrees, tt | biasloop | met |
| wiring_estimate | at most 25% | 22.1% | | wirecap | met |
| oip3, model_agreement | at least 12 dBm, at most 0.5 dB (model) | | | model | not built |
| logic_bench, logic_reset, flow rows | 0 failures, no negative slack | | | logic, flow | not built |
| pae (stretch) | at least 12% at tt | 13.4% | | pae | met |
| bias_recovery (stretch) | at most 4 ns | 0.67 ns | 1.00 ns, fast_cold | recovery | met |

The project adds rows of its own, from the same runs:

| row | limit | worst | bench | status |
|---|---|---|---|---|
| wide_stability | mu above 1, 1 to 300 GHz | 1.063, slow_hot (at 1 GHz) | wideband | met |
| short_load_ring | at most -40 dB, 2.5 ns after a kick at the collector, 1 ohm and 20 pH at rf_out | -44.7 dB, slow_hot | kick | met |
| interstage_ring | at most -40 dB, 2.5 ns after a kick at the stage 2 base | -51.9 dB, slow_hot | kick | met |
| output_ring | at most -40 dB, 2.5 ns after a kick at the stage 2 collector | -47.9 dB, slow_hot | kick | met |
| gain_spur | at most -40 dBc, 0.25 to 60 GHz | -93.0 dBc | gain | met |
| compression_mismatch | at most 1 dB, 20 seeds at tt | 0.38 dB | compression | met |
| ce_vce_stress | at most 1.4 V (BVCEO) at 5 dBm out | 1.11 V, fast_cold | compression | met |
| cb_vcb_stress | at most 3.8 V (BVCBO) at 5 dBm out | 1.40 V, fast_cold | compression | met |
| stage2_cb_headroom | at least -0.3 V at 5 dBm out | -0.20 V, slow_cold | compression | met |
| stage2_cb_headroom_hot_low | at least -0.3 V at 5 dBm out, fast devices at 125 C and 2.375 V | -0.25 V | compression | met |
| stage2_ce_headroom | at least -0.45 V at 5 dBm out | -0.435 V, slow_cold | compression | met |
| powerup_ce_vce_stress | at most 1.4 V through a 1 ns supply ramp | 1.01 V, fast_cold | powerup | met |
| powerup_cb_vcb_stress | at most 3.8 V through a 1 ns supply ramp | 2.02 V, tt | powerup | met |
| stage2_current (core.toml) | 11.25 to 13.75 mA, the drawn core alone | 12.54 to 12.58 mA | corebias | met |

The figures at every corner, from the same runs:

| figure | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| S21 at 24.125 GHz (sparam) | 25.3 dB | 21.8 dB | 23.5 dB | 27.9 dB |
| lowest S21, 22 to 26 GHz (sparam) | 23.0 dB | 19.1 dB | 21.0 dB | 23.7 dB |
| S11 at 24.125 GHz (sparam) | -26.9 dB | -20.5 dB | -22.5 dB | -45.4 dB |
| S22 at 24.125 GHz (sparam) | -3.0 dB | -3.3 dB | -3.1 dB | -2.6 dB |
| mu_min, 1 to 60 GHz (sparam) | 1.070 | 1.063 | 1.064 | 1.078 |
| mu_min, 1 to 300 GHz (wideband) | 1.070 | 1.063 | 1.064 | 1.078 |
| compression at 5 dBm out (compression) | 0.29 dB | 0.41 dB | 0.27 dB | 0.26 dB |
| bias loop phase margin (biasloop) | 60.3 degrees | 60.5 degrees | 61.7 degrees | 60.8 degrees |

S22 is close to that of a power match, so the gain moves with the load. From S22 alone, with S12
neglected, a 2:1 load at the output moves the gain by -2.4 to +2.0 dB at fast_cold and by -2.3 to
+1.7 dB at slow_hot. No bench runs the amplifier into a 2:1 load yet.

![S21 and S11 at the four corners](doc/sparam.png)

`doc/sparam.png` is made by `python3 doc/plot_sparam.py` after `signoff sim signoff/epicascode.toml
sparam --samples 0`.

## Ports

| port | direction | function |
|---|---|---|
| rf_in | input | 50 ohm RF input, DC grounded through the pad inductor |
| rf_out | output | 50 ohm RF output, AC coupled |
| iref | input | 1.25 mA reference current, sunk from the supply side |
| vcc | supply | 2.5 V plus or minus 5% |
| gnd | ground | common ground |

The drawn core, `epicascode_core`, has the ports below. The top joins each ground to `gnd` through
its own return.

| port | function |
|---|---|
| b1, c1, b2, c2 | stage bases and collectors |
| iref | reference input and follower base |
| vbias | supply of the bias block (the follower collector and the cascode-base divider) |
| gnd1, gnd2 | stage returns, metal only, with no substrate tie (12.5 and 10.3 pH drawn) |
| gndb | bias return, metal only (17 pH) |
| sub | every npn13G2 substrate, rppd bulk, cap_rfcmim ring and ptap1 tie (3 pH) |
| follow, feed | follower output and replica feed, joined by the top; the biasloop bench opens the loop there |

## Layout

![The drawn core](doc/core_layout.png)

`layout/core.py` draws the core with klayout.db from the PDK's npn13G2 cell and PCells, and `make
layout` writes `build/gds/epicascode_core.gds`. The core is 164.2 x 130.2 um (21,384 um2), against a
plan of 150 x 150 um (22,500 um2). Stage 1 and the replica fill the bottom row, and stage 2 fills the
two rows above. In each cell the CB sits directly above its CE, turned 90 degrees, so the cascode node
is one Metal1 strap 0.26 um wide and about 4.6 um long. Its extracted capacitance is 1.32 to 1.38 fF,
and the area and perimeter estimate reads 18.7 to 22.1% below that (`wirecap`). The estimate counts
only capacitance to substrate, and the coupling inside the npn13G2 cell accounts for most of the rest.
Each CB base reaches its 10 x 10 um bypass plate through its 150 ohm rppd, each emitter drops through
its 50 ohm rppd and three via stacks to the stage's TopMetal1 return strap, and a TopMetal2 mesh over
the straps carries `sub`.

The top models the drawn returns with the estimates of `layout/returns.py` (5 pH a via stack, 0.4 pH/um
of strap). At twice those estimates mu stays above 1 at fast_cold and at the fast-HBT, slow-passive
crossing (`make returns`, see the design review). `make picture` redraws `doc/core_layout.png` from the
built GDS.

## CI time

`HOME=$(mktemp -d) bash .ci/run` on a fresh clone took 16.9 minutes of wall time and 109 minutes of
CPU time on 8 cores (19.2 and 125 minutes in an earlier clean-clone run of the same benches). On 2
cores it should take about an hour, within CI's 120 minutes. Each bench's CPU time was measured once
on the extracted core, from its own `signoff sim` run with `/usr/bin/time`:

| bench | transient steps or points, one run | CPU per run | runs in CI |
|---|---|---|---|
| sparam | 592 AC points, three copies | 17 s | 4 corners and 20 seeds, and 8 for the two circuit faults |
| wideband | 2991 AC points, two copies | 25 s | 4 corners |
| gain | 20,000 steps (10 ns at 0.5 ps) | 106 s | 4 corners |
| compression | 3 points of 6,600 steps (3.4 ns at 0.52 ps) | 123 to 139 s | 5 corners (one at 125 C and 2.375 V) and 20 seeds |
| pae | 5 points of 6,600 steps | 214 s | tt |
| kick | 20,000 steps (4 ns at 0.2 ps), three copies | 310 to 326 s | 4 corners |
| recovery | 27,000 steps (27 ns at 1 ps) | 157 s | 4 corners |
| powerup | 4,000 steps or more (20 ns, 5 ps at most) | 31 s | 4 corners |
| dcpower | 1,000 steps and 2 x 250 | 15 s | tt and 20 seeds |
| biasloop | 548 AC points, two copies | 10 s | 4 corners |
| wirecap | no simulation | 4 s | tt |

## Changes from the source design

The design ports the two-stage cascode amplifier of the source paper (a high-gain, low-power 24 GHz
CMOS power amplifier for short-range automotive radar, sections 2.2 and 2.3) from a 0.13 um RF CMOS
process to SG13G2.

| change | reason |
|---|---|
| MOS cascodes become npn13G2 cascodes, four cells of Nx = 1 in stage 1 and ten in stage 2, 1.25 mA each | The HBT's speed suits 24 GHz, and the common-base device keeps the common-emitter device below its 1.4 V BVCEO. Repeated Nx = 1 cells average the device mismatch. |
| Each cell has a 50 ohm emitter resistor and a 300 ohm base ballast | With the plan's cells the matched gain was about 46 dB. Degeneration steadies gain and match over the corners, and the ballasts de-Q each base. |
| Each CB base has a 150 ohm rppd in series | The bypass plates' own inductance made the output resistance negative near 180 GHz. |
| Transmission lines become lumped inductors with Q = 15 at 24.125 GHz, outside the drawn core | The PDK has no inductor model. The loss of a Q = 15 spiral is in every simulation. |
| The supply is 2.5 V instead of 1.5 V | Two stacked HBTs need about 1.8 V before the collector swings at 5 dBm out. |
| A current mirror with a replica cascode cell and one emitter follower sets both stages | The replica runs at the stages' current density, so the ratio is the cell count over temperature and beta, and one follower keeps its own mismatch common to both stages. |
| A 2 pF MIM holds the follower collector | A 1 ns supply ramp otherwise took the follower to VCE 1.80 V at fast_cold. |
| The interstage gives stage 1 a 150 to 300 ohm load line and stage 2 a conjugate match | A conjugate match of stage 1's high output resistance would clip it near -10 dBm. |
| Each CB base has its own bypass plate, the substrate has its own port, and the output feed is damped by 1 kohm | A shared bypass, and substrate terminals on the stage returns, made the output resistance negative from 30 to 60 GHz and near 180 GHz. |
| Each pad has a 50 ohm absorber on an 18 fF MIM, and the output pad a 1.5 kohm shunt | The absorbers keep mu above 1 up to 300 GHz with margin for the substrate return, and the shunt keeps it above 1 below the band, where the series MIM leaves the pad open. |

## Documents

- `doc/design_review.rst` keeps the reviews of the plan and the tests or runs that cover each finding,
  with the crossing runs.
- `doc/failures.rst` keeps each design failure with its cause and fix.
