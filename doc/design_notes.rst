.. ---------------------------------------------------------------------------
.. design_notes.rst   Design failures met on the way, with cause and fix
.. ---------------------------------------------------------------------------

=============================
Ascrel design notes
=============================

Each note records one failure that a simulation showed while the first-cut
circuit was built, its cause and the fix that was made. Figures come from
schematic runs at tt unless a corner is named.

1. Common-mode loop at trim 0
=============================

The first cmfb drove the whole input-branch source of each half. The
stability bench gave 28.6 deg of common-mode phase margin in the coarse stage
at trim 0 (crossover 25.8 MHz, against a follower crossover of 18 MHz), and
only 33 dB of common-mode loop gain in the fine stage at trim 15.

The common-mode loop gain goes as the controlled transconductance over the
follower's feedback transconductance, so it grew with the coarse stage's
larger input branch and with a lower trim code, while its unity-gain
frequency had to stay under the follower crossover. The cmfb now controls one
10 uA unit of the input branch in both stages (the rest is a fixed source on
vbp), which sets the same crossover in both, and its output node is
cascoded, which raises the gain without moving the crossover. The result was
56 deg at trim 0 and 42.6 dB at the lowest point.

2. Cascode bias of the cmfb
===========================

The first cascode gate (a PMOS diode of 8/1 at 2 uA) left the sense pairs at
48 mV of drain-source voltage, in triode, and the loop gain fell to 14 dB.
The body effect raises the threshold of the cascode as much as that of the
pairs, so the gate needs to sit close to VDD. A wide PMOS diode below
threshold (64/1 at 2 uA) still gave only 0.10 V across the pairs at ss_cold
and trim 0, where node A and the replica node sit highest, and the loop gain
there was 37.8 dB. The gate now hangs 150 kOhm below VDD at 2 uA, which
leaves 0.38 V across the pairs at ss_cold and trim 0, and 0.31 V at ff_hot.

3. One-half loop probe
======================

A probe in one half of a follower loop read a loop gain of 1 at low
frequency. Breaking one half alone excites the common mode as well, and the
common-mode loop then holds node A of that half at the replica level. The
follower loops are now probed in both halves at once with opposite signs, so
only the differential mode is excited.

4. Power-down current
=====================

The first power-down run drew 149 uA at tt and 183 uA at ff_hot. In
power-down node A is pulled to VDD and node B to VSS, which left the
level-shifter follower conducting through its 50 kOhm resistor into the
clamp. A PMOS switch now opens the follower's drain in power-down, with a
twin in the replica shifter. Power-down current fell to 2.7 nA at tt and
7.7 nA at ff_hot.

5. Replica servo margin
=======================

With a 1 pF dominant-pole capacitor the class-AB servo crossed at 55 MHz
with 52 deg of phase margin at trim 15, close to the poles of the replica
nodes. The capacitor is now 2 pF, which gives 70 deg at 30 MHz.

6. Trim search files
====================

The first trim search wrote its ngspice results into the project root,
because ngspice runs in the caller's folder, and then failed to find them in
the run folder. The search now runs ngspice from the run folder.

7. Saturation at I_M
====================

With every level below the driven pair at the driven pair's density, the
transconductor bench gave -6.9 mV of saturation margin at ss_hot (the lowest
P level, outputs at VDD - 1.3 V) and 31 mV at ff_hot (the driven pair). The
levels below the driven pair now have twice the width for their current,
which lowers their saturation voltage and the drop of the demultiplexer
switches, and the first ladder segment was raised from 20 to 22 kOhm at the
cost of the second (30 to 27 kOhm), which moves 30 mV from level 1 to the
driven pair. The smallest margin is now 59 mV at ff_hot.

8. Start-up oscillation at ss_cold
==================================

The start-up bench at ss_cold and trim 0 never settled. After the supply
ramp the fine stage sat in a rail-to-rail oscillation near 40 MHz at node A,
with the common-gate bias line vcg swinging between 2.0 and 2.9 V and the
cmfb output at its rail. vcg is shared by the four common-gate devices and
was driven only by its 10 uA replica diode, so the X nodes moved it in common
mode. vcg now carries 1 pF to VSS and its replica runs at 20 uA, so the line
still wakes in about 0.1 us. Start-up then settled in 0.1 us at every corner
and wake-up fell from 0.8 to 0.4 us at tt. The common mode of the follower
loops (both halves broken in phase) is not printed as a figure: its loop
gain stays below 1 at low frequency, where the cmfb holds node A, so the
phase-margin measurement does not apply, and a hand run at ss_cold and trim 0
showed it above 1 only between about 5 and 25 MHz.

