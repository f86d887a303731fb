* Ascrel common-mode step at maximum gain
* ---------------------------------------------------------------------------
* cmstep.sp   Output common mode after an input common-mode step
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

.param trim_level = 1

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
vtrim    dtrim    0        dc {vdd*trim_level}
vpd      dpd      0        dc 0

xpcoarse dcoarse  coarse   pin_driver
xpfine0  dfine0   fine0    pin_driver
xpfine1  dfine1   fine1    pin_driver
xpfine2  dfine2   fine2    pin_driver
xptrim0  dtrim    trim0    pin_driver
xptrim1  dtrim    trim1    pin_driver
xptrim2  dtrim    trim2    pin_driver
xptrim3  dtrim    trim3    pin_driver
xppd     dpd      pd       pin_driver

* ---------------------------------------------------------------------------
* Common-mode step
* ---------------------------------------------------------------------------
* 2 uA into each input with 5 ns edges at 0.3 us, beside the source fixture
icmp     vss      inp      dc 0  pwl(0 0 0.3u 0 0.305u 2u)
icmn     vss      inn      dc 0  pwl(0 0 0.3u 0 0.305u 2u)

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
.control
set num_threads=1
option method=gear reltol=1e-4
save v.xload.vsensep#branch v.xload.vsensen#branch

foreach trim 1 0
  alterparam trim_level = $trim
  reset
  tran 0.5n 1.3u 0 0.5n
  let out_cm = 0.5 * (i(v.xload.vsensep) + i(v.xload.vsensen))
  wrdata cmstep_t{$trim}.txt out_cm
  destroy
end
.endc

.end
