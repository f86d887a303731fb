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

15. Word-line skew
==================

The word-change bench (benches/wordchange.sp) first showed common-mode
spikes of up to 287 uA at tt and a worst charge of 134 fC a change, with
similar figures at every corner. The complement lines also drive the
compensation-array switches, so they carried about twice the load of the
true lines, and the complement path has one inverter more. In the circuit
the true lines rose in about 0.2 ns and the complement lines took 0.5 to
2 ns. With ideal matched edges in their place the spikes fell to about
25 uA. The true path now runs through an always-on pass gate, the
complement inverters were resized, the drivers have long channels (1 to
2.6 ns edges at tt), and each true line carries a twin of the array
switches. The skew of each pair is now 15 to 105 ps.

16. Compensation-array charge
=============================

With matched edges the change from word 0 to word 14 still rang near 25 MHz
(-62 uA at 9 ns, tt), and holding both arrays static removed the ringing.
With a slow matched decoder, full, half and quarter switch widths gave
322, 211 and 124 fC on this change. The array switches are now a quarter of
their first width, which keeps their pole near 400 MHz at ss_hot, about ten
times the loop crossover. The worst charge fell from 134 to 44 fC at tt and
from 401 to 129 fC at ss_cold. The rest comes from the channel charge of
the array switches on the 0 to 14 jump. Half-size dummy switches on each
plate, driven by the true bit, would remove it, but they need a true-bit
port on both arrays and were not built.

17. Wake-up burst
=================

Power-down release threw -927 uA of output common mode at tt (938 uA at
ss_cold) and held the pins outside 1.3 V to VDD - 1.3 V for 0.244 us
(0.298 us). vbn came up before vcg, so the input sinks pulled X to about
0 V, and vcg then drained node A to about 0.05 V. Node B rose to about
2.4 V at the same time, because the shifter conducted before the servo had
set vls. Each follower now holds A and B at their replica levels for about
0.26 us after the bias comes up. The hold comes from a timer (a 0.4 pF
cap_cmim to VDD discharged by a quarter bias unit and reset by pdb), and
each level from a diode and a current source in series that joins its node
through one switch and is cut after the hold. The first version had a
switch at each preset device. The two switches opened a few ns apart, so B
kept charging after its diode was cut and rose 0.2 V in 10 ns (429 uA,
0.010 us outside at tt). The cmfb holds cmo at its load diode during the
same time, because without it cmo ran to a rail while A was held (239 uA
and 0.017 us outside at ss_cold).

18. Gain creep after wake-up
============================

With A preset from VDD, the wake-up settled in 0.9 us at ss_cold, and the
10 MHz amplitude crept by about 2 % over 4 us at tt and ss_cold. When A
fell from VDD to its preset, the floating plates of the unselected array
units were pulled to -0.43 V, and they leaked back slowly (still -0.27 V at
5.8 us). Node A is now clamped to VSS in power-down, so it rises at
wake-up and the plates stay above VSS. The P pairs draw nothing there,
because their cascode lines are pulled high. Wake-up then settled in
0.4 us at every corner, and power-down current at ff_hot rose from 0.0085
to 0.0176 uA.

19. Stability run time at ss_cold
=================================

With the fine networks extracted, the stability bench timed out at ss_cold
after 20 minutes of the sign-off. Each of its 184 runs recomputes the
operating point, and at ss_cold that took about 11 s: Newton from zero
failed after its full iteration count and dynamic gmin stepping then
converged. The sign-off now starts every operating point with gmin stepping
(`[spice] options = "noopiter"` in signoff/ascrel.toml), which took one
point from 11.3 to 6.6 s at ss_cold and from 4.1 to 3.8 s at tt with the
same solution. The bench is also split by trim code into stability.sp and
stability_trim0.sp, which share benches/stability_loops.sp and run side by
side. `signoff sim signoff/ascrel.toml stability stability_trim0 --corner
ss_cold` took 6.9 minutes for both.

20. Input noise
===============

The stretch row asks for at most 5 pA/rtHz of differential input current
noise at 1 MHz and maximum gain. The noise bench on the extracted fine
networks (`signoff sim signoff/ascrel.toml noise`, one corner at a time)
gave 5.867 pA/rtHz at tt, 5.507 at ss_cold, 6.012 at ss_hot and 6.083 at
ff_hot. The schematic run at tt gives the same 5.867.

The contributions below come from the deck of `signoff sim
signoff/ascrel.toml noise --corner tt --schematic`, run again with a noise
summary at every point. Each line adds both halves of a stage, and the share
is of the output noise power.

==============================  =================  ======  =======
Device                          Cell               Share   pA/rtHz
==============================  =================  ======  =======
xm5, fixed I_B source (16/1)    coarse follower    34.8 %  3.46
xm1, I_B sink (4.4/2)           coarse follower    32.4 %  3.34
xm5c, cmfb unit of I_B          coarse follower    8.5 %   1.71
xm0b, CSC0                      transconductor_n2  4.2 %   1.20
xm0a, CSC0                      transconductor_n2  4.0 %   1.18
xm0b, CSC0                      transconductor_p2  2.3 %   0.88
xm0a, CSC0                      transconductor_p2  2.2 %   0.87
xm1b, CSC1                      transconductor_n2  2.0 %   0.83
xm1a, CSC1                      transconductor_n2  1.9 %   0.82
xm1b, CSC1                      transconductor_p2  1.1 %   0.62
==============================  =================  ======  =======

The source and sink of the coarse input branch inject their channel noise at
X and A, where it cannot be told from the signal, and the branch carries
50 uA for the X pole. At tt xm1 has gm = 0.32 mS at 51 uA and xm5 has
0.35 mS at 41 uA. The lower CSC levels move noise between O2 and O3, so the
loop does not suppress it, while the noise of the level shifter is held by
the loop. The 100 kOhm source fixture adds 1.0 %, and the fine stage
less than 0.5 %.

Three versions of the input branch were simulated. Their noise on the
extracted fine networks is given in the following table.

=========================  ======  =======  ======  ======
Version                    tt      ss_cold  ss_hot  ff_hot
=========================  ======  =======  ======  ======
First cut                  5.867   5.507    6.012   6.083
A, resistor source         5.010   4.661    5.144   5.248
B, A and degenerated sink  4.019   3.707    4.115   4.281
C, degenerated sink        5.046   4.726    5.157   5.271
=========================  ======  =======  ======  ======

In version A, xm5 was replaced by an rppd from VDD to n5 under the cascode
xm6 (0.5 um wide a unit, 66 um long, 8.7 kOhm in the coarse stage). The
cascode holds 0.35 V across it, which tracks the drop on xrbc, so it carried
39.8 uA and the cmfb unit 10.2 uA at tt. Its noise is 4kT/R at 8.7 kOhm,
about a third of the transistor's. csc_saturation (69.3 mV at ss_hot,
74.8 mV at ss_cold), iq_servo (3.9 % at tt, 8.9 % at ss_cold), active power
(2.16 mW at tt) and gain_error (0.120 dB at ss_cold) held. A copy of the
ss_cold wakeup deck drove the output pins to 1.98 V about 20 ns after the
hold released, against 1.57 V with the first cut, so wakeup_compliance
would be lost.

In version B, xm1 also has 60 kOhm of rppd a unit in its source (0.6 V) and
its gate on a new line vbnd, set in bias_generator by a degenerated twin of
one sink finger fed by a vbp unit and pulled down in power-down. The line's
own noise is common to both halves. The sink keeps 0.52 V of saturation
margin at ss_hot. Noise met the row at every corner, and the rows below were
run with `signoff sim` on the extracted fine networks.

