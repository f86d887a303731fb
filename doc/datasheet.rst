.. ---------------------------------------------------------------------------
.. datasheet.rst   Ascrel current-mode VGA datasheet
.. ---------------------------------------------------------------------------

============================================================
Ascrel: 0 to 33.8 dB current-mode VGA, IHP SG13G2 hard macro
============================================================

1. Description
==============

Ascrel is a fully differential, current-mode variable gain amplifier with a
digital gain word, for the automatic gain control loop of a receiver
baseband. It covers 0 to 33.8 dB of current gain in fourteen
pseudo-exponential words with a nearly constant bandwidth, and powers down
between bursts. It is built from sg13_hv MOS devices, cap_cmim capacitors and
rppd resistors, and runs from one supply of 3.0 to 3.6 V over -40 to 85 C.

Two current-follower stages are cascaded. Each stage divides the class-AB
quiescent current of its transconductor in the ratio (1+x)/(1-x),
x = D/2^n, with stacked current-steering cells and demultiplexers, so the
gain depends on the word only through that ratio. The coarse stage (n = 2,
both bits tied) gives 0 or 16.9 dB, and the fine stage (n = 3) gives 0 to
16.9 dB in seven codes. A switched cap_cmim array at each follower node
keeps the ratio of feedback transconductance to capacitance, and so the
bandwidth, constant over the word. A bias generator with a 4-bit trim and
power-down feeds both stages, and a static CMOS decoder clamps the fine
word.

The block diagram shows the cells of the macro. Every box is transistors.

::

            IREF   TRIM[3:0]   PD                   COARSE   FINE[2:0]
              |        |        |                      |         |
          +---v--------v--------v---+             +----v---------v----+
          |      bias_generator     |             |    gain_decoder   |
          +------------+------------+             +----+---------+----+
                       | bias lines, replica node       | c, cb   | f, fb
    INP   +------------v-----------+   +---------------v---------v---+   OUTP
   ------>|      coarse_stage      |==>|          fine_stage         |------>
    INN   |   n = 2, 0 / 16.9 dB   |   |     n = 3, 0 to 16.9 dB     |   OUTN
   ------>+------------------------+   +-----------------------------+------>

    each stage, each half:  current_follower -> transconductor_pN, transconductor_nN
                            comp_array at node A, one cmfb for both halves

2. Pins
=======

The pins of the macro are listed in the following table. Output current is
positive when it flows out of the pin into the load.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD
     - supply
     - 3.0 to 3.6 V
   * - VSS
     - ground
     - 0 V
   * - INP, INN
     - input
     - signal current into low-impedance nodes held near VDD/2
   * - OUTP, OUTN
     - output
     - signal current into the next-stage input, 1.3 V to VDD - 1.3 V
   * - IREF
     - input
     - 20 uA sourced into the pin, sunk to VSS by a diode
   * - COARSE
     - input
     - coarse gain bit
   * - FINE[2:0]
     - input
     - fine gain word, code 7 acts as 6
   * - TRIM[3:0]
     - input
     - bias trim, quiescent current (8 + T)/16 of 40 uA a half
   * - PD
     - input
     - power-down, active high

3. Operating conditions
=======================

Every figure of this datasheet was simulated in the test environment of the
following table, which stands for the macro's place in the receiver.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Supply
     - 3.0 to 3.6 V
   * - Temperature
     - -40 to 85 C
   * - Reference current
     - 20 uA into IREF, 10 MOhm source resistance
   * - Signal source
     - 100 kOhm rppd and 1 pF cap_cmim from each input to the midpoint
   * - Load (next-stage input)
     - 1 kOhm rppd and 0.5 pF cap_cmim from each output to the midpoint
   * - Midpoint
     - VDD/2 through 100 Ohm
   * - Digital pins
     - driven to VSS or VDD through 1 kOhm

The corners of the sign-off are given in the following table. Resistor,
capacitor and bipolar corners follow the transistors' (wcs at ss, bcs at
ff).

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Temperature
   * - tt
     - typical
     - 3.3 V
     - 27 C
   * - ss_cold
     - slow
     - 3.0 V
     - -40 C
   * - ss_hot
     - slow
     - 3.0 V
     - 85 C
   * - ff_hot
     - fast
     - 3.6 V
     - 85 C

