* ---------------------------------------------------------------------------
* transconductor_p3.sp   Fine-stage P current-steering division network
* ---------------------------------------------------------------------------
* Each level of current-steering cells halves the current of the level above.
* Below the driven pair the widths halve from level to level at one length,
* so those levels run at one current density, half that of the driven pair,
* and the law-sized diodes of the bias generator serve them all. The driven
* pair alone loads node A. O2 carries I(1+x)/2 and O3 carries I(1-x)/2,
* x = D/8.
* Each CSC level below the driven pair sits in its own NWell tied to its
* common source, so its threshold carries no body effect. The equalizer sized
* like a level shares that level's well, and the switches share the well of
* the level below them.

.subckt transconductor_p3 vdd vss g vbp1 vbp2 vbp3 o2 o3 d0 d0b d1 d1b d2 d2b

* ---------------------------------------------------------------------------
* CSC3, driven pair and class-AB input device
* ---------------------------------------------------------------------------
xm3a  e3   g    vdd  vdd  sg13_hv_pmos w=32u l=0.4u ng=8   $ 20 uA at 0.13 V overdrive, gm 0.25 mS, near 0.1 pF on node A
xm3b  s2   g    vdd  vdd  sg13_hv_pmos w=32u l=0.4u ng=8   $ twin of xm3a
xma3  o2   vbp1 e3   s2   sg13_hv_pmos w=64u l=0.4u ng=16  $ MA(3) equalizer, the width of the CSC2 pair, so e3 sits at s2

* ---------------------------------------------------------------------------
* CSC2 and demultiplexer of d2
* ---------------------------------------------------------------------------
xm2a  e2a  vbp1 s2   s2   sg13_hv_pmos w=32u l=0.4u ng=8   $ CSC3 width at half its current, for saturation at I_M
xm2b  s1   vbp1 s2   s2   sg13_hv_pmos w=32u l=0.4u ng=8   $ twin of xm2a
xq2   e2   vbp2 e2a  s1   sg13_hv_pmos w=32u l=0.4u ng=8   $ equalizer, the width of the CSC1 pair, so e2a sits at s1
xs2h  o2   d2b  e2   s1   sg13_hv_pmos w=16u l=0.4u ng=4   $ to O2 when d2 is high, width in step with its share
xs2l  o3   d2   e2   s1   sg13_hv_pmos w=16u l=0.4u ng=4   $ to O3 when d2 is low

* ---------------------------------------------------------------------------
* CSC1 and demultiplexer of d1
* ---------------------------------------------------------------------------
xm1a  e1a  vbp2 s1   s1   sg13_hv_pmos w=16u l=0.4u ng=4   $ half of CSC2 width
xm1b  s0   vbp2 s1   s1   sg13_hv_pmos w=16u l=0.4u ng=4   $ twin of xm1a
xq1   e1   vbp3 e1a  s0   sg13_hv_pmos w=16u l=0.4u ng=4   $ equalizer, the width of the CSC0 pair, so e1a sits at s0
xs1h  o2   d1b  e1   s0   sg13_hv_pmos w=8u  l=0.4u ng=2   $ to O2 when d1 is high, half of the d2 switches
xs1l  o3   d1   e1   s0   sg13_hv_pmos w=8u  l=0.4u ng=2   $ to O3 when d1 is low

* ---------------------------------------------------------------------------
* CSC0, demultiplexer of d0 and the tail share
* ---------------------------------------------------------------------------
xm0a  e0   vbp3 s0   s0   sg13_hv_pmos w=8u  l=0.4u ng=2   $ half of CSC1 width
xm0b  et   vbp3 s0   s0   sg13_hv_pmos w=8u  l=0.4u ng=2   $ twin of xm0a, the share that always returns to O3
xs0h  o2   d0b  e0   s0   sg13_hv_pmos w=4u  l=0.4u ng=1   $ to O2 when d0 is high, half of the d1 switches
xs0l  o3   d0   e0   s0   sg13_hv_pmos w=4u  l=0.4u ng=1   $ to O3 when d0 is low
xst   o3   vss  et   s0   sg13_hv_pmos w=4u  l=0.4u ng=1   $ always on, equalizes the tail with the d0 branch

.ends transconductor_p3
