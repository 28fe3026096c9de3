Design failures
===============

Each entry gives what failed, its cause and its fix. Figures name the run that made them, and are
the figures of that time. The circuit has changed since the earlier entries, and the README gives
the present figures.

Input match could not reach 50 ohm
----------------------------------

The first input network put the shunt inductor at the pad and the series inductor at the base. The
stage 1 base looks like 140 ohm in parallel with 27 fF, and an L-section with its shunt arm on the
50 ohm side can only step a resistance up, so S11 stayed near -8 dB in the linear design sweep.
The fix is a lowpass section: a series inductor with a 52 fF shunt MIM at the base, with the pad
inductor kept for the DC path. S11 then read -13.7 dB at tt (``signoff sim signoff/epicascode.toml
sparam --corner tt``, schematic).

Gain far above the budget
-------------------------

With the cell sizes of the plan, the linear design sweep of both stages gave about 46 dB of
matched gain at 24.125 GHz, against a budget of 22 dB. The npn13G2 model at 1.25 mA per Nx = 1
device is much faster than the plan assumed. So much gain left little room for stability at
fast_cold and put the -30 dBm gain drive into compression. The fix is a 50 ohm rppd emitter
resistor in every cascode cell, including the replica, and a 300 ohm base ballast that de-Qs each
base. S21 then read 25.0 dB at tt and 29.0 dB at fast_cold (sparam bench, schematic).

Negative output resistance near 55 GHz
--------------------------------------

The first full S-parameter run gave mu_min = 0.92 at 54 GHz, with abs(S22) up to 1.08 from 30 to
60 GHz (sparam bench, tt, schematic). The stage 2 cascode bases sat on one shared 2 pF bypass
with about 7 pH of its own, and the stage ground had 10 pH of return. Both inductances sit in the
CB base circuit, which gives a common-base device a negative output resistance. With the return
set to zero the output was stable, which confirmed the cause. The fix has three parts: one
10 x 10 um bypass plate against each CB base, a 5 pH return that requires each emitter to go
straight down to the TopMetal ground plane, and a 1 kohm rppd across the output feed inductor.
mu_min then read 1.070 at tt and 1.078 at fast_cold.

Output open below the band
--------------------------

After the damping fix, mu_min was exactly 1.000 at 1 GHz. The series output MIM leaves the pad
open at low frequency, so abs(S22) was 1 and mu equal to 1/abs(S22) had no margin. A 1.5 kohm rppd from
the pad to ground sets abs(S22) to 0.935 at 1 GHz and mu_min to 1.069 at tt, at a cost of 0.15 dB.

Three bench copies on one reference
-----------------------------------

The S-parameter bench runs three copies of the amplifier (forward, reverse and load probe). They
first shared one reference source, so each copy got a third of the current, and S22 read +14 dB.
Each copy now has its own supply and reference inside a bench subcircuit.

Matches tuned 20% low
---------------------

The matches were first sized on a linear model of each stage with an ideal bias. In the whole
amplifier the bias-bus bypasses, the per-cell CB plates and the real follower moved every tuned
node, and S11 reached its minimum at 16.5 GHz with only -14 dB at 24.125 GHz (sparam, tt). The fix
was to retune all nine match values on the whole circuit at tt. S11 then read -26.3 dB at tt and
-21.4 dB or better at every corner.

Cascode-base divider too soft
-----------------------------

The first divider shifted vcb2 by 55 mV for 100 uA at tt, against 50 mV. Its 456 ohm source and the
100 ohm isolation added up to 556 ohm. A 1.3 mA divider with a 350 ohm source and 50 ohm isolation
moved 39.7 mV at tt and at most 43.9 mV at the corners (dcpower).

Follower above BVCEO at a crossing
----------------------------------

At ff, 125 C and 2.625 V, outside the four sign-off corners but inside the ranges, the follower
sat at 1.34 V DC and 1.41 V peak at 5 dBm out. A 1 kohm collector rppd dropped too little at
0.5 mA. With 1.3 kohm the follower sat at 1.21 V DC and 1.30 V peak (hand runs of dcpower and
compression at that corner).

Transient gain read low
-----------------------

At 40 steps a cycle, gear integration damped the tuned networks and the transient gain read 0.33 dB
below the ac S21 at tt. The gain and compression benches now take 80 steps a cycle, and read within
0.07 dB of it.

PAE search did not converge
---------------------------

The 1 dB compression point was first searched on the compression in dB, which is convex in the
drive, and the secant steps crept up to 1.076 dB in six points. The search now runs on the
logarithm of the compression and converges in three.

