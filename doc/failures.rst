Design failures
===============

Each entry gives what failed, its cause and its fix. Figures name the run that made them.

Input match could not reach 50 ohm
----------------------------------

The first input network put the shunt inductor at the pad and the series inductor at the base. The
stage 1 base looks like 140 ohm in parallel with 27 fF, and an L-section with its shunt arm on the
50 ohm side can only step a resistance up, so S11 stayed near -8 dB in the linear design sweep.
The fix is a lowpass section: a series inductor with a 52 fF shunt MIM at the base, with the pad
inductor kept for the DC path. S11 is now -13.7 dB at tt (``signoff sim signoff/epicascode.toml
sparam --corner tt``, schematic).

Gain far above the budget
-------------------------

With the cell sizes of the plan, the linear design sweep of both stages gave about 46 dB of
matched gain at 24.125 GHz, against a budget of 22 dB. The npn13G2 model at 1.25 mA per Nx = 1
device is much faster than the plan assumed. So much gain left little room for stability at
fast_cold and put the -30 dBm gain drive into compression. The fix is a 50 ohm rppd emitter
resistor in every cascode cell, including the replica, and a 300 ohm base ballast that de-Qs each
base. S21 is now 25.0 dB at tt and 29.0 dB at fast_cold (sparam bench, schematic).

Negative output resistance near 55 GHz
--------------------------------------

The first full S-parameter run gave mu_min = 0.92 at 54 GHz, with |S22| up to 1.08 from 30 to
60 GHz (sparam bench, tt, schematic). The stage 2 cascode bases sat on one shared 2 pF bypass
with about 7 pH of its own, and the stage ground had 10 pH of return. Both inductances sit in the
CB base circuit, which gives a common-base device a negative output resistance. With the return
set to zero the output was stable, which confirmed the cause. The fix has three parts: one
10 x 10 um bypass plate against each CB base, a 5 pH return that requires each emitter to go
straight down to the TopMetal ground plane, and a 1 kohm rppd across the output feed inductor.
mu_min is now 1.070 at tt and 1.078 at fast_cold.

Output open below the band
--------------------------

After the damping fix, mu_min was exactly 1.000 at 1 GHz. The series output MIM leaves the pad
open at low frequency, so |S22| was 1 and mu equal to 1/|S22| had no margin. A 1.5 kohm rppd from
the pad to ground sets |S22| to 0.935 at 1 GHz and mu_min to 1.069 at tt, at a cost of 0.15 dB.

Three bench copies on one reference
-----------------------------------

The S-parameter bench runs three copies of the amplifier (forward, reverse and load probe). They
first shared one reference source, so each copy got a third of the current, and S22 read +14 dB.
Each copy now has its own supply and reference inside a bench subcircuit.