==================  ===========  ==========================
Row                 Corner       Version B
==================  ===========  ==========================
csc_saturation      ss_hot       69.3 mV
csc_saturation      ss_cold      74.8 mV
iq_servo            all four     8.9 % worst (ss_cold)
active_power        tt           2.20 mW
gain_error          ss_cold      0.117 dB
bw_min, bw_ratio    ss_cold      23.5 MHz, 1.077 (trim 5)
loop_pm             ss_cold      72.0 deg
cmfb_pm_trim0       ss_cold      90.9 deg
follower_cm_pm      ss_cold      73.4 deg
cm_loop_gain        ss_cold      55.1 dB
startup             ss_cold      0.1 us
wakeup_compliance   ss_cold      0.0128 us, missed
==================  ===========  ==========================

After the hold released, the output common mode reached 271 uA and a pin
stayed above VDD - 1.3 V for 12.8 ns. In every version vbpc moves by about
45 mV for 50 ns at the release, and the resistor source turns that into
common-mode current, where the transistor source did not. On a copy of the
wakeup deck, 1 pF from vbpc to VDD, 1 pF across xrbc, a three-unit vbpc
replica with 1 pF, and 0.5 pF on vbp each moved the excursion but left a pin
outside compliance (1.15 to 2.15 V), so the cause is not the line impedance
alone.

Version C keeps the transistor source and only degenerates the sink. It
missed the row at tt, ss_hot and ff_hot, and still lost wakeup_compliance
at ss_cold (1.3 ns outside, 156 uA of common mode).

No version was kept, and the circuit is the first cut. The best figure is
4.281 pA/rtHz worst over the corners (version B), which costs
wakeup_compliance. Version B could be kept only with a wake-up sequence that
holds the outputs inside compliance with a resistor source.

21. Model fits
==============

The figures below come from `signoff sim signoff/ascrel.toml model` at tt
and ss_cold (fine networks extracted, trim 5 at both).

The first k3 of each stage came from a DC sweep of the stage about its
quiescent point, as the transconductor's own transfer would. It came out at
-0.011 (coarse) and 1e-4 (fine), because the follower loop holds the
class-AB term to almost nothing at DC, and the model cascade gave -122 dBc
of IM3 against -71 dBc in transistors. k3 is now fitted from a two-tone run
of each stage at 5 and 6 MHz, with the fine stage driven at the 1.75 uA a
side that it sees behind the coarse gain, since at 0.25 uA its product sits
at the simulator's floor. The product lies 80 to 90 deg from the tones, too
near quadrature to give a sign, so only the magnitude is fitted (0.093 and
0.090 at tt). The model then gives -73.4 dBc against -70.8 dBc.

The model cascade's bandwidth at maximum gain is 20.8 MHz against 24.7 MHz
in transistors at tt. The fine pole at code 6, built from single-bit
capacitances, is 11 % below the transistors' (30.6 against 34.4 MHz), and
the product of the two stage responses measured in transistors reaches only
23.2 MHz, so one pole a stage cannot close the gap. Both figures are printed
and the gap stays open. Section 23 closes it.

The word-change time constant and charge come from a single-bit change of
each stage under 2 uA of DC input. The charge of a change up is used (17.7
and 24.8 fC at tt). A change down injects less (6.6 and 18.4 fC), and the
common mode takes about 200 ns to settle, so a shorter window changed the
charge by up to 60 %.

The first models multiplied a ddt by a state-dependent factor, and a 5 us
two-tone run then took 890 thousand time points and 8 minutes. Every ddt
now has a constant factor: the pole equation is scaled by 2 pi f_p tp0 and
the switch charge is qinj (x - xs)/tau, which equals qinj ddt(xs) by the
state equation.

22. Crossing corners
====================

`make crossings` ran each block's shortest bench once on the final circuit,
with the fine networks extracted, at the crossing corners of
benches/crossings.toml and at ss_cold (124 minutes on one core at a time).
Every row that those benches print was met at every crossing corner, so no
block needed mending there. The corners are given in the following table.

==========  ===========  ======  ===========  =========
Corner      Transistors  Supply  Temperature  Passives
==========  ===========  ======  ===========  =========
ss_cold     ss           3.0 V   -40 C        wcs
ss_cold_hi  ss           3.6 V   -40 C        wcs
ff_hot_lo   ff           3.0 V   85 C         bcs
ss_bcs      ss           3.0 V   -40 C        bcs
ss_hot_bcs  ss           3.0 V   85 C         bcs
ff_wcs      ff           3.6 V   85 C         wcs
==========  ===========  ======  ===========  =========

The figures of the run are given in the following table: saturation margin
of the fine networks at I_M (transconductor), active power and power-down
current (power), gain error and maximum gain (gain), output common mode
(tone), wake-up settling and time outside compliance (wakeup), and the trim
code with the lowest bandwidth after trim (trim). Start-up settled in 0.1 us
at every corner. The gain bench also ran its 30 mismatch samples at each
corner, with a worst gain error of 0.99 dB at ss_cold.

==========  ======  =====  ====  =====  =====  ====  ====  =======  ====  =========
Corner      Margin  Power  PD    Gain   Max    CM    Wake  Outside  Trim  Bandwidth
            (mV)    (mW)   (nA)  error  gain   (uA)  (us)  (us)     code  (MHz)
                                 (dB)   (dB)
==========  ======  =====  ====  =====  =====  ====  ====  =======  ====  =========
ss_cold     74.8    1.75   1.19  0.065  33.77  0.18  0.4   0        5     23.43
ss_cold_hi  77.6    2.29   1.17  0.075  33.78  0.38  0.4   0        5     23.05
ff_hot_lo   69.3    2.01   12.7  0.071  33.76  0.29  0.4   0        5     23.92
ss_bcs      74.8    1.78   1.19  0.062  33.78  0.21  0.4   0        2     23.74
ss_hot_bcs  68.9    1.88   3.58  0.063  33.77  0.17  0.4   0        5     23.84
ff_wcs      57.3    2.53   16.4  0.085  33.76  0.47  0.4   0        9     23.64
==========  ======  =====  ====  =====  =====  ====  ====  =======  ====  =========

The smallest margin, 57.3 mV at ff_wcs, is the driven N pair of note 14,
which is kept as row csc_saturation_crossing in signoff/crossings.toml at
ss_hot_bcs and ff_wcs. The run logs are in build/crossings, which is not
committed.

23. Model bandwidth
===================


The model cascade of section 21 was 14 to 18 % below the transistors'
bandwidth at maximum gain at every corner (20.82 against 24.70 MHz at tt,
19.84 against 24.22 MHz at ss_hot, `make records` on the extracted fine
networks). Two causes were found in the stage runs of the model bench at tt.
The stage transfer is not one pole. Its inverse is a quadratic in s to
within 1 % up to 100 MHz, the node-A pole of the follower loop together
with the pole at X. The input is not a resistor either. The coarse input
rises from 247 Ohm at DC to 698 Ohm at 31.6 MHz at code 1, and against the
source fixture's 1 pF that lifts the response near the band edge. The
product of both stage responses with the divider formed by the measured
input impedance and the source fixture gives 24.77 MHz, against 24.70 MHz
for the macro.

