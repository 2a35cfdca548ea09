* whole_ic_gen: the run from which tools/whole_ic.py takes the `whole` bench's initial
* state. The circuit of benches/whole_body.sp from zero charge (every node at 0 V, full
* supply at once, uic) for 150 clock cycles; every node voltage is written at the end,
* t = 150 tclk, where CLK is low and the clock generator in phase 2, as at t = 0 of `whole`.
* Only the last 50 ns are kept (tstart), so that saving every node costs little.
.param xin = 0.25
.param b0 = 0 b1 = 0 b2 = 0 b3 = 1
.include benches/whole_body.sp
xdut vdd 0 vref inp inn clk t0 t1 t2 t3 bs sahdsm
.control
set num_threads=1
let tstop = 150*195.3125e-9
let tstart = tstop - 50e-9
tran 0.2n $&tstop $&tstart 0.5n uic
set filetype=ascii
write whole_state.raw
.endc
.end
