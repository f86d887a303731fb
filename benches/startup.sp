* Ascrel start-up from a supply ramp
* ---------------------------------------------------------------------------
* startup.sp   Gain settling after a supply ramp
* ---------------------------------------------------------------------------

.include ../spice/ascrel.sp
.include ../spice/coarse_stage.sp
.include ../spice/fine_stage.sp
.include ../spice/bias_generator.sp
.include ../spice/gain_decoder.sp
.include ../spice/current_follower.sp
.include ../spice/transconductor_p2.sp
.include ../spice/transconductor_n2.sp
.include ../spice/transconductor_p3.sp
.include ../spice/transconductor_n3.sp
.include ../spice/cmfb.sp
.include ../spice/comp_array2.sp
.include ../spice/comp_array3.sp
.include fixture.sp

* ---------------------------------------------------------------------------
* Supply and fixture
* ---------------------------------------------------------------------------
* The supply reaches 90 % at 0.9 us, the release time of the settling check.
vdd      vdd      0        pwl(0 0 1u {vdd})
vss      vss      0        dc 0
vhalf    half     0        pwl(0 0 1u {vdd/2})
xmid     half     mid      bench_midpoint
xsrc     inp      inn      mid      vss      source_fixture
xload    outp     outn     mid      vss      load_fixture
xref     iref     vss      reference_fixture

* ---------------------------------------------------------------------------
* Macro and pins
* ---------------------------------------------------------------------------
xdut     vdd vss inp inn outp outn iref coarse fine0 fine1 fine2
+        trim0 trim1 trim2 trim3 pd ascrel

* high pins follow the supply
ecoarse  dcoarse  0        vdd      0        1
vfine0   dfine0   0        dc 0
efine1   dfine1   0        vdd      0        1
efine2   dfine2   0        vdd      0        1
vtrim0   dtrim0   0        dc 0
vtrim1   dtrim1   0        dc 0
vtrim2   dtrim2   0        dc 0
vtrim3   dtrim3   0        dc 0
vpd      dpd      0        dc 0

xpcoarse dcoarse  coarse   pin_driver
xpfine0  dfine0   fine0    pin_driver
xpfine1  dfine1   fine1    pin_driver
xpfine2  dfine2   fine2    pin_driver
xptrim0  dtrim0   trim0    pin_driver
xptrim1  dtrim1   trim1    pin_driver
xptrim2  dtrim2   trim2    pin_driver
xptrim3  dtrim3   trim3    pin_driver
xppd     dpd      pd       pin_driver

* ---------------------------------------------------------------------------
* Signal
* ---------------------------------------------------------------------------
isigp    vss      inp      dc 0  sin(0  0.25u 10meg)
isign    vss      inn      dc 0  sin(0 -0.25u 10meg)

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
.control
set num_threads=1
option method=gear reltol=1e-4
save v.xload.vsensep#branch v.xload.vsensen#branch
* The record runs 5 us past the ramp, the start-up limit, plus the 1 us
* of final cycles that the settling check takes as the settled amplitude.
tran 1n 6u 0 1n
let out_diff = i(v.xload.vsensep) - i(v.xload.vsensen)
wrdata startup_out.txt out_diff
.endc

.end
