* Ascrel stability bench: loop probes and their runs
* ---------------------------------------------------------------------------
* stability_loops.sp   Loop gain at every loop port pair
* ---------------------------------------------------------------------------
* The top level is built as in ascrel.sp, with a Tian double-injection probe
* in every loop port pair: the four follower loops (fb against x), the two
* common-mode loops (cmo against cmi) and the class-AB servo (servo_out
* against servo_in). Each probe is a 0 V source from the driving port (+) to
* the driven port (-) and a current source into the driving port, so the
* operating point is that of the closed circuit. Each loop is run over all
* 14 gain words, at the trim code that the including deck sets through
* trim_level (stability.sp at trim 15, stability_trim0.sp at trim 0), and
* written for stability.tcl.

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
.include nodesets_stability.sp

.param coarse_level = 0
.param fine0_level  = 0
.param fine1_level  = 0
.param fine2_level  = 0

* ---------------------------------------------------------------------------
* Supply, fixtures and pins
* ---------------------------------------------------------------------------
vdd     vdd     0   {vdd}
vhalf   half    0   {vdd/2}
xmid    half    mid bench_midpoint
xsource inp     inn mid 0 source_fixture
xload   outp    outn mid 0 load_fixture
xref    iref    0   reference_fixture
vcoarse coarse_d 0  {vdd*coarse_level}
vfine0  fine0_d  0  {vdd*fine0_level}
vfine1  fine1_d  0  {vdd*fine1_level}
vfine2  fine2_d  0  {vdd*fine2_level}
vtrim   trim_d   0  {vdd*trim_level}
vpd     pd_d     0  0
xpc     coarse_d coarse pin_driver
xpf0    fine0_d  fine0  pin_driver
xpf1    fine1_d  fine1  pin_driver
xpf2    fine2_d  fine2  pin_driver
xpt0    trim_d   trim0  pin_driver
xpt1    trim_d   trim1  pin_driver
xpt2    trim_d   trim2  pin_driver
xpt3    trim_d   trim3  pin_driver
xppd    pd_d     pd     pin_driver

* ---------------------------------------------------------------------------
* Top level with loop probes
* ---------------------------------------------------------------------------
xdec    vdd 0 coarse fine0 fine1 fine2 pd c cb f0 f0b f1 f1b f2 f2b pdi pdbi gain_decoder
xbias   vdd 0 iref trim0 trim1 trim2 trim3 pdi pdbi vbp1 vbp2 vbp3 vbn1 vbn2 vbn3
+       vcg vbn vbp vbpc ar nps vls pra prb hold holdb bias_generator
xcoarse vdd 0 inp inn midp midn npcp npcn npcc cmic c cb pdi pdbi
+       vbp1 vbp2 vbn1 vbn2 vcg vbn vbp vbpc vls ar pra prb hold holdb coarse_stage
xfine   vdd 0 midp midn outp outn npfp npfn npfc cmif f0 f0b f1 f1b f2 f2b pdi pdbi
+       vbp1 vbp2 vbp3 vbn1 vbn2 vbn3 vcg vbn vbp vbpc vls ar pra prb hold holdb fine_stage
cwmp    midp 0 50f
cwmn    midn 0 50f

vpcp    npcp      inp   dc 0 ac 0
ipcp    0         npcp  dc 0 ac 0
vpcn    npcn      inn   dc 0 ac 0
ipcn    0         npcn  dc 0 ac 0
vpfp    npfp      midp  dc 0 ac 0
ipfp    0         npfp  dc 0 ac 0
vpfn    npfn      midn  dc 0 ac 0
ipfn    0         npfn  dc 0 ac 0
vpcc    npcc      cmic  dc 0 ac 0
ipcc    0         npcc  dc 0 ac 0
vpfc    npfc      cmif  dc 0 ac 0
ipfc    0         npfc  dc 0 ac 0
vps     nps       vls   dc 0 ac 0
ips     0         nps   dc 0 ac 0

