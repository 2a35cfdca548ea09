* trim_body: the circuit of the `trim` bench (included by benches/trim.py, which sets
* .param vdd, .temp and the trim bits b0..b3, and writes the control part).
* The whole modulator as in `whole` (the sources of benches/whole_body.sp: real clock
* generator, bias, both integrators, comparator and DAC selects, in their closed loop) with
* x = 0. benches/trim.py includes a stored state after this file (benches/trim_ic_CORNER.inc,
* uic: the `whole` circuit after 400 cycles at x = 0 from zero charge), so that VSUM and the
* stored bias start near their operating point: from an operating point VSUM starts near
* 0.8 V and takes tens of microseconds to come down (doc/design-notes.md).
* The inverter quiescent current of each half of int1 is the current into its supply port
* (VDDP, VDDN: each feeds only that half's input device and cascode), read through the 0 V
* ammeters vinvp and vinvn and averaged over whole clock cycles by benches/trim.py. No
* device of int1 is probed by name, so the bench reads an extracted int1 as it reads the
* schematic.
.param xin = 0
.include benches/whole_body.sp
* `trim_dut` is the IP top `sahdsm` with int1's two inverter supplies brought out: the
* core sits at xdut.xcore as it does inside `sahdsm`, where the stored states put their
* nodes. It holds no device.
.subckt trim_dut VDD VSS VREF INP INN CLK T0 T1 T2 T3 BS VDDP VDDN
xcore VDD VSS VREF INP INN CLK T0 T1 T2 T3 BS VDDP VDDN sahdsm_core
.ends trim_dut
vinvp vdd vddp 0
vinvn vdd vddn 0
xdut vdd 0 vref inp inn clk t0 t1 t2 t3 bs vddp vddn trim_dut
