* Ascrel tone at minimum and maximum gain
* ---------------------------------------------------------------------------
* tone.sp   1 MHz tone at both gain ends, output common mode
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

.csparam supply = {vdd}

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

vcoarse  dcoarse  0        dc 0
vfine0   dfine0   0        dc 0
vfine1   dfine1   0        dc 0
vfine2   dfine2   0        dc 0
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
icmp     vss      inp      dc 0
icmn     vss      inn      dc 0

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
* Each run settles for 2 us and is measured over the two periods after it.
.control
set num_threads=1
option method=gear reltol=1e-4
save v.xload.vsensep#branch v.xload.vsensen#branch @isigp[current] @isign[current]

* minimum gain
tran 1n 4u 0 5n
let out_diff = i(v.xload.vsensep) - i(v.xload.vsensen)
let in_diff = @isigp[current] - @isign[current]
let out_cm = 0.5 * (i(v.xload.vsensep) + i(v.xload.vsensen))
wrdata tone_min.txt out_diff in_diff
meas tran cm_min avg out_cm from=2u to=4u > tone_meas.log
let cm_min_ua = 1e6 * cm_min
set cm_list = ( "$&cm_min_ua" )

* maximum gain
alter vcoarse dc = $&supply
alter vfine1 dc = $&supply
alter vfine2 dc = $&supply
tran 1n 4u 0 5n
let out_diff = i(v.xload.vsensep) - i(v.xload.vsensen)
let in_diff = @isigp[current] - @isign[current]
let out_cm = 0.5 * (i(v.xload.vsensep) + i(v.xload.vsensen))
wrdata tone_max.txt out_diff in_diff
meas tran cm_max avg out_cm from=2u to=4u >> tone_meas.log
let cm_max_ua = 1e6 * cm_max
set cm_list = ( $cm_list "$&cm_max_ua" )

* maximum gain, 1 uA common mode into each input
alter icmp dc = 1u
alter icmn dc = 1u
tran 1n 4u 0 5n
let out_cm = 0.5 * (i(v.xload.vsensep) + i(v.xload.vsensen))
meas tran cm_inject avg out_cm from=2u to=4u >> tone_meas.log
let cm_inject_out_ua = 1e6 * abs(cm_inject)
echo "cm_inject_out_ua = $&cm_inject_out_ua"

* common-mode table, by word
setplot new
let code = vector(2)
let code[1] = 14
let out_cm_ua = vector(2)
let k = 0
foreach value $cm_list
  let out_cm_ua[k] = $value
  let k = k + 1
end
setscale code
wrdata tone_cm.txt out_cm_ua
.endc

.end