Stability factor below 1 near 180 GHz
-------------------------------------

A sweep to 300 GHz gave mu 0.070 at 181.7 GHz at fast_cold, with abs(S22) up to 1.124 and abs(S11)
0.9998 there (wideband bench, schematic). Into 1 ohm and 20 pH at rf_out the amplifier oscillated
and the kicked collector still rang at full swing 4 ns later (ring -0.28 dB, kick bench). There were
two causes. The CB bases sat on their bypass plates, whose model holds about 8 pH, with the
substrate terminals on the stage returns, so the output resistance went negative near 180 GHz. The
input network above 100 GHz is a pure reactance, so even the small reverse transmission there pulled
mu below 1. The fix is a 150 ohm rppd in series with every CB base, the substrate on a port of its
own, and a 50 ohm rppd on an 18 fF MIM at the input pad. At fast_cold mu then read 1.078 from 1 to
300 GHz and the near-short ring -77.7 dB (schematic).

Substrate return on a long strap
--------------------------------

The first cut of the substrate port returned through 17 pH, as the bias ground does. Its
collector-substrate coupling then made the output negative near 93 GHz, with mu 0.84 at fast_cold.
The substrate return was swept at fast_cold: mu is 1.08 at 1 pH, 1.07 at 3 pH, 1.03 at 5 pH and
0.94 at 10 pH. The top now models 3 pH, which the drawn ptap1 ring and its via stacks must meet.

Substrate return at twice its value
-----------------------------------

At the crossing of fast HBTs with slow passives (-40 C, 2.625 V), a substrate return of 6 pH, twice
the modelled 3 pH, gave mu 0.986 at 136 GHz. A second absorber at the output pad, 50 ohm on
18 fF like the input's, damps that mode. mu then stays at 1.064 or above at that crossing up to
10 pH of substrate return (wideband bench with the return edited, schematic).

Follower above BVCEO at power-up
--------------------------------

A 1 ns ramp of the supply and the reference took the emitter follower to VCE 1.80 V at fast_cold
(powerup bench, schematic). The 0.5 pF on iref holds the follower off while its collector rises with
the supply through 1.3 kohm. A 2 pF MIM from the follower collector to the bias ground holds the
collector for about 2.6 ns, and the peak then read 1.01 V (schematic).

Tuned nodes moved down after extraction
---------------------------------------

The drawn buses load the RF nodes far more than the schematic's estimates: 10.5 fF on b1, 10.8 fF on
c1, 31.1 fF on b2 and 32.7 fF on c2 against 4 to 9 fF (extracted netlist). The first run on the
extracted core peaked at 22.8 GHz, with S21 25.5 dB at 24.125 GHz and 22.2 dB at 26 GHz at tt
(sparam). The stage 1 and stage 2 feed inductors went from 0.60 to 0.55 nH and from 0.40 to
0.36 nH, which brought the peak back to the band.

Returns longer than assumed
---------------------------

The top assumed 5 pH of return for each stage, for emitters that drop straight to a plane. The drawn
core takes each emitter through three via stacks to a TopMetal1 strap that runs along its row to the
core's edge, and layout/returns.py estimates 12.5 pH for stage 1 and 10.3 pH for stage 2 with the
top's own rules. The top now uses these estimates, which cost about 1 dB of S21 at fast_cold
(sparam, extracted, before the last retune of the output match). At twice the estimates mu still holds (``make returns``).

Inner probes on the extracted core
----------------------------------

The first whole run on the extracted core voided dc_power, dc_power_mismatch and
bias_loop_stability. Their decks probed cell-internal nets by schematic path, such as the stage 1
emitters. The extracted core is flat, and signoff renames such paths only below an instance of the
cell in the deck itself, which the decks do not have. Nets inside identical cells also come out of
LVS with made-up names. The DC power bench now finds every HBT and its nodes in the simulated
netlist, as the compression bench does, and the bias loop checks its operating point by the stage 2
feed current.

Power-up ramp stopped the simulator
-----------------------------------

On the extracted core at fast_cold, the corner of the straight 1 ns supply ramp stopped the
self-heating HBT model with a time step too small (powerup). The supply and the reference now rise
as a raised cosine over 1 ns, whose steepest slope is 1.6 times the straight ramp's.

Output damping no longer needed for stability
---------------------------------------------

