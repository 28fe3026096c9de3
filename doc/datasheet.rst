epicascode datasheet
====================

epicascode is a 24 GHz two-stage cascode driver amplifier for the transmit chain of a short-range
radar on IHP SG13G2. It gives 17.4 dB of gain at 24.125 GHz with a 50 ohm input and output, holds at
least 13.1 dB from 22 to 26 GHz over -40 to 125 C and 2.5 V plus or minus 5%, and draws
53.9 mW. A 6 dB attenuator at the input rates it for 0 dBm of overdrive into any 2:1 load. Each
stage is a row of npn13G2 cascode cells with their bias on one drawn core. A trimmed reference holds
the gain over temperature, a power-down cuts the bias under a small controller, and a detector on
the output reports the output power.

Each figure below is marked with its source:

- extracted: the drawn core, bias_ctrl and detector as extracted by the sign-off flow, with the
  matches, the inductors (Q = 15 at 24.125 GHz) and the supply decoupling as schematics around them
- model: the Python amplifier model, fitted at each corner to the extracted transistors

The figures come from ``make check`` (``signoff run signoff/epicascode.toml``, here its clean-clone
run of commit 483b2dc), whose runs you can
repeat for one bench and corner with ``signoff sim signoff/epicascode.toml BENCH --corner CORNER``.
Minimum and maximum are over the four corners of the next section, and typical is the tt corner.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 28

   * - condition
     - minimum
     - typical
     - maximum
     - note
   * - supply vcc
     - 2.375 V
     - 2.5 V
     - 2.625 V
     - through 0.1 ohm and 0.5 nH of package
   * - logic supply vdig
     - 1.08 V
     - 1.2 V
     - 1.32 V
     - power-down needs vdig: with vdig at 0 V and vcc up, ``enable`` cannot cut the bias, and
       the amplifier stays partly on
   * - temperature
     - -40 C
     - 27 C
     - 125 C
     -
   * - reference into iref_in
     -
     - 62.5 uA
     -
     - sunk from the supply side, 2 Mohm or more in parallel
   * - supply ramp
     - 1 ns
     -
     -
     - with enable high or low
   * - source and load
     -
     - 50 ohm
     -
     -

The corners are tt (27 C, 2.5 V), slow_hot (ss, 125 C, 2.375 V), slow_cold (ss, -40 C, 2.375 V) and
fast_cold (ff, -40 C, 2.625 V). The resistor, capacitor and HBT corners follow the process corner.

Absolute maximum ratings
------------------------

These are survival ratings. You must not operate the amplifier there, and the electrical
characteristics hold only under the operating conditions above.

.. list-table::
   :header-rows: 1
   :widths: 28 24 48

   * - parameter
     - maximum
     - condition
   * - RF input
     - 0 dBm available from 50 ohm
     - into 50 ohm or any load of VSWR 2 or less at any phase, vcc up to 2.625 V, -40 to 125 C,
       held through power-down, wake-up and any trim code
   * - supply vcc
     - 2.625 V
     - ramped in 1 ns or slower

At the rated input every junction stays inside the npn13G2's breakdown voltages. The ruggedness
bench drives 0 dBm for 15 ns into 50 ohm, then holds each of 50 ohm and the 2:1 load at eight phases
for 5 ns, and takes the peaks over every HBT (extracted):

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 38

   * - junction
     - limit
     - worst
     - where
   * - VCE of every CE device and the follower
     - 1.4 V
     - 1.232 V
     - stage 1 CE, fast HBTs with slow passives, -40 C, 2.625 V, 2:1 at 90 degrees
   * - VCB of every CB device
     - 3.8 V
     - 3.197 V
     - stage 2 CB, ff, 125 C, 2.625 V, 2:1 at 315 degrees
   * - reverse VEB of every amplifier HBT
     - 1.0 V
     - none
     - VE - VB stays at -0.343 V or below
   * - reverse VEB of the detector's HBTs
     - 1.0 V
     - 0.65 V
     - fast_cold at 125 C (rows of ``make check``)

