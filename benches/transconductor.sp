* Ascrel transconductor bench: fine CSC networks up to I_M
* ---------------------------------------------------------------------------
* transconductor.sp   DC sweep of the fine transconductors to I_M
* ---------------------------------------------------------------------------
* Each fine transconductor (P and N) is driven at its gate until its total
* current reaches I_M = 3 x 57.5 uA (trim 15), with the outputs held at the
* compliance edge that is worst for it (P at VDD - 1.3 V, N at 1.3 V). At
* I_M every saturated device's Vds - Vdsat is printed as the smallest margin,
* and O2/O3 at D = 6 is taken at the quiescent current.
* The networks are drawn, and their extracted netlists keep only the net
* names, so the margins are read from bench replicas (see below).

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
+       vcg vbn vbp vbpc ar vls vls pra prb hold holdb bias_generator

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

* ---------------------------------------------------------------------------
* Saturation replicas
* ---------------------------------------------------------------------------
* Each replica is a kit device of the same size as one device of xtp or xtn,
* on copies of that device's node voltages, so its own vds and vdss are those
* of the device. The copies draw nothing from the networks. The list must
* follow transconductor_p3.sp and transconductor_n3.sp, bodies included.

* P node copies
ecpvdd  cp_vdd   0  vdd      0  1
ecpg    cp_g     0  gp       0  1
ecpb1   cp_vbp1  0  vbp1     0  1
ecpb2   cp_vbp2  0  vbp2     0  1
ecpb3   cp_vbp3  0  vbp3     0  1
ecpo2   cp_o2    0  o2p      0  1
ecpe3   cp_e3    0  xtp.e3   0  1
ecps2   cp_s2    0  xtp.s2   0  1
ecpe2a  cp_e2a   0  xtp.e2a  0  1
ecpe2   cp_e2    0  xtp.e2   0  1
ecps1   cp_s1    0  xtp.s1   0  1
ecpe1a  cp_e1a   0  xtp.e1a  0  1
ecpe1   cp_e1    0  xtp.e1   0  1
ecps0   cp_s0    0  xtp.s0   0  1
ecpe0   cp_e0    0  xtp.e0   0  1
ecpet   cp_et    0  xtp.et   0  1

* P replicas
xrpm3a  cp_e3   cp_g     cp_vdd  cp_vdd  sg13_hv_pmos w=32u l=0.4u ng=8
xrpm3b  cp_s2   cp_g     cp_vdd  cp_vdd  sg13_hv_pmos w=32u l=0.4u ng=8
xrpma3  cp_o2   cp_vbp1  cp_e3   cp_s2   sg13_hv_pmos w=64u l=0.4u ng=16
xrpm2a  cp_e2a  cp_vbp1  cp_s2   cp_s2   sg13_hv_pmos w=32u l=0.4u ng=8
xrpm2b  cp_s1   cp_vbp1  cp_s2   cp_s2   sg13_hv_pmos w=32u l=0.4u ng=8
xrpq2   cp_e2   cp_vbp2  cp_e2a  cp_s1   sg13_hv_pmos w=32u l=0.4u ng=8
xrpm1a  cp_e1a  cp_vbp2  cp_s1   cp_s1   sg13_hv_pmos w=16u l=0.4u ng=4
xrpm1b  cp_s0   cp_vbp2  cp_s1   cp_s1   sg13_hv_pmos w=16u l=0.4u ng=4
xrpq1   cp_e1   cp_vbp3  cp_e1a  cp_s0   sg13_hv_pmos w=16u l=0.4u ng=4
xrpm0a  cp_e0   cp_vbp3  cp_s0   cp_s0   sg13_hv_pmos w=8u  l=0.4u ng=2
xrpm0b  cp_et   cp_vbp3  cp_s0   cp_s0   sg13_hv_pmos w=8u  l=0.4u ng=2

* N node copies
ecng    cn_g     0  gn       0  1
ecnb1   cn_vbn1  0  vbn1     0  1
ecnb2   cn_vbn2  0  vbn2     0  1
ecnb3   cn_vbn3  0  vbn3     0  1
ecno2   cn_o2    0  o2n      0  1
ecne3   cn_e3    0  xtn.e3   0  1
ecnc3   cn_c3    0  xtn.c3   0  1
ecns2   cn_s2    0  xtn.s2   0  1
ecne2a  cn_e2a   0  xtn.e2a  0  1
ecne2   cn_e2    0  xtn.e2   0  1
ecns1   cn_s1    0  xtn.s1   0  1
ecne1a  cn_e1a   0  xtn.e1a  0  1
ecne1   cn_e1    0  xtn.e1   0  1
ecns0   cn_s0    0  xtn.s0   0  1
ecne0   cn_e0    0  xtn.e0   0  1
ecnet   cn_et    0  xtn.et   0  1

