* Ascrel behavioural model cascade
* ---------------------------------------------------------------------------
* model_cascade.sp   Stage models in cascade in the bench fixture
* ---------------------------------------------------------------------------
* Template filled by tcl/model_deck.tcl. OSDI models take their parameters
* on the model card only, so the fitted values go on the .model lines.

.include @HEADER@
.include @FIXTURE@
.include @PARAMS@

.csparam supply = {vdd}
.param tone = 0.25u

* ---------------------------------------------------------------------------
* Supply and fixture
* ---------------------------------------------------------------------------
vdd      vdd      0        dc {vdd}
vss      vss      0        dc 0
vhalf    half     0        dc {vdd/2}
xmid     half     mid      bench_midpoint
xsrc     inp      inn      mid      vss      source_fixture
xload    outp     outn     mid      vss      load_fixture

* ---------------------------------------------------------------------------
* Stage models
* ---------------------------------------------------------------------------
.model coarse_stage coarse_stage
+ wc={coarse_wc} gm_fb={coarse_gm_fb} ca0={coarse_ca0} cc1={coarse_cc1}
+ tx0={coarse_tx0} txc1={coarse_txc1} iq={coarse_iq} k3={coarse_k3}
+ vin={coarse_vin} gx={coarse_gx} gl0={coarse_gl0} glc1={coarse_glc1}
+ tl0={coarse_tl0} tlc1={coarse_tlc1}
+ vout={coarse_vout} rout={coarse_rout} icm={coarse_icm}
+ tau={coarse_tau} qinj={coarse_qinj} vsw={coarse_vsw}

.model fine_stage fine_stage
+ w0={fine_w0} w1={fine_w1} w2={fine_w2} gm_fb={fine_gm_fb} ca0={fine_ca0}
+ cf0={fine_cf0} cf1={fine_cf1} cf2={fine_cf2} tx0={fine_tx0}
+ txf0={fine_txf0} txf1={fine_txf1} txf2={fine_txf2} iq={fine_iq} k3={fine_k3}
+ vin={fine_vin} gx={fine_gx} gl0={fine_gl0} glf0={fine_glf0}
+ glf1={fine_glf1} glf2={fine_glf2} tl0={fine_tl0} tlf0={fine_tlf0}
+ tlf1={fine_tlf1} tlf2={fine_tlf2} vout={fine_vout} rout={fine_rout}
+ icm={fine_icm} tau={fine_tau} qinj={fine_qinj} vsw={fine_vsw}

ncoarse  vdd vss inp  inn  midp midn coarse pd             coarse_stage
nfine    vdd vss midp midn outp outn fine0 fine1 fine2 pd  fine_stage

* The wire loads of ascrel.sp between the stages are left out, because the
* coarse fit is taken at the fine stage's input, past them.

* ---------------------------------------------------------------------------
* Pins
* ---------------------------------------------------------------------------
* Each pin has a level source and, in series, a step source whose PWL the
* control section sets for word changes in a transient.
vcoarse  dcoarse  scoarse  dc 0
vfine0   dfine0   sfine0   dc 0
vfine1   dfine1   sfine1   dc 0
vfine2   dfine2   sfine2   dc 0
vpd      dpd      spd      dc 0

vscoarse scoarse  0        dc 0  pwl(0 0 1 0)
vsfine0  sfine0   0        dc 0  pwl(0 0 1 0)
vsfine1  sfine1   0        dc 0  pwl(0 0 1 0)
vsfine2  sfine2   0        dc 0  pwl(0 0 1 0)
vspd     spd      0        dc 0  pwl(0 0 1 0)

xpcoarse dcoarse  coarse   pin_driver
xpfine0  dfine0   fine0    pin_driver
xpfine1  dfine1   fine1    pin_driver
xpfine2  dfine2   fine2    pin_driver
xppd     dpd      pd       pin_driver

* ---------------------------------------------------------------------------
* Signal
* ---------------------------------------------------------------------------
* AC drive of 1 A differential, and two tones of the IM3 bench for
* transients.
isigp    vss      inp      dc 0  ac 0.5
isign    vss      inn      dc 0  ac 0.5 180
isig5p   vss      inp      dc 0  sin(0  {tone} 5meg)
isig5n   vss      inn      dc 0  sin(0 {-tone} 5meg)
isig6p   vss      inp      dc 0  sin(0  {tone} 6meg)
isig6n   vss      inn      dc 0  sin(0 {-tone} 6meg)

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
.control
pre_osdi @OSDI_COARSE@
pre_osdi @OSDI_FINE@
set num_threads=1
option reltol=1e-4
@CONTROL@
.endc

.end
