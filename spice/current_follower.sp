* ---------------------------------------------------------------------------
* current_follower.sp   Cascoded current-follower input and class-AB shifter
* ---------------------------------------------------------------------------
* The input current at X is held at a virtual ground by the common-gate
* device and integrated on node A, which drives the P input pair directly
* and the N input pair through the level shifter at B. branch counts the
* 10 uA units of the input branch (fine stage 2, coarse stage 5), of which
* one is trimmed by the common-mode loop.

.subckt current_follower vdd vss x a b vcg vbn vbp vbpc vls cmi pd pdb branch=2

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
xm9s  d9   pd   vdd  vdd  sg13_hv_pmos w=4u   l=0.4u    $ cuts the follower in power-down, where A is pulled to VDD and B to VSS
xr9   n9   b    vss  rppd w=0.5u l=98u b=0             $ 50 kOhm, so 5 to 25 uA of servoed current spans every corner's shift
xc9   n9   b    cap_cmim w=16.3u l=16.3u                $ 0.4 pF bypass, so B follows A above a few MHz
xm10  b    vls  vss  vss  sg13_hv_nmos w=4u   l=2u      $ shifter sink, the servo replica's twin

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
* Wake-up hold timer
* ---------------------------------------------------------------------------
xtr   rc   pdb  vdd  vdd  sg13_hv_pmos w=0.5u l=1u      $ resets the timer in power-down
xtc   rc   vdd  cap_cmim w=16.3u l=16.3u                $ 0.4 pF to VDD, so a supply ramp also starts a hold
xts   rc   vbn  vss  vss  sg13_hv_nmos w=1.1u l=2u      $ quarter unit, 0.26 us from bias to release
xti1  holdb rc  vss  vss  sg13_hv_nmos w=0.5u l=0.45u   $ minimum inverter, drives the small hold switches
xti2  holdb rc  vdd  vdd  sg13_hv_pmos w=0.5u l=0.4u   $ minimum inverter, drives the small hold switches
xti3  hold holdb vss vss  sg13_hv_nmos w=0.5u l=0.45u   $ minimum inverter, drives the small hold switches
xti4  hold holdb vdd vdd  sg13_hv_pmos w=0.5u l=0.4u   $ minimum inverter, drives the small hold switches

* ---------------------------------------------------------------------------
* Wake-up presets of A and B
* ---------------------------------------------------------------------------
* Each level comes from a diode and a current source in series, joined to
* its node by one switch. With a switch at each device, the first to open
* passed the other's full 20 uA and threw B up by 0.2 V at release. The
* node switch opens before the diode's own switch, whose source sits lower.
xqa1  ka   holdb vdd vdd  sg13_hv_pmos w=16u l=0.4u ng=4   $ cuts the branch after the hold, 2 mV at 20 uA
xqa2  ma   ma   ka   vdd  sg13_hv_pmos w=32u l=0.4u ng=8   $ twice the replica P pair, so A sits at ar at trim 8
xqa3  ma   vbn  vss  vss  sg13_hv_nmos w=8.8u l=2u ng=2    $ two units
xqa4  a    pd   qa   vdd  sg13_hv_pmos w=2u  l=0.4u        $ open in power-down, where A is low
xqa5  qa   holdb ma  vdd  sg13_hv_pmos w=2u  l=0.4u        $ small, to keep its charge off node A
xqb1  mb   vbp  vdd  vdd  sg13_hv_pmos w=32u l=1u ng=2     $ two units
xqb2  mb   mb   kb   vss  sg13_hv_nmos w=16u l=0.45u ng=4  $ twice the replica N pair, so B sits at br at trim 8
xqb3  kb   hold vss  vss  sg13_hv_nmos w=8u  l=0.45u ng=2  $ cuts the branch after the hold, 2 mV at 20 uA
xqb4  b    hold mb   vss  sg13_hv_nmos w=2u  l=0.45u       $ small, to keep its charge off node B

.ends current_follower
