* ---------------------------------------------------------------------------
* comp_array3.sp   Fine-stage switched compensation capacitor
* ---------------------------------------------------------------------------

.subckt comp_array3 a vss b0 b1 b2

* ---------------------------------------------------------------------------
* Fixed part
* ---------------------------------------------------------------------------

* The rest of node a holds 0.167 pF at tt, measured at 0.6 to 1.2 GHz with
* the drawn P network extracted and the array removed: 17 fF of its wiring,
* the rest device capacitance of the schematic blocks. Rerun that
* measurement when a block on node a changes.
Xfixed    a       vss                cap_cmim      w=7.835u  l=7.835u         $ 0.093 pF: 0.3 pF less 0.167 pF of node a and the follower's 0.04 pF to VDD

* ---------------------------------------------------------------------------
* Binary units
* ---------------------------------------------------------------------------

* The switches are sized for little channel charge, not for the lowest
* resistance. Their charge reaches node A of both halves at each word change
* as a common-mode step, and the pole still lies ten times above the crossover.

* bit 0
Xunit0    a       plate0             cap_cmim      w=14.09u  l=14.09u         $ 0.3 pF unit cell
Xswitch0  plate0  b0      vss  vss   sg13_hv_nmos  w=1.5u    l=0.45u  ng=1    $ 1.5 um: 1.3 kOhm, pole 400 MHz at ss 85 C, small for little charge

* bit 1
Xunit1a   a       plate1             cap_cmim      w=14.09u  l=14.09u         $ 0.3 pF unit cell
Xunit1b   a       plate1             cap_cmim      w=14.09u  l=14.09u         $ 0.3 pF unit cell
Xswitch1  plate1  b1      vss  vss   sg13_hv_nmos  w=3u      l=0.45u  ng=1    $ 2x unit switch

* bit 2
Xunit2a   a       plate2             cap_cmim      w=14.09u  l=14.09u         $ 0.3 pF unit cell
Xunit2b   a       plate2             cap_cmim      w=14.09u  l=14.09u         $ 0.3 pF unit cell
Xunit2c   a       plate2             cap_cmim      w=14.09u  l=14.09u         $ 0.3 pF unit cell
Xunit2d   a       plate2             cap_cmim      w=14.09u  l=14.09u         $ 0.3 pF unit cell
Xswitch2  plate2  b2      vss  vss   sg13_hv_nmos  w=6u      l=0.45u  ng=2    $ 4x unit switch

.ends comp_array3
