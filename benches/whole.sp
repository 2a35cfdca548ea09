* whole: the whole modulator on transistors, DC input +0.25 FS
* Every analog block as transistors (top `sahdsm`), the real clock generator,
* bias, integrators, comparator and DAC selects. The bench drives INP/INN through
* 1 kohm each from a DC source (+0.25 FS: INP - INN = +0.225 V around 0.9 V), CLK at
* 5.12 MHz with 1 ns edges through 50 ohm, VREF 0.9 V through 50 ohm (a reference
* buffer's output) and loads BS with a digital input (10 fF). Trim code 8.
* Stored-bias and common-mode nodes start from .ic values (plan section 5, review R4);
* the `startup` bench shows start-up from zero charge. Decisions are counted over
* 200 cycles after 20 settling cycles by tools/meas.py (post command).
* Written: whole.txt (bsig, vin, u1, vref, p1, supply currents and voltages).
.param tclk = 195.3125n
.param xin = 0.25
.include spice/sahdsm.spice

vdd   vdd   0 {vdd}
vrefs vrefs 0 {vref}
rref  vrefs vref 50
vinp  inps  0 {0.9 + xin*vref/2}
vinn  inns  0 {0.9 - xin*vref/2}
rinp  inps  inp 1k
rinn  inns  inn 1k
vclk  clks  0 pulse(0 {vdd} 5n 1n 1n {tclk/2-1n} {tclk})
rclk  clks  clk 50
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 {vdd}
cbs   bs    0 10f
xdut vdd 0 vref inp inn clk t0 t1 t2 t3 bs sahdsm

.include benches/whole_ic.inc

.control
set num_threads=1
save v(bs) v(inps) v(inns) v(xdut.u1p) v(xdut.u1n) v(vref) v(vrefs) v(xdut.p1) v(vdd) i(vdd) i(vrefs)
tran 0.2n 43.5u 0 0.5n uic
let bsig = v(bs)
let vin = v(inps) - v(inns)
let u1 = v(xdut.u1p) - v(xdut.u1n)
let p1 = v(xdut.p1)
let idd = -i(vdd)
let iref = -i(vrefs)
let vddv = v(vdd)
let vrefv = v(vrefs)
let vrefi = v(vref)
set wr_singlescale
set wr_vecnames
wrdata whole.txt bsig vin u1 vrefi p1 idd vddv iref vrefv
.endc
.end
