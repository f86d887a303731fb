* ---------------------------------------------------------------------------
* current_follower.sp   Cascoded current-follower input and class-AB shifter
* ---------------------------------------------------------------------------
* The input current at X is held at a virtual ground by the common-gate
* device and integrated on node A, which drives the P input pair directly
* and the N input pair through the level shifter at B. branch counts the
* 10 uA units of the input branch (fine stage 2, coarse stage 5), of which
* one is trimmed by the common-mode loop.

.subckt current_follower vdd vss x a b vcg vbn vbp vbpc vls cmi pd pra prb hold holdb branch=2
+ supply_side=5.129u

* ---------------------------------------------------------------------------
* Input branch
* ---------------------------------------------------------------------------
xm1   x    vbn  vss  vss  sg13_hv_nmos w={4.4u*branch} l=2u    ng={branch}   $ I_B sink, one 4.4/2 finger per 10 uA unit; long L for low noise
xm2   a    vcg  x    vss  sg13_hv_nmos w={12u*branch}  l=0.45u ng={5*branch} $ common gate, 2.4 um fingers at the vcg replica density; gm sets the X pole
xm6   a    vbpc n5   vdd  sg13_hv_pmos w={16u*branch}  l=0.4u  ng={branch}   $ cascode, at the cmfb load cascode density so both copy vbpc
xm5   n5   vbp  vdd  vdd  sg13_hv_pmos w={16u*(branch-1)} l=1u ng={branch-1} $ fixed part of I_B, one 16/1 finger per 10 uA unit
xm5c  n5   cmi  vdd  vdd  sg13_hv_pmos w=16u           l=1u    ng=1          $ one unit under common-mode control, so both stages see one loop gain

* ---------------------------------------------------------------------------
* Class-AB level shifter
* ---------------------------------------------------------------------------
xm9   d9   a    n9   vss  sg13_hv_nmos w=4u   l=0.45u   $ source follower, small so node A stays light
xm9s  d9   pd   vdd  vdd  sg13_hv_pmos w=4u   l=0.4u    $ cuts the follower in power-down, where A and B are pulled to VSS
xr9   n9   b    vss  rppd w=0.5u l=98u b=0             $ 50 kOhm, so 5 to 25 uA of servoed current spans every corner's shift
xc9   n9   b    cap_cmim w=16.3u l=16.3u                $ 0.4 pF bypass, so B follows A above a few MHz
xm10  b    vls  vss  vss  sg13_hv_nmos w=4u   l=2u      $ shifter sink, the servo replica's twin

* ---------------------------------------------------------------------------
* Supply share of node A
* ---------------------------------------------------------------------------
* 30 % of the stage's fixed capacitance at A is tied to VDD here and the
* rest to VSS in the compensation array, so that a supply step moves the
* P and N pairs' currents by about the same amount. With all of it on VSS,
* A lagged a 100 mV step by 60 mV at ss_hot and the output common mode
* took the whole difference.
xcav  a    vdd  cap_cmim w={supply_side} l={supply_side} $ 0.04 pF fine, 0.108 pF coarse (supply_side=8.457u)

* ---------------------------------------------------------------------------
* Power-down clamps
* ---------------------------------------------------------------------------
xpa   a    pd   vss  vss  sg13_hv_nmos w=0.5u l=1u      $ holds A low, see below
xpb   b    pd   vss  vss  sg13_hv_nmos w=0.5u l=1u      $ holds the N pair off

* Node A is held at VSS, not VDD, so that it rises at wake-up. Falling from
* VDD, it pulled the floating plates of the unselected array units below
* VSS, and their leakage then moved the gain by 2 % over several us. The P
* pairs draw no current in power-down because their cascode lines are high.

* ---------------------------------------------------------------------------
* Wake-up presets of A and B
* ---------------------------------------------------------------------------
* A and B are tied to the preset levels pra and prb of the bias generator
* until the one hold of the macro ends, so every follower and both cmfbs
* release on the same edge.
xqa4  a    pd   qa   vdd  sg13_hv_pmos w=2u  l=0.4u        $ open in power-down, where A is low
xqa5  qa   holdb pra vdd  sg13_hv_pmos w=2u  l=0.4u        $ small, to keep its charge off node A
xqb4  b    hold prb  vss  sg13_hv_nmos w=2u  l=0.45u       $ small, to keep its charge off node B

.ends current_follower
