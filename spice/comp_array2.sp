* ---------------------------------------------------------------------------
* comp_array2.sp   Coarse-stage switched compensation capacitor
* ---------------------------------------------------------------------------

.subckt comp_array2 a vss b

* ---------------------------------------------------------------------------
* Fixed part
* ---------------------------------------------------------------------------

* The rest of node a holds 0.24 pF at tt, measured at 0.6 to 1.2 GHz on the
* schematic with its wire estimate and the array removed.
Xfixed    a       vss                cap_cmim      w=12.918u l=12.918u        $ 0.252 pF: 0.6 pF less 0.24 pF of node a and the follower's 0.108 pF to VDD

* ---------------------------------------------------------------------------
* Switched unit
* ---------------------------------------------------------------------------

* The 1.8 pF is built from the fine-stage 0.3 pF cell and switch slice, so
* both arrays share one capacitor and one switch geometry.
Xunit_a   a       plate              cap_cmim      w=14.09u  l=14.09u         $ 0.3 pF unit cell
Xunit_b   a       plate              cap_cmim      w=14.09u  l=14.09u         $ 0.3 pF unit cell
Xunit_c   a       plate              cap_cmim      w=14.09u  l=14.09u         $ 0.3 pF unit cell
Xunit_d   a       plate              cap_cmim      w=14.09u  l=14.09u         $ 0.3 pF unit cell
Xunit_e   a       plate              cap_cmim      w=14.09u  l=14.09u         $ 0.3 pF unit cell
Xunit_f   a       plate              cap_cmim      w=14.09u  l=14.09u         $ 0.3 pF unit cell
Xswitch   plate   b       vss  vss   sg13_hv_nmos  w=9u      l=0.45u  ng=3    $ 6x the comp_array3 unit switch

.ends comp_array2
