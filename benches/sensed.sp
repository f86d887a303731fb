* ---------------------------------------------------------------------------
* sensed.sp   Fine stage and top level with sensed network leads
* ---------------------------------------------------------------------------
* These are bench copies of fine_stage.sp and ascrel.sp, with a 0 V source in
* the O2 and O3 lead of each fine division network. The networks are drawn,
* and their extracted netlists carry no schematic device names, so their
* currents are read here. Every other line must follow the two product
* netlists, and tests/sensed.test compares them.
* Each source reads positive for the current that the network delivers
* (P out of its leads, N into them).

* ---------------------------------------------------------------------------
* Fine stage
* ---------------------------------------------------------------------------
.subckt fine_stage_sensed vdd vss inp inn outp outn fbp fbn cmo cmi f0 f0b f1 f1b f2 f2b pd pdb
+ vbp1 vbp2 vbp3 vbn1 vbn2 vbn3 vcg vbn vbp vbpc vls ar pra prb hold holdb

* half P, input inp, output outn
xfolp vdd vss inp ap bp vcg vbn vbp vbpc vls cmi pd pra prb hold holdb current_follower branch=2
xtpp  vdd vss ap vbp1 vbp2 vbp3 tpp2 tpp3 f0 f0b f1 f1b f2 f2b transconductor_p3
xtnp  vdd vss bp vbn1 vbn2 vbn3 tnp2 tnp3 f0 f0b f1 f1b f2 f2b transconductor_n3
xcapp ap  vss f0b f1b f2b comp_array3

* half N, input inn, output outp
xfoln vdd vss inn an bn vcg vbn vbp vbpc vls cmi pd pra prb hold holdb current_follower branch=2
xtpn  vdd vss an vbp1 vbp2 vbp3 tpn2 tpn3 f0 f0b f1 f1b f2 f2b transconductor_p3
xtnn  vdd vss bn vbn1 vbn2 vbn3 tnn2 tnn3 f0 f0b f1 f1b f2 f2b transconductor_n3
xcapn an  vss f0b f1b f2b comp_array3

* common-mode feedback
xcm   vdd vss ap an ar cmo vbn vbpc pdb holdb cmfb

* wire loads
cwxp  inp  vss 20f
cwxn  inn  vss 20f
cwcm  cmi  vss 10f

* sense sources
vtpp2 tpp2 outn 0
vtpp3 tpp3 fbp  0
vtnp2 outn tnp2 0
vtnp3 fbp  tnp3 0
vtpn2 tpn2 outp 0
vtpn3 tpn3 fbn  0
vtnn2 outp tnn2 0
vtnn3 fbn  tnn3 0

.ends fine_stage_sensed

* ---------------------------------------------------------------------------
* Top level
* ---------------------------------------------------------------------------
.subckt ascrel_sensed vdd vss inp inn outp outn iref coarse fine0 fine1 fine2
+ trim0 trim1 trim2 trim3 pd

* decoder and bias
xdec    vdd vss coarse fine0 fine1 fine2 pd c cb f0 f0b f1 f1b f2 f2b pdi pdbi gain_decoder
xbias   vdd vss iref trim0 trim1 trim2 trim3 pdi pdbi vbp1 vbp2 vbp3 vbn1 vbn2 vbn3
+       vcg vbn vbp vbpc ar vls vls pra prb hold holdb bias_generator

* stages
xcoarse vdd vss inp inn midp midn inp inn cmoc cmoc c cb pdi pdbi
+       vbp1 vbp2 vbn1 vbn2 vcg vbn vbp vbpc vls ar pra prb hold holdb coarse_stage
xfine   vdd vss midp midn outp outn midp midn cmof cmof f0 f0b f1 f1b f2 f2b pdi pdbi
+       vbp1 vbp2 vbp3 vbn1 vbn2 vbn3 vcg vbn vbp vbpc vls ar pra prb hold holdb fine_stage_sensed

* wire loads
cwmp    midp vss 50f
cwmn    midn vss 50f

.ends ascrel_sensed
