* ---------------------------------------------------------------------------
* transconductor_n3.sp   Fine-stage N current-steering division network
* ---------------------------------------------------------------------------
* N twin of transconductor_p3. Widths are half the P widths, which leaves the
* N levels at a lower overdrive than the P levels for the same current.

.subckt transconductor_n3 vdd vss g vbn1 vbn2 vbn3 o2 o3 d0 d0b d1 d1b d2 d2b

* ---------------------------------------------------------------------------
* CSC3, driven pair and class-AB input device
* ---------------------------------------------------------------------------
xm3a  e3   g    vss  vss  sg13_hv_nmos w=16u l=0.45u ng=4  $ 20 uA at 0.1 V overdrive, gm 0.3 mS, driven from the level shifter
xm3b  s2   g    vss  vss  sg13_hv_nmos w=16u l=0.45u ng=4  $ twin of xm3a
xma3  c3   vbn1 e3   vss  sg13_hv_nmos w=32u l=0.45u ng=8  $ MA(3) equalizer, the width of the CSC2 pair, so e3 sits at s2
xmc3  o2   vbn2 c3   vss  sg13_hv_nmos w=32u l=0.45u ng=8  $ MA(3) cascode at the CSC1 density, so xma3 sees the drain voltage of the CSC2 pair

* ---------------------------------------------------------------------------
* CSC2 and demultiplexer of d2
* ---------------------------------------------------------------------------
xm2a  e2a  vbn1 s2   vss  sg13_hv_nmos w=16u l=0.45u ng=4  $ CSC3 width at half its current, for saturation at I_M
xm2b  s1   vbn1 s2   vss  sg13_hv_nmos w=16u l=0.45u ng=4  $ twin of xm2a
xq2   e2   vbn2 e2a  vss  sg13_hv_nmos w=16u l=0.45u ng=4  $ equalizer, the width of the CSC1 pair, so e2a sits at s1
xs2h  o2   d2   e2   vss  sg13_hv_nmos w=8u  l=0.45u ng=2  $ to O2 when d2 is high, width in step with its share
xs2l  o3   d2b  e2   vss  sg13_hv_nmos w=8u  l=0.45u ng=2  $ to O3 when d2 is low

* ---------------------------------------------------------------------------
* CSC1 and demultiplexer of d1
* ---------------------------------------------------------------------------
xm1a  e1a  vbn2 s1   vss  sg13_hv_nmos w=8u  l=0.45u ng=2  $ half of CSC2 width
xm1b  s0   vbn2 s1   vss  sg13_hv_nmos w=8u  l=0.45u ng=2  $ twin of xm1a
xq1   e1   vbn3 e1a  vss  sg13_hv_nmos w=8u  l=0.45u ng=2  $ equalizer, the width of the CSC0 pair, so e1a sits at s0
xs1h  o2   d1   e1   vss  sg13_hv_nmos w=4u  l=0.45u ng=1  $ to O2 when d1 is high, half of the d2 switches
xs1l  o3   d1b  e1   vss  sg13_hv_nmos w=4u  l=0.45u ng=1  $ to O3 when d1 is low

* ---------------------------------------------------------------------------
* CSC0, demultiplexer of d0 and the tail share
* ---------------------------------------------------------------------------
xm0a  e0   vbn3 s0   vss  sg13_hv_nmos w=4u  l=0.45u ng=2  $ half of CSC1 width, two fingers for an ABBA row
xm0b  et   vbn3 s0   vss  sg13_hv_nmos w=4u  l=0.45u ng=2  $ twin of xm0a, the share that always returns to O3
xs0h  o2   d0   e0   vss  sg13_hv_nmos w=2u  l=0.45u ng=1  $ to O2 when d0 is high, half of the d1 switches
xs0l  o3   d0b  e0   vss  sg13_hv_nmos w=2u  l=0.45u ng=1  $ to O3 when d0 is low
xst   o3   vdd  et   vss  sg13_hv_nmos w=2u  l=0.45u ng=1  $ always on, equalizes the tail with the d0 branch

.ends transconductor_n3
