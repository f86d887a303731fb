* ---------------------------------------------------------------------------
* cmfb.sp   Differential-pair common-mode feedback of one stage
* ---------------------------------------------------------------------------
* Two pairs compare A+ and A- with the class-AB replica node ar, where the P
* and N input pairs carry equal current. The output cmo sets the input-branch
* sources of both halves, so the stage's common-mode output current is held
* at zero whatever the load. cmo holds the loop's dominant pole.

.subckt cmfb vdd vss ap an ar cmo vbn vbpc pdb holdb

* ---------------------------------------------------------------------------
* Sense pairs
* ---------------------------------------------------------------------------
xm13  np   ap   t1   vss  sg13_hv_nmos w=16u  l=2u   ng=2 $ 5 uA each at 0.1 V overdrive, long L for output resistance
xm14  nq   ar   t1   vss  sg13_hv_nmos w=16u  l=2u   ng=2 $ twin of xm13
xm15  np   an   t2   vss  sg13_hv_nmos w=16u  l=2u   ng=2 $ twin of xm13
xm16  nq   ar   t2   vss  sg13_hv_nmos w=16u  l=2u   ng=2 $ twin of xm13
xm17  t1   vbn  vss  vss  sg13_hv_nmos w=4.4u l=2u        $ 10 uA tail, one bias unit
xm18  t2   vbn  vss  vss  sg13_hv_nmos w=4.4u l=2u        $ 10 uA tail, one bias unit

* ---------------------------------------------------------------------------
* Pair cascodes
* ---------------------------------------------------------------------------
xmp   p    vcas np   vss  sg13_hv_nmos w=32u  l=0.5u ng=4 $ twin of xmq, so both pair sides see one drain voltage
xmq   cmo  vcas nq   vss  sg13_hv_nmos w=32u  l=0.5u ng=4 $ output cascode, raises the loop gain above 40 dB
xrq   vdd  vcas vss  rppd w=0.5u l=294u b=0               $ 150 kOhm at 2 uA, 0.3 to 0.4 V below VDD, clear of both pairs' limits
xsq   vcas vbn  vss  vss  sg13_hv_nmos w=0.88u l=2u       $ a fifth of a 10 uA unit

* ---------------------------------------------------------------------------
* Cascoded mirror load
* ---------------------------------------------------------------------------
xm19  n19  p    vdd  vdd  sg13_hv_pmos w=16u  l=1u        $ diode through its cascode, the follower I_B source density
xm19c p    vbpc n19  vdd  sg13_hv_pmos w=16u  l=0.4u      $ cascode, the follower cascode density
xm20  n20  p    vdd  vdd  sg13_hv_pmos w=16u  l=1u        $ mirror, twin of xm19
xm20c cmo  vbpc n20  vdd  sg13_hv_pmos w=16u  l=0.4u      $ cascode, twin of xm19c

* ---------------------------------------------------------------------------
* Dominant pole and power-down
* ---------------------------------------------------------------------------
xcc   nz   vdd  cap_cmim w=36.5u l=36.5u                  $ 2 pF to VDD, since cmo is read as a PMOS gate-source voltage
xrz   cmo  nz   vss  rppd w=0.5u l=7.8u b=0              $ 4 kOhm, a zero near 20 MHz that lifts the trim 0 margin
xpd   cmo  pdb  vdd  vdd  sg13_hv_pmos w=0.5u l=1u        $ holds the I_B sources off

* ---------------------------------------------------------------------------
* Wake-up hold
* ---------------------------------------------------------------------------
* While the followers preset node A, cmo is tied to the load diode, which
* carries both tails over two devices and so sits at the vbp level. Left
* free, cmo ran to a rail during the hold and the pins left compliance for
* 17 ns at ss_cold after release.
xqc   cmo  holdb p   vdd  sg13_hv_pmos w=4u  l=0.4u        $ ties cmo to the load diode until release

.ends cmfb
