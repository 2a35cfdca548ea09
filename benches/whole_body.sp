* whole_body: the sources of the `whole` bench, shared by benches/whole.sp, by the
* generator of its initial state (benches/whole_ic_gen.sp, tools/whole_ic.py) and by the
* trim bench (benches/trim_body.sp). Each including deck places the modulator as xdut,
* with the core at xdut.xcore, where the stored state benches/whole_ic.inc puts its nodes.
* Every analog block as transistors (top `sahdsm`), the real clock generator, bias,
* integrators, comparator and DAC selects. INP/INN through 1 kohm each from a DC source
* (x FS: INP - INN = x VREF around 0.9 V), CLK at 5.12 MHz with 1 ns edges through
* 50 ohm (CLK low at t = 0, first rise at 5 ns), VREF 0.9 V through 50 ohm (a reference
* buffer's output); BS loaded by a digital input (10 fF). The including deck sets the
* input x (.param xin, in FS) and the trim code (.param b0 b1 b2 b3; code 8 = 0 0 0 1).
.param tclk = 195.3125n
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
vt0 t0 0 {b0*vdd}
vt1 t1 0 {b1*vdd}
vt2 t2 0 {b2*vdd}
vt3 t3 0 {b3*vdd}
cbs   bs    0 10f