.control
set num_threads=1
option reltol=1e-4

* trim code of the including deck
let trim_pin = @vtrim[dc]
if trim_pin > 0
  set trim = 1
else
  set trim = 0
end

* ---------------------------------------------------------------------------
* Tian double injection over every loop and word
* ---------------------------------------------------------------------------
* Every loop is run at all 14 gain words, with the other stage's word swept
* too, because a stage's load is the next stage's input and moves its loops.
* Groups 1 and 2 are the coarse and fine follower loops, probed in both halves
* at once with opposite signs, so only the differential mode is excited and
* the common-mode loop does not hold node A. Groups 3 and 4 are the coarse
* and fine common-mode loops, group 5 the servo. The driving node of probe L
* is nL. Groups 6 and 7 probe the same follower loops in phase, the common
* mode of the followers with the cmfb loop closed, and write their files as
* loop pccm and pfcm.
foreach coarse 0 1
  foreach fine 0 1 2 3 4 5 6
    let bit0 = $fine % 2
    let bit1 = floor($fine / 2) % 2
    let bit2 = floor($fine / 4) % 2
    alterparam coarse_level = $coarse
    alterparam fine0_level  = $&bit0
    alterparam fine1_level  = $&bit1
    alterparam fine2_level  = $&bit2
    reset
    foreach group 1 2 3 4 5 6 7
      if $group = 1
        set loop = pc
        set tag = pc
      end
      if $group = 2
        set loop = pf
        set tag = pf
      end
      if $group = 3
        set loop = pcc
        set tag = pcc
      end
      if $group = 4
        set loop = pfc
        set tag = pfc
      end
      if $group = 5
        set loop = ps
        set tag = ps
      end
      if $group = 6
        set loop = pc
        set tag = pccm
      end
      if $group = 7
        set loop = pf
        set tag = pfcm
      end
      foreach run 1 2
        let vac = ($run = 1)
        let iac = ($run = 2)
        if $group < 3
          alter @v{$loop}p[acmag] = $&vac
          alter @i{$loop}p[acmag] = $&iac
          alter @v{$loop}n[acmag] = $&vac
          alter @i{$loop}n[acmag] = $&iac
          alter @v{$loop}n[acphase] = 180
          alter @i{$loop}n[acphase] = 180
          ac dec 20 10 3e9
          let node  = (v(n{$loop}p) - v(n{$loop}n)) / 2
          let probe = (i(v{$loop}p) - i(v{$loop}n)) / 2
        end
        if $group > 5
          alter @v{$loop}p[acmag] = $&vac
          alter @i{$loop}p[acmag] = $&iac
          alter @v{$loop}n[acmag] = $&vac
          alter @i{$loop}n[acmag] = $&iac
          alter @v{$loop}n[acphase] = 0
          alter @i{$loop}n[acphase] = 0
          ac dec 20 10 3e9
          let node  = (v(n{$loop}p) + v(n{$loop}n)) / 2
          let probe = (i(v{$loop}p) + i(v{$loop}n)) / 2
        end
        if $group > 2 & $group < 6
          alter @v{$loop}[acmag] = $&vac
          alter @i{$loop}[acmag] = $&iac
          ac dec 20 10 3e9
          let node  = v(n{$loop})
          let probe = i(v{$loop})
        end
        let vx_re = real(node)
        let vx_im = imag(node)
        let ip_re = real(probe)
        let ip_im = imag(probe)
        wrdata loop_{$tag}_c{$coarse}_f{$fine}_t{$trim}_r{$run}.txt vx_re vx_im ip_re ip_im
        destroy
      end
      if $group < 3 | $group > 5
        alter @v{$loop}p[acmag] = 0
        alter @i{$loop}p[acmag] = 0
        alter @v{$loop}n[acmag] = 0
        alter @i{$loop}n[acmag] = 0
      else
        alter @v{$loop}[acmag] = 0
        alter @i{$loop}[acmag] = 0
      end
    end
  end
end
.endc
