* Ascrel wake-up from power-down
* ---------------------------------------------------------------------------
* wakeup.sp   Gain and output common mode after power-down release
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
* Trim code and history
* ---------------------------------------------------------------------------
* history 0 starts from the power-down operating point and releases at 1 us.
* history 1 starts active with the tone running, enters power-down at 0.5 us
* and releases 2 us later.
.param trim    = 0
.param history = 0
.csparam release = {1u + 1.5u*history}
.csparam stop    = {3.5u + 1.5u*history}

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
vtrim0   dtrim0   0        dc {vdd*(trim - 2*floor(trim/2))}
vtrim1   dtrim1   0        dc {vdd*(floor(trim/2) - 2*floor(trim/4))}
vtrim2   dtrim2   0        dc {vdd*(floor(trim/4) - 2*floor(trim/8))}
vtrim3   dtrim3   0        dc {vdd*floor(trim/8)}
vpd      dpd      0        pwl(0 {vdd*(1 - history)} 0.5u {vdd*(1 - history)} 0.501u {vdd}
+        {1u + 1.5u*history} {vdd} {1.001u + 1.5u*history} 0)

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

* Every node is tied to ground through 1 TOhm so that the power-down
* operating point converges with the circuit off.
option rshunt=1e12
save v.xload.vsensep#branch v.xload.vsensen#branch outp outn vdd
* The record ends 2.5 us after release, which leaves 20 cycles after a
* 0.5 us settling for the final amplitude.
tran 1n $&stop 0 1n
let out_diff = i(v.xload.vsensep) - i(v.xload.vsensen)
let out_cm   = 0.5 * (i(v.xload.vsensep) + i(v.xload.vsensen))
let released = 0 * out_cm + release
wrdata wakeup_out.txt out_diff released
wrdata wakeup_cm.txt out_cm v(outp) v(outn) v(vdd)
.endc

.end
