* Ascrel gain word changes under a tone
* ---------------------------------------------------------------------------
* wordchange.sp   Output common-mode charge of each word change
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

.param start = 1.5u
.param gap   = 250n
.csparam start = {start}
.csparam gap   = {gap}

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
* Word sequence, one change every gap from start:
* 0, 14, 0, 8, 9, 10, 11, 12, 13, 14, 13, 12, 11, 10, 9, 8, 0
xdut     vdd vss inp inn outp outn iref coarse fine0 fine1 fine2
+        trim0 trim1 trim2 trim3 pd ascrel

vcoarse  dcoarse  0        pwl(0 0 {start} 0 {start+1n} {vdd} {start+1*gap} {vdd}
+        {start+1*gap+1n} 0 {start+2*gap} 0 {start+2*gap+1n} {vdd} {start+15*gap} {vdd}
+        {start+15*gap+1n} 0)
vfine0   dfine0   0        pwl(0 0 {start+3*gap} 0 {start+3*gap+1n} {vdd}
+        {start+4*gap} {vdd} {start+4*gap+1n} 0 {start+5*gap} 0 {start+5*gap+1n} {vdd}
+        {start+6*gap} {vdd} {start+6*gap+1n} 0 {start+7*gap} 0 {start+7*gap+1n} {vdd}
+        {start+8*gap} {vdd} {start+8*gap+1n} 0 {start+9*gap} 0 {start+9*gap+1n} {vdd}
+        {start+10*gap} {vdd} {start+10*gap+1n} 0 {start+11*gap} 0 {start+11*gap+1n} {vdd}
+        {start+12*gap} {vdd} {start+12*gap+1n} 0 {start+13*gap} 0 {start+13*gap+1n} {vdd}
+        {start+14*gap} {vdd} {start+14*gap+1n} 0)
vfine1   dfine1   0        pwl(0 0 {start} 0 {start+1n} {vdd} {start+1*gap} {vdd}
+        {start+1*gap+1n} 0 {start+4*gap} 0 {start+4*gap+1n} {vdd} {start+6*gap} {vdd}
+        {start+6*gap+1n} 0 {start+8*gap} 0 {start+8*gap+1n} {vdd} {start+9*gap} {vdd}
+        {start+9*gap+1n} 0 {start+11*gap} 0 {start+11*gap+1n} {vdd} {start+13*gap} {vdd}
+        {start+13*gap+1n} 0)
vfine2   dfine2   0        pwl(0 0 {start} 0 {start+1n} {vdd} {start+1*gap} {vdd}
+        {start+1*gap+1n} 0 {start+6*gap} 0 {start+6*gap+1n} {vdd} {start+11*gap} {vdd}
+        {start+11*gap+1n} 0)
vtrim0   dtrim0   0        dc 0
vtrim1   dtrim1   0        dc 0
vtrim2   dtrim2   0        dc 0
vtrim3   dtrim3   0        dc {vdd}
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
isigp    vss      inp      dc 0  sin(0  0.25u 1meg)
isign    vss      inn      dc 0  sin(0 -0.25u 1meg)

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
* The step is held at 0.2 ns so that the 1 ns spikes are resolved.
.control
set num_threads=1
option method=gear reltol=1e-4
save v.xload.vsensep#branch v.xload.vsensen#branch
let stop_time = start + 17 * gap
tran 0.2n $&stop_time 0 0.2n
let out_cm = 0.5 * (i(v.xload.vsensep) + i(v.xload.vsensen))
wrdata wordchange_cm.txt out_cm

* change table
setplot new
let change = vector(16)
let edge = start + change * gap
setscale change
wrdata wordchange_edges.txt edge
.endc

.end
