* ---------------------------------------------------------------------------
* model_stages.sp   Top level with bench-driven word lines and sensed stages
* ---------------------------------------------------------------------------
* Bench copy of ascrel.sp for the stage fits of the model bench. The decoder
* is left out and its lines c to f2b, pd and pdb are ports, so each stage's
* word is set without the decoding that the model does itself. 0 V sources
* sense the coarse input, the feedback lead of every half and the currents
* between the stages. The fine stage is the sensed copy of sensed.sp, whose
* network leads give its quiescent current. The stage and bias lines must
* follow ascrel.sp, and tests/model_fit.test compares them.
* Each source reads positive for current into the stage input, out of the
* coarse output and out of the feedback port.

.subckt ascrel_lines vdd vss inp inn outp outn iref trim0 trim1 trim2 trim3
+ c cb f0 f0b f1 f1b f2 f2b pd pdb

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------
xbias   vdd vss iref trim0 trim1 trim2 trim3 pd pdb vbp1 vbp2 vbp3 vbn1 vbn2 vbn3
+       vcg vbn vbp vbpc ar vls vls pra prb hold holdb bias_generator

* ---------------------------------------------------------------------------
* Stages
* ---------------------------------------------------------------------------
xcoarse vdd vss xcp xcn midp midn fcp fcn cmoc cmoc c cb pd pdb
+       vbp1 vbp2 vbn1 vbn2 vcg vbn vbp vbpc vls ar pra prb hold holdb coarse_stage
xfine   vdd vss xfp xfn outp outn ffp ffn cmof cmof f0 f0b f1 f1b f2 f2b pd pdb
+       vbp1 vbp2 vbp3 vbn1 vbn2 vbn3 vcg vbn vbp vbpc vls ar pra prb hold holdb fine_stage_sensed

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
cwmp    midp vss 50f
cwmn    midn vss 50f

* ---------------------------------------------------------------------------
* Sense sources
* ---------------------------------------------------------------------------
* The sources between the stages take an AC value for the output
* resistance run of the coarse stage (parameter acmid, 0 otherwise).
vcinp   inp  xcp  0
vcinn   inn  xcn  0
vcfbp   fcp  xcp  0
vcfbn   fcn  xcn  0
vmidp   midp xfp  dc 0 ac {acmid}
vmidn   midn xfn  dc 0 ac {-acmid}
vffbp   ffp  xfp  0
vffbn   ffn  xfn  0

.ends ascrel_lines
