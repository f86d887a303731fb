* Ascrel gain word sweep
* ---------------------------------------------------------------------------
* sweep.sp   1 MHz tone through all sixteen gain words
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

.param hold = 3.2u
.param settle = 1.1u
.csparam hold = {hold}
.csparam settle = {settle}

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

* Word k = 8 coarse + fine is held from k hold to (k + 1) hold.
vcoarse  dcoarse  0        pulse(0 {vdd} {8*hold} 1n 1n {8*hold-1n} {16*hold})
vfine0   dfine0   0        pulse(0 {vdd} {hold}   1n 1n {hold-1n}   {2*hold})
vfine1   dfine1   0        pulse(0 {vdd} {2*hold} 1n 1n {2*hold-1n} {4*hold})
vfine2   dfine2   0        pulse(0 {vdd} {4*hold} 1n 1n {4*hold-1n} {8*hold})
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
.control
set num_threads=1
option method=gear reltol=1e-4
save v.xload.vsensep#branch v.xload.vsensen#branch @isigp[current] @isign[current]
let stop_time = 16 * hold
tran 1n $&stop_time 0 5n
let out_diff = i(v.xload.vsensep) - i(v.xload.vsensen)
let in_diff = @isigp[current] - @isign[current]
wrdata sweep_out.txt out_diff in_diff

* measurement window start, by word
setplot new
let code = vector(16)
let window_start = code * hold + settle
setscale code
wrdata sweep_windows.txt window_start
.endc

.end