The first three rows give the worst of ``make ruggedness``, which runs the four corners and four
crossings, each at its own temperature, before the detector was added and bias_ctrl drawn. The rows
of ``make check`` run at fast_cold at -40 C and 125 C with the detector and the drawn bias_ctrl,
where they read 1.21 V, 3.15 V and 0.65 V at worst. The detector's emitters hold their filtered
peak while the tapped wave swings the bases down, which gives its reverse VEB. A 5 ns dwell is about one thermal time constant.
Holding the two worst loads for 15 ns read the same CE peak and a CB peak 10 mV lower (hand run,
fast_cold at 125 C, on an earlier tuning with the plain diode stack). With 0 dBm applied through power-down, wake-up and trim codes 0 and 15 (``drive_cycle``,
extracted, hand run at fast_cold), the peaks are 1.17 V VCE (stage 1 CE) and 3.28 V VCB (stage 1 CB
in power-down), and the detector's emitter-base junctions see at most 0.24 V of reverse bias. An
earlier run at ff, 125 C, 2.625 V, before the detector and the drawn bias_ctrl, read 1.26 V and
3.21 V.

Saturated output power, the output into 50 ohm at 0 dBm available (``make ruggedness``, extracted):

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - corner
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - output power
     - 10.8 dBm
     - 9.1 dBm
     - 9.8 dBm
     - 11.5 dBm

Life is rated at the operating point, 5 dBm out. Every DC path of the drawn core carries at most
0.70 of the PDK's current density limit for 11 years at 105 C at slow_hot, with the currents
averaged over whole cycles (``current_density``). The PDK gives no limit at 125 C. At ff, 125 C and
2.625 V the highest ratio to the 105 C limit is 0.89, on the contacts of the stack feed resistor
(the row current_density_hot of ``make check``).
At 0 dBm in, class A rectification raises the stage 2 cells to 2.05 mA on average at ff, 125 C and
2.625 V, where the highest ratio is 0.90. At slow_hot the follower's collector current rises to
0.93 mA, 1.03 of the limit on the contacts of its collector resistor (hand runs with the drive fixed
at 0 dBm). These are survival figures, not a life rating, so do not hold the amplifier at 0 dBm in
for its life.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - port
     - direction
     - function
   * - rf_in
     - input
     - 50 ohm RF input behind a 6 dB attenuator, DC grounded through it
   * - rf_out
     - output
     - 50 ohm RF output, AC coupled
   * - iref_in
     - input
     - 62.5 uA reference
   * - enable
     - input
     - bias on, 1.2 V logic, driven by the controller's ``bias_on``
   * - trim3 to trim0
     - input
     - reference trim code, 1.2 V logic, driven by the controller's ``trim``
   * - vcc
     - supply
     - 2.5 V
   * - vdig
     - supply
     - 1.2 V
   * - vdet, vref
     - output
     - detector output and its reference; read vdet - vref with a differential ADC
   * - gnd
     - ground
     -

The controller ``epicascode_ctrl`` has the ports ``clk`` (50 MHz), ``rst_n``, ``enable``,
``temp_code[2:0]``, ``bias_on``, ``trim[3:0]`` and ``ready``. You connect ``bias_on`` and ``trim``
to the amplifier's ``enable`` and ``trim3`` to ``trim0``.

Operation
---------

Raise ``enable`` at the controller to wake the amplifier. On the next clock edge the controller
raises ``bias_on`` and sets the trim from its table for the held ``temp_code``. bias_ctrl then
turns on the reference, and turns on the bias supply of the core once the reference has arrived.
``ready`` rises 6 clock cycles (120 ns) later, when the gain has settled. The gain at ``ready`` is
within 0.016 dB of its value 300 ns later at every corner (extracted).