Each stage is now fitted at every one of its own words (coarse codes 0 and
1, fine codes 0 to 6), with the neighbour held at code 0. The complex
transfer up to 100 MHz is fitted as two real poles, and the complex input
impedance up to 60 MHz as one pole and one zero, both by Levy's linearised
least squares with Sanathanan-Koerner weights. The impedance is written as
the X node's own conductance beside the loop's conductance behind the
loop's time constant. The node-A capacitance, the X-pole time constant and
both loop terms are then fitted as per-bit terms over all words, while the
gain bit weights still come from the single-bit words alone. A pole and zero
was also tried for the transfer and placed the fine pole too low (20.15 MHz
for the cascade estimate), so it was dropped. The wire loads between the
stages are left out of the model cascade, because the coarse response is
taken past them.

`signoff sim signoff/ascrel.toml model --corner tt` (fine networks
extracted, trim 5 from the search) then gave a model bandwidth of 23.96 MHz
against 24.70 MHz in transistors, 2.97 % low (row model_bandwidth, at most
5 % at tt). The worst model gain error over the 16 pin words was 0.038 dB,
and the model's IM3 was -73.4 dBc against -70.8 dBc. The fitted transfers
stay within 0.7 % (coarse) and 1.4 % (fine) of the stage responses up to
100 MHz. The bench took 6.0 CPU minutes against 6.8 before, because it
needs one operating point fewer. ss_cold, ss_hot and ff_hot have not been
run with the new fit.

The common-mode charge of a coarse word change still stops at the fine
model's input, because the fine model carries no common-mode path. It stays
a listed miss.

24. Wake-up at every trim code
==============================

The presets of note 17 were diodes sized so that A sat at ar at trim 8, and
six timers released the four followers and the two cmfbs. With the trim
bits high, the first version of the parametrized wakeup deck (trim 15,
power-down entered during the tone and released 2 us later, ss_cold) gave
230 uA of output common mode and 7.8 ns outside compliance on the
extracted fine networks.

The bias generator now makes the preset levels and the one hold of the
macro. pra is a diode-connected copy of one driven P pair, fed by a copy of
the trim DAC at four times the servo's units, and prb is a diode-connected
copy of one driven N pair fed by a mirror of pra, so both follow the
(8 + T)/16 servo reference at every code. The hold timer charges 0.4 pF from
a quarter vbp unit, so it counts from the moment vbp is up. Three inverters
give holdb (the A switches and the cmfb switch), then hold (the B switches),
then the signal that turns the preset copy off. The followers and cmfbs
hold no timer of their own. Release comes about 0.4 us after the PD edge.
At the end of the hold pra was within 4 mV of ar and prb within 3 mV of B.

Three faults were met on the way, on copies of the ss_cold wakeup deck at
trim 15 with the fine networks extracted. The first three rows come from the
tone history and the last from the power-down operating point.

===============================================  ============  ===============
Version                                          CM peak (uA)  Pins (V)
===============================================  ============  ===============
pra and prb copies of the replica, fed from ar   823           up to 2.55
DAC-fed presets with cascodes on vbp1            615           1.42 to 2.31
No cascodes, branches cut at their drains        181           1.41 to 1.74
Copy turned off at its gates, divider boost      75            1.40 to 1.56
===============================================  ============  ===============

Presets fed from ar were late, because ar and br only settle with the
servo, and the shifters then pushed prb up by 1 V. Cascodes on vbp1 kept
pra at VSS until vbp1 came down, so the A nodes were low when the P pairs
turned on. Cutting the preset branches at their drains dropped vbn through
the DAC's overlap capacitance, so vbp moved by 23 mV and vbpc by 81 mV at
release. The copy's gates are now switched off vbn one gate delay after the
hold ends.

vcg settled through the 75 kOhm of the divider tap into its 1 pF and was
still 0.08 V low at release (note 17 had the same). A 40 kOhm pair, switched
on the rail side, now joins the tap during the hold, and vcg has settled
to within 20 mV at release.

The rows wakeup and wakeup_compliance run the deck's defaults (trim 0,
history 0), wakeup_trims and wakeup_compliance_trims run it at trims 8 and
15 from the power-down operating point, and wakeup_tone and
wakeup_compliance_tone at trims 0, 8 and 15 after a power-down entered
during the tone. The figures below come from `signoff sim
signoff/ascrel.toml wakeup --corner CORNER` with the fine networks
extracted. Settling is read to the end of a 0.1 us cycle.

=======  =======  ==============  ================  ========
Corner   History  Settling (us)   CM peak (uA)      Outside
                  trim 0, 8, 15   trim 0, 8, 15     (us)
=======  =======  ==============  ================  ========
tt       0        0.5, 0.4, 0.4   57, 66, 88        0
tt       1        0.5, 0.4, 0.4   45, 66, 87        0
ss_cold  0        0.5, 0.4, 0.4   78, 70, 75        0
ss_cold  1        0.5, 0.4, 0.4   56, 50, 61        0
ss_hot   0        0.5, 0.5, 0.5   50, 48, 53        0
ss_hot   1        0.5, 0.5, 0.5   44, 46, 54        0
ff_hot   0        0.5, 0.4, 0.4   104, 111, 144     0
ff_hot   1        0.5, 0.4, 0.4   101, 110, 145     0
=======  =======  ==============  ================  ========

The common-mode peak is taken from the PD edge, so it includes the hold.
At ss_cold and ss_hot it comes about 0.25 us into the hold, while the
servo starts (ar falls to about 0.3 V at ss_cold). At tt and ff_hot it is
a spike of a few ns at release, in which A and B both rise by tens of mV,
and it grows with the trim code (-145 uA at ff_hot and trim 15, with the
pins at 1.64 to 1.90 V). The pins stay inside compliance in both.

The benches that the hold touches were run again on the extracted fine
networks, and every row they print was met except the noise stretch row,
which is missed as before. Their figures are given in the following table. The last sign-off gave 0.0164 uA of power-down current
at ff_hot and 2.156 mW of active power at tt.

====================  =======  =============
Row                   Corner   Figure
====================  =======  =============
pd_current            ff_hot   0.0208 uA
active_power          tt       2.157 mW
iq_servo              tt       3.9 %
startup               ss_cold  0.1 us
function_tone         ss_cold  0.034 dB
output_cm             ss_cold  0.18 uA
loop_pm_trim0         ss_cold  77.6 deg
cmfb_pm_trim0         ss_cold  90.9 deg
servo_pm_trim0        ss_cold  78.0 deg
follower_cm_pm_trim0  ss_cold  83.9 deg
cm_loop_gain_trim0    ss_cold  61.6 dB
loop_pm               ss_cold  72.0 deg
cmfb_pm               ss_cold  93.4 deg
servo_pm              ss_cold  75.7 deg
follower_cm_pm        ss_cold  72.9 deg
cm_loop_gain          ss_cold  56.2 dB
cmstep_peak           ss_cold  50.4 uA
cmstep_lobes          ss_cold  2
gain_error            ss_cold  0.065 dB
gain_max              ss_cold  33.77 dB
noise (stretch)       ss_cold  5.507 pA/rtHz
csc_saturation        ss_cold  74.8 mV
csc_saturation        ss_hot   69.3 mV
bw_min (trim 5)       ss_cold  23.43 MHz
bw_ratio              ss_cold  1.075
====================  =======  =============

One wakeup run at ss_cold, trim 0, from the power-down operating point took
48 s of CPU time, extraction of the fine networks included, and the 28 runs
of the four corners (the default run and the six trims rows at each) took
24.7 CPU minutes.

25. Input noise on the sequenced wake-up
========================================

