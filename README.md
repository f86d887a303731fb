# Ascrel

Ascrel is a fully differential, current-mode, digitally controlled variable
gain amplifier, delivered as an analog hard macro on IHP SG13G2 (sg13_hv MOS,
cap_cmim and rppd only, 3.0 to 3.6 V, -40 to 85 C). It covers 0 to 33.8 dB of
current gain in fourteen pseudo-exponential words with a nearly constant
bandwidth, for the automatic gain control loop of a receiver baseband.

Two current-follower stages are cascaded. Each divides the class-AB
quiescent current of its transconductor in the ratio (1+x)/(1-x), x = D/2^n,
with stacked current-steering cells and demultiplexers, between the stage
output and the follower's feedback path, so the gain depends on the word
only through that ratio. The coarse stage (n = 2, both bits tied) gives 0 or
16.9 dB and the fine stage (n = 3, codes 0 to 6, code 7 acting as 6) gives 0
to 16.9 dB. A switched cap_cmim array at each follower node keeps the ratio
of feedback transconductance to capacitance, and so the bandwidth, constant
over the word. A bias generator with a 4-bit trim and power-down feeds both
stages, and a static CMOS decoder clamps the fine word.

## 1. Block diagram

The macro is built from the cells below; every box is transistors.

```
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
```

## 2. Results

The figures below come from the sign-off that `.ci/run` makes of this
revision (`signoff run signoff/ascrel.toml`, SIGNOFF PASS), over the four
corners of the locked limits (tt; ss_cold: ss, 3.0 V, -40 C; ss_hot: ss,
3.0 V, 85 C; ff_hot: ff, 3.6 V, 85 C). Every row is judged on transistors,
with transconductor_p3 and transconductor_n3 as their extracted layout
(capacitance only, parallel fingers merged by make layout) and every other
cell as schematic with junction areas and estimated wire loads. model_gain
compares the model with those transistors. Each value is the worst over the corners or samples listed, bandwidth rows
after the trim search at each corner, run at that corner's own supply and
temperature (datasheet, section 6). The table is printed by
doc/characteristics.py from that run.

