* Ascrel fine gain steps
* ---------------------------------------------------------------------------
* steps.sp   Gain words, fine steps and output offset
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
isigp    vss      inp      dc 0  ac 0.5
isign    vss      inn      dc 0  ac 0.5 180

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
.control
set num_threads=1
save v.xload.vsensep#branch v.xload.vsensen#branch

* The operating point of each AC run is kept, so that the offset comes from
* the last word, maximum gain, without a run of its own.
option keepopinfo

* every gain word
set codes = ( )
set gains = ( )
foreach coarse 0 1
  foreach fine 0 1 2 3 4 5 6
    let drive = $coarse * supply
    alter vcoarse dc = $&drive
    let drive = ($fine % 2) * supply
    alter vfine0 dc = $&drive
    let drive = (floor($fine / 2) % 2) * supply
    alter vfine1 dc = $&drive
    let drive = floor($fine / 4) * supply
    alter vfine2 dc = $&drive
    ac lin 1 100k 100k
    let gain_db = db(i(v.xload.vsensep) - i(v.xload.vsensen))
    let code = 8 * $coarse + $fine
    set codes = ( $codes "$&code" )
    set gains = ( $gains "$&gain_db" )
  end
end

* offset at maximum gain, from the operating point of the last AC run
setplot previous
let offset_ua = 1e6 * (i(v.xload.vsensep) - i(v.xload.vsensen))
echo "offset_ua = $&offset_ua"

* word table
setplot new
let code = vector(14)
let gain_db = vector(14)
let k = 0
foreach value $codes
  let code[k] = $value
  let k = k + 1
end
let k = 0
foreach value $gains
  let gain_db[k] = $value
  let k = k + 1
end
setscale code
wrdata steps_words.txt gain_db
.endc

.end