The controller holds a new ``temp_code`` only once it has sampled it on four edges in a row, so a
code that flips at a bin edge leaves the trim still. After reset the held code is 0. Apply reset
with ``enable`` low, and raise ``enable`` at least four cycles after reset with a steady
``temp_code``, so the bias wakes at the right code. While the bias is on, a newly held code moves
the trim one step per clock cycle. Before ``ready``, every step restarts the count, so ``ready``
always follows a full count at the final code. ``ready`` therefore rises 6 to 22 cycles after the
first edge that samples ``enable``, 6 when ``temp_code`` is steady and up to 22 when it changes as
the amplifier wakes. With ``enable`` high from reset and ``temp_code`` at 7, it takes 19 cycles.
If ``enable`` returns after a drop of one cycle, the bias has stayed on and ``ready`` returns after
5 (``make logic``).

While ``ready`` is high, each trim step moves the stage currents to their new value with no dip or
overshoot beyond 0.82% of them (``trimstep``, hand runs at the four corners), and settles them within 1%
in about 46 ns.
A step of one code moves the gain by about 0.12 dB at tt, and the gain stays within 0.005 dB of the
span of its values before and after the step (``make trim-step-gain``, a carrier across the step
from 7 to 8 and back, extracted, tt).

Drop ``enable`` to power down. ``ready`` falls on the next clock edge and ``bias_on`` one cycle later.
bias_ctrl then cuts the reference and the bias supply together. In power-down the amplifier draws
the bench reference, 9 uA of bias_ctrl's cascode bias and leakage, 0.117 mA or less.
Power-down needs vdig. With vdig at 0 V and vcc up, bias_ctrl's enable inverters have no supply,
so ``enable`` cannot cut the bias, and the amplifier stays partly on.

The trim table holds the gain over temperature. It raises the reference from 0.83 of 1.25 mA at
-40 C to 1.20 at 125 C, so the gain at slow_cold and slow_hot lies within 0.47 dB (``sparam``),
against 1.58 dB at the centre code (hand runs with the earlier bias_ctrl).

Output power detector
---------------------

The detector taps ``rf_out`` through a 4 x 4 um MIM into the bases of four npn13G2 in parallel, whose
emitters, loaded by 31 kohm and a 0.5 pF filter, follow the peak of the tapped wave. An identical
side with no RF gives ``vref``. Read the output power as vdet - vref. Both sides carry 40 uA from
``vbias``, so the detector is off in power-down, and both sit on one bias node, so temperature and
supply move them together. With the drawn wiring the tap passes about 0.42 of the output amplitude
to the bases.

The nominal law, fitted to the tt curve, gives the reading for an output amplitude A in volts on
50 ohm (A = sqrt(100 P) for P in W):

   vdet - vref = 0.438087 A - 0.024910 ln(A) - 0.083417 V

Invert it numerically to read the power, from -5 to 10 dBm. ``make detector-law`` refits the
constants from the ``detector`` bench at tt and writes them into the bench. The figures below are
from ``make check`` (benches ``detector``, ``detector_match`` and ``detector_power``) on the
extracted amplifier, bias_ctrl and detector, each ADC input loaded by 0.5 pF.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - parameter
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - output at 0 dBm available (top of the range)
     - 10.7 dBm
     - 9.0 dBm
     - 9.7 dBm
     - 11.4 dBm
   * - smallest slope, -5 dBm to the top
     - 7.6 mV/dB
     - 6.7 mV/dB
     - 6.3 mV/dB
     - 7.0 mV/dB
   * - largest reading error, 0 dBm to the top
     - 0.19 dB
     - 0.89 dB
     - 0.67 dB
     - 0.61 dB
   * - reading at 5 dBm out
     - 179 mV
     - 164 mV
     - 186 mV
     - 190 mV
   * - tap's share of the output power
     - 0.37%
     - 0.41%
     - 0.41%
     - 0.37%
   * - settling within 2% after a 10 dB step down from the top of the range
     - 4.7 ns
     - 4.6 ns
     - 3.9 ns
     - 3.8 ns