Version B of note 20 (resistor source xr5 under the cascode and sink xm1
degenerated by 60 kOhm a unit, with its gate on vbnd from a degenerated twin
in bias_generator) was tried again on the wake-up of note 24. Its noise on
the extracted fine networks is given in the following table, from `signoff
sim signoff/ascrel.toml noise --corner CORNER`.

=======  ================  =================
Corner   First cut         Version B
         (pA/rtHz)         (pA/rtHz)
=======  ================  =================
tt       5.867             4.019
ss_cold  5.507             no operating point
ss_hot   6.012             4.115
ff_hot   6.083             4.281
=======  ================  =================

The first-cut figures are those of note 20, from before the hold moved into
the bias generator. The kept circuit gives the same 5.507 pA/rtHz at
ss_cold.

The single release holds the outputs of version B inside compliance. The
wakeup bench at ss_cold gave 0 us outside compliance and 0.4 us of settling
from the power-down operating point at trims 0, 8 and 15 (84, 81 and 78 uA
of common mode), and from the tone history at trim 15 (58 uA).

The active operating point at ss_cold did not converge. Dynamic gmin, true
gmin and source stepping all failed, and the transient operating point ended
with a time step too small, in the noise deck and in the wakeup deck's tone
history at trims 0 and 8. On the circuit of note 24 the tone history of the
wakeup deck, the tone deck, the trim 0 stability deck and the noise deck
(5.507 pA/rtHz, as before) converge at ss_cold by dynamic gmin stepping. A
copy of the noise deck at ss_cold with the sink
degeneration shorted (version A) failed in the same way, so the resistor
source goes with the failure. The same operating point with each resistor
source drawn 0.5 um wide and shortened to the same resistance also failed,
so the width of the rppd is not the cause. The note 20 runs of version B,
made before the wake-up hold moved into the bias generator, did converge at
ss_cold. The steps bench at tt on version B also fell back from dynamic gmin
stepping in its first samples and was stopped, so its output offset over the
30 seeds was not measured.

The output offset at maximum gain on the kept circuit of note 24, from
`signoff sim signoff/ascrel.toml steps --corner tt` (30 seeds, fine networks
extracted), has a mean of 0.10 uA and a sigma of 35.9 uA (-58.1 to
65.9 uA). Version B is not kept, and the input branch stays the first cut.
The best noise figure that holds every row is still 5.51 to 6.08 pA/rtHz
over the corners. Version B would need an operating point that converges at
ss_cold with the sequenced hold before it can be taken.

26. Supply step
===============

The supply bench (benches/supply.tcl) steps VDD by 100 mV with 10 ns edges
towards the middle of the supply range at 0.4 us and back at 0.9 us, under a
1 MHz tone of 0.5 uA at maximum gain. It runs at the trim code of the trim
search and at trim 15, in one ngspice run. The lobes of each edge are
counted above 10 % of the overall peak, which is the larger edge over both
codes and the figure of supply_step_peak, and the worse edge is reported.
The first version counted each edge against its own peak, and the first
three tables of this note use that rule. Before any change it gave 90.2 uA at tt
(trim 15, first version of the bench with edges at 0.6 and 1.2 us) and
81.4 uA at ss_cold (trim 15), with three lobes on every edge and code at
both corners. Every figure of this note comes from the schematic with the
fine networks extracted.

Each edge gave the same sequence: a lobe during the edge itself, an opposite
lobe of about 20 ns, and a slow lobe of about 150 ns. The path was found on
a bench copy of the supply deck (tt, trim 15, the falling edge alone), in
which one bias line at a time was held to its own rail by 1 uF. The results
are given in the following table.

==================  ==================  ==========  =====
Line held           Rail                Peak (uA)   Lobes
==================  ==================  ==========  =====
none                                    -63.9       3
vbp                 VDD                 -65.5       3
vbpc                VDD                 -65.0       3
vbp1 to vbp3        VDD                 -62.9       3
vcg                 VSS                 -69.6       3
vbn                 VSS                 -60.8       3
vbn1 to vbn3        VSS                 -65.0       3
vls                 VSS                 38.2        2
cmoc and cmof       VDD                 102.9       1
==================  ==================  ==========  =====

Only vls, the shifter bias that the class-AB servo sets, carries the step.
With vls held, the second lobe fell from -63.6 to -21.1 uA and the output
stayed within 1.6 uA after 50 ns. Holding both cmfb outputs stopped the
correction altogether, and holding ar wound the servo up, so neither is a
path. The node waveforms showed why. The replica's P pair is a diode, so ar
followed VDD within about 16 ns, and the mirror of the servo saw the lag as
an error current that moved vls by 20 mV within the edge. The replica's
level shifter also had no bypass capacitor, while each follower's shifter
has 0.4 pF, so the replica and the halves answered the step at different
speeds. Node A of the fine stage then followed ar only through its cmfb,
whose output swung by 0.13 V before it settled.

The candidates were tried on the same bench copy, with the results in the
following table.

=================================================  ============  =====
Change                                             Peak (uA)     Lobes
=================================================  ============  =====
servo capacitor 2 to 8 pF                          41.2          3
0.4 pF bypass on the replica shifter               57.5          3
both of the above                                  44.1          2
bypass and a 4 pF or 6 pF servo capacitor          48.2, 45.5    3
cmfb capacitor 2 to 1 pF or 4 pF                   -89.6, 50.9   3
20 ns low-pass on ar inside each cmfb              -60.9         3
50 or 200 ns low-pass on vls at each stage         -105.6        3
=================================================  ============  =====

The bias generator now carries both changes: the replica shifter has the
0.4 pF bypass of its twins (xc9r), and the servo capacitor xcs is 8 pF. The
third lobe on the falling edge at tt is 4.1 uA against 4.4 uA allowed, so
the margin is small. The supply bench then gave the figures in the
following table.

=======  ====  =========  ===========  =========  ===========
Corner   Code  Before     Before       After      After
               peak (uA)  lobes        peak (uA)  lobes
=======  ====  =========  ===========  =========  ===========
tt       5     73.7       3            77.0       2
tt       15    90.2       3            93.5       2
ss_cold  5     69.4       3            74.7       3
ss_cold  15    81.4       3            86.5       2
=======  ====  =========  ===========  =========  ===========

The figures at tt before the change come from the first version of the
bench, with its edges at 0.6 and 1.2 us and a 0.5 ns time step. The peak
rose by 3 to 5 uA, and the lobes are still missed at ss_cold and
trim 5, on the rising edge back to 3.0 V, whose own peak is only 18.8 uA.
The slower servo also lengthened the wake-up at ss_cold from 0.4 to 0.5 us,
with 102.9 uA of common-mode peak after release, inside compliance. The
search and both transients took 2 min 47 s of CPU at ss_cold.

The stability bench at ss_cold (trim 15) gave 56.6 deg of servo margin at
4.8 MHz, against at least 68.5 deg at every corner before the change, so the
servo keeps its row with less margin. Its other figures at ss_cold were
72.0 deg for the follower loops, 93.4 deg for the cmfb loops, 56.2 dB of
common-mode loop gain and 72.5 deg for the follower loops in common mode.
The power bench at tt gave 2.157 mW of active power and 3.94 % of
quiescent-current error, as before the change.

After the wake-up hold of note 24 was merged, and with the lobes counted
against the overall peak, the supply bench gave the figures in the
following table. Each row is one `signoff sim` run of the supply bench,
schematic with the fine networks extracted.

