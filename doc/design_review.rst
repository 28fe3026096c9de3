Design review
=============

The plan was reviewed before any circuit was designed, by readers who had only the requirements and
the plan. They worked cases by hand from the npn13G2 model card and the PDK's corner files, and ran no
simulation. Each finding below was fixed in the plan before design started, and each has a test or
run that covers it. The landed design and the changed plans were reviewed again, as the later
sections record.

A figure names the run that made it. Unless a row says otherwise, figures are from the extracted
core, from the whole sign-off run of ``make check`` (``signoff run signoff/epicascode.toml``, logs in
``build/signoff/epicascode/spec/BENCH/CORNER``), which ``signoff sim signoff/epicascode.toml BENCH
--corner CORNER`` repeats for one bench. The crossings come from ``make crossings``. Hand runs say
so, and were made on the schematic of their time.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 25 27

   * - id
     - severity
     - failing case
     - fix
     - covering test or run
   * - R1
     - high
     - A 0.5 mA reference into an Nx = 1 device gives each stage cell the same current density as
       the reference, so the stages got 2.0 and 5.0 mA and S21 lost 4 dB. A resistor offset drifts
       by x0.82 and x1.32 at the passive-against-transistor crossings.
     - 1.25 mA into a replica cell at the stages' current density, so the mirror ratio is the cell
       count.
     - dcpower prints every cell current: stage 1 5.02 mA and stage 2 12.45 mA at tt. The drawn core
       alone draws 12.54 to 12.58 mA in stage 2 at the four corners (stage2_current in
       ``signoff/core.toml``), and dcpower reads 12.43 to 12.48 mA at the four crossings.
   * - R2
     - high
     - A Q = 15 inductor tuning a device input of Q 7 to 16 loses 10 log(1 + Q_in/15), so the plan's
       1 dB for three matches left S21 at 10 to 13 dB.
     - Each match's loss in the budget, 22 dB of S21 at tt.
     - sparam with the Q = 15 inductor model: 25.3 dB at tt. ``make match-loss`` prints each
       network's loss at tt: input 0.38 dB, interstage 1.23 dB, output 1.11 dB, with
       stage gains of 15.6 and 12.4 dB. The ballasts de-Q the bases, so the input and interstage
       lose less than budgeted, and the output loses more, through its damping, absorber and pad
       shunt.
   * - R3
     - high
     - At slow_hot fT drops from about 340 to 250 GHz and the tuned nodes move 4% down, so S21 falls 8
       to 9 dB and the 26 GHz edge loses 6 to 7 dB. fast_cold gains about 7 dB.
     - 22 dB at tt, band droop at most 1.5 dB, mu shown at fast_cold.
     - sparam and gain at slow_hot and fast_cold. S21 21.8 and 27.9 dB, lowest in band 19.1 and
       23.7 dB, transient gain 21.7 and 27.9 dB. The emitter degeneration added later holds the
       swing to 6.1 dB.
   * - R4
     - high
     - A compression bench that corrects the drive once lands at 4.75 dBm and prints 1.00 dB where the
       true compression at 5 dBm is 1.16 dB.
     - Secant search to within 0.05 dB of 5 dBm, small-signal gain from the same run, 15 ns
       settling, no figure if 5 dBm cannot be bracketed in four transients.
     - tests/test_drive_search.py: a Rapp curve with p = 2 reads 1.16 dB within 0.02 dB, and an
       unreachable curve fails.
   * - R5
     - high
     - A conjugate match of stage 1's output puts about 4 kohm on its collector, and stage 1 clips
       near -10 dBm, where slow_hot needs +1.5 dBm.
     - Stage 1 gets a 150 to 300 ohm load line and stage 2 a conjugate match.
     - sparam prints the load that stage 1 sees: 361 - j40 ohm at tt, 281 - j115 ohm at slow_hot,
       399 + j104 ohm at fast_cold. It lies above the planned range at tt and fast_cold, where stage 1
       must deliver least. At 5 dBm out, stage 1's lowest CB VCB is +0.06 V at slow_hot and +0.11 V
       at slow_cold (compression), so stage 1 does not clip.
   * - R6
     - high
     - Followers with their bases on the iref node sat at VCE 1.55 to 1.68 V, above BVCEO.
     - Follower collectors through rppd, and the reference under its own CB.
     - dcpower prints the follower VCE: 0.91 V at tt. compression prints the peak VCE and VCB of
       every HBT at 5 dBm out, held by the rows ce_vce_stress (1.11 V worst, fast_cold) and
       cb_vcb_stress (1.40 V worst, fast_cold).
   * - R7
     - high
     - A 1 ns bias-line time constant left 22 to 24 degrees of phase margin in the mirror loop.
     - Follower output time constant below 0.15 ns, a compensation MIM inside the bias block, a bench
       source of 0.1 pF.
     - biasloop by double injection: 60.3 degrees at tt, 60.5 at slow_hot, 61.7 at slow_cold, 60.8 at
       fast_cold, and 57.8 to 62.6 at the crossings. The follower output time constant, measured by
       hand on the first landing's schematic as the -3 dB point of v(follow)/v(iref), was 0.21 to
       0.40 ns, above the 0.15 ns budget. The margin row is met with 15 degrees to spare, so the
       budget is not pursued.
   * - R8
     - medium
     - With 10% area sigma per HBT and one reference, the worst of 20 seeds reached 57 to 60 mW.
     - Stages of repeated Nx = 1 cells, 50.4 mW nominal.
     - dc_power_mismatch over 20 seeds at tt: 54.1 mW worst, 51.6 mW nominal.
   * - R9
     - medium
     - A 0.5 mA divider has 1 kohm source resistance, so the CB base currents sag vcb by 36 to 59 mV
       and leave 20 mV of CE VCB margin at slow_cold.
     - A divider of at least 1 mA, below 500 ohm, that sinks and sources 100 uA with under 50 mV of
       shift.
     - dcpower: the divider runs 1.3 mA at 350 ohm, and vcb2 moves 39.7 mV for 100 uA at tt, 40.1 mV
       at most over 20 seeds and 43.0 mV at most at the crossings. The lowest DC CE VCB is +0.03 V at
       tt, and at 5 dBm out the stage 2 CE reaches -0.435 V at slow_cold (compression).
   * - R10
     - medium
     - 5 to 15 pH of emitter return costs stage 2 2.5 to 5 dB, and return inductance in the CB bypass
       can make the CB emitter negative near 60 GHz.
     - Each core ground leaves as its own port, and the top adds its return inductance.
     - The top models the drawn returns that ``layout/returns.py`` estimates (12.5 pH for stage 1,
       10.3 pH for stage 2, 3 pH for the substrate), and ``make returns`` runs sparam and wideband
       with twice those (see the drawn returns below). The negative resistance did appear with 10 pH
       and a shared bypass (see the failure log), and is covered by the stability rows at every
       corner.
   * - R11
     - medium
     - A lossless input match gave S11 of -6.2 dB at fast_cold and -7.9 dB at slow_hot.
     - De-Q the base.
     - sparam S11: -26.9 dB at tt, -20.5 dB at slow_hot, -22.5 dB at slow_cold, -45.4 dB at
       fast_cold.
   * - R12
     - medium
     - A signed model error of -0.8 dB would pass a 0.5 dB maximum.
     - The model error is the absolute difference.
     - Not built. The model and its tests come later and stand in the pending list.
   * - R13
     - low
     - Self-heating has a 5 ns time constant, so the bias still drifts 1% after 4 ns.
     - Bias recovery stays a stretch row.
     - recovery: the supply current averaged over each cycle is within 1% of its final value
       0.67 ns after a 10 dB step at tt, the worse of up and down, and 1.00 ns at fast_cold. At the
       slow corners the step moves it by less than 1%.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 25 27

   * - case
     - severity
     - failing case
     - fix
     - covering test or run
   * - S1
     - high
     - With two followers, the stage on the follower outside the loop carries about 17% current sigma,
       and the worst of 20 seeds reaches about 62 mW.
     - One follower feeds the replica and both stages, through feed resistors scaled with the cell
       count.
     - dc_power_mismatch, 54.1 mW worst of 20 seeds. Stage 2 spreads from 11.1 to 13.3 mA over the
       seeds. compression_mismatch, a project row over the same 20 seeds: 0.38 dB worst.
   * - S2
     - medium
     - Two cascodes make S12 almost zero, so mu is near 1/abs(S22) and cannot show an oscillation
       between the stages.
     - The gain transient prints the largest tone unrelated to the drive, and a kicked transient
       shows that a 2 ps pulse at the stage 2 base, and one at its collector, ring down. A pole of
       the interstage loop in the right half-plane would make either grow.
     - gain_spur, a project row of at most -40 dBc at every corner: -93 dBc at every corner.
       interstage_ring and output_ring, project rows of at most -40 dB at every corner: -47.9 dB
       worst (slow_hot), 2.5 ns after the kick. A scratch tank with negative resistance read +1971 dB
       on the same measures, and with positive resistance -1973 dB (hand runs).
   * - S3
     - medium
     - Rows judged at the centre trim code miss the bias that the controller uses at the temperature
       extremes.
     - Judge each corner with bias_ctrl at the code that the controller selects there.
     - Every bench drives the trim from the controller's table through ``benches/controls.spice``,
       which ``benches/controls.py`` writes from the RTL: code 2 at -40 C, 7 at 27 C and 13 at
       125 C.
   * - S4
     - medium
     - In power-down the followers would see the full supply with their bases undriven.
     - The core's vbias port feeds only the bias block, and bias_ctrl cuts it with the reference.
     - Rows powerdown_ce_vce_stress and powerdown_cb_vcb_stress of the ``wakeup`` bench, through a
       wake-up, a power-down and a second wake-up at every corner: 1.12 V and 2.63 V worst, both at
       fast_cold.
   * - S5
     - medium
     - The wake-up count behind ready is never checked against the transistors.
     - A transistor bench that steps enable through bias_ctrl at every corner.
     - Row wakeup_ready of the ``wakeup`` bench, which runs the controller's RTL through d_cosim
       (Icarus) and drives bias_ctrl through the PDK's buffers.
   * - S6
     - medium
     - A -30 dBm reference is already compressed at fast_cold, so a true 1.25 dB reads 0.94 dB.
     - Take the reference below -15 dBm of output at every corner.
     - The compression bench takes its reference at -50 dBm input and the gain bench drives -45 dBm,
       so the reference output is -22.1 dBm and the gain bench output -17.1 dBm at fast_cold.

