* whole_ic_gen: the run from which tools/whole_ic.py takes the `whole` bench's initial
* state. The circuit of benches/whole_body.sp from zero charge (every node at 0 V, full
* supply at once, uic) for 400 clock cycles (78 us); every node voltage is written at the
* end, t = 400 tclk, where CLK is low and the clock generator in phase 2, as at t = 0 of
* `whole`. 400 cycles: the stored bias and VSUM still creep for about 45 us after a start
* from zero charge (the `startup` bench at tt), and a state taken at 150 cycles left the
* inverter currents 1.5 % low and rising through the first 30 cycles of a run
* (doc/design-notes.md). Step cap 5 ns, as in `whole`.
* Only the last 9 cycles are kept (tstart), so that saving every node costs little; the
* generator takes the state from the last point and the converged level from those cycles.
.param xin = 0.25
.param b0 = 0 b1 = 0 b2 = 0 b3 = 1
.include benches/whole_body.sp
xdut vdd 0 vref inp inn clk t0 t1 t2 t3 bs sahdsm
.control
set num_threads=1
let tstop = 400*195.3125e-9
let tstart = tstop - 9*195.3125e-9
tran 0.5n $&tstop $&tstart 5n uic
set filetype=ascii
write whole_state.raw
.endc
.end
