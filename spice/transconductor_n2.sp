* ---------------------------------------------------------------------------
* transconductor_n2.sp   Coarse-stage N current-steering division network
* ---------------------------------------------------------------------------
* N twin of transconductor_p2, at half the P widths.

.subckt transconductor_n2 vdd vss g vbn1 vbn2 o2 o3 c cb

* ---------------------------------------------------------------------------
* CSC2, driven pair and class-AB input device
* ---------------------------------------------------------------------------
xm2a  e2   g    vss  vss  sg13_hv_nmos w=16u l=0.45u ng=4  $ 20 uA at 0.1 V overdrive, gm 0.3 mS, driven from the level shifter
xm2b  s1   g    vss  vss  sg13_hv_nmos w=16u l=0.45u ng=4  $ twin of xm2a
xma2  o2   vbn1 e2   vss  sg13_hv_nmos w=32u l=0.45u ng=8  $ MA(2) equalizer, the width of the CSC1 pair, so e2 sits at s1

* ---------------------------------------------------------------------------
* CSC1 and demultiplexer of d1
* ---------------------------------------------------------------------------
xm1a  e1a  vbn1 s1   vss  sg13_hv_nmos w=16u l=0.45u ng=4  $ CSC2 width at half its current, for saturation at I_M
xm1b  s0   vbn1 s1   vss  sg13_hv_nmos w=16u l=0.45u ng=4  $ twin of xm1a
xq1   e1   vbn2 e1a  vss  sg13_hv_nmos w=16u l=0.45u ng=4  $ equalizer, the width of the CSC0 pair, so e1a sits at s0
xs1h  o2   c    e1   vss  sg13_hv_nmos w=8u  l=0.45u ng=2  $ to O2 when the coarse bit is high
xs1l  o3   cb   e1   vss  sg13_hv_nmos w=8u  l=0.45u ng=2  $ to O3 when the coarse bit is low

* ---------------------------------------------------------------------------
* CSC0, demultiplexer of d0 and the tail share
* ---------------------------------------------------------------------------
xm0a  e0   vbn2 s0   vss  sg13_hv_nmos w=8u  l=0.45u ng=2  $ half of CSC1 width
xm0b  et   vbn2 s0   vss  sg13_hv_nmos w=8u  l=0.45u ng=2  $ twin of xm0a, the share that always returns to O3
xs0h  o2   c    e0   vss  sg13_hv_nmos w=4u  l=0.45u ng=1  $ half of the d1 switches
xs0l  o3   cb   e0   vss  sg13_hv_nmos w=4u  l=0.45u ng=1  $ half of the d1 switches
xst   o3   vdd  et   vss  sg13_hv_nmos w=4u  l=0.45u ng=1  $ always on, equalizes the tail with the d0 branch

.ends transconductor_n2