=======  ====  =========  ======  ====  =========  ======
Corner   Code  Peak (uA)  Lobes   Code  Peak (uA)  Lobes
                                  15    15         15
=======  ====  =========  ======  ====  =========  ======
tt       5     71.6       2       15    87.0       4
ss_cold  5     69.4       2       15    80.4       2
ss_hot   8     79.8       2       15    93.9       4
ff_hot   6     72.5       2       15    90.0       4
=======  ====  =========  ======  ====  =========  ======

At tt, trim 15, the edge back to 3.3 V gave lobes of -87.0, 9.9, -19.4 and
18.0 uA. The first of them comes from node A. The fixed capacitance at A
was tied to VSS, so during a 10 ns edge the coarse A nodes followed only
40 % of the step (60 mV behind a 100 mV step at ss_hot), and the P pairs'
current rose with their gate-source voltage. B follows A through the
shifter bypass, so the N pairs saw almost nothing. The coarse stage's
common-mode current then entered the fine stage's inputs, and the fine A
nodes and cmof rang at about 70 MHz (the second and third lobes) while the
servo moved vls by the 20 to 25 mV that the shifters need at the new
supply (the slow fourth lobe).

26.1 Attempts on the servo
--------------------------

The candidates were run on a copy of the supply deck with the netlists of
the signoff run (schematic, fine networks extracted), at the bench's trim
codes. The servo margin comes from a copy of the stability deck that runs
the servo loop alone at trim 15 and ss_cold. It reproduces the 56.6 deg
of the stability bench. The results are given in the following table.

======================================================  ==============  =====  ===========
Change from 8 pF and the replica bypass                 Peak (uA)       Lobes  Servo (deg)
======================================================  ==============  =====  ===========
none                                                    87.0 (tt)       4      56.6
2 pF, no replica bypass (before note 26)                                       75.7
2 pF with the replica bypass                                                   36.5
4 pF                                                    91.7 (tt)       2      45.1
6 pF                                                    88.4 (tt)       4      51.5
12 pF                                                   85.7 (tt)       4      63.8
8 pF in series with 0.5 kOhm                            93.7 (tt)       2      66.7
                                                        98.4 (ss_hot)   4
8 pF in series with 1 kOhm                              98.1 (tt)       2      73.9
                                                        101.5 (ss_hot)  4
8 pF in series with 2 kOhm                              105.7 (tt)      2      87.4
4 pF in series with 4 kOhm                              118.1 (tt)      2      87.2
vls fed from VDD by 1.8 pF, 6.2 pF to VSS               115.4 (tt)      2
vls fed from VDD by 0.45 pF, 1.6 pF to VSS, no bypass   89.3 (tt)       3      76.0
ar tied to VDD by 0.5 pF                                82.7 (ss_hot)   4      53.9
ar tied to VDD by 1 pF                                  77.8 (ss_hot)   4      51.2
======================================================  ==============  =====  ===========

The replica bypass xc9r puts the pole of the 50 kOhm shifter resistor and
its 0.4 pF (about 8 MHz) into the servo loop, which is why 2 pF with the
bypass kept only 36.5 deg and the earlier change needed 8 pF. A zero in
series with the servo capacitor restores the margin, but every faster servo
raised the first lobe. Feeding vls from VDD set it to its new level within
the edge, and the fine cmfb then overshot by as much as the first lobe,
because the disturbance at B now decayed by itself in the 20 ns of the
bypass. Tying ar to VDD lowered the peak and raised the ringing. No change
to the servo alone met both rows at ss_hot and ff_hot.

26.2 Supply share of node A
---------------------------

Part of the fixed capacitance at A is now tied to VDD in current_follower
(xcav), and the fixed part of each compensation array is smaller by the
same amount, so the total at A and the bandwidth are unchanged. A supply
step then moves A, and B through the bypass, far enough that the P and N
pairs' currents change by about the same amount. The share was swept at
ss_hot, trim 15, with the servo of the earlier change, and the results are
given in the following table.

=====  =========  =====
Share  Peak (uA)  Lobes
=====  =========  =====
0      93.9       4
30 %   48.3       2
40 %   35.6       2
50 %   28.1       3
100 %  67.7       3
=====  =========  =====

Every edge starts with a small lobe of the other sign during the edge
itself, 2.2 to 3.2 uA at every corner without the share. At 50 % it grew
to 4.6 uA and counted against 2.8 uA allowed, and at 40 % it was 3.0
against 3.6 uA, so
30 % was kept: 0.108 pF of the coarse stage's 0.36 pF and 0.04 pF of the
fine stage's 0.133 pF. With the share in place the servo variants were run
again at every corner, with the results in the following table (the worst
peak over the corners and codes, and the worst lobe count).

=======================================  ===========  =====  ===========  ===========
Servo                                    Peak (uA)    Lobes  Servo trim   Servo trim
                                                             15 (deg)     0 (deg)
=======================================  ===========  =====  ===========  ===========
8 pF and the replica bypass              38.5 - 52.4  2      56.6, 55.8   66.2, 70.4
2 pF, no replica bypass                  47.9 - 61.8  3      75.7
8 pF in series with 0.5 kOhm             45.6 - 59.6  2      66.7, 65.9   72.6, 75.7
8 pF in series with 1 kOhm               50.3 - 64.1  2      73.9, 72.9   77.3, 79.5
4 pF in series with 2 kOhm               61.4 - 76.6  2      69.7, 66.8   70.4, 71.6
4 pF in series with 4 kOhm               72.6 - 86.9  2      87.2, 82.6   84.2, 83.4
=======================================  ===========  =====  ===========  ===========

The two servo margins of each row are at ss_cold and ff_hot, from the copy
of the stability deck. The 4 pF servo with a 4 kOhm zero (xcs and xrzs) is
kept. It gives the highest margin and, at half the capacitance, the fastest
servo, which the wake-up needs, while the supply-step peak stays at least
13 uA inside its row. The zero sits near 10 MHz, against the shifter
bypass pole, and the servo crosses at 10.2 MHz at ss_cold and 14.8 MHz at
ff_hot.

The supply bench then gave the figures in the following table, from one
`signoff sim` run at each corner (schematic, fine networks extracted). The
lobes of every edge and code were 2. The timed runs of the bench took
2 min 18 s (ss_hot, with the share) to 2 min 51 s (ss_cold, after the
merge) of CPU.

=======  ====  =========  =========  ====  =========  =========
Corner   Code  Peak (uA)  Smaller    Code  Peak (uA)  Smaller
                          edge (uA)                   edge (uA)
=======  ====  =========  =========  ====  =========  =========
tt       5     61.0       29.2       15    82.9       51.3
ss_cold  5     55.8       21.0       15    72.6       38.4
ss_hot   8     62.6       32.8       15    76.6       46.5
ff_hot   6     64.6       37.1       15    86.9       60.2
=======  ====  =========  =========  ====  =========  =========

26.3 Neighbouring benches
-------------------------

The benches that the servo and node A act on were run again after the final
change, one `signoff sim` run each (schematic, fine networks extracted),
with the results in the following table. The figures before come from the
stability run of the earlier change (ss_cold, trim 15), from the copy of
the stability deck for the servo at trim 0 and at ff_hot, from note 24 for
the wake-up, which was run with the 2 pF servo on its own branch, and from
the last clean-clone sign-off for the trim bench.