Review of the changed plan
--------------------------

The design changed the plan in seven places: emitter degeneration and base ballasts in every cell,
one follower, a stiffer cascode-base divider, a bypass plate per CB base with 5 pH returns and output
damping, the match values, the loop-break ports and the bench drive levels. A reader who had no
part in the design got the requirements, the plan and these changes, and ran the benches and hand
decks on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 25 27

   * - case
     - severity
     - failing case
     - fix or reason for none
     - covering test or run
   * - F1
     - medium
     - Above the 1 to 60 GHz window, stage 2's output resistance goes negative. At fast_cold a sweep to
       300 GHz gives mu_min 0.65 at 191 GHz, and a kick into c2 with a 1 ohm plus 20 pH load
       oscillates at 192 GHz. With the stage 2 return at 0 pH mu is 1.05. Series resistors in the
       CB and CE bases and an RC at c2 did not clear it. The lumped inductors and returns are crude
       at 190 GHz, and no pad capacitance is modelled.
     - The landed circuit was reviewed again, as L1 below, and fixed there.
     - wide_stability and short_load_ring, project rows at every corner (see L1).
   * - F2
     - low
     - At ff, 125 C and 2.625 V, a crossing that the ranges allow, the follower sat at 1.34 V DC and
       1.41 V peak at 5 dBm out, above the 1.4 V BVCEO minimum.
     - The follower collector rppd went from 1 to 1.3 kohm.
     - The crossing fast_hot_high (ff, 125 C, 2.625 V) of ``make crossings``: follower VCE
       1.21 V DC (dcpower), and 1.26 V peak over every HBT whose base is not held at 5 dBm
       out (compression).
   * - F3
     - low
     - At slow_cold and 5 dBm out, the stage 2 CE VCB reaches -0.40 V, beyond the plan's -0.3 V,
       because the 50 ohm emitter resistor lifts each CE base by 63 mV.
     - The budget is restated as -0.45 V. At -0.40 V the forward bias of the base-collector
       junction is 0.6 V short of conduction at -40 C.
     - stage2_ce_headroom, a project row of at least -0.45 V at every corner: -0.435 V at slow_cold,
       with 0.27 dB of compression there.

The reader found the rest sound: S21, S11, mu and compression at the four corners and six crossings,
the stage currents within 0.5%, the divider shift, the loop margin, the spurs, S21 and mu over 20
seeds, low-frequency stability, power-up with a 20 ns supply ramp, and the device sizes against the
PDK's ranges. A 1 ns supply ramp took the follower VCE to 1.68 V for about 0.3 ns, which L2 below
covers.

Review of the first landing
---------------------------

