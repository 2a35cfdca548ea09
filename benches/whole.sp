* whole: the whole modulator on transistors, DC input +0.25 FS (benches/whole_body.sp)
* Every node starts from benches/whole_ic.inc, the state of the same circuit after 400
* cycles from zero charge at tt (plan section 5, review R4): the stored bias and common
* mode need not build up again in every run; the `startup` bench shows the start from
* zero charge. tools/meas.py counts decisions over 200 cycles after 20 settling cycles
* (called by benches/whole.py, which runs this deck) and prints the state-corrected
* density beside the density (R5), and
* the power as a trapezoid on the simulator's own points. The time step is left to the
* simulator between clock edges up to a 5 ns cap (a before-and-after comparison with the
* 0.5 ns cap: doc/design-notes.md).
* Written: whole.txt (bsig, vin, u1, u2, vrefi, p1, supply currents and voltages).
.param xin = 0.25
.param b0 = 0 b1 = 0 b2 = 0 b3 = 1
.include benches/whole_body.sp
xdut vdd 0 vref inp inn clk t0 t1 t2 t3 bs sahdsm
.include benches/whole_ic.inc

.control
set num_threads=1
save v(bs) v(inps) v(inns) v(xdut.xcore.u1p) v(xdut.xcore.u1n) v(vref) v(vrefs) v(xdut.xcore.p1) v(vdd) i(vdd) i(vrefs) v(xdut.xcore.u2p) v(xdut.xcore.u2n)
tran 0.2n 43.5u 0 5n uic
let bsig = v(bs)
let vin = v(inps) - v(inns)
let u1 = v(xdut.xcore.u1p) - v(xdut.xcore.u1n)
let u2 = v(xdut.xcore.u2p) - v(xdut.xcore.u2n)
let p1 = v(xdut.xcore.p1)
let idd = -i(vdd)
let iref = -i(vrefs)
let vddv = v(vdd)
let vrefv = v(vrefs)
let vrefi = v(vref)
set wr_singlescale
set wr_vecnames
wrdata whole.txt bsig vin u1 u2 vrefi p1 idd vddv iref vrefv
.endc
.end
