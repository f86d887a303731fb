* Ascrel two-tone intermodulation
* ---------------------------------------------------------------------------
* im3.sp   Two-tone third-order intermodulation at maximum gain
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
.include nodesets.sp

* ---------------------------------------------------------------------------
* Supply and fixture
* ---------------------------------------------------------------------------
vdd      vdd      0        dc {vdd}
vss      vss      0        dc 0
vhalf    half     0        dc {vdd/2}
xmid     half     mid      bench_midpoint
xsrc     inp      inn      mid      vss      source_fixture
xload    outp     outn     mid      vss      load_fixture
xref     iref     vss      reference_fixture

* ---------------------------------------------------------------------------
* Macro and pins
* ---------------------------------------------------------------------------
xdut     vdd vss inp inn outp outn iref coarse fine0 fine1 fine2
+        trim0 trim1 trim2 trim3 pd ascrel

vcoarse  dcoarse  0        dc {vdd}
vfine0   dfine0   0        dc 0
vfine1   dfine1   0        dc {vdd}
vfine2   dfine2   0        dc {vdd}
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
isig5p   vss      inp      dc 0  sin(0  0.25u 5meg)
isig5n   vss      inn      dc 0  sin(0 -0.25u 5meg)
isig6p   vss      inp      dc 0  sin(0  0.25u 6meg)
isig6n   vss      inn      dc 0  sin(0 -0.25u 6meg)

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
* 2 us of settling, then three periods of the 1 MHz tone spacing.
.control
set num_threads=1
option method=gear reltol=1e-4
save v.xload.vsensep#branch v.xload.vsensen#branch
tran 1n 5u 0 2n
let out_diff = i(v.xload.vsensep) - i(v.xload.vsensen)
wrdata im3_out.txt out_diff
.endc

.end
