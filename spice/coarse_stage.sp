* ---------------------------------------------------------------------------
* coarse_stage.sp   Coarse stage, 0 or 16.9 dB
* ---------------------------------------------------------------------------
* Each half inverts, and the halves cross to the outputs, so the stage is
* non-inverting. The loops are open at the ports: inp against fbp, inn against
* fbn, and cmo against cmi. The level above joins each pair.
* Wire loads: 0.2 fF/um of Metal2 over the lengths of a 200 x 150 um floor
* plan sketch of one stage (node A and X 100 um, outputs 150 um).

.subckt coarse_stage vdd vss inp inn outp outn fbp fbn cmo cmi c cb pd pdb
+ vbp1 vbp2 vbn1 vbn2 vcg vbn vbp vbpc vls ar pra prb hold holdb

* ---------------------------------------------------------------------------
* Half P, input inp, output outn
* ---------------------------------------------------------------------------
xfolp vdd vss inp ap bp vcg vbn vbp vbpc vls cmi pd pra prb hold holdb current_follower branch=5
+     supply_side=8.457u
xtpp  vdd vss ap vbp1 vbp2 outn fbp c cb transconductor_p2
xtnp  vdd vss bp vbn1 vbn2 outn fbp c cb transconductor_n2
xcapp ap  vss cb comp_array2

* ---------------------------------------------------------------------------
* Half N, input inn, output outp
* ---------------------------------------------------------------------------
xfoln vdd vss inn an bn vcg vbn vbp vbpc vls cmi pd pra prb hold holdb current_follower branch=5
+     supply_side=8.457u
xtpn  vdd vss an vbp1 vbp2 outp fbn c cb transconductor_p2
xtnn  vdd vss bn vbn1 vbn2 outp fbn c cb transconductor_n2
xcapn an  vss cb comp_array2

* ---------------------------------------------------------------------------
* Common-mode feedback
* ---------------------------------------------------------------------------
xcm   vdd vss ap an ar cmo vbn vbpc pdb holdb cmfb

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
cwap  ap   vss 20f
cwan  an   vss 20f
cwbp  bp   vss 10f
cwbn  bn   vss 10f
cwxp  inp  vss 20f
cwxn  inn  vss 20f
cwfp  fbp  vss 20f
cwfn  fbn  vss 20f
cwop  outp vss 30f
cwon  outn vss 30f
cwcm  cmi  vss 10f

.ends coarse_stage
