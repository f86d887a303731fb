* Ascrel transconductor bench: fine CSC networks up to I_M
* ---------------------------------------------------------------------------
* transconductor.sp   DC sweep of the fine transconductors to I_M
* ---------------------------------------------------------------------------
* Each fine transconductor (P and N) is driven at its gate until its total
* current reaches I_M = 3 x 57.5 uA (trim 15), with the outputs held at the
* compliance edge that is worst for it (P at VDD - 1.3 V, N at 1.3 V). At
* I_M every saturated device's Vds - Vdsat is printed as the smallest margin,
* and O2/O3 at D = 6 is taken at the quiescent current.

.include ../spice/bias_generator.sp
.include ../spice/transconductor_p3.sp
.include ../spice/transconductor_n3.sp
.include fixture.sp

.param im    = 172.5u
.param vgp   = {vdd - 0.8}
.param vgn   = 0.8

* ---------------------------------------------------------------------------
* Supply, reference and bias
* ---------------------------------------------------------------------------
vdd     vdd   0     {vdd}
xref    iref  0     reference_fixture
vtrim   trim  0     {vdd}
vpd     pdd   0     0
vpdb    pdbd  0     {vdd}
xpt     trim  trimp pin_driver
xpp     pdd   pd    pin_driver
xpb     pdbd  pdb   pin_driver
xbias   vdd 0 iref trimp trimp trimp trimp pd pdb vbp1 vbp2 vbp3 vbn1 vbn2 vbn3
+       vcg vbn vbp vbpc ar vls vls bias_generator

* ---------------------------------------------------------------------------
* Devices under test, word D = 6
* ---------------------------------------------------------------------------
vhi     hi    0     {vdd}
vlo     lo    0     0
vgatep  gp    0     {vgp}
vgaten  gn    0     {vgn}
xtp     vdd 0 gp vbp1 vbp2 vbp3 o2p o3p lo hi hi lo hi lo transconductor_p3
xtn     vdd 0 gn vbn1 vbn2 vbn3 o2n o3n lo hi hi lo hi lo transconductor_n3
vo2p    o2p   0     {vdd - 1.3}
vo3p    o3p   0     {vdd - 1.3}
vo2n    o2n   0     1.3
vo3n    o3n   0     1.3

.control
set num_threads=1
option reltol=1e-4

* ---------------------------------------------------------------------------
* Gate voltages at I_M
* ---------------------------------------------------------------------------
dc vgatep 3.6 0.5 -0.005
let itp = i(vo2p) + i(vo3p)
meas dc vgp_im find v(gp) when itp=172.5e-6
set vgp_at_im = $&vgp_im
destroy all
dc vgaten 0 2.5 0.005
let itn = -(i(vo2n) + i(vo3n))
meas dc vgn_im find v(gn) when itn=172.5e-6
set vgn_at_im = $&vgn_im
destroy all

* ---------------------------------------------------------------------------
* Saturation margins at I_M
* ---------------------------------------------------------------------------
alter vgatep $vgp_at_im
alter vgaten $vgn_at_im
op
let margin = 10
foreach dev xm3a xm3b xma3 xm2a xm2b xq2 xm1a xm1b xq1 xm0a xm0b
  let mp = @n.xtp.{$dev}.nsg13_hv_pmos[vds] - @n.xtp.{$dev}.nsg13_hv_pmos[vdss]
  let mn = @n.xtn.{$dev}.nsg13_hv_nmos[vds] - @n.xtn.{$dev}.nsg13_hv_nmos[vdss]
  if mp < margin
    let margin = mp
  end
  if mn < margin
    let margin = mn
  end
end
let margin_mv = 1000 * margin
let itp_ua = 1e6 * (i(vo2p) + i(vo3p))
let itn_ua = -1e6 * (i(vo2n) + i(vo3n))
echo "sat_margin_min_mv = $&margin_mv"
echo "current_p_ua = $&itp_ua"
echo "current_n_ua = $&itn_ua"
destroy all

* ---------------------------------------------------------------------------
* Division ratio at D = 6, quiescent current
* ---------------------------------------------------------------------------
dc vgatep 3.6 0.5 -0.005
let itp = i(vo2p) + i(vo3p)
let rp = i(vo2p) / i(vo3p)
meas dc ratio_p find rp when itp=57.5e-6
set ratio_p_d6 = $&ratio_p
destroy all
dc vgaten 0 2.5 0.005
let itn = -(i(vo2n) + i(vo3n))
let rn = i(vo2n) / i(vo3n)
meas dc ratio_n find rn when itn=57.5e-6
echo "ratio_p_d6 = $ratio_p_d6"
echo "ratio_n_d6 = $&ratio_n"
.endc

.end