| Row | Figure | Limit | Worst | At | Corners | Netlist |
|---|---|---|---|---|---|---|
| gain_error | gain.error_max_db | at most 1.5 dB | 0.0778 dB | ff_hot | tt, ss_cold, ss_hot, ff_hot | schematic, fine networks extracted with fingers merged |
| gain_max | gain.max_db | at least 32 dB | 33.77 dB | ss_hot | tt, ss_cold, ss_hot, ff_hot | schematic, fine networks extracted with fingers merged |
| fine_step | steps.fine_step_min_db | at least 1 dB | 1.926 dB | tt sample 28 | tt, 30 samples | schematic, fine networks extracted with fingers merged |
| bw_min | trim.bw_min_mhz | at least 10 MHz | 22.38 MHz | ss_hot | tt, ss_cold, ss_hot, ff_hot | schematic, fine networks extracted with fingers merged |
| bw_ratio | trim.bw_ratio | at most 1.5 | 1.088 | ss_hot | tt, ss_cold, ss_hot, ff_hot | schematic, fine networks extracted with fingers merged |
| bw_stretch | trim.bw_min_mhz | at least 20 MHz (stretch) | 22.38 MHz | ss_hot | tt, ss_cold, ss_hot, ff_hot | schematic, fine networks extracted with fingers merged |
| im3 | im3.im3_dbc | at most -35 dBc | -57.82 dBc | tt | tt | schematic, fine networks extracted with fingers merged |
| noise | noise.input_pa_rthz | at most 5 pA/rtHz (stretch) | 6.084 pA/rtHz | ff_hot | tt, ss_cold, ss_hot, ff_hot | schematic, fine networks extracted with fingers merged |
| wakeup | wakeup.settle_us | at most 1 us | 0.5 us | tt | tt, ss_cold, ss_hot, ff_hot | schematic, fine networks extracted with fingers merged |
| active_power | power.active_mw | at most 4 mW | 2.156 mW | tt | tt | schematic, fine networks extracted with fingers merged |
| pd_current | power.pd_current_ua | at most 1 uA | 0.02018 uA | ff_hot | ff_hot | schematic, fine networks extracted with fingers merged |
| function_sweep | sweep.gain_error_max_db | at most 1.5 dB | 0.0664 dB | tt | tt | schematic, fine networks extracted with fingers merged |
| fine_clamp | sweep.clamp_error_db | at most 0.2 dB | 0 dB | tt | tt | schematic, fine networks extracted with fingers merged |
| function_tone | tone.gain_error_max_db | at most 1.5 dB | 0.0373 dB | ss_hot | tt, ss_cold, ss_hot, ff_hot | schematic, fine networks extracted with fingers merged |
| output_cm | tone.out_cm_ua | at most 5 uA | 0.5284 uA | ff_hot | tt, ss_cold, ss_hot, ff_hot | schematic, fine networks extracted with fingers merged |
| loop_pm | stability.loop_pm_deg | at least 45 deg | 70.33 deg | ff_hot | tt, ss_cold, ss_hot, ff_hot | schematic, fine networks extracted with fingers merged |
| cmfb_pm | stability.cmfb_pm_deg | at least 45 deg | 91.17 deg | ff_hot | tt, ss_cold, ss_hot, ff_hot | schematic, fine networks extracted with fingers merged |
| startup | startup.settle_us | at most 5 us | 0.1 us | tt | tt, ss_cold, ss_hot, ff_hot | schematic, fine networks extracted with fingers merged |
| model_gain | model.gain_error_max_db | at most 0.5 dB | 0.0375 dB | tt | tt | model against transistors |
| iq_servo | power.iq_error_pct | at most 20 % | 8.921 % | ss_cold | tt, ss_cold, ss_hot, ff_hot | schematic, fine networks extracted with fingers merged |
| csc_saturation | transconductor.sat_margin_min_mv | at least 50 mV | 69.34 mV | ss_hot | tt, ss_cold, ss_hot, ff_hot | schematic, fine networks extracted with fingers merged |
| cm_loop_gain | stability.cm_gain_min_db | at least 40 dB | 52.87 dB | ff_hot | tt, ss_cold, ss_hot, ff_hot | schematic, fine networks extracted with fingers merged |
| cm_loop_gain_trim0 | stability_trim0.cm_gain_min_db | at least 40 dB | 58.3 dB | ff_hot | tt, ss_cold, ss_hot, ff_hot | schematic, fine networks extracted with fingers merged |
| cm_injection | tone.cm_inject_out_ua | at most 5 uA | 0.5284 uA | ff_hot | tt, ss_cold, ss_hot, ff_hot | schematic, fine networks extracted with fingers merged |
| loop_pm_trim0 | stability_trim0.loop_pm_deg | at least 45 deg | 75.44 deg | tt | tt, ss_cold, ss_hot, ff_hot | schematic, fine networks extracted with fingers merged |
| cmfb_pm_trim0 | stability_trim0.cmfb_pm_deg | at least 45 deg | 75.11 deg | ff_hot | tt, ss_cold, ss_hot, ff_hot | schematic, fine networks extracted with fingers merged |
| servo_pm | stability.servo_pm_deg | at least 45 deg | 82.73 deg | ff_hot | tt, ss_cold, ss_hot, ff_hot | schematic, fine networks extracted with fingers merged |
| servo_pm_trim0 | stability_trim0.servo_pm_deg | at least 45 deg | 81.78 deg | tt | tt, ss_cold, ss_hot, ff_hot | schematic, fine networks extracted with fingers merged |
| follower_cm_pm | stability.follower_cm_pm_deg | at least 45 deg | 70.33 deg | ff_hot | tt, ss_cold, ss_hot, ff_hot | schematic, fine networks extracted with fingers merged |
| follower_cm_pm_trim0 | stability_trim0.follower_cm_pm_deg | at least 45 deg | 79.77 deg | ff_hot | tt, ss_cold, ss_hot, ff_hot | schematic, fine networks extracted with fingers merged |
| cmstep_peak | cmstep.peak_ua | at most 100 uA | 57.64 uA | ff_hot | tt, ss_cold, ss_hot, ff_hot | schematic, fine networks extracted with fingers merged |
| cmstep_lobes | cmstep.lobes | at most 2 | 2 | tt | tt, ss_cold, ss_hot, ff_hot | schematic, fine networks extracted with fingers merged |
| model_bandwidth | model.bw_error_pct | at most 5 % | 2.973 % | tt | tt | model against transistors |
| supply_step_peak | supply.peak_ua | at most 100 uA | 81.3 uA | ff_hot | tt, ss_cold, ss_hot, ff_hot | schematic, fine networks extracted with fingers merged |
| supply_step_lobes | supply.lobes | at most 2 | 2 | tt | tt, ss_cold, ss_hot, ff_hot | schematic, fine networks extracted with fingers merged |
| wakeup_compliance | wakeup.outside_compliance_us | at most 0 us | 0 us | tt | tt, ss_cold, ss_hot, ff_hot | schematic, fine networks extracted with fingers merged |
| convergence | convergence.failures | at most 0 | 0 | tt | tt, ss_cold, ss_hot, ff_hot | schematic, fine networks extracted with fingers merged |
| wakeup_trims | wakeup.settle_us | at most 1 us | 0.5 us | ss_hot history=0 trim=8 | tt, ss_cold, ss_hot, ff_hot; history 0; trim 8, 15 | schematic, fine networks extracted with fingers merged |
| wakeup_compliance_trims | wakeup.outside_compliance_us | at most 0 us | 0 us | tt history=0 trim=8 | tt, ss_cold, ss_hot, ff_hot; history 0; trim 8, 15 | schematic, fine networks extracted with fingers merged |
| wakeup_tone | wakeup.settle_us | at most 1 us | 0.5 us | tt history=1 trim=0 | tt, ss_cold, ss_hot, ff_hot; history 1; trim 0, 8, 15 | schematic, fine networks extracted with fingers merged |
| wakeup_compliance_tone | wakeup.outside_compliance_us | at most 0 us | 0 us | tt history=1 trim=0 | tt, ss_cold, ss_hot, ff_hot; history 1; trim 0, 8, 15 | schematic, fine networks extracted with fingers merged |
| fine_step_corners | gain.fine_step_min_db | at least 1 dB (stretch) | 2.155 dB | tt | tt, ss_cold, ss_hot, ff_hot | schematic, fine networks extracted with fingers merged |
| im3_corners | im3.im3_dbc | at most -35 dBc (stretch) | -56.51 dBc | ff_hot | tt, ss_cold, ss_hot, ff_hot | schematic, fine networks extracted with fingers merged |
| function_sweep_corners | sweep.gain_error_max_db | at most 1.5 dB (stretch) | 0.0813 dB | ff_hot | tt, ss_cold, ss_hot, ff_hot | schematic, fine networks extracted with fingers merged |
| active_power_corners | power.active_mw | at most 4 mW (stretch) | 2.627 mW | ff_hot | tt, ss_cold, ss_hot, ff_hot | schematic, fine networks extracted with fingers merged |
| gain_error_mismatch | steps.error_max_db | at most 1.5 dB | 0.8813 dB | tt sample 13 | tt, 30 samples | schematic, fine networks extracted with fingers merged |