The planted fault that draws the 1 kohm output damping resistor at 10 kohm was caught by the
stability row at the first landing. With the CB base resistors, the substrate port and the two
absorbers, mu_min stays 1.063 to 1.078 at the four corners with the fault (sparam and wideband,
extracted), so the fault no longer fails a row and is listed as a miss. The resistor stays, because
at a 17 pH substrate return it lifts mu_min at 43 GHz from 0.87 to 0.90 at the fast-HBT,
slow-passive crossing (hand runs of wideband with the return edited, before the last retune of the
output match). A second circuit fault, the supply decoupling drawn at a tenth of its side,
takes mu_min to 0.16 at slow_hot and is caught.

Layout rules and names
----------------------

The first drawn core failed DRC on the minimum metal area of one- and two-cut via stacks (M2.d to
M4.d), on TopMetal1 jogs where MIM plate tabs were narrower than the stack landing (TM1.a, TM1.b,
MIM.e), and on TopMetal1 spacing between the stage rows. The stack landings were padded to
0.4 x 0.4 um, the tabs made 2 um tall, and the rows spaced by 1.64 um. The cascode nodes first came
out of LVS with made-up names, because LVS cannot tell identical cells apart, so each strap now
carries a label with its schematic name.

Stage 2 CB below its headroom at a crossing
-------------------------------------------

At ff, 125 C and 2.375 V (make crossings, extracted), the stage 2 CB reached VCB -0.32 V at 5 dBm out,
beyond the -0.3 V of the stage2_cb_headroom row. The output match presented 87 ohm, the power match,
so the collector swung furthest while the cascode base sat at three quarters of the low supply. The
series output MIM went from 9.65 to 10.5 um and the output feed from 0.36 to 0.34 nH, which presents
76 ohm. The CB then reaches -0.25 V at that crossing, at a cost of 0.4 dB of S21 at tt, and a project
row holds the crossing at the fast_cold corner.

Operating point with bias_ctrl in place
---------------------------------------

The first bias_ctrl cut left the operating point unsolved at slow_hot at every trim code, and at
fast_cold and slow_cold at some codes. ngspice reported a NaN in the temperature limiting of the
HBTs' thermal nodes, then gmin and source stepping failed. A nodeset on iref helped at one corner
and not at another (hand runs, schematic core). A 1 Gohm shunt from every node to ground solved
every code at the four corners, but the ``biasctrl`` bench still failed the same way at two
crossings at 125 C (``make crossings``). 100 Mohm (``rshunt=1e8`` in the options of the sign-off
configuration) solves those as well, and moves the supply current by 0.05%. A 100 kohm rppd from
iref to ground gives that node a defined path in power-down as well.

Bench reference with bias_ctrl
------------------------------

