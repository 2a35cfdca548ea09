* power_blocks: the whole modulator's power split by block, DC input +0.25 FS
* The circuit of the `whole` bench (benches/whole_body.sp: the same sources, input and
* trim code) with `sahdsm_core`'s wiring copied into pb_core below, where each block's
* VDD and each block's VREF pin has its own 0 V ammeter; nothing else differs. The
* wrapper pb_sahdsm keeps the instance path xdut.xcore of the stored state, from which
* the run starts (whole_ic.inc at 400 cycles from zero charge, tt). The benches of
* benches/review.toml simulate int1 on its schematic, whose inner nets are named as
* xint1.xhp.gp where the stored state names the extracted xint1.xhp_gp: `make
* power-blocks` writes build/dev/power_blocks_ic.inc, whole_ic.inc with those 30 names
* put back in the schematic's form (sed), and then runs this deck.
* 5 cycles from the stored state, then 48 measured (three periods of the loop's
* 16-cycle pattern at +0.25 FS); the time step is left to the simulator up to a 5 ns
* cap, as in `whole`. The post command (benches/review.toml) takes each block's mean
* power as a trapezoid on the simulator's own points over the 48 cycles (tools/meas.py
* current on p = i v) and the sum (tools/meas.py power over every pair), the same
* measurement as whole.power_uw over its own 200 cycles.
* Written: power_blocks.txt (p1, the supply and reference voltages, each ammeter).
.param xin = 0.25
.param b0 = 0 b1 = 0 b2 = 0 b3 = 1
.include benches/whole_body.sp

* The IP with its core as pb_core: the instance path xdut.xcore of the stored state.
.subckt pb_sahdsm VDD VSS VREF INP INN CLK TRIM0 TRIM1 TRIM2 TRIM3 BS
xcore VDD VSS VREF INP INN CLK TRIM0 TRIM1 TRIM2 TRIM3 BS pb_core
.ends pb_sahdsm

* sahdsm_core of spice/sahdsm.spice, wire for wire, with int1's VDDP and VDDN on VDD as
* in `sahdsm`, and an ammeter in each block's VDD (int1: its VDD pin and its inverters'
* VDDP, VDDN apart) and in each VREF pin (bias: the reference resistor; int1, int2: the
* DAC's VREF level). A 0 V source drops nothing: the circuit is the IP's.
.subckt pb_core VDD VSS VREF INP INN CLK TRIM0 TRIM1 TRIM2 TRIM3 BS
vam_clk   VDD vdd_clk   0
vam_bias  VDD vdd_bias  0
vam_int1  VDD vdd_int1  0
vam_inv1  VDD vdd_inv1  0
vam_int2  VDD vdd_int2  0
vam_comp  VDD vdd_comp  0
vam_dsel  VDD vdd_dsel  0
var_bias  VREF vref_bias 0
var_int1  VREF vref_int1 0
var_int2  VREF vref_int2 0
xclk  CLK P1 P1B P1D P1DB P2 P2B P2D P2DB vdd_clk VSS sahdsm_clkgen
xbias vref_bias TRIM0 TRIM1 TRIM2 TRIM3 VBN1 VBP1 VCN1 VCP1 VBN2 VBP2 VCN2 VCP2 VSUM
+ vdd_bias VSS sahdsm_bias
xint1 INP INN vref_int1 VSUM U1P U1N P1 P1B P1D P1DB P2 P2B P2D P2DB SELA SELAB SELB SELBB
+ VBN1 VBP1 VCN1 VCP1 vdd_int1 VSS vdd_inv1 vdd_inv1 sahdsm_int1
xint2 U1P U1N vref_int2 VSUM U2P U2N P1 P1B P1D P1DB P2 P2B P2D P2DB SELA SELAB SELB SELBB
+ VBN2 VBP2 VCN2 VCP2 vdd_int2 VSS sahdsm_int2
xcomp U2P U2N P1 D DB vdd_comp VSS sahdsm_comp
xdsel D DB P1D P2D SELA SELAB SELB SELBB BS vdd_dsel VSS sahdsm_dacsel
.ends pb_core

xdut vdd 0 vref inp inn clk t0 t1 t2 t3 bs pb_sahdsm
.include build/dev/power_blocks_ic.inc
* the ammeters' far nodes are new: they start at their supply's value, as the stored
* state's source nodes do (tools/whole_ic.py says why a node left out starts at 0 V)
.ic v(xdut.xcore.vdd_clk)={vdd} v(xdut.xcore.vdd_bias)={vdd} v(xdut.xcore.vdd_int1)={vdd}
.ic v(xdut.xcore.vdd_inv1)={vdd} v(xdut.xcore.vdd_int2)={vdd} v(xdut.xcore.vdd_comp)={vdd}
.ic v(xdut.xcore.vdd_dsel)={vdd}
.ic v(xdut.xcore.vref_bias)={vref} v(xdut.xcore.vref_int1)={vref} v(xdut.xcore.vref_int2)={vref}

.control
set num_threads=1
save v(xdut.xcore.p1) v(vdd) v(vrefs) i(vdd) i(vrefs) v.xdut.xcore.vam_clk#branch v.xdut.xcore.vam_bias#branch v.xdut.xcore.vam_int1#branch v.xdut.xcore.vam_inv1#branch v.xdut.xcore.vam_int2#branch v.xdut.xcore.vam_comp#branch v.xdut.xcore.vam_dsel#branch v.xdut.xcore.var_bias#branch v.xdut.xcore.var_int1#branch v.xdut.xcore.var_int2#branch
* 5 + 48 cycles and one more edge after the window, from the first clock rise at 5 ns
tran 0.2n 10.6u 0 5n uic
let p1 = v(xdut.xcore.p1)
let vddv = v(vdd)
let vrefv = v(vrefs)
let idd = -i(vdd)
let iref = -i(vrefs)
let i_clk = i(v.xdut.xcore.vam_clk)
let i_bias = i(v.xdut.xcore.vam_bias)
let i_int1 = i(v.xdut.xcore.vam_int1)
let i_inv1 = i(v.xdut.xcore.vam_inv1)
let i_int2 = i(v.xdut.xcore.vam_int2)
let i_comp = i(v.xdut.xcore.vam_comp)
let i_dsel = i(v.xdut.xcore.vam_dsel)
let ir_bias = i(v.xdut.xcore.var_bias)
let ir_int1 = i(v.xdut.xcore.var_int1)
let ir_int2 = i(v.xdut.xcore.var_int2)
* power of each: the ammeter's current times the source's voltage (VDD; VREF at the
* reference source, as whole.power_uw takes it)
let p_clk = i_clk * vddv
let p_bias = i_bias * vddv
let p_int1 = i_int1 * vddv
let p_inv1 = i_inv1 * vddv
let p_int2 = i_int2 * vddv
let p_comp = i_comp * vddv
let p_dsel = i_dsel * vddv
let pr_bias = ir_bias * vrefv
let pr_int1 = ir_int1 * vrefv
let pr_int2 = ir_int2 * vrefv
let p_sum = p_clk + p_bias + p_int1 + p_inv1 + p_int2 + p_comp + p_dsel + pr_bias + pr_int1 + pr_int2
set wr_singlescale
set wr_vecnames
wrdata power_blocks.txt p1 vddv vrefv idd iref i_clk i_bias i_int1 i_inv1 i_int2 i_comp i_dsel ir_bias ir_int1 ir_int2 p_clk p_bias p_int1 p_inv1 p_int2 p_comp p_dsel pr_bias pr_int1 pr_int2 p_sum
.endc
.end