The stretch row noise is missed, and stands in signoff/pending with its seven
recorded attempts (design notes, sections 20, 25 and 29). It gates nothing. The
two drawn networks pass their own configurations (signoff/transconductor_p3.toml
and _n3.toml: DRC, LVS and a division error of 0.028 and 0.079 dB at most),
and signoff/crossings.toml holds the saturation margin at two crossing
corners. The datasheet (doc/datasheet.rst) gives the bandwidth before trim,
the wake-up and supply-step figures, the output offset over mismatch and the
model's comparison.

## 3. Pins

The macro pins are listed in the following table. Output current is positive
when it flows out of the pin into the load.

| Pin         | Direction | Description                                                   |
|-------------|-----------|---------------------------------------------------------------|
| VDD         | supply    | 3.0 to 3.6 V                                                  |
| VSS         | ground    | 0 V                                                           |
| INP, INN    | input     | signal current into low-impedance nodes held near VDD/2       |
| OUTP, OUTN  | output    | signal current into the next-stage input, 1.3 V to VDD - 1.3 V |
| IREF        | input     | 20 uA sourced into the pin, sunk to VSS by a diode            |
| COARSE      | input     | coarse gain bit                                               |
| FINE[2:0]   | input     | fine gain word, code 7 acts as 6                              |
| TRIM[3:0]   | input     | bias trim, quiescent current (8 + T)/16 of 40 uA a half       |
| PD          | input     | power-down, active high                                       |

