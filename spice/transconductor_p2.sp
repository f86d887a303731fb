* ---------------------------------------------------------------------------
* transconductor_p2.sp   Coarse-stage P current-steering division network
* ---------------------------------------------------------------------------
* Two levels below the driven pair, both demultiplexers on the coarse bit, so
* x is 0 or 3/4. Level widths match transconductor_p3 level for level, so the
* two stages share the law-sized bias lines by depth. Each level below the
* driven pair sits in its own NWell tied to its common source, as in
* transconductor_p3.

.subckt transconductor_p2 vdd vss g vbp1 vbp2 o2 o3 c cb

* ---------------------------------------------------------------------------
* CSC2, driven pair and class-AB input device
* ---------------------------------------------------------------------------
xm2a  e2   g    vdd  vdd  sg13_hv_pmos w=32u l=0.4u ng=8   $ 20 uA at 0.13 V overdrive, gm 0.25 mS, near 0.1 pF on node A
xm2b  s1   g    vdd  vdd  sg13_hv_pmos w=32u l=0.4u ng=8   $ twin of xm2a
xma2  o2   vbp1 e2   s1   sg13_hv_pmos w=64u l=0.4u ng=16  $ MA(2) equalizer, the width of the CSC1 pair, so e2 sits at s1

* ---------------------------------------------------------------------------
* CSC1 and demultiplexer of d1
* ---------------------------------------------------------------------------
xm1a  e1a  vbp1 s1   s1   sg13_hv_pmos w=32u l=0.4u ng=8   $ CSC2 width at half its current, for saturation at I_M
xm1b  s0   vbp1 s1   s1   sg13_hv_pmos w=32u l=0.4u ng=8   $ twin of xm1a
xq1   e1   vbp2 e1a  s0   sg13_hv_pmos w=32u l=0.4u ng=8   $ equalizer, the width of the CSC0 pair, so e1a sits at s0
xs1h  o2   cb   e1   s0   sg13_hv_pmos w=16u l=0.4u ng=4   $ to O2 when the coarse bit is high
xs1l  o3   c    e1   s0   sg13_hv_pmos w=16u l=0.4u ng=4   $ to O3 when the coarse bit is low

* ---------------------------------------------------------------------------
* CSC0, demultiplexer of d0 and the tail share
* ---------------------------------------------------------------------------
xm0a  e0   vbp2 s0   s0   sg13_hv_pmos w=16u l=0.4u ng=4   $ half of CSC1 width
xm0b  et   vbp2 s0   s0   sg13_hv_pmos w=16u l=0.4u ng=4   $ twin of xm0a, the share that always returns to O3
xs0h  o2   cb   e0   s0   sg13_hv_pmos w=8u  l=0.4u ng=2   $ half of the d1 switches
xs0l  o3   c    e0   s0   sg13_hv_pmos w=8u  l=0.4u ng=2   $ half of the d1 switches
xst   o3   vss  et   s0   sg13_hv_pmos w=8u  l=0.4u ng=2   $ always on, equalizes the tail with the d0 branch

.ends transconductor_p2
