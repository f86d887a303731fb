* ---------------------------------------------------------------------------
* bias_generator.sp   Bias lines, class-AB replica servo and trim
* ---------------------------------------------------------------------------
* The 10 uA NMOS unit (4.4/2) mirrors the reference into every bias line.
* The P CSC lines come from law-sized diodes on the rail. The N CSC replicas
* each sit on a resistor ladder tap at the source potential of the level
* they bias, so they carry that level's body effect.
* The replica half sets the level-shifter current through the servo loop
* servo_out to servo_in, which the top level closes.

.subckt bias_generator vdd vss iref trim0 trim1 trim2 trim3 pd pdb
+ vbp1 vbp2 vbp3 vbn1 vbn2 vbn3 vcg vbn vbp vbpc ar servo_out servo_in
+ pra prb hold holdb

* ---------------------------------------------------------------------------
* Reference and power-down gating
* ---------------------------------------------------------------------------
xref  iref iref vss  vss  sg13_hv_nmos w=8.8u l=2u ng=2 $ two 10 uA units; IREF keeps flowing in power-down
xgate iref pdb  vbn  vss  sg13_hv_nmos w=1u   l=0.45u   $ passes the reference gate to the bias lines
xoff  vbn  pd   vss  vss  sg13_hv_nmos w=1u   l=0.45u   $ turns every mirror off in power-down

* ---------------------------------------------------------------------------
* PMOS reference
* ---------------------------------------------------------------------------
xnpr  vbp  vbn  vss  vss  sg13_hv_nmos w=4.4u l=2u      $ one 10 uA unit
xppr  vbp  vbp  vdd  vdd  sg13_hv_pmos w=16u  l=1u      $ 10 uA diode, the follower source density
xpup  vbp  pdb  vdd  vdd  sg13_hv_pmos w=0.5u l=1u      $ power-down pull-up

* ---------------------------------------------------------------------------
* Cascode bias of the I_B sources
* ---------------------------------------------------------------------------
xrbc  vdd  tpc  vss  rppd w=0.5u l=68.6u b=0            $ 35 kOhm, 0.35 V across the I_B source at 10 uA
xdpc  vbpc vbpc tpc  vdd  sg13_hv_pmos w=16u  l=0.4u    $ replica of one cascode finger
xnpc  vbpc vbn  vss  vss  sg13_hv_nmos w=4.4u l=2u      $ one 10 uA unit
xppc  vbpc pdb  vdd  vdd  sg13_hv_pmos w=0.5u l=1u      $ power-down pull-up

* ---------------------------------------------------------------------------
* Law-sized P diodes from the rail
* ---------------------------------------------------------------------------
* Diode i carries 20 uA and is sized (W/L)_i = 4a/(i+1)^2 with a = 4 at
* L = 0.4 um, so its overdrive is (i+1) times that of a 6.4/0.4 unit at
* 20 uA. That unit runs at 2.5 times the density of the P CSC levels at
* I_M: at their own density the driven pair was left 44 mV short of
* saturation at ss_cold, and at 3.5 times the lowest level ran out of room
* at ss_hot. Each P level sits in a well tied to its own source, so the law
* needs no body-effect term.
xdp1  vbp1 vbp1 vdd  vdd  sg13_hv_pmos w=1.6u  l=0.4u   $ i = 1, (W/L) = a, two unit overdrives
xdp2  vbp2 vbp2 vdd  vdd  sg13_hv_pmos w=0.71u l=0.4u   $ i = 2, (W/L) = 4a/9, three unit overdrives
xdp3  vbp3 vbp3 vdd  vdd  sg13_hv_pmos w=0.4u  l=0.4u   $ i = 3, (W/L) = a/4, four unit overdrives
xsp1  vbp1 vbn  vss  vss  sg13_hv_nmos w=8.8u l=2u ng=2 $ two 10 uA units
xsp2  vbp2 vbn  vss  vss  sg13_hv_nmos w=8.8u l=2u ng=2 $ two 10 uA units
xsp3  vbp3 vbn  vss  vss  sg13_hv_nmos w=8.8u l=2u ng=2 $ two 10 uA units
xup1  vbp1 pdb  vdd  vdd  sg13_hv_pmos w=0.5u l=1u      $ power-down pull-up
xup2  vbp2 pdb  vdd  vdd  sg13_hv_pmos w=0.5u l=1u      $ power-down pull-up
xup3  vbp3 pdb  vdd  vdd  sg13_hv_pmos w=0.5u l=1u      $ power-down pull-up

