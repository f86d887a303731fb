* ---------------------------------------------------------------------------
* fixture.sp   Bench source, load, midpoint, reference and pin drivers
* ---------------------------------------------------------------------------
* Values were checked at tt, 27 C by a DC run (resistors, 10 mV across) and
* an AC run at 1 MHz (capacitors). Resistor bodies go to vss, or to node 0
* where the subcircuit has no vss port.

* ---------------------------------------------------------------------------
* Signal source
* ---------------------------------------------------------------------------
.subckt source_fixture inp inn mid vss
xrp     inp  mid  vss  rppd     w=1u  l=389u  b=0     $ 100 kOhm, 100.01 kOhm at tt
xrn     inn  mid  vss  rppd     w=1u  l=389u  b=0     $ 100 kOhm, 100.01 kOhm at tt
xcp     inp  vss  cap_cmim      w=25.767u  l=25.767u  $ 1 pF, 1.0000 pF at tt
xcn     inn  vss  cap_cmim      w=25.767u  l=25.767u  $ 1 pF, 1.0000 pF at tt
.ends source_fixture

* ---------------------------------------------------------------------------
* Next-stage input model
* ---------------------------------------------------------------------------
.subckt load_fixture outp outn mid vss
vsensep outp sensep 0
vsensen outn sensen 0
xrp     sensep  mid  vss  rppd  w=2u  l=7.47u  b=0    $ 1 kOhm, 1.0003 kOhm at tt
xrn     sensen  mid  vss  rppd  w=2u  l=7.47u  b=0    $ 1 kOhm, 1.0003 kOhm at tt
xcp     sensep  vss  cap_cmim   w=18.204u  l=18.204u  $ 0.5 pF, 0.4999 pF at tt
xcn     sensen  vss  cap_cmim   w=18.204u  l=18.204u  $ 0.5 pF, 0.4999 pF at tt
.ends load_fixture

* ---------------------------------------------------------------------------
* Midpoint
* ---------------------------------------------------------------------------
.subckt bench_midpoint half mid
xr      half  mid  0  rppd      w=10u  l=3.58u  b=0   $ 100 Ohm, 99.97 Ohm at tt, wide for the load current
.ends bench_midpoint

* ---------------------------------------------------------------------------
* Reference current
* ---------------------------------------------------------------------------
* The 10 MOhm resistor is ideal on purpose. It stands for the output
* resistance of the bench current source, not for a device on the chip.
.subckt reference_fixture iref vss
ibench  vss   iref  dc 20u
rout    iref  vss   10meg
.ends reference_fixture

* ---------------------------------------------------------------------------
* Pin driver
* ---------------------------------------------------------------------------
.subckt pin_driver drive pin
xr      drive  pin  0  rppd     w=2u  l=7.47u  b=0    $ 1 kOhm, 1.0003 kOhm at tt
.ends pin_driver