==========================================  ========  ============  ===========
Figure                                      Corner    Before        After
==========================================  ========  ============  ===========
servo margin, trim 15 (deg)                 ss_cold   56.6          87.2
servo margin, trim 0 (deg)                  ss_cold   66.2          84.2
servo margin, trim 15 (deg)                 ff_hot    55.8          82.6
servo margin, trim 0 (deg)                  ff_hot    70.4          83.4
follower loop margin, trim 15, 0 (deg)      ss_cold   72.0          72.0, 77.6
cmfb margin, trim 15, 0 (deg)               ss_cold   93.4          93.4, 90.6
follower common-mode margin, trim 15, 0     ss_cold   72.5          73.2, 83.9
common-mode loop gain, trim 15, 0 (dB)      ss_cold   56.2          56.2, 61.6
follower loop margin, trim 15, 0 (deg)      ff_hot                  70.7, 77.0
cmfb margin, trim 15, 0 (deg)               ff_hot                  91.2, 75.1
follower common-mode margin, trim 15, 0     ff_hot                  68.0, 78.9
common-mode loop gain, trim 15, 0 (dB)      ff_hot                  53.0, 58.4
wake-up, trim 15, history 0, 1 (us)         ss_cold   0.4, 0.4      0.4, 0.4
wake-up common-mode peak (uA)               ss_cold   75, 61        74.2, 59.8
wake-up, trim 15, history 0, 1 (us)         ss_hot    0.5, 0.5      0.5, 0.5
wake-up common-mode peak (uA)               ss_hot    53, 54        52.8, 53.0
time outside compliance at wake-up (us)     both      0             0
cmstep peak (uA), lobes                     ss_cold                 50.0, 2
startup settling (us)                       ss_cold                 0.1
tone gain error (dB), output common mode    tt                      0.033, 0.29
active power (mW)                           tt        2.157         2.156
quiescent-current error (%)                 tt        3.94          3.94
active power (mW), power-down current (uA)  ff_hot                  2.627, 0.021
input noise (pA/rtHz)                       tt                      5.87
trim code, lowest bandwidth (MHz), ratio    ss_hot    8, 22.4,      8, 22.39,
                                                      1.089         1.088
==========================================  ========  ============  ===========

Every locked and project row of these runs is met except the stretch row
noise, which stays in signoff/pending with 5.87 pA/rtHz at tt, inside the
5.51 to 6.08 pA/rtHz recorded there. The servo crosses at 10.2 MHz at
ss_cold and 14.8 MHz at ff_hot (trim 15), against 4.8 MHz with 8 pF, and
the wake-up is back to the settling of note 24. The two stability decks
took 10 min 23 s of CPU at ss_cold and 7 min 33 s at ff_hot.

27. CI time
===========

The sign-off of signoff/ascrel.toml took 193 CPU minutes in a run of
`signoff run signoff/ascrel.toml -j 4` on the circuit before notes 24 to
26. Almost every bench spends its time in operating points: one operating
point of the macro took about 1,500 Newton iterations of dynamic gmin
stepping and 5 s, while the AC sweep after it took 0.24 s, and ngspice
solves the operating point again for every AC run. The elapsed time of the
runs of that sign-off, each holding one core, is given by bench in the
following table, from the time stamps of its run folders.

================================  ====  ==============
Bench                             Runs  Time (minutes)
================================  ====  ==============
gain, 30 samples and 4 corners    34    49.6
steps, 30 samples and 4 corners   34    27.2
stability                         4     22.0
stability_trim0                   4     21.3
trim                              4     18.4
startup                           4     10.5
sweep                             4     7.6
model                             1     6.7
wakeup                            4     5.8
fault clamp_from_fine0            1     5.7
cmstep                            4     5.3
fault swapped_coarse_switches     4     4.6
power                             4     3.9
tone, im3, transconductor, noise  16    6.0
================================  ====  ==============

The gain and steps benches each ran their 30 samples for one mismatch row,
over 14 and 7 words. The steps bench now runs all 14 words of a sample and
prints both rows' figures, and the offset comes from the operating point
that the last AC run keeps (option keepopinfo), so a sample costs 14
operating points against 23. The stretch row of the fine steps at every
corner reads the gain bench, which measures the same words there. The trim
search bisects (measure::bisect_trim, four or five codes against 16), and
refuses a bandwidth that falls between the codes it evaluated. The
start-up record ends 5 us after the ramp, the limit, plus the 1 us of
final cycles, and the common-mode step starts at 0.3 us.

The drawn fine networks are half of the macro's 634 devices, because Magic
extracts every finger as a device. A netlist with the parallel fingers of
that extraction merged into one device each (summed width, finger count and
junction areas) gave the same output currents to seven digits at tt, and an
operating point took 3.0 s against 4.2 s. The kit's mismatch scales with
the total width, so the merged devices would keep the sigma of their
fingers. It was simulated through the cell's extracted key in two whole
sign-offs. In the first, dynamic gmin, true gmin and source stepping all
failed at ss_hot in the gain bench (coarse 0, fine 3), the trim bench and
the stability bench, where Magic's own extraction converges. In the second,
with the gmin steps a factor of 30 apart, the same failure moved to the
trim search at code 4, the supply bench and the wakeup bench after a
power-down during the tone at trim 8, all at ss_hot. The merge was
therefore dropped, and the macro benches simulate Magic's extraction with
its every finger. The operating point at ss_hot is reached only by a narrow
path of the stepping, which notes 20 and 25 also met at ss_cold.

The clean-clone run of .ci/run on 8 cores then took 25.6 minutes of wall
time and 165 CPU minutes, 161 of them in the sign-off of
signoff/ascrel.toml, against 189 before. It holds the wake-up rows at three
trim codes and two histories (24 runs, 19.7 minutes) and the supply bench
(4.1 minutes), which are new. The steps bench took 46.0 minutes for its 30
samples, the two stability benches 35.6, the trim bench 13.1 and the two
faults 9.6. The aim of 150 CPU minutes is missed by 15. The next saving
would be a cheaper operating point, which every bench pays for each AC run.

KLU was tried as the matrix solver. It cut an operating point by a third,
but the operating point of the trim search failed with it at tt (trim 8,
maximum gain), so the sparse solver stays.

28. Operating point from a defined start
========================================

Every operating point of the macro was reached by dynamic gmin stepping,
with Newton from zero skipped because it failed at every corner. On the
gain bench's deck at tt (word (0, 0), trim 8, fine networks extracted), the
stepping took about 5 s a point, parsing 1.5 s, and Newton from nodesets on
the 315 named nodes of that solution 0.26 s to the same solution (1.6 mV at
most apart, at the preset DAC while it is off).

The nodes that Newton needs were found by leaving groups of those nodesets
out, with gmin and source stepping off (`.options gminsteps=0 srcsteps=0`),
on copies of that deck. The findings are listed in the following table.

===========================================================  ============================================
Start                                                        Newton, stepping off
===========================================================  ============================================
none                                                         fails at tt
typical values but the division networks' inner nodes        fails at tt
typical values but the cmfb's inner nodes                    fails at tt
typical values but one other group (bias, followers, top)    converges at tt, each group left out alone
typical values, every node                                   fails at 15 of the 16 points
typical values, word and trim lines left out                 fails at every point at ss_cold
ss_cold values as lines of VDD, no word or trim lines        converges at all 16 points
as above, power-down and hold lines left out as well         fails at trim 0 at tt and ss_cold, and at
                                                             every point at ss_hot
ss_cold values with the FINE0 gate (the file)                converges at all 16 points and every word
===========================================================  ============================================