The landed amplifier was read as netlists and run outside CI on its schematic: S-parameters to
300 GHz, kicked transients into 50 ohm, pad and reactive loads, a 2:1 load at eight phases, supply
ramps of 1, 10 and 100 ns, and the benches at three crossings. L1 and L2 were reproduced on the
project's own benches before their fixes.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 25 27

   * - case
     - severity
     - failing case
     - fix
     - covering test or run
   * - L1
     - high
     - mu fell to 0.070 at 181.7 GHz at fast_cold, with abs(S22) 1.124 and abs(S11) 0.9998 there
       (wideband, schematic). Into 1 ohm and 20 pH at rf_out the kicked collector still rang at full
       swing 4 ns later (short_ring_db -0.28 dB, kick, schematic).
     - A 150 ohm rppd in series with every CB base, every substrate terminal on a port of its own,
       and a 50 ohm absorber on 18 fF at each pad (the output one after V1). The 1 to 60 GHz row is
       unchanged.
     - wide_stability, mu above 1 from 1 to 300 GHz in 100 MHz steps at every corner (wideband):
       1.063 at slow_hot, at 1 GHz, and 1.078 at fast_cold. short_load_ring, at most -40 dB at every
       corner (kick): -44.7 dB at slow_hot, -57.3 dB at fast_cold.
   * - L2
     - high
     - A 1 ns ramp of the supply and the reference took the follower to VCE 1.80 V at fast_cold
       (powerup, schematic), above BVCEO.
     - A 2 pF MIM from the follower collector to the bias ground.
     - powerup_ce_vce_stress and powerup_cb_vcb_stress, at most 1.4 and 3.8 V at every corner
       (powerup): 1.01 V at fast_cold and 2.02 V at tt. The ramp is a raised cosine, whose steepest
       slope is 1.6 times that of a straight 1 ns ramp.
   * - L3
     - high
     - gnd1, gnd2 and gndb each carried substrate terminals, and two layout ports that touch the
       substrate are one net to LVS.
     - One port, sub, carries every npn13G2 substrate, rppd bulk, cap_rfcmim ring and ptap1 tie. The
       top joins it to ground through 3 pH, the drawn estimate.
     - LVS of ``signoff/core.toml``: match.
   * - L4
     - medium
     - The planted fault of the output damping resistor applied only with a fuzz of 2.
     - Regenerated against the present output match.
     - The faults check of ``signoff run signoff/epicascode.toml`` applies it. The fault no longer
       moves the stability row and stands as a listed miss (see the failure log). The decoupling
       fault, added with this work, takes mu_min to 0.16 at slow_hot and is caught.
   * - L5
     - medium
     - The whole CI took 80 CPU minutes, two thirds of it in 15 ns compression settles.
     - The compression points settle for 3 ns (15 ns read within 0.0015 dB of it at all four corners,
       hand runs on the schematic), the 300 GHz sweep is a bench of its own at the four corners
       only, the kicked transient runs 4 ns and the recovery windows 3, 12 and 12 ns.
     - See P2.
   * - L6
     - medium
     - The command benches included the top, which included the core's schematic after the
       extracted netlist.
     - The top no longer includes the core. Each command bench fails if the top defines the core,
       and logs the netlist that it simulated with that netlist's title lines.
     - tests/test_powerup.py (a top that defines the core fails). Every command log opens with
       ``netlist: .../cells.spice (The cells of bench NAME; epicascode_core, extracted by Magic)``.
   * - L7
     - low
     - S22 was printed nowhere.
     - sparam prints s22_db, and the README gives it at every corner.
     - sparam: -3.0 dB at tt, -2.6 dB at fast_cold, -3.3 dB at slow_hot.
   * - L8
     - low
     - At the crossing of slow HBTs with fast passives at 125 C, the CE devices sat at a DC VCB of
       +0.03 V, and compression was not run there.
     - ``make crossings`` runs sparam, wideband, dcpower, compression, biasloop and powerup at four
       crossings.
     - See the crossings below. At that crossing the DC CE VCB is +0.03 V, and at 5 dBm out the
       stage 2 CE reaches -0.21 V with 0.41 dB of compression.

Review of the plan for the drawn core and the controller
--------------------------------------------------------

P2 was built with the drawn core, and P1 and P3 to P5 with the controller, bias_ctrl and the model.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 25 27

   * - case
     - severity
     - failing case
     - fix
     - covering test or run
   * - P2
     - high
     - Counted in steps, the drawn core and the controller would take CI past 30 minutes on 8 cores.
     - Shorter compression settles, kicks and recovery windows (L5). Each bench is budgeted in steps,
       and its CPU time on the extracted core is in the README.
     - ``.ci/run`` on a fresh clone with an empty HOME: 16.9 minutes of wall time and 109 CPU
       minutes on 8 cores with the drawn core, and 17.9 to 20.6 minutes and 100 to 121 CPU minutes
       with bias_ctrl, the controller, the model and their benches and faults.
   * - P1
     - high
     - A trim that resets to 0000 and steps one code a cycle behind a fixed wake-up count lets
       ``ready`` rise 0.3 dB short of the final gain when temp_code moves during the count.
     - The trim loads its table code at once while the bias is off, and every trim step before
       ``ready`` restarts the count.
     - ``logic`` bench: temp_code changes every cycle of each wake-up window, and ``ready`` is
       checked against a trim held at its target for the full count (failures 0).
   * - P3
     - high
     - A trim that mirrors the whole 1.25 mA again adds 3.1 mW and takes dc_power_mismatch over
       60 mW, and a vbias switch drop eats the 50 mV left in stage2_ce_headroom at slow_cold.
     - bias_ctrl mirrors up from a 62.5 uA reference by 1.5 to 2.5 and then 10, and its vbias switch
       is 800 um wide.
     - Rows bias_ctrl_power (0.63 mW at tt) and vbias_switch_drop (15.1 mV at slow_cold) of the
       ``biasctrl`` bench, and dc_power_mismatch with bias_ctrl in place.
   * - P4
     - medium
     - A circuit slip that moves OIP3 by only 1 dB is not caught, and model_agreement refits on the
       faulted circuit.
     - The model fault is bias_ctrl's output mirror drawn at 40 um for 400 um, a tenth of the
       reference.
     - Fault output_mirror_tenth, caught by the oip3 row at every corner: -1.2 to 2.1 dBm.
   * - P5
     - medium
     - A logic bench with no corners cannot tie the wake-up count to the analog settling, so a
       ``ready`` one cycle early passes.
     - The wake-up bench runs the RTL through d_cosim at every corner, and the logic bench asserts
       exact cycle counts.
     - Row wakeup_ready at every corner, and fault ready_one_cycle_early, which the logic bench
       catches (200 failures).

Review of the changed plan for the drawn core
---------------------------------------------

The fixes of L1 to L3 changed the architecture: the substrate port, the CB base resistors, the input
absorber and the follower collector MIM. A reader with no part in them got the specification, the
plan and the changes, worked cases by hand, and ran the benches on copies of the schematic at the
four corners and four crossings: X1 (ff, 125 C, 2.375 V), X2 (HBT wcs with passives bcs, 125 C,
2.375 V), X3 (HBT bcs with passives wcs, -40 C, 2.625 V) and X4 (ff, 125 C, 2.625 V).

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 25 27

   * - case
     - severity
     - failing case
     - fix or reason for none
     - covering test or run
   * - V1
     - high
     - With the substrate return at 6 pH, twice the 3 pH assumed, wideband at X3 gave mu 0.986 at
       136 GHz (abs(S22) 1.013). No sign-off check sees the drawn value, because extraction gives
       no inductance.
     - A second 50 ohm absorber on 18 fF at the output pad. The drawn substrate return is
       estimated from the ptap1 ties, their via stacks and the TopMetal2 mesh (3.0 pH).
     - ``make returns``: with the stage and substrate returns at twice their drawn estimates, mu_min
       is 1.078 at fast_cold and 1.064 at X3 (wideband, extracted).
   * - V2
     - medium
     - The new figures of wideband, powerup and the near-short kick had no rows.
     - Project rows wide_stability, powerup_ce_vce_stress, powerup_cb_vcb_stress and short_load_ring.
     - ``signoff run signoff/epicascode.toml`` gates them at every corner.
   * - V3
     - medium
     - With vbias up and no reference, the follower sat at VCE 1.64 V at X4 and 1.33 to 1.38 V at the
       sign-off corners (hand DC runs).
     - bias_ctrl must apply the reference no later than vbias. It is not built yet, and stands in the
       pending list with this rule.
     - Not built.
   * - V4
     - low
     - The MIMs take 4,781 um2 before the cap_rfcmim rings, against the plan's 4,000 um2.
     - The drawn core is 164.2 x 130.2 um, 95% of the plan's 150 x 150 um.
     - ``make layout`` prints the area.