* N replicas
xrnm3a  cn_e3   cn_g     0       0       sg13_hv_nmos w=16u l=0.45u ng=4
xrnm3b  cn_s2   cn_g     0       0       sg13_hv_nmos w=16u l=0.45u ng=4
xrnma3  cn_c3   cn_vbn1  cn_e3   0       sg13_hv_nmos w=32u l=0.45u ng=8
xrnmc3  cn_o2   cn_vbn2  cn_c3   0       sg13_hv_nmos w=32u l=0.45u ng=8
xrnm2a  cn_e2a  cn_vbn1  cn_s2   0       sg13_hv_nmos w=16u l=0.45u ng=4
xrnm2b  cn_s1   cn_vbn1  cn_s2   0       sg13_hv_nmos w=16u l=0.45u ng=4
xrnq2   cn_e2   cn_vbn2  cn_e2a  0       sg13_hv_nmos w=16u l=0.45u ng=4
xrnm1a  cn_e1a  cn_vbn2  cn_s1   0       sg13_hv_nmos w=8u  l=0.45u ng=2
xrnm1b  cn_s0   cn_vbn2  cn_s1   0       sg13_hv_nmos w=8u  l=0.45u ng=2
xrnq1   cn_e1   cn_vbn3  cn_e1a  0       sg13_hv_nmos w=8u  l=0.45u ng=2
xrnm0a  cn_e0   cn_vbn3  cn_s0   0       sg13_hv_nmos w=4u  l=0.45u ng=2
xrnm0b  cn_et   cn_vbn3  cn_s0   0       sg13_hv_nmos w=4u  l=0.45u ng=2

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
foreach dev m3a m3b ma3 m2a m2b q2 m1a m1b q1 m0a m0b
  let mp = @n.xrp{$dev}.nsg13_hv_pmos[vds] - @n.xrp{$dev}.nsg13_hv_pmos[vdss]
  let mn = @n.xrn{$dev}.nsg13_hv_nmos[vds] - @n.xrn{$dev}.nsg13_hv_nmos[vdss]
  if mp < margin
    let margin = mp
  end
  if mn < margin
    let margin = mn
  end
end
let mn = @n.xrnmc3.nsg13_hv_nmos[vds] - @n.xrnmc3.nsg13_hv_nmos[vdss]
if mn < margin
  let margin = mn
end
let itp_ua = 1e6 * (i(vo2p) + i(vo3p))
let itn_ua = -1e6 * (i(vo2n) + i(vo3n))

* replica check
* Every replica current must close the network's own current sums. A copied
* net that is missing from the extracted netlist would float the copy, and
* the margin is then voided.
let deviation = 0
let totals = 1e-6 * vector(2)
let totals[0] = 1e-6 * itp_ua
let totals[1] = 1e-6 * itn_ua
let k = 0
foreach side p n
  let total = totals[k]
  let k = k + 1
  let m3a = @n.xr{$side}m3a.nsg13_hv_{$side}mos[ids]
  let m3b = @n.xr{$side}m3b.nsg13_hv_{$side}mos[ids]
  let m2a = @n.xr{$side}m2a.nsg13_hv_{$side}mos[ids]
  let m2b = @n.xr{$side}m2b.nsg13_hv_{$side}mos[ids]
  let m1a = @n.xr{$side}m1a.nsg13_hv_{$side}mos[ids]
  let m1b = @n.xr{$side}m1b.nsg13_hv_{$side}mos[ids]
  let m0a = @n.xr{$side}m0a.nsg13_hv_{$side}mos[ids]
  let m0b = @n.xr{$side}m0b.nsg13_hv_{$side}mos[ids]
  let ma3 = @n.xr{$side}ma3.nsg13_hv_{$side}mos[ids]
  let q2  = @n.xr{$side}q2.nsg13_hv_{$side}mos[ids]
  let q1  = @n.xr{$side}q1.nsg13_hv_{$side}mos[ids]
  let sums = vector(7)
  let sums[0] = abs(m3a + m3b - total) / total
  let sums[1] = abs(ma3 - m3a) / m3a
  let sums[2] = abs(m2a + m2b - m3b) / m3b
  let sums[3] = abs(q2 - m2a) / m2a
  let sums[4] = abs(m1a + m1b - m2b) / m2b
  let sums[5] = abs(q1 - m1a) / m1a
  let sums[6] = abs(m0a + m0b - m1b) / m1b
  if maximum(sums) > deviation
    let deviation = maximum(sums)
  end
end
let mc3 = @n.xrnmc3.nsg13_hv_nmos[ids]
let ma3 = @n.xrnma3.nsg13_hv_nmos[ids]
if abs(mc3 - ma3) / ma3 > deviation
  let deviation = abs(mc3 - ma3) / ma3
end
let replica_error_pct = 100 * deviation
echo "replica_error_pct = $&replica_error_pct"
if replica_error_pct > 1
  let margin = -1
end
let margin_mv = 1000 * margin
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
