* ---------------------------------------------------------------------------
* gain_decoder.sp   Gain word decoder with complementary output drivers
* ---------------------------------------------------------------------------

.subckt gain_decoder vdd vss coarse fine0 fine1 fine2 pd c cb f0 f0b f1 f1b f2 f2b pdo pdob

* ---------------------------------------------------------------------------
* Input gates
* ---------------------------------------------------------------------------

* coarse
Xcoarse_n   coarse_n  coarse    vss      vss  sg13_hv_nmos  w=1u   l=0.45u  ng=1  $ small: pin has a 1 kOhm driver
Xcoarse_p   coarse_n  coarse    vdd      vdd  sg13_hv_pmos  w=3u   l=0.40u  ng=1  $ 3x N: equal edges

* fine1 and fine2
Xfine1_n    fine1_n   fine1     vss      vss  sg13_hv_nmos  w=1u   l=0.45u  ng=1  $ small: pin has a 1 kOhm driver
Xfine1_p    fine1_n   fine1     vdd      vdd  sg13_hv_pmos  w=3u   l=0.40u  ng=1  $ 3x N: equal edges
Xfine2_n    fine2_n   fine2     vss      vss  sg13_hv_nmos  w=1u   l=0.45u  ng=1  $ small: pin has a 1 kOhm driver
Xfine2_p    fine2_n   fine2     vdd      vdd  sg13_hv_pmos  w=3u   l=0.40u  ng=1  $ 3x N: equal edges

* code 7 clamp
Xclamp_n1   clamp_n   fine1     clamp_s  vss  sg13_hv_nmos  w=2u   l=0.45u  ng=1  $ 2x: two in series
Xclamp_n2   clamp_s   fine2     vss      vss  sg13_hv_nmos  w=2u   l=0.45u  ng=1  $ 2x: two in series
Xclamp_p1   clamp_n   fine1     vdd      vdd  sg13_hv_pmos  w=3u   l=0.40u  ng=1  $ as inverter P
Xclamp_p2   clamp_n   fine2     vdd      vdd  sg13_hv_pmos  w=3u   l=0.40u  ng=1  $ as inverter P

* fine0 gated by the clamp
Xfine0_n1   fine0_n   fine0     fine0_s  vss  sg13_hv_nmos  w=2u   l=0.45u  ng=1  $ 2x: two in series
Xfine0_n2   fine0_s   clamp_n   vss      vss  sg13_hv_nmos  w=2u   l=0.45u  ng=1  $ 2x: two in series
Xfine0_p1   fine0_n   fine0     vdd      vdd  sg13_hv_pmos  w=3u   l=0.40u  ng=1  $ as inverter P
Xfine0_p2   fine0_n   clamp_n   vdd      vdd  sg13_hv_pmos  w=3u   l=0.40u  ng=1  $ as inverter P

* pd
Xpd_n       pd_n      pd        vss      vss  sg13_hv_nmos  w=1u   l=0.45u  ng=1  $ small: pin has a 1 kOhm driver
Xpd_p       pd_n      pd        vdd      vdd  sg13_hv_pmos  w=3u   l=0.40u  ng=1  $ 3x N: equal edges

* ---------------------------------------------------------------------------
* Complement generation
* ---------------------------------------------------------------------------

Xcoarse_tn  coarse_t  coarse_n  vss      vss  sg13_hv_nmos  w=1u   l=0.45u  ng=1  $ small: drives one driver gate
Xcoarse_tp  coarse_t  coarse_n  vdd      vdd  sg13_hv_pmos  w=3u   l=0.40u  ng=1  $ 3x N: equal edges
Xfine0_tn   fine0_t   fine0_n   vss      vss  sg13_hv_nmos  w=1u   l=0.45u  ng=1  $ small: drives one driver gate
Xfine0_tp   fine0_t   fine0_n   vdd      vdd  sg13_hv_pmos  w=3u   l=0.40u  ng=1  $ 3x N: equal edges
Xfine1_tn   fine1_t   fine1_n   vss      vss  sg13_hv_nmos  w=1u   l=0.45u  ng=1  $ small: drives one driver gate
Xfine1_tp   fine1_t   fine1_n   vdd      vdd  sg13_hv_pmos  w=3u   l=0.40u  ng=1  $ 3x N: equal edges
Xfine2_tn   fine2_t   fine2_n   vss      vss  sg13_hv_nmos  w=1u   l=0.45u  ng=1  $ small: drives one driver gate
Xfine2_tp   fine2_t   fine2_n   vdd      vdd  sg13_hv_pmos  w=3u   l=0.40u  ng=1  $ 3x N: equal edges
Xpd_tn      pd_t      pd_n      vss      vss  sg13_hv_nmos  w=2u   l=0.45u  ng=1  $ 2x: drives the 0.5 pF driver
Xpd_tp      pd_t      pd_n      vdd      vdd  sg13_hv_pmos  w=6u   l=0.40u  ng=1  $ 3x N: equal edges