The reader found the rest sound: mu at the crossings, the stage returns at twice their value, the
compression and headroom at slow_cold and fast_cold, the CB base swing (89 mV peak to peak at
slow_cold), breakdown with a 150 ohm base, the absorber's loss (0.08 dB), power-up with ramps of 1, 10
and 100 ns and with a ramp down, the bias loop margin at eight corners, and bias recovery.

Drawn returns
-------------

Magic extracts no inductance, so the top adds each core ground's return. ``layout/returns.py``
estimates the drawn ones with the top's rules of 5 pH a via stack and 0.4 pH/um of strap, and the top
uses the estimates.

.. list-table::
   :header-rows: 1

   * - return
     - drawn
     - estimate
     - assumed before drawing
   * - gnd1
     - three via stacks an emitter to a TopMetal1 strap along the row, four cells
     - 12.5 pH
     - 5 pH
   * - gnd2
     - the same on two rows of five cells, the upper row through a 41 um joiner
     - 10.3 pH
     - 5 pH
   * - sub
     - nine via stacks a cell to a TopMetal2 mesh over the returns
     - 3.0 pH
     - 3 pH

The longer stage returns cost about 1 dB of S21 at fast_cold (sparam, extracted, before the last retune
of the output match). ``make returns``
doubles every estimate on a copy of the project and runs sparam and wideband at fast_cold and at X3
(figures of the present design, with the input attenuator):

.. list-table::
   :header-rows: 1

   * - corner
     - S21
     - lowest S21, 22 to 26 GHz
     - mu_min, 1 to 60 GHz
     - mu_min, 1 to 300 GHz
   * - fast_cold
     - 16.9 dB
     - 13.3 dB
     - 1.078
     - 1.052
   * - X3 (hbt_fast_passive_slow_cold)
     - 17.0 dB
     - 15.6 dB
     - 1.064
     - 1.048

Crossings
---------

``make crossings`` runs each block's benches once at the crossings that the ranges allow, on the
extracted core with bias_ctrl at the table's trim code, and ``make ruggedness`` runs the rated input
there. The figures below are from those runs of the present design. The stage 2 CB first reached
-0.32 V at X1 (see the failure log), and the project row stage2_cb_headroom_hot_low now holds that
case.

.. list-table::
   :header-rows: 1

   * - figure
     - X1: ff, 125 C, 2.375 V
     - X4: ff, 125 C, 2.625 V
     - X2: HBT wcs, passives bcs, 125 C, 2.375 V
     - X3: HBT bcs, passives wcs, -40 C, 2.625 V
   * - S21 at 24.125 GHz (sparam)
     - 17.8 dB
     - 17.8 dB
     - 15.1 dB
     - 18.8 dB
   * - lowest S21, 22 to 26 GHz (sparam)
     - 13.1 dB
     - 13.0 dB
     - 10.5 dB
     - 16.6 dB
   * - S11 at 24.125 GHz (sparam)
     - -23.5 dB
     - -23.6 dB
     - -22.5 dB
     - -21.6 dB
   * - mu_min, 1 to 60 GHz (sparam) and to 300 GHz (wideband)
     - 1.077, 1.059
     - 1.077, 1.058
     - 1.076, 1.076
     - 1.064, 1.050
   * - DC power (dcpower)
     - 60.0 mW
     - 68.2 mW
     - 59.4 mW
     - 48.2 mW
   * - stage 1 and stage 2 current (dcpower)
     - 6.01, 14.60 mA
     - 6.11, 14.64 mA
     - 5.90, 14.47 mA
     - 4.23, 10.31 mA
   * - vcb2, DC (dcpower)
     - 1.550 V
     - 1.591 V
     - 1.593 V
     - 1.781 V
   * - follower VCE, DC (dcpower)
     - 0.88 V
     - 1.13 V
     - 0.70 V
     - 1.02 V
   * - lowest DC CE VCB of stage 2 (dcpower)
     - -0.12 V
     - -0.08 V
     - -0.16 V
     - -0.10 V
   * - compression at 5 dBm out (compression)
     - 0.30 dB
     - 0.28 dB
     - 0.41 dB
     - 0.44 dB
   * - lowest stage 2 CB and CE VCB at 5 dBm out (compression)
     - -0.03, -0.30 V
     - +0.17, -0.26 V
     - -0.05, -0.37 V
     - +0.04, -0.29 V
   * - peak VCE of unheld HBTs and VCB of CBs at 5 dBm out (compression)
     - 0.95, 1.56 V
     - 1.14, 1.76 V
     - 0.90, 1.51 V
     - 1.05, 1.52 V
   * - bias loop phase margin (biasloop)
     - 65.7 degrees
     - 64.9 degrees
     - 69.0 degrees
     - 69.5 degrees
   * - peak VCE and VCB through a 1 ns supply ramp (powerup)
     - 0.89, 2.26 V
     - 1.13, 2.50 V
     - 0.85, 2.30 V
     - 1.02, 2.60 V
   * - vbias switch drop (biasctrl)
     - 25.2 mV
     - 27.4 mV
     - 34.9 mV
     - 14.6 mV
   * - peak VCE and VCB at 0 dBm in, 50 ohm and 2:1 (make ruggedness)
     - 1.02, 2.83 V
     - 1.22, 3.20 V
     - 1.00, 2.51 V
     - 1.23, 2.96 V

Two figures pass a row's limit at a crossing, where the rows do not bind:

- DC power is 68.2 mW at X4 and 60.0 mW at X1, against 60 mW. The specification sets DC power at the
  typical corner, and the trim raises the current at 125 C.
- The vbias switch drops 34.9 mV at X2, against the 30 mV of vbias_switch_drop, which binds at
  slow_cold (18.3 mV). The tapped stack draws about 0.45 mA more from vbias than the plain one.
  This one stands in ``signoff/pending``.

Before the retune of the collector feeds, the biasctrl bench found no operating point at X1, where
ngspice's gmin and source stepping failed, while the same circuit with the stack feed drawn 2 um wide
converged there. After the retune it converged at X1 (25.2 mV). The cause was not found.

Review of the changed plan for bias_ctrl
----------------------------------------