The reading lies within 1.5 dB of the true power from 0 dBm up at every corner. At slow_hot and
slow_cold the amplifier saturates below 10 dBm at its rated input, so the range there ends at 9.0
and 9.7 dBm. The reading reads low when hot and high when cold, because the rectified term of an
emitter follower grows with the thermal voltage. Over 20 mismatch seeds at tt the reading error at
0 dBm out is at most 0.24 dB (``detector_match``). The detector draws 0.25 mW at tt and none in
power-down (``detector_power``). The reading ripples by a few millivolts at the carrier, so take it
as the mean over several samples.

To level a channel, compare the power read from vdet - vref with its target, and step the trim or
the drive until they agree within a step.

Electrical characteristics
--------------------------

At 24.125 GHz, 50 ohm source and load, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 8 10 15

   * - parameter
     - minimum
     - typical
     - maximum
     - unit
     - source
     - bench
   * - gain, -45 dBm available
     - 15.3
     - 17.4
     - 18.4
     - dB
     - extracted
     - gain
   * - S21
     - 15.3
     - 17.4
     - 18.3
     - dB
     - extracted
     - sparam
   * - lowest S21, 22 to 26 GHz
     - 13.1
     - 14.0
     - 14.0
     - dB
     - extracted
     - sparam
   * - S11
     - -25.0
     - -23.4
     - -21.7
     - dB
     - extracted
     - sparam
   * - S22
     - -4.0
     - -3.7
     - -3.7
     - dB
     - extracted
     - sparam
   * - lowest mu, 1 to 60 GHz
     - 1.065
     - 1.073
     - 1.081
     -
     - extracted
     - sparam
   * - lowest mu, 1 to 300 GHz
     - 1.041
     - 1.055
     - 1.065
     -
     - extracted
     - wideband
   * - gain compression at 5 dBm out
     - 0.33
     - 0.33
     - 0.51
     - dB
     - extracted
     - compression
   * - output P1dB
     - 6.7
     - 8.3
     - 8.3
     - dBm
     - model
     - model
   * - OIP3, tones 100 MHz apart
     - 17.0
     - 19.4
     - 19.4
     - dBm
     - model
     - model
   * - model gain 20 log abs(c1) against S21 of a separate AC run
     - 0.00
     - 0.03
     - 0.07
     - dB
     - model
     - model
   * - PAE at 1 dB compression
     -
     - 11.76
     -
     - %
     - extracted
     - pae
   * - bias settling after a 10 dB input step
     - 0.00
     - 0.07
     - 0.46
     - ns
     - extracted
     - recovery
   * - DC power, no RF
     -
     - 54.1
     -
     - mW
     - extracted
     - dcpower
   * - bias_ctrl's own draw
     - 0.68
     - 0.75
     - 0.79
     - mW
     - extracted
     - biasctrl
   * - vbias switch drop
     - 18.5
     - 22.6
     - 31.3
     - mV
     - extracted
     - biasctrl
   * - vcc less iref
     - 0.46
     - 0.70
     - 0.77
     - V
     - extracted
     - biasctrl
   * - reference at code 0 against 1.25 mA
     - -23.7
     - -22.9
     - -22.8
     - %
     - extracted
     - biasctrl
   * - reference at code 15 against 1.25 mA
     - 23.4
     - 27.2
     - 28.4
     - %
     - extracted
     - biasctrl
   * - reference at the table's code
     - 1.035
     - 1.257
     - 1.485
     - mA
     - extracted
     - biasctrl
   * - enable to ready
     - 136
     - 136
     - 136
     - ns
     - extracted
     - wakeup
   * - stage 2 current outside its span through a trim step
     - 0.53
     - 0.55
     - 0.82
     - %
     - extracted
     - trimstep
   * - enable to settled stage currents (2%)
     - 102
     - 106
     - 112
     - ns
     - extracted
     - wakeup
   * - gain at ready against 300 ns later
     - 0.007
     - 0.011
     - 0.016
     - dB
     - extracted
     - wakeup
   * - supply current in power-down
     - 0.103
     - 0.110
     - 0.117
     - mA
     - extracted
     - wakeup
   * - largest spur, 0.25 to 60 GHz
     - -93
     - -93
     - -93
     - dBc
     - extracted
     - gain
   * - peak VCE, unheld HBTs, at 5 dBm out
     - 0.89
     - 0.97
     - 1.05
     - V
     - extracted
     - compression
   * - peak VCB, CB devices, at 5 dBm out
     - 1.27
     - 1.49
     - 1.56
     - V
     - extracted
     - compression
   * - peak VCE, unheld HBTs, 1 ns supply ramp
     - 0.86
     - 0.93
     - 1.04
     - V
     - extracted
     - powerup
   * - peak VCB, CB devices, 1 ns supply ramp
     - 2.36
     - 2.45
     - 2.53
     - V
     - extracted
     - powerup
   * - peak VCE, unheld HBTs, power-down and wake-up
     - 0.85
     - 0.93
     - 1.04
     - V
     - extracted
     - wakeup
   * - peak VCB, CB devices, power-down and wake-up
     - 2.38
     - 2.50
     - 2.63
     - V
     - extracted
     - wakeup
   * - S21 over 17 of 20 mismatch seeds at tt (three fail their operating point; clean-clone run of
       e534816)
     - 16.8
     -
     - 17.9
     - dB
     - extracted
     - sparam
   * - DC power over 20 mismatch seeds at tt (clean-clone run of e534816)
     - 48.8
     -
     - 58.2
     - mW
     - extracted
     - dcpower

