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

Xcoarse_tn  coarse_t  coarse_n  vss      vss  sg13_hv_nmos  w=0.5u l=0.45u  ng=1  $ weak pull-down: matches the pass gate delay
Xcoarse_tp  coarse_t  coarse_n  vdd      vdd  sg13_hv_pmos  w=6u   l=0.40u  ng=1  $ strong pull-up: matches the pass gate delay
Xfine0_tn   fine0_t   fine0_n   vss      vss  sg13_hv_nmos  w=0.5u l=0.45u  ng=1  $ weak pull-down: matches the pass gate delay
Xfine0_tp   fine0_t   fine0_n   vdd      vdd  sg13_hv_pmos  w=6u   l=0.40u  ng=1  $ strong pull-up: matches the pass gate delay
Xfine1_tn   fine1_t   fine1_n   vss      vss  sg13_hv_nmos  w=0.5u l=0.45u  ng=1  $ weak pull-down: matches the pass gate delay
Xfine1_tp   fine1_t   fine1_n   vdd      vdd  sg13_hv_pmos  w=6u   l=0.40u  ng=1  $ strong pull-up: matches the pass gate delay
Xfine2_tn   fine2_t   fine2_n   vss      vss  sg13_hv_nmos  w=0.5u l=0.45u  ng=1  $ weak pull-down: matches the pass gate delay
Xfine2_tp   fine2_t   fine2_n   vdd      vdd  sg13_hv_pmos  w=6u   l=0.40u  ng=1  $ strong pull-up: matches the pass gate delay
Xpd_tn      pd_t      pd_n      vss      vss  sg13_hv_nmos  w=2u   l=0.45u  ng=1  $ 2x: drives the 0.5 pF driver
Xpd_tp      pd_t      pd_n      vdd      vdd  sg13_hv_pmos  w=6u   l=0.40u  ng=1  $ 3x N: equal edges

* Pass gates of the true paths
* The true output is taken from the first inverter through an always-on
* pass gate, so that it reaches its driver at the same time as the
* complement, which has one inverter more. A true and complement pair that
* switch apart drives a common-mode current spike into the outputs.
Xcoarse_gn  coarse_d  vdd       coarse_n vss  sg13_hv_nmos  w=0.6u l=0.45u  ng=1  $ sized with the complement inverter
Xcoarse_gp  coarse_d  vss       coarse_n vdd  sg13_hv_pmos  w=1.8u l=0.40u  ng=1  $ 3x N
Xfine0_gn   fine0_d   vdd       fine0_n  vss  sg13_hv_nmos  w=0.6u l=0.45u  ng=1  $ sized with the complement inverter
Xfine0_gp   fine0_d   vss       fine0_n  vdd  sg13_hv_pmos  w=1.8u l=0.40u  ng=1  $ 3x N
Xfine1_gn   fine1_d   vdd       fine1_n  vss  sg13_hv_nmos  w=0.6u l=0.45u  ng=1  $ sized with the complement inverter
Xfine1_gp   fine1_d   vss       fine1_n  vdd  sg13_hv_pmos  w=1.8u l=0.40u  ng=1  $ 3x N
Xfine2_gn   fine2_d   vdd       fine2_n  vss  sg13_hv_nmos  w=0.6u l=0.45u  ng=1  $ sized with the complement inverter
Xfine2_gp   fine2_d   vss       fine2_n  vdd  sg13_hv_pmos  w=1.8u l=0.40u  ng=1  $ 3x N

* ---------------------------------------------------------------------------
* Output drivers
* ---------------------------------------------------------------------------