With the 62.5 uA bench reference the 100 kohm across it, kept from the 1.25 mA source, added 13 to
17 uA, so code 0 gave 1.18 mA instead of 0.94 mA at tt and dc_power reached 65.6 mW at code 8 (the
reviewer's runs, case B2 of the design review). The source now has 2 Mohm across it, the same output
conductance for its current, and code 0 gives -23.8% and code 15 +26.8% at tt (``biasctrl``).

vbias ahead of the reference on a supply ramp
---------------------------------------------

The plan ordered the reference ahead of vbias by an RC delay on enable. With enable already high
during a 1 ns supply ramp, the delay had long settled, vbias followed the supply, and the reference
lagged while its PMOS mirror pulled its gate down. The follower reached VCE 2.10 V at slow_cold (the
reviewer's runs, case B1). The vbias switch is now pulled on only while a sense leg of the output
mirror carries the reference. With bias_ctrl in place the powerup bench gives 0.77 V at slow_cold.

Power-down with the reference held on
-------------------------------------

The plan held the reference on for about 140 ns after vbias to keep the follower's collector from
the supply. While vbias fell with the reference on, the follower and the stages ran saturated, and
the wake-up transient took steps of 5 ps there, too slow to finish (hand runs of the ``wakeup``
bench at tt). The switch gate also took about 100 ns to rise through its 40 kohm pull-up. A 20 um
PMOS now releases the gate within a nanosecond, and the reference and vbias are cut together. A
hand run of a probe deck with the schematic core gave a peak follower VCE of 1.02 V at tt and 1.08 V
at fast_cold in that order, and the wake-up bench holds the stress at every corner.

Model fit of an expanding amplifier
-----------------------------------

With bias_ctrl's output mirror drawn at a tenth (the model fault), the amplifier expands by 3.9 dB
before it compresses, and the polynomial never reaches 1 dB of compression. The model bench then
stopped without figures, which signoff does not count as a catch. P1dB has no row, so the bench now
logs that it has none and still prints OIP3 (0.03 dBm at tt in a hand run on a patched copy) and
the gain error.

Overdrive past BVCEO
--------------------

At 0 dBm available the landed core took the stage 1 CE to 1.77 V VCE and the stage 2 CB to 3.22 V at
fast_cold into 50 ohm (``ruggedness`` with a 2 ns heat, extracted, hand run). When a CB saturated, its
base followed the collector behind its 150 ohm damping resistor, and the CE collector rode up with
it. A CB base held through 10 ohm still gave 1.30 V on the stage 2 CE and 3.52 V on the stage 1 CB
(schematic), because a cut-off CE and its CB share about V(c1) less VBE. Each CB base now goes
straight to its bypass plate, a 6 dB T attenuator takes the overdrive ahead of stage 1, and two diode
levels hold the stage 2 cascode base apart from the supply. The ruggedness rows now read 1.22 V and
3.20 V at worst (fast_cold at 125 C).

Drawn metal over its current limit
----------------------------------

The first drawn core ran the cascode straps, the CB collector risers, the collector buses and the
vbias entry on narrow Metal1 and Metal3, 1.8 to 6 times over the PDK's current density for 11 years
at 105 C at the slow_hot currents. The straps moved to Metal2 1.2 um wide, the buses to TopMetal1 and
TopMetal2, and every via stack got the cuts for its current. The kit's rppd head is one contact bar,
which counts as one cut, so the layout draws square contacts in each head. The current_density row
reads 0.70 at slow_hot.

Stage 1 divider contacts at half the width
------------------------------------------

To cut DC power, the stage 1 divider was first halved in width (1 um, three contacts a head). The
``current_density`` bench books it 0.90 mA at slow_hot (it takes bias_ctrl's own draw into the
divider, so it reads high), against 0.90 mA for three contacts, a ratio of 1.005. The divider is now
1.5 um wide with four contacts a head, and reads 0.75.

DC power over mismatch with the stack
-------------------------------------

The diode stack for the stage 2 cascode base added about 3 mW to the 1.3 mA divider, and 20 seeds
at tt reached 59.5 mW against 60 mW (schematic, the reviewer's runs). The stage 1 divider now runs
at 0.64 mA on its own, and DC power reads 52.5 mW at tt and 56.2 mW at worst over 20 seeds (dcpower,
extracted, before the stack was redrawn). With the tapped stack it reads 53.4 mW and 57.9 mW
(``make check``).

Stage 2 CE headroom at slow_hot with the stack
----------------------------------------------

Two plain diode levels at vcb2 fell by 250 mV from -40 C to 125 C, while the trim raised the cells'
current at 125 C. The stage 2 CE then read -0.456 V at 5 dBm out at slow_hot against -0.45 V
(``make check``, extracted), while the stage 2 CB had only 13 mV to spare at slow_cold. A resistor in
series with the stack lifts both corners alike, so it cannot serve both. The stack now runs one
device a level, whose VT ln of the density rises more at 125 C, and vcb2 is tapped 7% of the upper
VBE below the stack top, which takes more off at -40 C.

Ruggedness transient stopped on its time step
---------------------------------------------

The first ruggedness bench switched the loads with a raised cosine over 0.2 ns, and ngspice stopped
with a time step too small just after the fade into the 90 degree load (the reviewer's run on the
schematic). The second derivative of a raised cosine jumps at its ends. The loads now cross-fade over
0.5 ns along a smootherstep, whose first two derivatives vanish at both ends. A stop time on the
output grid also ended one run with a time step too small at the stop itself, so the transient runs
half a step past its last window.

Ruggedness run over signoff's time limit
----------------------------------------

On the schematic the 60 ns ruggedness transient took more than 30 minutes, signoff's default limit
for a run, and stopped at 53 ns (the reviewer's run). The bench now allows 60 minutes. On the
extracted core one run takes about 10 minutes.

Tapped stack over its current limits
------------------------------------

The first drawing of the tapped stack joined the drop resistor to the middle node with a Metal1 strap
0.26 um wide, which the current_density row read at 1.002 at slow_hot (``make check``). At ff, 125 C
and 2.625 V the stack feed, 2 um wide with six contacts a head, read 1.18 (hand run). The strap is
now 0.75 um wide, and the feed 3 um wide with eight contacts a head, at the same resistance. The
strap reads 0.59 at tt and the feed 0.89 at ff, 125 C and 2.625 V (current_density, hand runs).

Output damping with no case to serve
------------------------------------

The 1 kohm across the stage 2 collector feed was added for margin in mu should the substrate return
be longer than drawn, and its planted fault (10 kohm) was never caught. With the stage and
substrate returns at twice their estimates and a 1 nH supply lead, mu_min from 1 to 300 GHz reads
1.052 with it and 1.050 without at fast_cold, and 1.048 and 1.046 at the fast-HBT, slow-passive
crossing (``make damping``, extracted). No stability case needs it. It sets S22 (-5.0 dB with it,
-2.9 dB without, at fast_cold), and it stays for that. The fault stays a listed miss in
``signoff/pending``.

Passband low after the ratings work
-----------------------------------

With the CB bases held and the cascode straps widened, S21 peaked near 22.8 GHz instead of 24 GHz, and
the lowest S21 from 22 to 26 GHz fell to 10.2 dB at slow_hot, at 26 GHz (``make check``). The stage 1
and stage 2 collector feeds now have 0.45 nH and 0.31 nH in place of 0.55 nH and 0.34 nH. The
lowest S21 in the band reads 13.2 dB at slow_hot, and the stage 2 headroom at 5 dBm out reads
-0.41 V (CE, slow_hot) and -0.20 V (CB, slow_cold) with the new feeds (``make check``).

Planted fault patch out of date
-------------------------------

Rewording the comment beside the output damping resistor left the output_damping_decade patch
without its context, so a clean-clone run reported the fault as an error (the patch failed) rather
than a miss. The patch is now made against the present file, and every patch in ``tests/faults/`` is
checked with ``git apply --check`` after an edit to the files it touches.

Trim step through the mirror gates
----------------------------------

Each trim branch switched its mirror gate between the reference gate and ground. A step from 7 to 8
while the amplifier ran took the stage 2 current from 12.23 mA down to 10.22 mA before it rose to
12.65 mA, and the step back dipped it as far (scratch deck with ideal trim edges, extracted core,
tt). The grounded gates shared their charge with the reference gate, which fell from 0.88 to
0.81 V. Every branch now stays on, and a pair of switches steers its drain into the PMOS diode or
into vcc.

Trim step at a carry
--------------------

With the drains steered, the step from 7 to 8 still dipped the stage 2 current by 1.22% in the
``trimstep`` bench at tt, against the 1% of the trim_step row. The other steps read 0.3% or less. A
carry switches four bits, and while the falling bits have left the diode and the rising one has not
yet arrived, the diode loses up to a quarter of its current. The scratch deck read 1.38% with
``trim3`` 100 ps late and 3.26% with it 300 ps late, and a weak inverter on the spill switch
(1 um and 0.5 um) added its own delay. The spill inverter is now 4 um and 2 um, and the output
mirror's gate is filtered from the diode through 5 kohm. With the final bias_ctrl the step reads
0.24% at tt and 0.40% at worst (slow_cold) over the four corners (``make check``), and 0.47% at the
slow-HBT, fast-passive, 125 C crossing (``signoff sim`` of ``trimstep``, hand run). The filter slows the wake-up: the stage currents now
settle within 2% 78 ns after ``enable`` at tt against 43 ns before (``wakeup``).

Controller unknown under co-simulation
--------------------------------------

With the temperature-code hold, the ``trimstep`` and ``wakeup`` benches read ``ready`` at half of
vdig and the trim stuck at 0. The benches held ``rst_n`` low from time zero and released it before
the first clock edge, so the asynchronous reset never saw a falling edge and no register was
cleared. The earlier controller recovered within two edges because each register took a known
input, but ``code_seen`` loads only when it differs from ``temp_code``, and an unknown never
differs. Both benches now pulse the reset low from 2 ns, as a power-on reset does.

PAE below its stretch figure
----------------------------

With the trim branches steered and the mirror drains matched, code 7 gave 1.243 mA at tt against
1.248 mA before, and PAE at 1 dB compression read 11.99% against the 12% stretch figure (``make
check``). The PMOS output mirror's drain sits about 0.2 V nearer vcc than its diode's, so a ratio
of 10 gives 0.6% less than 10 times. The diode's fingers are now 4.95 um in place of 5 um, a ratio
of 10.1. Code 7 gives 1.255 mA and PAE reads 12.02% at tt (hand runs of ``biasctrl`` and ``pae``).

Detector in a supply ramp
-------------------------

The first detector fed its collectors from vbias through 5 kohm. In the 1 ns supply ramp of the
``powerup`` bench at fast_cold, the reference side's devices reached 2.39 V of VCE (``signoff
sim`` of ``powerup``, schematic detector), and a standalone ramp of vbias read 2.60 V. The
collectors followed vbias within 0.2 ns, while the bases came up behind a 3 ns divider and the
emitters behind their 1 pF filter. The collectors now sit on the base bias node through 1 kohm, the
node is bypassed by 0.94 pF, and the base resistors are 5 kohm, so collectors, bases and emitters
rise together. The standalone ramp now reads 0.84 V at fast_cold.

Operating point with the detector
---------------------------------

With the first detector in place, one of the 20 mismatch seeds of ``sparam`` at tt failed its
operating point ("timestep too small" after gmin and source stepping). Guesses for the detector's
bias node and outputs now seed the search. They sit in the top, with bias_ctrl's, because
extraction drops a block's own ``.nodeset`` lines.

Tap ratio after extraction
--------------------------

The drawn tap node carries 6.85 fF of wiring, mostly the 29 um Metal1 line along the detector's
bases. It took the tap ratio from 0.44 on the schematic to 0.40, and the reading at 5 dBm from 183
to 163 mV at tt (``detector_block``). At slow_hot the smallest slope over the range fell to
5.1 mV/dB against 5 mV/dB (``detector``, extracted). The shunt plate is now 2.5 um in place of
3 um, which takes back most of the wiring.

Extracted bias_ctrl too slow
----------------------------

The first drawn bias_ctrl extracted as 455 MOS devices, one for each drawn finger, dummies included.
With it every transient ran two to five times slower than with the schematic: ``gain`` at tt took
206 s of CPU against 106 s, and the detector's 57 ns stepped transient about 20 minutes against 2.75. The whole
CI would have run well past 30 minutes on 8 cores. bias_ctrl is now drawn with fewer, wider fingers
and mirror units of 2 x 2 um, 113 devices in all, with every device's W and L unchanged.

Operating point at two mismatch seeds
-------------------------------------

With bias_ctrl and the detector extracted, seed 2 of ``sparam`` and seed 16 of ``compression`` at tt
failed their operating point: the HBTs' thermal limiter received a NaN during gmin stepping, and
source stepping and the transient operating point failed after it (``make check``). Both seeds find
their operating point at once with the KLU solver, without gmin stepping (hand runs of the two
decks), so the sign-off now solves with KLU. KLU also runs the extracted amplifier about 17% faster.
With the 10 kohm gate filter the clean-clone run still lost seeds 1 and 2 of ``sparam``: the first
iteration put a NaN into the thermal limiter. The guesses of 1.8 V for iref and 2.4 V for vbias
caused it. Without them both seeds, seed 5 and the nominal slow_hot, slow_cold and fast_cold decks
find their operating point, as do the first points of ``compression``, ``wakeup``, ``trimstep``
and ``detector`` (hand runs of the clean-clone decks).

Core divider booked with the detector's current
-----------------------------------------------

The ``current_density`` bench took the core's divider current as vbias less the follower and the
stack feed. With the detector on vbias, that booked the detector's 0.12 mA on the divider, and the
row at ff, 125 C, 2.625 V read 0.978 against 0.887 before (``make check``). The bench now subtracts
the detector's feed, which it measures from the detector's devices and its divider.

Trim step with bias_ctrl drawn
------------------------------

With bias_ctrl extracted, a step that raised a bit dipped the stage 2 current by 1.06 to 1.70%
against the 1% of trim_step (``make check``), where the schematic had read 0.17 to 0.40%. On the
carry from 7 to 8 the falling bits' steer switches release the PMOS diode at once, while the rising
bit's branch still shares its current with its spill switch for about half a nanosecond. The drawn
branch drains carry about 70 fF each against the 2 fF estimate, so the diode's node jumped 37 mV and
the filtered gate of the output mirror rose 3.8 mV (a hand run of the ``trimstep`` deck at slow_cold
with those nodes saved). The gate filter is now 10 kohm in place of 5 kohm, about 20 ns, and the
steps read 0.53 to 0.82% (hand runs of ``trimstep`` at the four corners).

Layout faults built at once
---------------------------

The clean-clone run of commit f0a9334 lost the output_mirror_tenth fault: its ``make layout`` failed
while signoff built the vbias_entry_narrow fault's layout beside it. The PDK's PCell library writes
and removes one fixed file in /tmp when it is imported, so the second import found it gone.
``layout/canvas.py`` now imports the library under a file lock.
