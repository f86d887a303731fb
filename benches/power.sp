* Ascrel supply power and power-down current
* ---------------------------------------------------------------------------
* power.sp   Active power and power-down supply current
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
vtrim0   dtrim0   0        dc {vdd}
vtrim1   dtrim1   0        dc {vdd}
vtrim2   dtrim2   0        dc {vdd}
vtrim3   dtrim3   0        dc {vdd}
vpd      dpd      0        dc 0 pwl(0 0 1 0)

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
* Analysis
* ---------------------------------------------------------------------------
* The bench reference current is pushed into IREF from VSS, so it never
* passes through the VDD source and is left out by construction.
.control
set num_threads=1
option method=gear reltol=1e-4
save vdd#branch v.xdut.xfine.vtpp2#branch v.xdut.xfine.vtpp3#branch
save v.xdut.xfine.vtpn2#branch v.xdut.xfine.vtpn3#branch

* active, no signal
tran 2n 5u
meas tran active_current avg i(vdd) from=3u to=5u > power_meas.log
let active_mw = -1e3 * supply * active_current
echo "active_mw = $&active_mw"

* quiescent current of each half, at the same settled state
* The fine halves are read at the sense sources, because their networks are
* drawn and keep no device names.
op
let iq_coarse_p = @n.xdut.xcoarse.xtpp.xm2a.nsg13_hv_pmos[ids] + @n.xdut.xcoarse.xtpp.xm2b.nsg13_hv_pmos[ids]
let iq_coarse_n = @n.xdut.xcoarse.xtpn.xm2a.nsg13_hv_pmos[ids] + @n.xdut.xcoarse.xtpn.xm2b.nsg13_hv_pmos[ids]
let iq_fine_p   = i(v.xdut.xfine.vtpp2) + i(v.xdut.xfine.vtpp3)
let iq_fine_n   = i(v.xdut.xfine.vtpn2) + i(v.xdut.xfine.vtpn3)
echo "$&iq_coarse_p $&iq_coarse_n $&iq_fine_p $&iq_fine_n" > quiescent.txt

* power-down, entered from the active state
* PD rises at 1 us of a second transient whose operating point is solved
* with PD low. An operating point solved with every bias line off does not
* converge at every supply (tt at 3.0 V failed).
alter vpd pwl = [ 0 0 1u 0 1.001u $&supply ]
tran 2n 5u
meas tran pd_current avg i(vdd) from=3u to=5u >> power_meas.log
let pd_current_ua = -1e6 * pd_current
echo "pd_current_ua = $&pd_current_ua"
.endc

.end
