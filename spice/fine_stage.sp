* ---------------------------------------------------------------------------
* fine_stage.sp   Fine stage, 0 to 16.9 dB in seven codes
* ---------------------------------------------------------------------------
* Each half inverts, and the halves cross to the outputs, so the stage is
* non-inverting. The loops are open at the ports: inp against fbp, inn against
* fbn, and cmo against cmi. The level above joins each pair.
* Wire loads: 0.2 fF/um of Metal2 over the lengths of a 200 x 150 um floor
* plan sketch of one stage (X 100 um). Nodes A and B and the outputs carry
* the extracted wiring of the drawn transconductors in place of an estimate.

.subckt fine_stage vdd vss inp inn outp outn fbp fbn cmo cmi f0 f0b f1 f1b f2 f2b pd pdb
+ vbp1 vbp2 vbp3 vbn1 vbn2 vbn3 vcg vbn vbp vbpc vls ar pra prb hold holdb

* ---------------------------------------------------------------------------
* Half P, input inp, output outn
* ---------------------------------------------------------------------------
xfolp vdd vss inp ap bp vcg vbn vbp vbpc vls cmi pd pra prb hold holdb current_follower branch=2
xtpp  vdd vss ap vbp1 vbp2 vbp3 outn fbp f0 f0b f1 f1b f2 f2b transconductor_p3
xtnp  vdd vss bp vbn1 vbn2 vbn3 outn fbp f0 f0b f1 f1b f2 f2b transconductor_n3
xcapp ap  vss f0b f1b f2b comp_array3

* ---------------------------------------------------------------------------
* Half N, input inn, output outp
* ---------------------------------------------------------------------------
xfoln vdd vss inn an bn vcg vbn vbp vbpc vls cmi pd pra prb hold holdb current_follower branch=2
xtpn  vdd vss an vbp1 vbp2 vbp3 outp fbn f0 f0b f1 f1b f2 f2b transconductor_p3
xtnn  vdd vss bn vbn1 vbn2 vbn3 outp fbn f0 f0b f1 f1b f2 f2b transconductor_n3
xcapn an  vss f0b f1b f2b comp_array3

* ---------------------------------------------------------------------------
* Common-mode feedback
* ---------------------------------------------------------------------------
xcm   vdd vss ap an ar cmo vbn vbpc pdb holdb cmfb

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
cwxp  inp  vss 20f
cwxn  inn  vss 20f
cwcm  cmi  vss 10f

.ends fine_stage