bias_ctrl and the new top level changed the ports and the bias topology. A reader with no part in
them got the specification and the changed plan (mirror up from a 62.5 uA reference, trim switches at
the mirror gates, an 800 um vbias switch behind a level shifter, an RC delay to order the reference
ahead of vbias, and a table that lowers the current when cold), built its own bias_ctrl from the text
and ran it on copies of the schematic. Its figures below are from those runs. The rest of the reader's
work found sound the transmission gates at vdig = 1.08 V, the LV devices' voltages through a supply
ramp, the own draw, the switch drop, the steady power-down and the bias loop at tt.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 25 27

   * - case
     - severity
     - failing case
     - fix
     - covering test or run
   * - B1
     - high
     - With enable already high through a 1 ns supply ramp, the RC order has settled, so vbias
       follows the supply while the reference still waits for the PMOS mirror's gate. The follower
       reached VCE 2.10 V at slow_cold.
     - vbias is switched on only while a sense leg of the output mirror carries the reference, and
       a 200 kohm hold keeps the switch off until then.
     - powerup rows with bias_ctrl in place and enable held high: 0.77 V at slow_cold
       (``signoff sim`` of the ``powerup`` bench), and every corner in ``make check``.
   * - B2
     - high
     - The 100 kohm across the bench reference adds 21 to 27% at 62.5 uA, so code 0 gave 1.18 mA
       and dc_power reached 65.6 mW at tt.
     - The bench reference has 2 Mohm across it, the same output conductance for its current.
     - Rows trim_range_low and trim_range_high of the ``biasctrl`` bench at every corner: -25.2 to
       -22.7% and +22.9 to +28.8%. dc_power 51.9 mW at tt.
   * - B3
     - medium
     - A vbias switch at its 30 mV limit would cost stage2_ce_headroom 22 mV at slow_cold, more than
       the 15 mV left there.
     - stage2_ce_headroom is judged with bias_ctrl in place, and the table's code 2 at -40 C lowers
       the stage current.
     - stage2_ce_headroom at slow_cold: -0.42 V with the 15.1 mV switch drop.
   * - B4
     - medium
     - The table raises the current at 125 C, where mu has the least margin.
     - mu_min is set by the passives at 1 GHz and does not move with the trim.
     - sparam at slow_hot: mu_min 1.063 at code 13 (``make check``), and at codes 2 and 8 in hand
       runs of ``signoff sim`` on copies with the trim held at each code.
   * - B5
     - low
     - v(vcc) - v(iref) is set by the core, so a headroom row on it cannot show the output PMOS out
       of saturation, and the plan's power budget missed the mirror's error.
     - The output PMOS is 400 um, and the trim range rows at slow_cold carry any loss of
       saturation. iref_headroom stays as the specification's row.
     - trim_range_high at slow_cold: +22.9% against +26.6% at tt. iref_headroom 0.465 V at
       slow_cold.

The power-down order changed again after this review. The reference held on after vbias left the
follower and the stages saturated while vbias fell, so the reference and vbias are now cut together
(failure log, "Power-down with the reference held on"). The wake-up bench's stress rows cover that
order at every corner.