* ---------------------------------------------------------------------------
* Output drivers
* ---------------------------------------------------------------------------

* 0.3 pF loads
Xc_n        c         coarse_n  vss      vss  sg13_hv_nmos  w=2u   l=0.45u  ng=2  $ 2 um: 1 ns fall into 0.3 pF at ss
Xc_p        c         coarse_n  vdd      vdd  sg13_hv_pmos  w=6u   l=0.40u  ng=2  $ 6 um: 1 ns rise into 0.3 pF at ss
Xcb_n       cb        coarse_t  vss      vss  sg13_hv_nmos  w=2u   l=0.45u  ng=2  $ 2 um: 1 ns fall into 0.3 pF at ss
Xcb_p       cb        coarse_t  vdd      vdd  sg13_hv_pmos  w=6u   l=0.40u  ng=2  $ 6 um: 1 ns rise into 0.3 pF at ss
Xf0_n       f0        fine0_n   vss      vss  sg13_hv_nmos  w=2u   l=0.45u  ng=2  $ 2 um: 1 ns fall into 0.3 pF at ss
Xf0_p       f0        fine0_n   vdd      vdd  sg13_hv_pmos  w=6u   l=0.40u  ng=2  $ 6 um: 1 ns rise into 0.3 pF at ss
Xf0b_n      f0b       fine0_t   vss      vss  sg13_hv_nmos  w=2u   l=0.45u  ng=2  $ 2 um: 1 ns fall into 0.3 pF at ss
Xf0b_p      f0b       fine0_t   vdd      vdd  sg13_hv_pmos  w=6u   l=0.40u  ng=2  $ 6 um: 1 ns rise into 0.3 pF at ss
Xf1_n       f1        fine1_n   vss      vss  sg13_hv_nmos  w=2u   l=0.45u  ng=2  $ 2 um: 1 ns fall into 0.3 pF at ss
Xf1_p       f1        fine1_n   vdd      vdd  sg13_hv_pmos  w=6u   l=0.40u  ng=2  $ 6 um: 1 ns rise into 0.3 pF at ss
Xf1b_n      f1b       fine1_t   vss      vss  sg13_hv_nmos  w=2u   l=0.45u  ng=2  $ 2 um: 1 ns fall into 0.3 pF at ss
Xf1b_p      f1b       fine1_t   vdd      vdd  sg13_hv_pmos  w=6u   l=0.40u  ng=2  $ 6 um: 1 ns rise into 0.3 pF at ss
Xf2_n       f2        fine2_n   vss      vss  sg13_hv_nmos  w=2u   l=0.45u  ng=2  $ 2 um: 1 ns fall into 0.3 pF at ss
Xf2_p       f2        fine2_n   vdd      vdd  sg13_hv_pmos  w=6u   l=0.40u  ng=2  $ 6 um: 1 ns rise into 0.3 pF at ss
Xf2b_n      f2b       fine2_t   vss      vss  sg13_hv_nmos  w=2u   l=0.45u  ng=2  $ 2 um: 1 ns fall into 0.3 pF at ss
Xf2b_p      f2b       fine2_t   vdd      vdd  sg13_hv_pmos  w=6u   l=0.40u  ng=2  $ 6 um: 1 ns rise into 0.3 pF at ss

* 0.5 pF loads
Xpdo_n      pdo       pd_n      vss      vss  sg13_hv_nmos  w=4u   l=0.45u  ng=2  $ 4 um: 1 ns fall into 0.5 pF at ss
Xpdo_p      pdo       pd_n      vdd      vdd  sg13_hv_pmos  w=12u  l=0.40u  ng=2  $ 12 um: 1 ns rise into 0.5 pF at ss
Xpdob_n     pdob      pd_t      vss      vss  sg13_hv_nmos  w=4u   l=0.45u  ng=2  $ 4 um: 1 ns fall into 0.5 pF at ss
Xpdob_p     pdob      pd_t      vdd      vdd  sg13_hv_pmos  w=12u  l=0.40u  ng=2  $ 12 um: 1 ns rise into 0.5 pF at ss

.ends gain_decoder
