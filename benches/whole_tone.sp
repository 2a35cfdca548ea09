* whole_tone: the whole modulator on transistors with a -6 dBFS tone at 6.25 kHz
* Run by benches/whole_tone.py, which sets the length of the transient. Every node
* starts from the stored state of `whole` (benches/whole_ic.inc, trim code 8), and the
* first 20 cycles are lead-in. The tone sits in bin 5 of a 4096-cycle record, so that
* its second and third harmonics fall inside 20 kHz.
* Tolerance: reltol 1e-5. At ngspice's default 1e-3 the simulator's own error in int1's
* charge, about 300 ppm of full scale a cycle, reads as harmonics near -80 dBc
* (design notes, "The third harmonic in int1's charge was the simulator's").
.param tclk = 195.3125n
.param xamp = 0.501187
.param ftone = 6250
* the stored state sets the source nodes from xin and the trim bits
.param xin = 0
.param b0 = 0 b1 = 0 b2 = 0 b3 = 1
.include spice/sahdsm.spice

* SOURCES
vdd   vdd   0 {vdd}
vrefs vrefs 0 {vref}
rref  vrefs vref 50
vinp  inps  0 sin(0.9 {xamp*vref/2} {ftone})
vinn  inns  0 sin(0.9 {-xamp*vref/2} {ftone})
rinp  inps  inp 1k
rinn  inns  inn 1k
vclk  clks  0 pulse(0 {vdd} 5n 1n 1n {tclk/2-1n} {tclk})
rclk  clks  clk 50
vt0 t0 0 {b0*vdd}
vt1 t1 0 {b1*vdd}
vt2 t2 0 {b2*vdd}
vt3 t3 0 {b3*vdd}
cbs   bs    0 10f

xdut vdd 0 vref inp inn clk t0 t1 t2 t3 bs sahdsm
.include benches/whole_ic.inc
.options reltol=1e-5

.control
set num_threads=1
save v(bs) v(inps) v(inns) v(xdut.xcore.u1p) v(xdut.xcore.u1n) v(xdut.xcore.u2p) v(xdut.xcore.u2n) v(xdut.xcore.p1) v(xdut.xcore.p2)
tran 0.2n 204.3u 0 5n uic
let bsig = v(bs)
let xs = v(inps) - v(inns)
let u1 = v(xdut.xcore.u1p) - v(xdut.xcore.u1n)
let u2 = v(xdut.xcore.u2p) - v(xdut.xcore.u2n)
let p1 = v(xdut.xcore.p1)
let p2 = v(xdut.xcore.p2)
set wr_singlescale
set wr_vecnames
wrdata whole_tone.txt bsig xs u1 u2 p1 p2
.endc
.end