The 16 points are words (0, 0) and (1, 6) at trims 0 and 15 at the four
corners. The other groups left out alone were the bias generator, the
followers, the top level, the arrays and the fixture. Every start was
taken from the solution at word (0, 0) and trim 8.

Three causes were found. A start on a node that the word or trim pins
drive through logic held that gate at the reference word's level while
its input had moved, and Newton did not recover after the start was
released. The power-down buffers and the hold timer's inverter chain, left
to Newton, started between their rails, and Newton failed at trim 0 at tt
and at every code at ss_hot. Started at the typical solution, the cmfb
tails (176 mV low at ss_cold), the pair drains, the replica node ar and
the N CSC lines vbn1 to vbn3 began in weak inversion at ss_cold, and Newton
diverged. Leaving out those groups one at a time showed that each of them
alone was enough to fail.

The start is therefore taken at ss_cold, the corner with the highest
thresholds, so that every mirror and pair begins harder on than it
settles. Each node is written as a line of the supply, fitted from the
solutions at 3.0 and 3.6 V. The word and trim lines get no start. The
power-down and hold lines start at their active levels, so a bench that
starts in power-down falls back to stepping. The wakeup runs of history 0
complete by dynamic gmin stepping at every corner in the run of note 30.
On Magic's extraction with every finger, dynamic and true gmin stepping
failed there at ff_hot and source stepping converged. With that file the words with FINE0 high still
fell back to stepping at tt. A start on the series node of the clamped
FINE0 gate, which sits at VSS at codes 0 to 5, mended them. A start on the
clamp itself did not, because the clamp is low at code 6 and code 6 then
fell back.

Some nodes have no DC path but the leakage of an open device: the plates
of the unselected array units, the node between the clamp's series
devices at codes 0 and 1, and the preset DAC's switch nodes while the
trim bit is low. Newton converged with them at the level that the leakage
sets, so the circuit was not changed and every row measures the circuit
it measured before.

benches/nodesets.tcl writes the start (`make nodesets`, about 15 s), and
benches/nodesets.sp and benches/nodesets_stability.sp carry it with the
checksums of the netlists and the layout script that it came from. make
sim, make bench and make test write the files again before they run. The
generator solves the reference from the file it replaces, so a changed
netlist keeps a start where Newton or stepping converges from it. A node
that the old file names and the netlist no longer has stops every deck
that runs reset with a nodeset syntax error, where a plain deck only warns,
so the generator drops those nodes from the old start and tries again,
and solves from zero when that fails too. A stale file cannot put a bench
in a wrong state: each start is released after the first iterations,
Newton converges to a solution of the present circuit, and ngspice falls
back to gmin stepping where it does not. A stale file with a removed node
stops the command benches, and tests/nodeset.test fails when the stamp no
longer matches the netlists. tests/nodeset_bench.test runs the gain bench
at tt with and without the start and compares its 22 figures.

The convergence bench (benches/convergence.tcl) solves words (0, 0) and
(1, 6) at trims 0 and 15, and words (0, 1) and (1, 5) at trim 8, each in
its own ngspice run with gmin and source stepping off and the transient
fall-back cut to 10 ns. It found no failure at any corner, on Magic's
extraction and on the merged fingers below, and the row convergence holds
that at every corner. Without the start the bench counts every point as
a failure, and the fall-back then takes about 2.5 minutes a point.

With this start, the netlist with the parallel fingers of the drawn
networks merged (note 27) converged at every corner of the convergence
bench, where gmin stepping had lost ss_hot. make layout merges them again
(tcl/fingers.tcl, 95 fingers into 22 devices in transconductor_p3 and 63
into 23 in transconductor_n3), and the macro benches simulate the merged
netlist.

29. Input noise on the defined start
====================================

Version B of the input branch (notes 20 and 25) was built again on the
start of note 28: the fixed part of I_B is an rppd of 34 kOhm a 10 uA unit
under the cascode, and the sink has 60 kOhm a unit in its source with its
gate on vbnd, a line from a degenerated twin of one sink finger in the
bias generator. The generator of note 28 solved it at ss_cold by Newton
from the first cut's start, where gmin stepping from zero had found no
operating point, and the convergence bench found no failure at any
corner. A whole run of `signoff run signoff/ascrel.toml` on the extracted
fine networks gave the figures in the following table.

=====================  ==============================  ==========================
Row                    Version B                       First cut
=====================  ==============================  ==========================
noise                  3.71 to 4.28 pA/rtHz, met       5.51 to 6.08 pA/rtHz
supply_step_peak       89.4 to 100.6 uA, missed        72.5 to 86.8 uA
                       at ff_hot (at most 100)
gain_error             0.320 dB (ff_hot)               0.078 dB
wakeup_compliance      0 us at every corner            0 us
wake-up CM peak        234 uA (ff_hot, trim 0)         81 uA (ff_hot, trim 0)
steps, 30 samples      9 samples without an operating  every sample
                       point at some words
model bench            no figure, its stage deck has   every figure
                       no start and lost an operating
                       point
=====================  ==============================  ==========================

In samples 2, 3, 7, 8, 14, 15, 21, 25 and 30 of the steps bench, dynamic
gmin, true gmin, source stepping and the transient fall-back all failed,
mostly at the coarse words 8 to 14. The offset at maximum gain over the 21
samples that converged has a mean of -7.1 uA and a sigma of 36.9 uA
(-111.0 to 63.2 uA). The resistor source also turns the supply step into
output common-mode current, as it turned the movement of vbpc into common
mode at release in note 20. This is the fifth recorded attempt on the noise
row and the first on the defined start.

A transient from a supply ramp of sample 2 at word (0, 0) settled with the
fine stage's cmo at 3.12 V, 0.18 V below VDD, so the fine cmfb had run out
of range: its one transistor unit was off and the fixed resistor source
still delivered more than the sink took. Two more attempts therefore kept
version B in the coarse followers alone and gave the fine followers the
first cut's transistor source and plain sink (the fine stage carries less
than 0.5 % of the noise). Each was run as `signoff sim` of the noise bench
at every corner, the supply bench and the steps bench with its 30 samples
at tt, on the merged fingers of note 28. Their figures are given in the
following table.

=====================  ==========================  ==============================
Figure                 Coarse only                 Coarse only, 1 pF on vbpc
=====================  ==========================  ==============================
noise                  3.72 to 4.30 pA/rtHz, met   3.72 to 4.30 pA/rtHz, met
supply_step_peak       100.2 uA at ff_hot, missed  77.4 to 91.1 uA, met
steps, 30 samples      9 samples without an        5 samples without an operating
                       operating point             point (8, 10, 13, 23, 27)
offset, samples        -4.3 uA mean, 33.6 uA       7.5 uA mean, 46.8 uA sigma
that converged         sigma, 21 samples           (-81.3 to 113.1 uA), 25 samples
=====================  ==========================  ==============================

The capacitor of the second (1 pF of cap_cmim from vbpc to VSS in the bias
generator) makes the cascode line lag a supply step, which cancels the
step's current in the resistor source. The same capacitor to VDD raised
the peak to 110.1 uA at ff_hot. Neither attempt is kept, because a sample
without an operating point voids both mismatch rows. The cmfb of the
coarse stage also holds only one transistor unit against four resistor
units, which is the likely limit of the samples that still fail. The
noise row stays pending after seven recorded attempts, its best figure
that holds every row being the first cut's 5.51 to 6.08 pA/rtHz.

30. CI time on the defined start
================================