The gain is I(OUTP) - I(OUTN) = G (I(INP) - I(INN)), with G in dB equal to
20log((1+xc)/(1-xc)) + 20log((1+xf)/(1-xf)), xc = 3 COARSE/4 and
xf = min(FINE, 6)/8.

## 4. Bias stack

Each CSC level is biased at its own source potential. The P networks of both
stages follow the specification's law (W/L)_i = 2^(n-1) a / (i+1)^2: their
bias lines come from law-sized P diodes on the rail, 20 uA each at
L = 0.4 um, and every P level sits in its own NWell tied to that level's
common source. The N networks keep diode replicas on body-tracking resistor
ladder taps, because their bodies are on the substrate and the law-only
variant missed the 50 mV saturation margin at ss_cold or ss_hot at every unit
size tried (design review, section 3).

## 5. Set-up and use

The kit, ngspice, OpenVAF, Magic, netgen, KLayout and signoff come with the
machine. On a fresh clone the main job and the tests are one command each:

    make sim
    make test

Both run make setup first, which installs the packages that the project
takes from the registries (tcl8.6 and make from Debian, matplotlib for the
plots from PyPI). make sim checks the tools, compiles the models, draws the
layout and simulates the gain and the bandwidth of every word at one
corner (CORNER, default tt) on the extracted fine networks, without
mismatch samples unless SAMPLES is set (SAMPLES=30 runs the 30 of the
mismatch rows). make test draws the layout and runs the tcltest suite of
the project's own measurements (tests/all.tcl), which includes the gain
bench at tt with and without the operating-point start. The other targets
are listed in the following table.

| Target          | Action                                                              |
|-----------------|---------------------------------------------------------------------|
| make build      | checks the tools and the configuration                              |
| make model      | compiles the two Verilog-A stage models into build/model/           |
| make layout     | draws transconductor_p3 and transconductor_n3 into build/layout/ and merges the fingers of their extraction |
| make nodesets   | writes the operating-point start benches/nodesets.sp from the macro at ss_cold |
| make centroid   | checks the common centroid of every steering pair of both layouts   |
| make pictures   | extracts both layouts and draws doc/transconductor_p3.png and _n3.png |
| make plots      | draws the datasheet plots from a sign-off run (RUN, default build/signoff/ascrel) |
| make bench      | one bench at one corner, e.g. `make bench BENCH=stability CORNER=ss_cold` |
| make signoff    | the whole sign-off of signoff/ascrel.toml                           |
| make crossings  | the crossing corners of benches/crossings.toml, outside CI          |
| make records    | the long records on the models, written to doc/records/             |

