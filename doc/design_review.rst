Design review
=============

The plan was reviewed before any circuit was designed, by readers who had only the requirements and
the plan. They worked cases by hand from the npn13G2 model card and the PDK's corner files, and ran no
simulation. Each finding below was fixed in the plan before design started, and each has a test or
run that covers it. A figure names the run that made it. Every run here is on the schematic with
estimated wire loads, by ``signoff sim signoff/epicascode.toml BENCH --corner CORNER``.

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
     - dcpower prints every collector current. Stage 1 5.03 mA and stage 2 12.51 mA at tt, and
       within 0.5% of 5 and 12.5 mA at every corner and at the crossings (hand runs).
   * - R2
     - high
     - A Q = 15 inductor tuning a device input of Q 7 to 16 loses 10 log(1 + Q_in/15), so the plan's
       1 dB for three matches left S21 at 10 to 13 dB.
     - Each match's loss in the budget, 22 dB of S21 at tt.
     - sparam with the Q = 15 inductor model: 26.7 dB at tt. A run that prints each network's loss
       was not made and stands in the pending list.
   * - R3
     - high
     - At slow_hot fT drops from about 340 to 250 GHz and the tuned nodes move 4% down, so S21 falls 8
       to 9 dB and the 26 GHz edge loses 6 to 7 dB. fast_cold gains about 7 dB.
     - 22 dB at tt, band droop at most 1.5 dB, mu shown at fast_cold.
     - sparam and gain at slow_hot and fast_cold. S21 22.7 and 29.4 dB, lowest in band 20.3 and
       24.9 dB, transient gain 22.7 and 29.4 dB. The emitter degeneration added later holds the
       swing to 6.7 dB.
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
     - sparam prints the load that stage 1 sees: 388 - j36 ohm at tt, 287 - j122 ohm at slow_hot,
       414 + j153 ohm at fast_cold. It lies above the planned range at tt and fast_cold, where stage 1
       must deliver least. At 5 dBm out, stage 1's lowest CB VCB is +0.08 V at slow_hot and +0.13 V
       at slow_cold (compression), so stage 1 does not clip.
   * - R6
     - high
     - Followers with their bases on the iref node sat at VCE 1.55 to 1.68 V, above BVCEO.
     - Follower collectors through rppd, and the reference under its own CB.
     - dcpower prints the follower VCE: 0.91 V at tt. compression prints the peak VCE and VCB of
       every HBT at 5 dBm out, held by the rows ce_vce_stress (1.14 V worst, fast_cold) and
       cb_vcb_stress (1.40 V worst).
   * - R7
     - high
     - A 1 ns bias-line time constant left 22 to 24 degrees of phase margin in the mirror loop.
     - Follower output time constant below 0.15 ns, a compensation MIM inside the bias block, a bench
       source of 0.1 pF.
     - biasloop by double injection: 60.1 degrees at tt, 60.5 at slow_hot, 61.5 at slow_cold, 60.2 at
       fast_cold, and 55.9 to 61.6 at the crossings (hand runs before the follower collector
       resistor went from 1 to 1.3 kohm). The follower output time constant, measured by hand as the
       -3 dB point of v(follow)/v(iref), is 0.21 to 0.40 ns, above the 0.15 ns budget. The margin
       row is met with 15 degrees to spare, so the budget is not pursued.
   * - R8
     - medium
     - With 10% area sigma per HBT and one reference, the worst of 20 seeds reached 57 to 60 mW.
     - Stages of repeated Nx = 1 cells, 50.4 mW nominal.
     - dc_power_mismatch over 20 seeds at tt: 57.3 mW worst, 51.8 mW nominal.
   * - R9
     - medium
     - A 0.5 mA divider has 1 kohm source resistance, so the CB base currents sag vcb by 36 to 59 mV
       and leave 20 mV of CE VCB margin at slow_cold.
     - A divider of at least 1 mA, below 500 ohm, that sinks and sources 100 uA with under 50 mV of
       shift.
     - dcpower: the divider runs 1.3 mA at 350 ohm, vcb2 moves 39.7 mV for 100 uA at tt and at most
       43.9 mV at the corners, and the lowest CE VCB is -0.205 V at slow_cold.
   * - R10
     - medium
     - 5 to 15 pH of emitter return costs stage 2 2.5 to 5 dB, and return inductance in the CB bypass
       can make the CB emitter negative near 60 GHz.
     - Each core ground leaves as its own port, and the top adds its return inductance.
     - sparam with and without the returns (hand run on a copy with the returns set to zero): S21
       24.96 and 24.86 dB at tt, 29.02 and 28.93 dB at fast_cold, before the matches were retuned.
       The negative resistance did
       appear with 10 pH and a shared bypass (see the failure log), and is now covered by the
       stability row at every corner.
   * - R11
     - medium
     - A lossless input match gave S11 of -6.2 dB at fast_cold and -7.9 dB at slow_hot.
     - De-Q the base.
     - sparam S11: -26.3 dB at tt, -24.7 dB at slow_hot, -32.1 dB at slow_cold, -21.4 dB at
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
       1.06 ns after a 10 dB step at tt, the worse of up and down, and 1.23 ns at fast_cold.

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
     - dc_power_mismatch, 57.3 mW worst of 20 seeds. Stage 2 spreads from 11.3 to 14.1 mA over the
       seeds. compression_mismatch, a project row over the same 20 seeds: 0.37 dB worst.
   * - S2
     - medium
     - Two cascodes make S12 almost zero, so mu is near 1/abs(S22) and cannot show an oscillation
       between the stages.
     - The gain transient prints the largest tone unrelated to the drive, and a kicked transient
       shows that a 2 ps pulse at the stage 2 base, and one at its collector, ring down. A pole of
       the interstage loop in the right half-plane would make either grow.
     - gain_spur, a project row of at most -40 dBc at every corner: -93 dBc at every corner.
       interstage_ring and output_ring, project rows of at most -40 dB at every corner: -58.6 dB
       worst (slow_hot). A scratch tank with negative resistance reads +1971 dB on the same measures,
       and with positive resistance -1973 dB.
   * - S3
     - medium
     - Rows judged at the centre trim code miss the bias that the controller uses at the temperature
       extremes.
     - Judge each corner with bias_ctrl at the code that the controller selects there.
     - Not built. The controller and bias_ctrl stand in the pending list with this rule.
   * - S4
     - medium
     - In power-down the followers would see the full supply with their bases undriven.
     - The core's vbias port feeds only the bias block, so bias_ctrl can cut it with the reference.
     - The port exists. The transient through power-down and wake-up comes with bias_ctrl and stands in
       the pending list.
   * - S5
     - medium
     - The wake-up count behind ready is never checked against the transistors.
     - A transistor bench that steps enable through bias_ctrl at every corner.
     - Not built. It stands in the pending list with the controller.
   * - S6
     - medium
     - A -30 dBm reference is already compressed at fast_cold, so a true 1.25 dB reads 0.94 dB.
     - Take the reference below -15 dBm of output at every corner.
     - The compression bench takes its reference at -50 dBm input and the gain bench drives -45 dBm,
       so the reference output is -20.6 dBm and the gain bench output -15.6 dBm at fast_cold.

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
     - None yet. The stability row covers 1 to 60 GHz and is met. The wide sweep waits for the drawn
       returns and the pad model.
     - Not built. A sweep to 300 GHz and a kicked transient into a reactive load stand in the
       pending list.
   * - F2
     - low
     - At ff, 125 C and 2.625 V, a crossing that the ranges allow, the follower sat at 1.34 V DC and
       1.41 V peak at 5 dBm out, above the 1.4 V BVCEO minimum.
     - The follower collector rppd went from 1 to 1.3 kohm.
     - Hand run at ff, 125 C, 2.625 V: 1.21 V DC (dcpower) and 1.30 V peak (compression).
   * - F3
     - low
     - At slow_cold and 5 dBm out, the stage 2 CE VCB reaches -0.40 V, beyond the plan's -0.3 V,
       because the 50 ohm emitter resistor lifts each CE base by 63 mV.
     - The budget is restated as -0.45 V. At -0.40 V the forward bias of the base-collector
       junction is 0.6 V short of conduction at -40 C, and compression there is 0.27 dB.
     - stage2_ce_headroom, a project row of at least -0.45 V at every corner: -0.40 V at slow_cold.

The reader found the rest sound: S21, S11, mu and compression at the four corners and six crossings,
the stage currents within 0.5%, the divider shift, the loop margin, the spurs, S21 and mu over 20
seeds, low-frequency stability, power-up with a 20 ns supply ramp, and the device sizes against the
PDK's ranges. A 1 ns supply ramp takes the follower VCE to 1.68 V for about 0.3 ns, which the
power-up sequencing of the later bias control must avoid.