* vbp1 gates the level below the driven pair in all four P networks, whose
* sources move together in common mode and pull the line through their
* gate capacitance. The line then returns that signal into every network,
* which closes a second path around the coarse follower's common mode
* through the fine stage. Decouple the line to VDD, so that it holds each
* P level's gate-source voltage.
xcp1  vbp1 vdd  cap_cmim w=25.8u l=25.8u                $ 1 pF; 2 pF adds under 1 deg of margin at ff_hot

* ---------------------------------------------------------------------------
* Stacked N CSC replicas
* ---------------------------------------------------------------------------
xrn1  tn1  vss  vss  rppd w=0.5u l=42.9u b=0            $ 22 kOhm at 15 uA, so the driven N pair keeps 50 mV with fast resistors at ss_hot
xrn2  tn2  tn1  vss  rppd w=0.5u l=58.8u b=0            $ 30 kOhm at 10 uA
xrn3  tn3  tn2  vss  rppd w=0.5u l=105.8u b=0           $ 54 kOhm at 5 uA, gives back the 30 mV that xrn1 took from level 0
xdn1  vbn1 vbn1 tn1  vss  sg13_hv_nmos w=2u l=0.45u     $ 5 uA at 2.5 uA/um, the N CSC density at I_M
xdn2  vbn2 vbn2 tn2  vss  sg13_hv_nmos w=2u l=0.45u     $ as xdn1
xdn3  vbn3 vbn3 tn3  vss  sg13_hv_nmos w=2u l=0.45u     $ as xdn1
xsn1  vbn1 vbp  vdd  vdd  sg13_hv_pmos w=8u l=1u        $ half a 10 uA unit
xsn2  vbn2 vbp  vdd  vdd  sg13_hv_pmos w=8u l=1u        $ half a 10 uA unit
xsn3  vbn3 vbp  vdd  vdd  sg13_hv_pmos w=8u l=1u        $ half a 10 uA unit
xdo1  vbn1 pd   vss  vss  sg13_hv_nmos w=0.5u l=1u      $ power-down pull-down
xdo2  vbn2 pd   vss  vss  sg13_hv_nmos w=0.5u l=1u      $ power-down pull-down
xdo3  vbn3 pd   vss  vss  sg13_hv_nmos w=0.5u l=1u      $ power-down pull-down

* ---------------------------------------------------------------------------
* Common-gate bias at VDD/2
* ---------------------------------------------------------------------------
* The replica's source sits on the divider tap, and the sink below returns
* its 20 uA, so the tap stays at VDD/2 and vcg is VDD/2 plus one VGS. All
* four common gates hang on vcg, so the line is decoupled: without it the
* X nodes move it in common mode, and a start-up at ss_cold ended in a
* rail-to-rail oscillation near 40 MHz.
xpdt  vdd  pd   dtop vdd  sg13_hv_pmos w=4u l=0.4u      $ divider switch, off in power-down
xrd1  dtop vmid vss  rppd w=0.5u l=294u b=0             $ 150 kOhm
xrd2  vmid dbot vss  rppd w=0.5u l=294u b=0             $ 150 kOhm
xndb  dbot pdb  vss  vss  sg13_hv_nmos w=1.2u l=0.45u   $ divider switch, the on-resistance of xpdt
xm2r  vcg  vcg  vmid vss  sg13_hv_nmos w=24u l=0.45u ng=10 $ common-gate replica at 20 uA, the follower density
xscg  vcg  vbp  vdd  vdd  sg13_hv_pmos w=32u l=1u ng=2  $ two 10 uA units, charge the decoupled line in about 0.2 us
xrcg  vmid vbn  vss  vss  sg13_hv_nmos w=8.8u l=2u ng=2 $ two 10 uA units, return the replica current
xdcg  vcg  pd   vss  vss  sg13_hv_nmos w=0.5u l=1u      $ power-down pull-down
xccg  vcg  vss  cap_cmim w=25.8u l=25.8u                $ 1 pF, keeps the common gates still in common mode