4. Electrical characteristics
=============================

Every locked row of the specification and every project row is listed in
the following table with its worst value over the corners and samples it
was run at. The values come from the sign-off that .ci/run makes of this
revision (`signoff run signoff/ascrel.toml`). Every row is judged on
transistors, with the two fine division networks as extracted layout (their
parallel fingers merged) and every other cell as schematic with junction
areas and estimated wire loads, except
model_gain, which compares the model with those transistors. Stretch rows
gate nothing.

.. include:: characteristics.rst

5. Gain law
===========

The current gain is I(OUTP) - I(OUTN) = G (I(INP) - I(INN)), with G in dB
equal to 20log((1+xc)/(1-xc)) + 20log((1+xf)/(1-xf)), xc = 3 COARSE/4 and
xf = min(FINE, 6)/8. The fine law is given in the following table. The
coarse stage adds 0 dB (COARSE = 0) or 16.90 dB (COARSE = 1), so the
fourteen words span 0 to 33.80 dB, and (COARSE 0, FINE 6) and (COARSE 1,
FINE 0) both give 16.90 dB.

.. list-table::
   :header-rows: 1

   * - FINE
     - x
     - (1+x)/(1-x)
     - Gain (dB)
   * - 0
     - 0
     - 1.000
     - 0.00
   * - 1
     - 0.125
     - 1.286
     - 2.18
   * - 2
     - 0.250
     - 1.667
     - 4.44
   * - 3
     - 0.375
     - 2.200
     - 6.85
   * - 4
     - 0.500
     - 3.000
     - 9.54
   * - 5
     - 0.625
     - 4.333
     - 12.74
   * - 6, 7
     - 0.750
     - 7.000
     - 16.90

The gain of the 14 words at tt is plotted against the ideal law below.

.. image:: gain_profile.png

The frequency response of the 14 words at tt, at the trim code that the
trim search picks, is plotted below.

.. image:: frequency_response.png

6. Bandwidth and trim
=====================

The trim search measures the bandwidth at maximum gain and takes the lowest
trim code that gives at least 24 MHz, or code 15 when none does. Every
bandwidth row is judged after trim. The search is run at each corner's own
supply and temperature. A code found at 3.3 V and 27 C and held to 85 C
misses the 20 MHz stretch row at ff_hot. The spread before trim (code 8) and
after trim is given by corner in the following table, from the trim bench
of that sign-off.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lowest bandwidth at trim 8 (MHz)
     - Ratio at trim 8
     - Trim code picked
     - Lowest bandwidth after trim (MHz)
     - Ratio after trim
   * - tt
     - 27.81
     - 1.069
     - 5
     - 23.53
     - 1.066
   * - ss_cold
     - 27.49
     - 1.077
     - 5
     - 23.42
     - 1.074
   * - ss_hot
     - 22.38
     - 1.088
     - 8
     - 22.38
     - 1.088
   * - ff_hot
     - 27.48
     - 1.093
     - 6
     - 24.37
     - 1.087

The search lowers the bias wherever code 8 gives more than the 24 MHz
target, which saves supply current at tt, ss_cold and ff_hot.

.. image:: bandwidth_trim.png

7. Power-down and wake-up
=========================

With PD high the bias generator and both stages are off, node A of each
follower is clamped to VSS, and the supply current is that of leakage (row
pd_current). After PD falls, the bias generator holds nodes A and B of
every follower at preset levels that follow the trimmed replica, and each
cmfb holds its output, until one hold of the macro ends about 0.4 us after
the PD edge. The hold counts from the moment vbp is up, and the common-gate
divider is boosted during it so that the bias lines have settled when the
loops close. The output pins stay inside 1.3 V to VDD - 1.3 V throughout
at trim 0, 8 and 15, from a power-down operating point (rows
wakeup_compliance and wakeup_compliance_trims) and from a power-down entered
during a tone (row wakeup_compliance_tone). The gain is within 0.5 dB of its
settled value after the time of rows wakeup, wakeup_trims and wakeup_tone.
The output common-mode current after release peaks at 56 to 85 uA at tt and
at up to 143 uA at ff_hot and trim 15, a spike of a few ns in which the
pins stay between 1.65 and 1.88 V. The wake-up at tt and maximum gain with
a 10 MHz, 0.5 uA tone is plotted below.