`.ci/run` installs the packages, runs make build, make model, make layout,
make test and make centroid, and then `signoff run` on every configuration in
signoff/, printing the wall and CPU time of each. Its last lines give the
wall time and the CPU time of the whole run (bash's times). Only a last line
of SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every
failure on the pending list (signoff/pending).

On a clean clone with an empty HOME and 8 cores, the run of this revision
took 13.1 minutes of wall time and 69.4 minutes of CPU time, of which the
sign-off of signoff/ascrel.toml took 10.7 minutes of wall time and 64.8 CPU
minutes. Three runs of the circuit before the stability bench ran every
word took 61 to 98 CPU minutes with the same figures, a spread that is the
machine's. A 2-core machine would need about 50 minutes at the slowest
(design notes, sections 30 and 31).

## 6. Stage models

model/coarse_stage.va and model/fine_stage.va describe one stage each: the
gain law with fitted bit weights, the follower loop as two poles (node A and
X) whose time constants follow the word, the input as the X node's own
conductance beside the loop's conductance behind its time constant, the
class-AB transfer with an odd-order term about I_Q, output resistance, the
output common-mode current, and the word change as a first-order settling
with its injected charge. Each model decodes its own pin word, the fine
clamp included. `make model` compiles both with OpenVAF into build/model/.

The model bench (benches/model.tcl) fits every parameter at each corner from
transistor runs of each stage with its real neighbour, at the trim code that
the trim search picks, and leaves them as .param lines in params.inc of its
run folder (build/signoff/ascrel/spec/model/CORNER/). Setting MODEL_TRIM to a
code from 0 to 15 replaces the search, for records made outside CI. A deck
loads the models in its .control section and takes the parameters on the
.model cards, since OpenVAF parameters are model parameters:

    .include params.inc
    .model coarse_stage coarse_stage wc={coarse_wc} gm_fb={coarse_gm_fb} ...
    .model fine_stage   fine_stage   w0={fine_w0} w1={fine_w1} ...
    ncoarse vdd vss inp  inn  midp midn coarse pd            coarse_stage
    nfine   vdd vss midp midn outp outn fine0 fine1 fine2 pd fine_stage
    .control
    pre_osdi build/model/coarse_stage.osdi
    pre_osdi build/model/fine_stage.osdi
    .endc

benches/model_cascade.sp is the complete deck, and tcl/model_deck.tcl writes
it. The model meets the gain row and the bandwidth row (model_bandwidth)
against the transistors, and its IM3 is about 3 dB better (design notes,
sections 21 and 23).

## 7. Tools

The following tools are needed.

| Tool        | Use                                                          |
|-------------|--------------------------------------------------------------|
| signoff     | the project's sign-off; only a last line of SIGNOFF PASS is signed off |
| ngspice 45  | every simulation, with the kit's OSDI models                 |
| IHP SG13G2  | the kit ihp-sg13g2 under $PDK_ROOT                           |
| OpenVAF     | compiles the Verilog-A stage models                          |
| Magic       | draws the fine division networks from the kit's generators   |
| netgen      | LVS of the drawn cells, run by signoff                       |
| KLayout     | DRC of the drawn cells (the kit's deck, run by signoff) and the layout pictures |
| tclsh 8.6   | trim search, nodesets, post scripts, model fit and tests (tcltest) |
| GNU make    | the targets above                                            |
| Python 3    | datasheet plots (doc/plots.py, with matplotlib) and results tables |

signoff is installed on the machine and is not part of the project.

## 8. Files

The sources are laid out as follows.

| Folder         | Contents                                                        |
|----------------|-----------------------------------------------------------------|
| spice/         | one hand-written subcircuit a leaf cell, the stage and top netlists |
| model/         | the Verilog-A models of the coarse and fine stages              |
| layout/        | the Magic script that draws both fine networks, and the picture script |
| benches/       | ngspice decks, the fixture, the trim search, the model bench and Tcl post scripts |
| tcl/           | the measurement library, the centroid check and the model fit   |
| tests/         | tcltest suite, its inputs in tests/cases/, the planted faults in tests/faults/ |
| signoff/       | sign-off configurations, the locked limits and the pending list |
| doc/           | datasheet, review findings, design notes, records and plots     |

## 9. Known weaknesses

The output offset at maximum gain is set by the division mismatch of the
stages. Its sigma over 30 samples at tt is 60.4 uA, several times the
signal of a 0.5 uA input, so the next stage must tolerate it or remove it. A
word change injects up to 129 fC of common-mode charge at ss_cold
(wordchange bench on the schematic, not run in the sign-off), mostly the
channel charge of the compensation-array switches. The unselected plates of
the compensation arrays float, which is why node A is clamped to VSS in
power-down (design notes, section 18).

The Verilog-A stage models match the gain of every word within 0.04 dB and
the bandwidth at maximum gain within 3 % at tt (23.90 against 24.63 MHz in
the sign-off of this revision), and the IM3 of the transistors within 3 dB.
Their DC transfer expands slightly where the transistors' is straight, and
the coarse change from 0/3 to 1/3 injects no common-mode charge where the
transistors give about 43 fC (Ascrel records on the stage models, sections
2 to 5, from `make records`). The records and the model at ss_cold, ss_hot
and ff_hot were made before the two-pole fit and have not been made again.

The noise stretch row is missed (5.51 to 6.08 pA/rtHz against 5). The
quieter input branch meets it at 3.71 to 4.30 pA/rtHz, but each of its
seven recorded attempts missed another row or lost the operating point at
a corner or in some of the 30 mismatch samples (design notes, sections 20,
25 and 29). Every operating point of the macro benches starts from the
nodesets of benches/nodesets.sp, from which Newton converges at every
corner without stepping (row convergence, design notes, section 28). A
bench that starts in power-down, and the transconductor and model stage
decks, which build their own levels, still fall back to stepping.