* ---------------------------------------------------------------------------
* Class-AB replica half at 1/4 scale
* ---------------------------------------------------------------------------
* P pair, its level-1 cascode, the N level-1 cascode and the N pair in series,
* with the P pair diode-connected through its cascode, so the branch settles
* at the current that the shifted gates give to a real half.
xrpa  vrd  ar   vdd  vdd  sg13_hv_pmos w=16u l=0.4u ng=4  $ quarter of the driven P pair
xrpc  ar   vbp1 vrd  vrd  sg13_hv_pmos w=16u l=0.4u ng=4  $ quarter of the P CSC level 1, body on its source like the level
xrnc  ar   vbn1 vnd  vss  sg13_hv_nmos w=8u  l=0.45u ng=2 $ quarter of the N CSC level 1
xrna  vnd  br   vss  vss  sg13_hv_nmos w=8u  l=0.45u ng=2 $ quarter of the driven N pair
xr9   d9r  ar   n9r  vss  sg13_hv_nmos w=4u   l=0.45u     $ level-shifter follower, twin of the follower's
xr9s  d9r  pd   vdd  vdd  sg13_hv_pmos w=4u   l=0.4u      $ power-down switch, twin of the follower's
xrr9  n9r  br   vss  rppd w=0.5u l=98u b=0                $ 50 kOhm, twin of the follower's
xc9r  n9r  br   cap_cmim w=16.3u l=16.3u                  $ 0.4 pF bypass, twin of the follower's, so br follows ar as B follows A
xr10  br   servo_in vss vss sg13_hv_nmos w=4u l=2u        $ shifter sink, twin of the follower's
xpar  ar   pdb  vdd  vdd  sg13_hv_pmos w=0.5u l=1u        $ power-down pull-up

* ---------------------------------------------------------------------------
* Servo: replica current against the trimmed reference
* ---------------------------------------------------------------------------
xmpa  vmd  ar   vdd  vdd  sg13_hv_pmos w=16u l=0.4u ng=4  $ mirror of the replica P pair
xmpc  servo_out vbp1 vmd vmd sg13_hv_pmos w=16u l=0.4u ng=4 $ mirror of the replica cascode
xcs   servo_out nzs  cap_cmim w=51.6u l=51.6u              $ 4 pF, the servo's dominant pole, crossing at 10 to 15 MHz
xrzs  nzs  vss  vss  rppd w=0.5u l=7.8u b=0               $ 4 kOhm, a zero near 10 MHz against the pole of the shifter bypass
xsoff servo_out pd  vss  vss sg13_hv_nmos w=0.5u l=1u     $ power-down pull-down

* Trim DAC: (8 + T) units of 0.625 uA, a sixteenth of the bias unit each,
* so the replica carries (8 + T)/16 of I_Q/4 with I_Q = 40 uA at T = 8.
xdf   servo_out pdb   nf   vss sg13_hv_nmos w=2u l=0.45u      $ fixed eight units, on while powered
xuf   nf   vbn  vss  vss  sg13_hv_nmos w=8.8u l=8u ng=8       $ eight units of 1.1/8
xd0   servo_out trim0 nt0  vss sg13_hv_nmos w=2u l=0.45u      $ trim bit 0 switch
xu0   nt0  vbn  vss  vss  sg13_hv_nmos w=1.1u l=8u ng=1       $ one unit
xd1   servo_out trim1 nt1  vss sg13_hv_nmos w=2u l=0.45u      $ trim bit 1 switch
xu1   nt1  vbn  vss  vss  sg13_hv_nmos w=2.2u l=8u ng=2       $ two units
xd2   servo_out trim2 nt2  vss sg13_hv_nmos w=2u l=0.45u      $ trim bit 2 switch
xu2   nt2  vbn  vss  vss  sg13_hv_nmos w=4.4u l=8u ng=4       $ four units
xd3   servo_out trim3 nt3  vss sg13_hv_nmos w=2u l=0.45u      $ trim bit 3 switch
xu3   nt3  vbn  vss  vss  sg13_hv_nmos w=8.8u l=8u ng=8       $ eight units