.. image:: wakeup.png

The start-up row is measured after a 1 us supply ramp. After a faster ramp
the gain settles when the wake-up hold ends.

A supply step of 100 mV with 10 ns edges, towards the middle of the supply
range and back 0.5 us later, under a 1 MHz tone at maximum gain, drives the
output common-mode current given in the following table (supply bench of
the same sign-off, at the trim code of the search and at trim 15). Each
edge rings for at most two lobes above 10 % of the peak (rows
supply_step_peak and supply_step_lobes).

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim code of the search
     - Peak common mode (uA)
     - Lobes
   * - tt
     - 5
     - 77.9
     - 2
   * - ss_cold
     - 5
     - 68.0
     - 2
   * - ss_hot
     - 8
     - 72.6
     - 2
   * - ff_hot
     - 6
     - 81.3
     - 2

8. Output offset over mismatch
==============================

The output offset at maximum gain is set by the mismatch of the division
networks and of the coarse input branch. Over 30 fixed seeds at tt (steps
bench of the same sign-off, fine networks as their merged extraction) it
had a mean of 9.8 uA and a standard deviation of 60.4 uA, from -139.1 to
121.0 uA. It is several times the output signal of a 0.5 uA input, so the
next stage must tolerate it or remove it. The degenerated input branch
that would lower the input noise was tried three more times on the
operating-point start and not kept (design notes, section 29). Over the
samples where it converged, its offset had a standard deviation of 33.6
to 46.8 uA, against 45.1 uA for the kept branch on the seeds' draws of
that time.

The same samples split the gain law error by stage, as given in the
following table. The coarse error is the step from word 0 to word 8 less
16.9 dB, and the fine error the step from code 0 to code 6 less 16.9 dB.

.. list-table::
   :header-rows: 1

   * - Stage
     - Mean (dB)
     - Standard deviation (dB)
     - Range (dB)
   * - Coarse
     - -0.029
     - 0.296
     - -0.537 to 0.567
   * - Fine
     - 0.044
     - 0.227
     - -0.399 to 0.466

9. Layout
=========

The fine division networks transconductor_p3 and transconductor_n3 are
drawn by layout/transconductor.tcl from the kit's device generators: one row
per CSC level in current-flow order, every steering pair ABBA with a dummy
finger at each end, one NWell per P level, and a ptap ring around the N
network. Both pass the kit's KLayout DRC deck with no error and match their
schematics in netgen (signoff/transconductor_p3.toml and _n3.toml). Their
areas and the worst deviation of O2/O3 from (1+x)/(1-x) over every fine
code at I_Q and I_M on the extracted netlist (division bench of the same
configurations, every locked corner) are given in the following table.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Worst division error (dB)
   * - transconductor_p3
     - 3108
     - 0.028 (ss_hot)
   * - transconductor_n3
     - 1952
     - 0.079 (ss_cold)

.. image:: transconductor_p3.png

.. image:: transconductor_n3.png

10. Model
=========

model/coarse_stage.va and model/fine_stage.va model one stage each, as
described in the README. Their parameters are fitted at each corner by the
model bench from transistor runs of each stage with its real neighbour. The
model is compared with the transistors in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim code
     - Worst gain difference (dB)
     - Bandwidth, model (MHz)
     - Bandwidth, transistors (MHz)
   * - tt
     - 5
     - 0.038
     - 23.90
     - 24.63

The values come from the model bench of the same sign-off (rows model_gain
and model_bandwidth). The stage models carry two poles a word and the
input impedance of each stage (design notes, section 23). `make records`
runs the model bench at the other corners as well, where the bandwidth of
the model is 2.2 to 3.3 % below that of the transistors (records, section
5). At tt the model's IM3 with two
0.25 uA tones at 5 and 6 MHz is -73.4 dBc against -70.7 dBc in
transistors. The model of a coarse word change leaves out the common-mode
charge that reaches the output through the fine stage.

The long records of doc/records/records.rst were made on the models with
`make records`. THD at 10 MHz and maximum gain against the input amplitude
is plotted below. Trim 15 has no curve, because the model bench's
two-pole fit of a follower loop gives complex poles at tt and trim 15
(records, section 6).

.. image:: thd_amplitude.png
