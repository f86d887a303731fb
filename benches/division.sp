* Ascrel division bench: O2/O3 of the fine networks at every fine code
* ---------------------------------------------------------------------------
* division.sp   O2/O3 ratio of both fine networks at I_Q and I_M
* ---------------------------------------------------------------------------
* Both networks sit between the same fixtures, so one deck serves the
* configuration of either drawn cell; the other one is its schematic. The
* gates are swept, and each ratio is read where that network's total current
* crosses I_Q = 57.5 uA and I_M = 172.5 uA (trim 15).

.include ../spice/bias_generator.sp
.include ../spice/transconductor_p3.sp
.include ../spice/transconductor_n3.sp
.include fixture.sp

.csparam supply = {vdd}

* ---------------------------------------------------------------------------
* Supply, reference and bias at trim 15, PD low
* ---------------------------------------------------------------------------
vdd     vdd   0     {vdd}
vhalf   half  0     {vdd/2}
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
* Fine code pins
* ---------------------------------------------------------------------------
vd0     d0    0     0
vd0b    d0b   0     {vdd}
vd1     d1    0     0
vd1b    d1b   0     {vdd}
vd2     d2    0     0
vd2b    d2b   0     {vdd}

* ---------------------------------------------------------------------------
* Networks, outputs held at VDD/2 through 1 kOhm
* ---------------------------------------------------------------------------
* One sweep drives both gates, from fully on down to near threshold, so the
* first point of every sweep has no floating node.
vsweep  sweep 0     2.2
egp     vdd   gp    sweep 0  1
egn     gn    0     sweep 0  1
xp3     vdd 0 gp vbp1 vbp2 vbp3 o2p o3p d0 d0b d1 d1b d2 d2b transconductor_p3
xn3     vdd 0 gn vbn1 vbn2 vbn3 o2n o3n d0 d0b d1 d1b d2 d2b transconductor_n3

vo2p    o2p   r2p   0
vo3p    o3p   r3p   0
xr2p    r2p   half  0  rppd  w=2u  l=7.47u  b=0     $ 1 kOhm, as the load fixture
xr3p    r3p   half  0  rppd  w=2u  l=7.47u  b=0     $ 1 kOhm
vo2n    r2n   o2n   0
vo3n    r3n   o3n   0
xr2n    r2n   half  0  rppd  w=2u  l=7.47u  b=0     $ 1 kOhm
xr3n    r3n   half  0  rppd  w=2u  l=7.47u  b=0     $ 1 kOhm

.control
set num_threads=1
option reltol=1e-4
save i(vo2p) i(vo3p) i(vo2n) i(vo3n)

set codes = ( )
set p3q = ( )
set p3m = ( )
set n3q = ( )
set n3m = ( )
foreach code 0 1 2 3 4 5 6

  * code pins
  let drive = ($code % 2) * supply
  alter vd0 dc = $&drive
  let drive = supply - drive
  alter vd0b dc = $&drive
  let drive = (floor($code / 2) % 2) * supply
  alter vd1 dc = $&drive
  let drive = supply - drive
  alter vd1b dc = $&drive
  let drive = floor($code / 4) * supply
  alter vd2 dc = $&drive
  let drive = supply - drive
  alter vd2b dc = $&drive

  * both networks, gate drive falling
  dc vsweep 2.2 0.4 -0.002
  let total_p = i(vo2p) + i(vo3p)
  let ratio_p = i(vo2p) / i(vo3p)
  let total_n = i(vo2n) + i(vo3n)
  let ratio_n = i(vo2n) / i(vo3n)
  meas dc p_q find ratio_p when total_p=57.5e-6
  meas dc p_m find ratio_p when total_p=172.5e-6
  meas dc n_q find ratio_n when total_n=57.5e-6
  meas dc n_m find ratio_n when total_n=172.5e-6
  let p_q_db = db(p_q)
  let p_m_db = db(p_m)
  let n_q_db = db(n_q)
  let n_m_db = db(n_m)
  echo "p3_q_d{$code}_db = $&p_q_db"
  echo "p3_m_d{$code}_db = $&p_m_db"
  echo "n3_q_d{$code}_db = $&n_q_db"
  echo "n3_m_d{$code}_db = $&n_m_db"
  set p3q = ( $p3q "$&p_q_db" )
  set p3m = ( $p3m "$&p_m_db" )
  set n3q = ( $n3q "$&n_q_db" )
  set n3m = ( $n3m "$&n_m_db" )
  destroy all

  set codes = ( $codes $code )
end

* ---------------------------------------------------------------------------
* Ratio table for the post script
* ---------------------------------------------------------------------------
setplot new
let code = vector(7)
let p3_q = vector(7)
let p3_m = vector(7)
let n3_q = vector(7)
let n3_m = vector(7)
let k = 0
foreach value $codes
  let code[k] = $value
  let k = k + 1
end
let k = 0
foreach value $p3q
  let p3_q[k] = $value
  let k = k + 1
end
let k = 0
foreach value $p3m
  let p3_m[k] = $value
  let k = k + 1
end
let k = 0
foreach value $n3q
  let n3_q[k] = $value
  let k = k + 1
end
let k = 0
foreach value $n3m
  let n3_m[k] = $value
  let k = k + 1
end
setscale code
wrdata division_ratios.txt p3_q p3_m n3_q n3_m
.endc

.end
