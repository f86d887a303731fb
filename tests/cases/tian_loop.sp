Ideal two-pole loop opened by a double-injection probe
* ---------------------------------------------------------------------------
* tian_loop.sp   Ideal two-pole loop for the loop-gain probe
* ---------------------------------------------------------------------------
* T = gm1*R1 * gm2*(R2||Rin) / ((1 + s*R1*C1) * (1 + s*(R2||Rin)*C2))
*   = 1000 / ((1 + s/(2*pi*10 kHz)) * (1 + s/(2*pi*10 MHz)))
* Rin loads the loop output through the probe, so T comes out right only
* when the probe current is used.

* ---------------------------------------------------------------------------
* Loop
* ---------------------------------------------------------------------------
G1     n1  0   in 0  1m           $ 1 mS: inverting, gm1*R1 = 1000
R1     n1  0   1Meg               $ 1 MOhm: first-stage gain of 1000
C1     n1  0   15.9155p           $ 10 kHz pole with R1
G2     0   x   n1 0  1m           $ 1 mS: unity gain into R2||Rin
R2     x   0   2k                 $ 2 kOhm: 1 kOhm with Rin
C2     x   0   15.9155p           $ 10 MHz pole with R2||Rin
Rin    in  0   2k                 $ loop input load, equal to R2

* ---------------------------------------------------------------------------
* Probe
* ---------------------------------------------------------------------------
Vprobe x   in  dc 0 ac 1
Iprobe 0   x   dc 0 ac 0

.control
set num_threads=1
ac dec 20 1k 1G
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 1k 1G

* ac1 holds the voltage run, the current plot the current run
let vx1_re = real(ac1.v(x))
let vx1_im = imag(ac1.v(x))
let ip1_re = real(ac1.i(vprobe))
let ip1_im = imag(ac1.i(vprobe))
let vx2_re = real(v(x))
let vx2_im = imag(v(x))
let ip2_re = real(i(vprobe))
let ip2_im = imag(i(vprobe))
wrdata tian_loop.txt vx1_re vx1_im ip1_re ip1_im vx2_re vx2_im ip2_re ip2_im
.endc
.end
