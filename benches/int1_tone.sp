* int1_tone: one segment of the whole modulator on a 1 kHz tone at -6 dBFS
* Run by benches/int1_tone.py, which sets the segment's phase, the trim code, the length
* and the tolerance, and which includes the corner's stored state at x = 0
* (benches/trim_ic_CORNER.inc), from which every node starts; the source starts at the
* segment's phase of the tone.
* Writes int1_tone.txt: bsig, xs = v(inps) - v(inns), u1, p1, p2 and theta, the tone's
* phase in radians, for tools/int1_error.py.
.param tclk = 195.3125n
.param xamp = 0.501187
.param ftone = 1000
.param ph = 0
.param deg = 0.0174532925199433
.param xin = {xamp*sin(ph*deg)}
.param b0 = 0 b1 = 0 b2 = 0 b3 = 1
.param tstop = 20u
.include spice/sahdsm.spice

* SOURCES
vdd   vdd   0 {vdd}
vrefs vrefs 0 {vref}
rref  vrefs vref 50
vinp  inps  0 sin(0.9 {xamp*vref/2} {ftone} 0 0 {ph})
vinn  inns  0 sin(0.9 {-xamp*vref/2} {ftone} 0 0 {ph})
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

.csparam tstop = {tstop}
.csparam phr = {ph*deg}
.csparam wt = {6.28318530717959*ftone}

.control
set num_threads=1
save v(bs) v(inps) v(inns) v(xdut.xcore.u1p) v(xdut.xcore.u1n) v(xdut.xcore.p1) v(xdut.xcore.p2)
tran 0.2n $&tstop 0 5n uic
let bsig = v(bs)
let xs = v(inps) - v(inns)
let u1 = v(xdut.xcore.u1p) - v(xdut.xcore.u1n)
let p1 = v(xdut.xcore.p1)
let p2 = v(xdut.xcore.p2)
let theta = wt*time + phr
set wr_singlescale
set wr_vecnames
wrdata int1_tone.txt bsig xs u1 p1 p2 theta
.endc
.end