9. Power-down operating point
=============================

The power bench solved the operating point of the powered-down circuit from
scratch. At tt with the supply at 3.0 V every solver step failed, because
every bias line is off and many inner nodes float. The bench now enters
power-down during a transient that starts from the active circuit, which
measured 1.5 nA at 3.0 V. The wakeup bench still solves its powered-down
start with a 1 TOhm shunt on every node.

10. Law-sized P diodes
======================

The P division networks of both stages take their level biases from diodes
on the rail sized (W/L)_i = 4a/(i+1)^2, with each P level in a well tied to
its own common source. The first unit ran at the density of the lower CSC
levels at I_M (a = 10 at L = 0.4 um, 20 uA a diode). The transconductor
bench then gave -43.8 mV of saturation margin at ss_cold in the driven pair,
with only 0.16 V from VDD to s2, because the stack sits in moderate
inversion, where the overdrive grows more slowly than the square root of the
density. A unit at 3.5 times that density (a = 3.5) gave 86 mV at ss_cold
but -9.9 mV in the lowest level at ss_hot, where the levels spread to 0.32 V
apiece and the last one met the output compliance edge. The unit now runs at
2.5 times the density (a = 4), which gave 74.6 mV at tt, 74.8 mV at ss_cold,
69.3 mV at ss_hot and 60.9 mV at ff_hot, the last set by the N network.

11. N division at ff_hot
========================

The division bench (benches/division.sp, extracted layout) gave 0.126 dB of
ratio error in transconductor_n3 at ff_hot and I_M, against 0.1 dB, and
already 0.116 dB at code 0, where O2/O3 must be exactly 1. At code 0 only
the driven pair divides, so the error came from its two drains. The MA(3)
equalizer xma3 ran with about 1.5 V across it, from e3 to the output, while
the CSC2 pair that it copies has a few hundred millivolts, and drain-induced
barrier lowering at L = 0.45 um then held e3 above s2. xma3 now drains into
a cascode xmc3 gated from vbn2 at the CSC1 density, so its drain sits at s1
like the CSC2 pair's. The error at code 0 fell to 0.002 dB and the worst
over the corners to 0.080 dB (ss_cold). The P network, whose worst was
0.028 dB, was left as it is.

12. Follower loops in common mode
=================================

The stability bench now breaks both halves of each follower loop in phase.
Before any change the loop gain of this mode crossed unity twice at
ss_cold, rising between 1.3 and 8 MHz with about 90 deg of margin and
falling between 21 and 43 MHz. The lowest margin was 62.9 deg at 26.6 MHz
(fine word 6, trim 0), with a peak loop gain of 36.3 dB. The decoupling of
vcg (note 8) had already damped this mode, so the follower was not changed.

13. Third lobe of a common-mode step
====================================

A 2 uA common-mode step into both inputs (cmstep bench, tt) gave a peak
output common-mode current of 74.0 uA at trim 15. At trim 0 it rang for
three lobes of 45.6, -35.3 and 5.0 uA, the last at 11 % of the peak. The
cause was the cmfb's own loop at trim 0, with 55.1 deg of margin at tt and
57.4 deg at ss_cold near 10.8 MHz. A 4 kOhm rppd in series with the 2 pF
cmo capacitor puts a zero near 20 MHz. cmfb_pm_trim0 rose to 80.7 deg at
tt, the peak fell to 53.9 uA and the lobes to two.

14. N ladder with fast resistors
================================

The crossings run (`make crossings`) found the driven N pair at 40.3 mV of
saturation margin with ss transistors, 85 C, 3.0 V and bcs passives, against
50 mV. The N level biases sit on a resistor ladder fed by mirrored currents,
so fast resistors lower every tap, and the driven pair's drain with them.
The other levels had 97 to 262 mV there. The first segment was raised from
20 to 22 kOhm and the last lowered from 60 to 54 kOhm, which moves 30 mV
from level 1 to the driven pair and leaves level 0 where it was. The
transconductor bench then gave 69.3 to 74.8 mV at the locked corners and
57.3 mV (ff_wcs) to 77.6 mV (ss_cold_hi) at the crossings.
