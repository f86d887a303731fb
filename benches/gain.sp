* Ascrel small-signal gain over the gain words
* ---------------------------------------------------------------------------
* gain.sp   Small-signal gain over the fourteen gain words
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
.include sensed.sp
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
+        trim0 trim1 trim2 trim3 pd ascrel_sensed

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
* The division ratios are read in half P of each stage (instances xtpp and
* xtnp), for its P and its N network. The fine networks are drawn, so their
* ratios come from the sense sources of ascrel_sensed. The coarse networks
* stay schematic and are read from their devices.
.control
set num_threads=1
save v.xload.vsensep#branch v.xload.vsensen#branch
+    v.xdut.xfine.vtpp2#branch v.xdut.xfine.vtpp3#branch
+    v.xdut.xfine.vtnp2#branch v.xdut.xfine.vtnp3#branch

set codes = ( )
set gains = ( )
foreach coarse 0 1
  foreach fine 0 1 2 3 4 5 6

    * word pins
    let drive = $coarse * supply
    alter vcoarse dc = $&drive
    let drive = ($fine % 2) * supply
    alter vfine0 dc = $&drive
    let drive = (floor($fine / 2) % 2) * supply
    alter vfine1 dc = $&drive
    let drive = floor($fine / 4) * supply
    alter vfine2 dc = $&drive

    * gain at 100 kHz
    ac lin 1 100k 100k
    let gain_db = db(i(v.xload.vsensep) - i(v.xload.vsensen))
    echo "word_{$coarse}_{$fine}_db = $&gain_db"
    if $coarse = 1 & $fine = 6
      echo "max_db = $&gain_db"
    end
    let code = 8 * $coarse + $fine
    set codes = ( $codes "$&code" )
    set gains = ( $gains "$&gain_db" )
  end
end

* O2/O3 of each network at maximum gain
op
foreach side p n
  let o2 = @n.xdut.xcoarse.xt{$side}p.xma2.nsg13_hv_{$side}mos[ids] + @n.xdut.xcoarse.xt{$side}p.xs1h.nsg13_hv_{$side}mos[ids] + @n.xdut.xcoarse.xt{$side}p.xs0h.nsg13_hv_{$side}mos[ids]
  let o3 = @n.xdut.xcoarse.xt{$side}p.xs1l.nsg13_hv_{$side}mos[ids] + @n.xdut.xcoarse.xt{$side}p.xs0l.nsg13_hv_{$side}mos[ids] + @n.xdut.xcoarse.xt{$side}p.xst.nsg13_hv_{$side}mos[ids]
  let ratio = o2 / o3
  echo "coarse_ratio_{$side} = $&ratio"
  let ratio = i(v.xdut.xfine.vt{$side}p2) / i(v.xdut.xfine.vt{$side}p3)
  echo "fine_ratio_{$side} = $&ratio"
end

* word table for the gain law check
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
wrdata gain_words.txt gain_db
.endc

.end