* word lines
* Long-channel drivers slow every edge to 1 to 2.6 ns at tt (10 to 90 %,
* by the load of the line), which cuts the spike of the switch gates into
* the outputs.
Xc_n        c         coarse_d   vss      vss  sg13_hv_nmos  w=1u   l=1.8u   ng=1  $ long channel: slow edges
Xc_p        c         coarse_d   vdd      vdd  sg13_hv_pmos  w=3.6u l=1.6u   ng=1  $ rise matched to the fall
Xcb_n       cb        coarse_t   vss      vss  sg13_hv_nmos  w=1u   l=1.8u   ng=1  $ long channel: slow edges
Xcb_p       cb        coarse_t   vdd      vdd  sg13_hv_pmos  w=3.6u l=1.6u   ng=1  $ rise matched to the fall
Xf0_n       f0        fine0_d    vss      vss  sg13_hv_nmos  w=1u   l=1.8u   ng=1  $ long channel: slow edges
Xf0_p       f0        fine0_d    vdd      vdd  sg13_hv_pmos  w=3.6u l=1.6u   ng=1  $ rise matched to the fall
Xf0b_n      f0b       fine0_t    vss      vss  sg13_hv_nmos  w=1u   l=1.8u   ng=1  $ long channel: slow edges
Xf0b_p      f0b       fine0_t    vdd      vdd  sg13_hv_pmos  w=3.6u l=1.6u   ng=1  $ rise matched to the fall
Xf1_n       f1        fine1_d    vss      vss  sg13_hv_nmos  w=1u   l=1.8u   ng=1  $ long channel: slow edges
Xf1_p       f1        fine1_d    vdd      vdd  sg13_hv_pmos  w=3.6u l=1.6u   ng=1  $ rise matched to the fall
Xf1b_n      f1b       fine1_t    vss      vss  sg13_hv_nmos  w=1u   l=1.8u   ng=1  $ long channel: slow edges
Xf1b_p      f1b       fine1_t    vdd      vdd  sg13_hv_pmos  w=3.6u l=1.6u   ng=1  $ rise matched to the fall
Xf2_n       f2        fine2_d    vss      vss  sg13_hv_nmos  w=1u   l=1.8u   ng=1  $ long channel: slow edges
Xf2_p       f2        fine2_d    vdd      vdd  sg13_hv_pmos  w=3.6u l=1.6u   ng=1  $ rise matched to the fall
Xf2b_n      f2b       fine2_t    vss      vss  sg13_hv_nmos  w=1u   l=1.8u   ng=1  $ long channel: slow edges
Xf2b_p      f2b       fine2_t    vdd      vdd  sg13_hv_pmos  w=3.6u l=1.6u   ng=1  $ rise matched to the fall

* 0.5 pF loads
Xpdo_n      pdo       pd_n      vss      vss  sg13_hv_nmos  w=4u   l=0.45u  ng=2  $ 4 um: 1 ns fall into 0.5 pF at ss
Xpdo_p      pdo       pd_n      vdd      vdd  sg13_hv_pmos  w=12u  l=0.40u  ng=2  $ 12 um: 1 ns rise into 0.5 pF at ss
Xpdob_n     pdob      pd_t      vss      vss  sg13_hv_nmos  w=4u   l=0.45u  ng=2  $ 4 um: 1 ns fall into 0.5 pF at ss
Xpdob_p     pdob      pd_t      vdd      vdd  sg13_hv_pmos  w=12u  l=0.40u  ng=2  $ 12 um: 1 ns rise into 0.5 pF at ss

* ---------------------------------------------------------------------------
* Dummy loads
* ---------------------------------------------------------------------------
* Each complement line also drives the switches of two compensation arrays.
* A twin of those switches on the true line gives both lines one load, so
* their edges match.
Xc_load     vss       c          vss      vss  sg13_hv_nmos  w=18u  l=0.45u  ng=6  $ two comp_array2 switches
Xf0_load    vss       f0         vss      vss  sg13_hv_nmos  w=3u   l=0.45u  ng=2  $ two comp_array3 bit 0 switches
Xf1_load    vss       f1         vss      vss  sg13_hv_nmos  w=6u   l=0.45u  ng=2  $ two comp_array3 bit 1 switches
Xf2_load    vss       f2         vss      vss  sg13_hv_nmos  w=12u  l=0.45u  ng=4  $ two comp_array3 bit 2 switches

.ends gain_decoder
