* ---------------------------------------------------------------------------
* ascrel.sp   Ascrel top level, loops closed
* ---------------------------------------------------------------------------
* Every loop port pair of the stages and the bias generator is joined here,
* by giving both ports one net. Stability benches build this level again
* with a loop probe in each pair.
* Wire loads: 0.2 fF/um of Metal2 on the 250 um run between the stages.

.subckt ascrel vdd vss inp inn outp outn iref coarse fine0 fine1 fine2
+ trim0 trim1 trim2 trim3 pd

* ---------------------------------------------------------------------------
* Decoder and bias
* ---------------------------------------------------------------------------
xdec    vdd vss coarse fine0 fine1 fine2 pd c cb f0 f0b f1 f1b f2 f2b pdi pdbi gain_decoder
xbias   vdd vss iref trim0 trim1 trim2 trim3 pdi pdbi vbp1 vbp2 vbp3 vbn1 vbn2 vbn3
+       vcg vbn vbp vbpc ar vls vls pra prb hold holdb bias_generator

* ---------------------------------------------------------------------------
* Stages
* ---------------------------------------------------------------------------
xcoarse vdd vss inp inn midp midn inp inn cmoc cmoc c cb pdi pdbi
+       vbp1 vbp2 vbn1 vbn2 vcg vbn vbp vbpc vls ar pra prb hold holdb coarse_stage
xfine   vdd vss midp midn outp outn midp midn cmof cmof f0 f0b f1 f1b f2 f2b pdi pdbi
+       vbp1 vbp2 vbp3 vbn1 vbn2 vbn3 vcg vbn vbp vbpc vls ar pra prb hold holdb fine_stage

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
cwmp    midp vss 50f
cwmn    midn vss 50f

.ends ascrel