* ---------------------------------------------------------------------------
* Wake-up preset levels
* ---------------------------------------------------------------------------
* pra is a diode copy of one real P pair, fed by a copy of the trim DAC at
* four times the servo's units, so it sits at ar at every trim code. prb is
* a copy of one real N pair, diode-connected and fed by a mirror of pra.
* Both come from vbn alone, so they are up long before the servo.
* The copy is turned off at its gates, which leave vbn one gate delay after
* the hold ends. Cutting its drains instead pulled vbn down through their
* overlap capacitance, and every bias line moved at release.
xap1  pra  pra  vdd  vdd  sg13_hv_pmos w=64u l=0.4u ng=16 $ one driven P pair, diode-connected
xaf   pra  dg   vss  vss  sg13_hv_nmos w=35.2u l=8u ng=8  $ eight units of 4.4/8, four times the servo DAC unit
xas0  pra  trim0 qa4 vss  sg13_hv_nmos w=2u  l=0.45u      $ trim bit 0 switch
xau0  qa4  dg   vss  vss  sg13_hv_nmos w=4.4u l=8u ng=1   $ one unit
xas1  pra  trim1 qa5 vss  sg13_hv_nmos w=2u  l=0.45u      $ trim bit 1 switch
xau1  qa5  dg   vss  vss  sg13_hv_nmos w=8.8u l=8u ng=2   $ two units
xas2  pra  trim2 qa6 vss  sg13_hv_nmos w=4u  l=0.45u      $ trim bit 2 switch
xau2  qa6  dg   vss  vss  sg13_hv_nmos w=17.6u l=8u ng=4  $ four units
xas3  pra  trim3 qa7 vss  sg13_hv_nmos w=8u  l=0.45u ng=2 $ trim bit 3 switch
xau3  qa7  dg   vss  vss  sg13_hv_nmos w=35.2u l=8u ng=8  $ eight units
xbp1  prb  pra  vdd  vdd  sg13_hv_pmos w=64u l=0.4u ng=16 $ mirror of xap1
xbn1  prb  prb  vss  vss  sg13_hv_nmos w=32u l=0.45u ng=8 $ one driven N pair, diode-connected
xdg   dg   hold vbn  vss  sg13_hv_nmos w=1u  l=0.45u      $ passes vbn to the copy during the hold
xdgo  dg   done vss  vss  sg13_hv_nmos w=1u  l=0.45u      $ holds the copy off after the hold
xpra  pra  hold vdd  vdd  sg13_hv_pmos w=0.5u l=1u        $ turns the mirror off after the hold
xprb  prb  done vss  vss  sg13_hv_nmos w=0.5u l=1u        $ defines prb after the hold

* ---------------------------------------------------------------------------
* Wake-up divider boost
* ---------------------------------------------------------------------------
* vcg settles through the 75 kOhm of the divider tap into its 1 pF, about
* 0.5 us at ss_cold, and X follows it. A 40 kOhm pair joins the tap during
* the hold so that vcg and X have settled at release. The switch widths keep
* the 3.3 ratio of xpdt to xndb, so the tap stays at VDD/2.
xbt1  bt1  pd   vdd  vdd  sg13_hv_pmos w=16u l=0.4u       $ off in power-down
xbt2  bt2  holdb bt1 vdd  sg13_hv_pmos w=16u l=0.4u       $ on during the hold
xrb1  bt2  vmid vss  rppd w=0.5u l=78.4u b=0              $ 40 kOhm
xrb2  vmid bt3  vss  rppd w=0.5u l=78.4u b=0              $ 40 kOhm
xbt3  bt3  hold bt4  vss  sg13_hv_nmos w=4.8u l=0.45u     $ on during the hold
xbt4  bt4  pdb  vss  vss  sg13_hv_nmos w=4.8u l=0.45u     $ off in power-down

* ---------------------------------------------------------------------------
* Wake-up hold timer
* ---------------------------------------------------------------------------
* The timer charges from a vbp unit, so the hold counts from the moment the
* slowest bias line is up rather than from the PD edge. A supply ramp starts
* with the timer empty and so also begins with a hold.
xtr   tm   pd   vss  vss  sg13_hv_nmos w=0.5u l=1u        $ empties the timer in power-down
xtc   tm   vss  cap_cmim w=16.3u l=16.3u                  $ 0.4 pF
xts   tm   vbp  vdd  vdd  sg13_hv_pmos w=4u   l=1u        $ quarter unit, about 0.25 us to the inverter threshold
xti1  tmb   tm   vss  vss  sg13_hv_nmos w=1u   l=0.45u    $ first inverter, sharpens the slow timer ramp
xti2  tmb   tm   vdd  vdd  sg13_hv_pmos w=2u   l=0.4u     $ first inverter
xti3  holdb tmb  vss  vss  sg13_hv_nmos w=2u   l=0.45u    $ drives every P hold switch
xti4  holdb tmb  vdd  vdd  sg13_hv_pmos w=4u   l=0.4u     $ drives every P hold switch
xti5  hold  holdb vss vss  sg13_hv_nmos w=2u   l=0.45u    $ drives every N hold switch
xti6  hold  holdb vdd vdd  sg13_hv_pmos w=4u   l=0.4u     $ drives every N hold switch
xti7  done  hold vss  vss  sg13_hv_nmos w=0.5u l=0.45u    $ one stage later, so the preset copy stops after every switch has opened
xti8  done  hold vdd  vdd  sg13_hv_pmos w=1u   l=0.4u     $ pull-up of the last inverter

.ends bias_generator