Bias settling reads 0 where a 10 dB step moves the bias by less than 1%, as at slow_hot. The power-down
current includes the 62.5 uA of the bench reference.

The gain into a 2:1 load (VSWR 2, any phase) follows from S22 with S12 neglected: it moves by
-2.2 to +1.6 dB at slow_hot and by -2.2 to +1.7 dB at fast_cold (extracted S-parameters,
``sparam``). The absolute maximum ratings give the junction stress into a 2:1 load at 0 dBm in.

The model's OIP3 was compared once with a two-tone transient of the extracted amplifier at tt
(``make two-tone``, tones 100 MHz apart, outside CI). The transistors gave 19.8 dBm at -30 dBm a
tone and 19.5 dBm at -26 dBm a tone, with an IM3 slope of 3.08 dB/dB, and the model 19.5 dBm.

Curves
------

.. figure:: sparam.png

   S21 and S11 against frequency at the four corners (extracted, ``sparam``).

.. figure:: compression.png

   Output power, gain (green, right axis) and AM-PM against available input power at tt (model,
   drawn over the drive range of its fit, with the transistor points of the ``model`` bench).

.. figure:: detector.png

   vdet - vref against output power at the four corners, with the nominal law (extracted,
   ``detector``).

.. figure:: wakeup.png

   Wake-up under the controller at tt (extracted, ``wakeup``): ``bias_on``, ``ready``, vbias and
   the stage currents as means over 12 carrier cycles. The grey band at ``ready`` is the bench's
   -30 dBm burst that reads the gain there.

``python3 doc/plot_datasheet.py`` redraws the three from the runs of ``make check`` (here, those of
the clean-clone run recorded in the README).

Layout
------

The core is 164.2 x 130.2 um, bias_ctrl 112.5 x 110.2 um and the detector 64.6 x 38.3 um. The
matching networks and the inductors are not drawn.

.. figure:: core_layout.png

   The drawn core.

.. figure:: bias_ctrl_layout.png

   The drawn bias_ctrl.

.. figure:: detector_layout.png

   The drawn detector.