bias_ctrl's shortest bench, ``biasctrl``, ran once at the four crossings of ``make crossings``
(extracted core, bias_ctrl as a schematic, at the table's code for 125 C or -40 C). It works at
each, and each figure meets the limit of its row:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure
     - ff, 125 C, 2.375 V
     - ff, 125 C, 2.625 V
     - hbt wcs, passives bcs, 125 C
     - hbt bcs, passives wcs, -40 C
   * - own draw
     - 0.68 mW
     - 0.76 mW
     - 0.67 mW
     - 0.60 mW
   * - vbias switch drop
     - 16.9 mV
     - 16.6 mV
     - 25.6 mV
     - 10.0 mV
   * - vcc less iref
     - 0.75 V
     - 1.00 V
     - 0.67 V
     - 0.76 V
   * - reference at code 0 and 15
     - -23.7%, +26.8%
     - -22.7%, +28.8%
     - -24.7%, +24.6%
     - -22.4%, +29.1%

Review of the drawn core for ratings and life
---------------------------------------------

A reader with no part in the drawn core ran the landed design where a radar chip uses it: into
saturation, into a mismatched load and over life. It found D1 to D5. A second reader then took the
plan made for D1, D2 and D5 and found Q1 to Q4. D3, D4 and Q4 belong to the controller and the model,
and are not part of this work. Figures marked (review) are the reader's own. The others are from the
whole sign-off run of ``make check`` on the extracted core, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 25 27

   * - case
     - severity
     - failing case
     - fix or reason for none
     - covering test or run
   * - D1
     - high
     - Overdrive took the CE devices over BVCEO (1.4 V). Extracted, fast_cold, into 50 ohm: 1.37 V
       at -13 dBm available, 1.61 V on every stage 2 CE at -10 dBm, and 1.89 V on the stage 1 CE
       at 0 dBm; into 2:1 at 270 degrees 1.50 V at -15 dBm (review). When the CB saturated, its base
       followed the collector behind its 150 ohm resistor, and the CE collector rode up with it. The
       datasheet gave no maximum input.
     - An absolute maximum rating of 0 dBm available into 50 ohm and into 2:1 at eight phases. Each
       CB base goes straight to its bypass plate, a 6 dB T attenuator stands ahead of stage 1, and two
       diode levels hold the stage 2 cascode base apart from the supply.
     - The ``ruggedness`` bench and the rows rated_input_ce_vce, rated_input_cb_vcb and
       rated_input_veb at fast_cold and at ff, 125 C, 2.625 V: 1.215 V, 3.197 V and -0.380 V at
       worst. ``make ruggedness`` at the four corners and four crossings (below).
   * - Q1
     - high
     - Holding the CB base alone does not reach the rating. With 10 ohm in the CB base and the
       divider, the stage 2 CE read 1.30 V and the stage 1 CB 3.52 V at 0 dBm at fast_cold, and
       1.30 V and 3.61 V at ff, 125 C, 2.625 V (schematic, a 2 ns heat and 2 ns a load, our hand
       runs). With the CE cut off, its VCE and its CB's VCB add to about V(c1) less VBE, so a lower
       cascode base only moves margin from one to the other; a divider that follows the supply also
       costs slow_cold's CE headroom.
     - The input pad takes 6 dB off the drive into both stages, and the stack sets vcb2 by two VBEs,
       which fall at 125 C where the peaks rise. An ideal vcb2 of 1.60 V in place of 1.80 V at
       ff, 125 C, 2.625 V lowered both peaks, from 1.37 to 1.30 V and from 3.76 to 3.60 V (schematic,
       hand runs). The bench heats for 15 ns before it measures.
     - As D1. stage2_ce_headroom reads -0.409 V at worst (slow_hot, limit -0.45 V) and
       stage2_cb_headroom -0.203 V (slow_cold, limit -0.3 V), after the fix of H1 below and the
       retune of the collector feeds.
   * - D2
     - high
     - DC current in the drawn metal exceeded the kit's limits for 11 years at 105 C: the cascode
       strap 3.5 to 4.1 times, the CB collector riser 1.8 to 2.1, the c2 bus 5 to 6, the c1 bus 2.1 to
       2.5 and the vbias entry about 4.5 times (review, by hand from the layout script and dcpower at
       slow_hot).
     - The cascode strap is Metal2 1.2 um wide, the CB collector riser Metal1 2.49 um, the c1 and c2
       buses TopMetal1 2.25 um and TopMetal2 2.0 um, and the vbias entry Metal3 3.4 um, each via stack
       with enough cuts for its current. The kit's rppd heads have one contact bar, so each head is
       drawn with square contacts.
     - ``current_density`` (measure/current_density.py with its tests) and the row current_density at
       slow_hot: 0.699, set by the four head contacts of the stage 1 divider. The planted fault
       vbias_entry_narrow (the vbias entry 0.4 um wide) reads 3.36 there (the faults check of
       ``make check``). ``wirecap`` reads 22.4% with the wider straps (limit 25%).
   * - Q3
     - high
     - Life was checked on quiescent currents while the rating is 0 dBm, and a held base rectifies
       under drive.
     - Life is rated at 5 dBm out on currents averaged over whole cycles, at slow_hot; 0 dBm is a
       survival rating, and the datasheet says so with the kit's 105 C basis.
     - The current_density row: stage 2 takes 15.14 mA at 5 dBm out at slow_hot, 1.51 mA a cell,
       against 14.65 mA quiescent. At ff, 125 C, 2.625 V the worst ratio is 0.887, on the contacts of
       the stack feed resistor at 2.13 mA (the row current_density_hot of ``make check``). At 0 dBm the stage 2 cells average
       2.05 mA there, and the worst ratio is 0.90 (hand run with the drive fixed at 0 dBm). At 0 dBm
       at slow_hot the follower's collector resistor reads 1.03 on its head contacts at 0.93 mA, which
       stands in ``signoff/pending``, since 0 dBm is a survival rating.
   * - D5
     - low
     - The output damping resistor's comment named a reason, margin in mu for a longer substrate
       return, that no row showed, and its fault was a listed miss.
     - None needed. With the stage and substrate returns at twice their estimates and a 1 nH supply
       lead, mu_min from 1 to 300 GHz reads 1.052 with the damping and 1.050 without at fast_cold, and
       1.048 and 1.046 at X3 (``make damping``, extracted, wideband). The resistor sets only S22 (-5.0
       dB with it, -2.9 dB without at fast_cold) and S21 (0.8 dB lower with it). The comment says so.
     - ``make damping``. output_damping_decade stays a listed miss in ``signoff/pending``.

The pad, the held base and the stack changed the bias topology, so a third reader with no part in
them got the specification and the changed plan and ran copies of the schematic:

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 25 27

   * - case
     - severity
     - failing case
     - fix or reason for none
     - covering test or run
   * - G1
     - high
     - The full ruggedness transient (60 ns) stopped at signoff's 30 minute limit on the schematic,
       at 53 ns.
     - The bench allows 60 minutes (``minutes = 60``). On the extracted core one run takes about 10
       minutes.
     - The ruggedness rows in ``make check``; the CI time in the README.
   * - G2
     - medium
     - The ruggedness rows were missing from the configuration.
     - Added at fast_cold, at -40 C and 125 C.
     - ``signoff run signoff/epicascode.toml``.
   * - G3
     - medium
     - With the stack added to the divider, DC power over 20 seeds reached 59.5 to 60.0 mW at tt,
       against 60 mW.
     - The stage 1 divider runs at 0.64 mA in place of 1.3 mA.
     - dc_power 53.38 mW at tt and dc_power_mismatch 57.93 mW at worst over 20 seeds (dcpower), with
       the tapped stack of H1.
   * - G4
     - medium
     - The stack's current moves with the corner, from 0.92 mA at slow_cold to 2.06 mA at ff, 125 C,
       2.625 V, and the rating at slow_cold was not shown.
     - The stack feed carries 0.96 mA at slow_cold, 1.45 mA at tt, 1.32 mA at slow_hot and 2.13 mA
       at ff, 125 C, 2.625 V (current_density at 5 dBm out, hand runs, and the row at slow_hot). Its
       resistor has eight contacts a head, rated 2.4 mA.
     - ``make ruggedness`` at slow_cold: 1.099 V, 2.281 V and -0.467 V.
   * - G5
     - medium
     - The transient stopped with a time step too small at the end of the 0.2 ns cross-fade into the
       load at 90 degrees.
     - The loads cross-fade over 0.5 ns along a smootherstep, whose first two derivatives are zero at
       both ends.
     - Every ruggedness run since, in ``make check`` and ``make ruggedness``.
   * - G6
     - low
     - 5 ns a load is one thermal time constant, so a load's peak is read before the devices settle.
     - A hand run held 50 ohm for 30 ns and then each of the two worst loads for 15 ns, reading the
       last 4 ns of each: 1.263 V on the stage 1 CE at 135 degrees, as with 5 ns, and 3.145 V on the
       stage 2 CB at 315 degrees against 3.155 V with 5 ns (fast_cold at 125 C, extracted, on the
       earlier stack of two diodes a level).
     - The hand run, a copy of the bench with DWELL = 15 ns and the window's first 11 ns skipped.
   * - G7
     - low
     - The recovery bench's step to -20 dBm now lands about 6 dB lighter, behind the pad.
     - The step runs from -24 to -14 dBm, near 5 dBm out at tt.
     - bias_recovery (recovery).

The first whole sign-off run of the stacked design found one more case:

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 25 27

   * - case
     - severity
     - failing case
     - fix or reason for none
     - covering test or run
   * - H1
     - high
     - Two plain diode levels fell by 250 mV from -40 C to 125 C, while the trim raised the cells'
       current at 125 C. stage2_ce_headroom read -0.456 V at slow_hot against -0.45 V, with
       stage2_cb_headroom 13 mV from its limit at slow_cold (``make check``, extracted). A series
       resistor in the stack would lift both corners alike.
     - One diode a level, denser, rises more at 125 C, and vcb2 is tapped off the stack top through
       144 ohm with 1.9 kohm back to the middle node, which takes 7% of the upper VBE off, more at
       -40 C.
     - stage2_ce_headroom -0.430 V (slow_hot) and stage2_cb_headroom -0.276 V (slow_cold), and
       -0.409 V and -0.203 V after the retune of the collector feeds.

The tapped stack changed the bias topology again. A reader with no part in it first ran a variant
with the drop resistor to ground on copies of the schematic (R1 to R6). The built variant returns the
drop to the middle node, so that the current_density bench can read its current, and a second
reader ran that one on the extracted core (S cases).

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 25 27

   * - case
     - severity
     - failing case
     - fix or reason for none
     - covering test or run
   * - R1
     - high
     - The drop resistor, 0.5 um wide with one contact a head (0.3 mA), carried 0.33 to 0.40 mA at
       every corner but slow_hot (the reader's DC decks, schematic).
     - The drop is 1 um wide with three contacts a head (0.9 mA), and has its own path.
     - current_density: the drop carries 0.42 to 0.44 mA, 0.49 of its rating at tt (hand runs).
   * - R2
     - high
     - At ff, 125 C, 2.625 V the stack feed carried 2.16 mA into six contacts a head (1.8 mA), and
       the bench booked only the diode's 1.85 mA.
     - The feed resistor is 3 um wide with eight contacts a head (2.4 mA), and the bench books the
       diode and the tap together.
     - current_density_hot at ff, 125 C, 2.625 V: 0.887 on the feed contacts (``make check``).
   * - R3
     - medium
     - The bench booked the tap's current to the stage 1 divider, which then read 0.993 at slow_hot.
     - The drop returns to the middle node, so the bench reads it as the lower diode's current less
       the upper one's, and the tap as the drop plus the stage 2 CB base currents.
     - tests/test_current_density_bench.py; the row reads 0.699 at slow_hot.
   * - R4
     - medium
     - rated_input_cb_vcb read 3.764 V at 125 C on the schematic, 36 mV under 3.8 V, because vcb2
       sits 49 mV higher at ff, 125 C, 2.625 V than with the plain stack.
     - None in the circuit. On the extracted core, which the row judges, the row reads 3.197 V
       after the retune of the collector feeds (3.122 V before it, 3.154 V with the plain stack).
     - rated_input_cb_vcb in ``make check``.
   * - R5
     - medium
     - Single diodes double vcb2's spread over mismatch (7.6 mV sigma at tt against 3.7 mV). Over 20
       seeds at slow_hot the stage 2 CE's lowest VCB spans -0.488 to -0.423 V on the extracted core
       (``signoff sim signoff/epicascode.toml compression --corner slow_hot --samples 20``), so some
       seeds fall below -0.45 V. After the retune of the collector feeds it spans -0.468 to -0.400 V
       (the same run). No row gates the headroom over mismatch.
     - Open. Two diodes a level would restore the matching at the same density only at twice the
       current, about 3 mW, and DC power over mismatch has 2.1 mW to spare.
     - Listed in ``signoff/pending`` as stage2_ce_headroom_mismatch.
   * - R6
     - low
     - The comment above the stack still described two devices a level and the 690 ohm feed.
     - Rewritten for the tapped stack.
     - circuits/bias.spice.
   * - S1
     - low
     - The current_density row binds at slow_hot, where the stage 1 divider sets 0.699, but the
       stack feed is at its worst at ff, 125 C, 2.625 V: 2.13 mA on eight contacts a head, 0.888 (the
       reader's run).
     - A second row, current_density_hot, at fast_cold at 125 C.
     - current_density_hot in ``make check``.
   * - S2
     - low
     - At ff and 125 C the stage 2 CB bases push 0.055 mA back into vcb2, so the tap carries less
       than the drop. The bench stopped on any tap current that was not positive.
     - The bench books the tap by its size and the feed by the signed sum.
     - tests/test_current_density_bench.py (reversed CB base currents).
   * - S3
     - medium
     - R5 again: stage2_ce_headroom was -0.430 V at slow_hot, 20 mV from its limit, small against
       the spread over mismatch. After the retune of the collector feeds it reads -0.409 V.
     - Open, as R5.
     - ``signoff/pending``.

The second reader found the rest sound on the extracted core: the diode and drop currents stay
positive at every corner and at 0 dBm into 50 ohm (at slow_cold the upper diode's current dips to
0.23 mA), the headroom rows at the four corners and four crossings, power-up and wake-up at fast_cold
and slow_cold (about 5 mV of overshoot on vcb2), and the layout paths of the stack, each of which
names the metal and contacts that carry its current. It did not finish a ruggedness run; the
ruggedness rows of ``make check`` cover that.

Review of the trim step, the model row and the plots
----------------------------------------------------

The reader of the drawn core also found that a trim step while the amplifier runs dips the bias the
wrong way, that the model's agreement row could not fail, and that two plots misled (D3, D4, D6 and
D7), and the plan's reader found that the trim-step row first planned did not fit CI (Q2). Figures
marked (review) are the readers' own. The others are from hand runs of ``signoff sim`` on the
extracted core, each named with its bench and corner, or from ``make check``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 25 27

   * - case
     - severity
     - failing case
     - fix or reason for none
     - covering test or run
   * - D3
     - medium
     - A step of the trim from 7 to 8 while ``ready`` was high took the stage 2 current down by 16%
       against a +3.4% step, for about 12 ns, and the gain down by 0.71 dB (review). Each off branch
       held its mirror gate at 0 V and shared that charge with the reference gate when it switched
       on. A scratch deck with ideal edges gave 12.23 mA falling to 10.22 mA before 12.65 mA (tt).
       A ``temp_code`` that flipped every cycle at a bin edge stepped the trim every cycle and
       averaged -4.5% of current (review).
     - Every trim branch stays on and a pair of switches steers its drain into the PMOS diode or
       into vcc. All mirror drains sit under cascodes, and the output mirror's gate is filtered over
       about 10 ns against the skew of the bits on a carry. The controller moves its target only
       after ``temp_code`` has held four edges.
     - The ``trimstep`` bench and its row trim_step at every corner: 0.24% at tt, 0.36% at
       slow_hot, 0.40% at slow_cold and 0.17% at fast_cold (``make check``), against 1%, and at most
       0.47% at the four crossings (hand runs of ``trimstep``). The ``logic``
       bench checks the hold with bias off and on, and codes that flip every 1, 2 and 3 edges.
   * - Q2
     - high
     - A trim-step row with a carrier through seven pairs of codes both ways takes 1.16 million
       steps, 31 to 135 minutes for one corner (review).
     - The row judges the stage 2 current with no carrier and 0.1 ns steps, 2.51 us a corner. One
       carrier run at tt crosses 7 to 8 and back, outside CI (``make trim-step-gain``).
     - The README's CI table (34 to 55 s a corner). ``make trim-step-gain`` gave a gain step of
       0.118 dB from 7 to 8 and -0.118 dB back, with the gain at most 0.005 dB outside the span of
       its values before and after.
   * - D4
     - medium
     - model_agreement compared the band-pass fit with the S21 that the fit used, so it read only
       interpolation error. The model's own gain is c1, from the transient. In a fault run, c1 was
       0.98 dB off S21 while the row read 0.024 dB (review).
     - gain_error_db is the difference between 20 log abs(c1) and S21 from a separate AC run at
       24.125 GHz that enters no fit.
     - tests/test_amplifier_model.py: c1 set 1 dB off reads 1.0 dB and fails the row's 0.5 dB, and
       0.3 dB off passes. On the present circuit the output_mirror_tenth fault at fast_cold reads
       c1 -2.13 dB against S21 -2.29 dB (``model``, hand run on a copy with the patch), so the
       reader's 0.98 dB was not reproduced. That fault is caught by the oip3 row.
   * - D6
     - low
     - The wake-up plot showed the stage 2 current dipping from 12.4 to 8.4 mA at ``ready``. It was
       the RF burst's current in the feed inductor, sampled every 0.1 ns.
     - The ``wakeup`` bench writes the stage currents as means over 12 carrier cycles, and the plot
       marks the burst.
     - ``doc/plot_datasheet.py`` on the ``wakeup`` run at tt (``doc/wakeup.png``).
   * - D7
     - low
     - The compression plot drew the model past its fitted range, where the polynomial turns down.
     - The model is drawn only from the lowest to the highest fitted drive.
     - ``doc/plot_datasheet.py`` on the ``model`` run at tt (``doc/compression.png``).

The steered trim changed the bias topology of bias_ctrl, so a reader with no part in it got the
specification and the changed plan, worked cases by hand and ran its own decks of bias_ctrl alone
(100 ohm to 1.8 V in place of the core) and with the schematic core. Its figures are marked
(review). In that plan every cascode gate was at vdig.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 25 27

   * - case
     - severity
     - failing case
     - fix or reason for none
     - covering test or run
   * - T1
     - high
     - With vdig lost and vcc up, the cascodes went off, ``iref_in`` rose to vcc and ``iref``
       collapsed, while vbias stayed up behind its 200 kohm hold. The follower VCE reached 2.33 V
       and stayed over 1.4 V from 177 to 560 ns (fast_cold, schematic core, review). The earlier
       block's plain diode kept the reference on, and the same case peaked at 1.06 V.
     - The cascode gates are set by a long diode fed from vcc through 140 kohm, at 1.17 to 1.25 V
       over the corners, so the reference diode clamps ``iref_in`` whenever vcc is up.
     - The reader's deck on the final block: 1.046 V peak, ``iref_in`` at most 0.85 V (hand run).
   * - T2
     - high
     - With vdig absent, ``iref_in`` went to 8.1 V with the ideal bench reference and to vcc with a
       real one, across the thin-oxide NMOS that cuts the reference (review).
     - As T1.
     - The reader's deck: ``iref_in`` 0.85 V at fast_cold with vdig at 0 (hand run).
   * - T3
     - medium
     - vdig ramping 100 ns after vcc, with ``enable`` tied to vdig, overshot ``iref`` by 73% at
       fast_cold and 27% at slow_cold, with vbias already on (review).
     - As T1.
     - The reader's decks: 0.1% at fast_cold and none at slow_cold (hand runs).
   * - T4
     - low
     - The wake-up count was set at four times the stage currents' settling (29 ns at slow_hot).
       The filter slows that to about 66 ns after ``bias_on`` (review).
     - The count stays at 6 cycles, 1.8 times the settling, and the RTL comment says so.
     - Row wakeup_ready: 53.9 ns to spare at slow_cold and 54.4 ns at slow_hot (``make check``).

The reader found the rest sound: the trim range at six corners (code 0 -24.1 to -25.0%, code 15
+21.0 to +25.0%), the vbias switch drop (16.5 mV at slow_cold), the block's own draw (0.70 to
0.74 mW at tt), trim steps with 50 ps of bit skew either way (at most 0.19%), and power-down with
the schematic core (follower VCE 0.93 V at tt). ``iref`` falls below 10% only 26 to 30 ns after
``enable`` falls, while vbias falls within 6 ns. The follower saw no stress from it: the
``wakeup`` bench reads 0.85 to 1.05 V of peak VCE over the four corners (``make check``).

Review of the detector and the drawn bias control
-------------------------------------------------

The plan's reader found that the detector's reading error left out mismatch (Q4). The detector and
the two new top ports changed the architecture, so a second reader with no part in the design got
the specification, the changed plan and the first detector netlist, and ran its own decks of the
detector alone, driven at 24.125 GHz behind 50 ohm (V1 to V3). Figures marked (review) are the
readers' own. The others are from hand runs of ``signoff sim`` on the extracted amplifier, bias_ctrl
and detector, each named with its bench and corner.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 25 27

   * - case
     - severity
     - failing case
     - fix or reason for none
     - covering test or run
   * - Q4
     - medium
     - A single-device pair has a VBE sigma of 3.5 mV at 27 C and 4.6 mV at 125 C. With a tap
       ratio of 0.36, 2 sigma is 0.6 dB at 0 dBm out, and with the thermal-voltage term that takes
       1.4 dB of the 1.5 dB budget (review).
     - Each side is four Nx = 1 devices, placed interleaved about a common centroid in one
       orientation, and the tap ratio is about 0.42.
     - Row detector_mismatch, 20 seeds at tt: at most 0.24 dB at 0 dBm out (``detector_match``, ``make check``).
       The reader's 20 seeds of the detector alone read at most 0.16 dB (review).
   * - V1
     - high
     - In a 1 ns ramp of vbias to 2.625 V at fast_cold, every detector device reached 2.63 V of VCE,
       above 1.4 V from 0.73 to 4.32 ns, and carried up to 1.9 mA pulses with the drive on (review).
       The collectors followed vbias through 5 kohm within 0.2 ns, while the bases and the emitter
       filter took 3 to 15 ns. The amplifier's ``powerup`` bench read 2.39 V on the reference side.
     - The collectors sit on the base bias node through 1 kohm, that node is bypassed by 0.94 pF and
       fed from vbias through 5 kohm, and the base resistors are 5 kohm, so collectors, bases and
       emitters rise together. The reader proposed a 2 pF collector plate, which was not taken.
     - Row powerup_ce_vce_stress at every corner (``powerup``): 1.04 V at worst, fast_cold (``make check``).
       A standalone ramp deck of the detector reads 0.84 V at fast_cold.
   * - V2
     - medium
     - With rf_out held at 11.5 dBm while vbias falls in 1 ns at fast_cold, the detector's reverse
       VEB reached 1.14 V, and 1.35 V into 2:1 (review). The emitter filter holds its charge while
       the base falls. The reader could not tell how fast the amplifier's output collapses.
     - None needed. The amplifier's output collapses with its bias, so the held swing does not
       occur.
     - ``drive_cycle`` at fast_cold (0 dBm available through power-down and wake-up): the detector's
       reverse VEB is at most 0.24 V, while waking (hand run with the final bias_ctrl). The ruggedness rows include the detector's
       devices.
   * - V3
     - low
     - The comment on the collector resistor gave a VCE of 0.9 V, while the operating point gave
       0.87 to 1.12 V (review).
     - The collector feed changed with V1, and its comment now gives the reason for the new feed.
     - Reading of ``circuits/detector.spice``.

The reader found the rest sound: the detector's power (0.253 mW at tt), its steady VCE, VCB and
reverse VEB at the rated drive into 50 ohm and 2:1 at four phases, the tap's loss (at most 0.3%),
the real part of the tap's impedance from 1 to 400 GHz, the range and slope (6.3 mV/dB at worst),
the reading error over the corners (0.86 dB at worst) and the step response (at most 13.4 ns), all on
the first netlist (review).

Two more faults were found while drawing. The drawn tap line added 6.85 fF to the tap node, which
took the tap ratio from 0.44 to 0.40 and the smallest slope at slow_hot to 5.1 mV/dB, so the shunt
plate was cut from 3 to 2.5 um (``detector`` at slow_hot now reads 6.7 mV/dB). The first drawn
bias_ctrl extracted as 455 MOS devices and made every transient two to five times slower, which
would have taken CI past 30 minutes. It is now drawn with 113 (see the failure notes).