With the start of note 28, the merged fingers and noopiter removed, an
operating point of the gain deck at tt takes about 0.3 s, and the benches
spend their time in transients. The clean-clone run of .ci/run on 8 cores
with an empty HOME took 12.3 minutes of wall time and 61 CPU minutes, 56 of
them in the sign-off of signoff/ascrel.toml, against 163 to 193 CPU minutes
for the run of note 27. Two more clean-clone runs of the same circuit and
benches gave the same figures in 14.5 and 19.8 minutes and 73 and 98 CPU
minutes (67 and 90 in signoff/ascrel.toml). The small configurations
slowed down in the same proportion (transconductor_n3 from 82 to 124 CPU
seconds), so the spread comes from the machine, not from the operating
points. The elapsed time of its runs, each holding one
core, is given by bench in the following table, from the time stamps of
its run folders.

=================================  ====  ==============
Bench                              Runs  Time (minutes)
=================================  ====  ==============
wakeup                             24    13.3
steps, 30 samples                  30    7.8
fault clamp_from_fine0             2     5.2
sweep                              4     4.1
stability and stability_trim0      8     8.1
startup                            4     3.7
trim                               4     3.2
model                              1     2.6
cmstep, power, supply              12    5.5
im3, tone, gain, convergence       16    3.8
fault swapped_coarse_switches      5     1.0
transconductor, noise              8     0.6
=================================  ====  ==============

The wakeup runs of history 0 start in power-down, where the active start
does not hold, and fall back to dynamic gmin stepping, and the
transconductor and model benches build their own levels without the
start. The four configurations of today therefore cost 61 to
98 CPU minutes, under the 100 that leave room for the three-stage macro
and the detector within 200. On a fresh clone with an empty HOME, make sim
took 1.3 minutes and make test 1.7 minutes on 8 cores, each exiting 0 and
leaving the committed nodeset files unchanged.

A sign-off of signoff/ascrel.toml on Magic's extraction with every finger
and the start took 121.5 CPU minutes, and the same on the merged fingers
65 CPU minutes, both while other runs shared the machine, so the merge
gives about half of the saving and the start the other half. The fine
ratio error at code 6 over the 30 samples has a sigma of 0.260 dB on the
merged fingers, against 0.223 dB in the 30-seed run of the review on
every finger. A merged device takes one mismatch draw where its fingers
took one each. Note 27 takes the kit's mismatch to scale with the total
width, which keeps the sigma, and a 30-sample estimate of a sigma spreads
by about 13 %, so the difference is within that spread. It was not checked
further. The coarse networks were not changed, and their sigma is
0.216 dB against 0.226 dB in the review's run.

31. Common mode of the coarse follower at fine code 6
=====================================================

The stability bench ran the coarse loops with the fine word at 0 and the
fine loops with the coarse bit at 0, and loop_pm_deg left out the common
mode of the follower loops. benches/stability_loops.sp now runs every loop
at all 14 gain words, and loop_pm_deg takes the worst of both modes of the
follower loops of both stages. Run so at ff_hot and trim 15, the coarse
follower loop in common mode fell to 41.8 deg at 67.5 MHz at COARSE 1,
FINE 6, against 68.0 deg at 49.8 MHz at FINE 0, so loop_pm and
follower_cm_pm failed there.

The path was found on that one loop and word at ff_hot and trim 15, each
run decoupling one bias line with an ideal 1 nF, at 40 points a decade.
The margins of those runs are given in the following table.

=================================================  ==========  ===========
Change                                             Margin      Crossing
=================================================  ==========  ===========
none                                               41.3 deg    67.7 MHz
vbp1                                               81.0 deg    49.4 MHz
vbp2                                               62.3 deg    54.3 MHz
vcg                                                57.6 deg    66.2 MHz
vbn1                                               50.6 deg    66.7 MHz
ar                                                 49.8 deg    60.9 MHz
vbn2, vbp3, vls, vbn3, vbn, vbp, vbpc              39.4 to 46.4 deg
10 mS common-mode load on midp and midn, AC only   69.3 deg    41.9 MHz
=================================================  ==========  ===========

The loop runs from the coarse outputs through the fine stage and back along
vbp1. In common mode the sources of the level below the driven pair move
together in all four P networks and pull vbp1 through their gate
capacitance, and vbp1, a 1.6/0.4 diode at 20 uA, carried no capacitance of
its own, so it returned that signal into the coarse networks. At FINE 6 the
fine stage's input moves most, since its feedback path carries the smallest
share of the class-AB current, and the return is largest.

vbp1 now carries a 1 pF cap_cmim to VDD in the bias generator. On the same
single-word run, 1, 2, 5 and 10 pF gave 75.9, 78.5, 80.0 and 80.5 deg.
Decoupling vbp2 as well lowered the margin (71.9 deg with 1 pF on each), so
vbp2 is left as it was. The whole stability bench with the 1 pF, one corner
a run, gave the figures in the following table.

=====================  ===============  ===================  ===========
Corner and trim        loop_pm          follower_cm_pm       cmfb_pm
=====================  ===============  ===================  ===========
ff_hot, trim 15        70.33 deg        70.33 deg            91.17 deg
tt, trim 15            71.31 deg        72.11 deg            92.33 deg
ss_cold, trim 15       71.96 deg        73.53 deg            93.36 deg
ss_hot, trim 15        71.23 deg        72.30 deg            92.35 deg
ff_hot, trim 0         75.97 deg        79.77 deg            75.11 deg
ss_cold, trim 0        76.92 deg        84.05 deg            90.51 deg
=====================  ===============  ===================  ===========

The worst follower margin at ff_hot and trim 15 is now the fine stage's
common mode at COARSE 1, FINE 0. The capacitor leaves the noise figure at
ff_hot at 6.084 pA/rtHz, and lowers the supply-step peak at ff_hot from
86.8 to 81.3 uA. Wake-up at tt, ss_cold and ff_hot still settles in 0.4 to
0.5 us with the pins inside compliance, start-up at ss_cold in 0.1 us, and
the common-mode step keeps two lobes with peaks of 57.6 uA (ff_hot) and
48.6 uA (ss_cold). These are schematic runs with the fine networks
extracted, made with `signoff sim signoff/ascrel.toml BENCH --corner C`.
The bench now takes 2.5 minutes a corner and trim code at ff_hot, against
0.9 minutes before.

The capacitor is a cap_cmim device, which takes a mismatch draw of its
own, so the 30 fixed seeds now draw other values for the devices after it.
On the steps bench at tt, samples 1 and 2 give output offsets of -72.3 and
37.4 uA, against -42.4 and 9.4 uA before, while an ideal 1 pF in its place
left them at -42.4 and 9.4 uA. The mismatch figures of the datasheet
therefore come from other draws than before. Over the 30 samples the
offset at maximum gain has a sigma of 60.4 uA against 45.1 uA, the worst
gain law error is 0.881 dB against 1.141 dB and the smallest fine step
1.926 dB against 2.013 dB.

The clean-clone run of .ci/run on this circuit (8 cores, empty HOME) gave
SIGNOFF PASS on every configuration in 13.1 minutes of wall time and 69.4
CPU minutes, 64.8 of them in the sign-off of signoff/ascrel.toml. Its
stability rows are loop_pm 70.33 deg and follower_cm_pm 70.33 deg (ff_hot),
loop_pm_trim0 75.44 deg (tt) and cmfb_pm_trim0 75.11 deg (ff_hot), and the
README results and the characteristics table are printed from it.
