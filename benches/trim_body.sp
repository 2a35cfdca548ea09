* trim_body: the circuit of the `trim` bench (included by benches/trim.py, which sets
* .param vdd, .temp and the trim bits b0..b3, and writes the control part).
* The whole modulator as in `whole` (benches/whole_body.sp: real clock generator, bias,
* both integrators, comparator and DAC selects, in their closed loop) with x = 0, started
* from the stored state of benches/whole_ic.inc (uic), so that VSUM and the stored bias
* start near their operating point: from an operating point VSUM starts near 0.8 V and
* takes tens of microseconds to come down (docs/design-notes.md). The inverter quiescent
* current of each half of int1 is its input device's drain current (xmp), averaged over
* whole clock cycles of the transient by benches/trim.py.
.param xin = 0
.include benches/whole_body.sp
.include benches/whole_ic.inc
