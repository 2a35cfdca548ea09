* int1_step: first integrator, full-scale step in a stretched phase 2 (settling, overshoot)
*
* The real clock generator (sahdsm_clkgen) makes every phase from CLK; the real bias
* (sahdsm_bias, trim code 8) feeds VBN1 VBP1 VCN1 VCP1 and VSUM to int1 and VBN2..VCP2
* to int2; the real DAC-select logic (sahdsm_dacsel) drives SELA.. from a D pattern that
* stands in for the comparator (D changes 3 ns after CLK rises, as the latch does); the
* real sahdsm_int2 loads int1's outputs. INP/INN come through 1 kohm each, CLK (1 ns
* edges, 5.12 MHz, high = phase 1) and VREF (0.9 V) through 50 ohm each.
*
* Sequence: cycles 0..4 with x = 0 and D = 1, 0, 1, 0, 1 (u1 = -0.225, 0, -0.225, 0,
* -0.225 V differential); cycle 5 with x = +FS (INP - INN = +VREF) and D = 0 (DAC at the
* opposite level): u1 steps by a1 (1 - (-1)) VREF = +0.45 V, from -0.225 to +0.225 V. CLK
* is held low for tstr after cycle 5's phase 1, so the clock generator holds P2 (the
* stretched phase 2, five normal P2 pulses before it); CLK rises once more at the end.
* The input moves 10 ns after CLK rises, after P2D of the cycle before has opened.
*
* Writes int1_step.txt: vd = v(outp) - v(outn) and p2 (the clock generator's P2).
* tools/meas.py settle reads the error at the nominal end of phase 2 against the value
* at the end of the stretched one, and the overshoot after the kick at the start of
* phase 2 (review N2). Prints from the deck (schematic), over the step's phase 2 (from
* CLK's fall after the step's phase 1 to the end of the stretched phase 2), lowest and
* highest of either half: vx_min_v, vx_max_v (summing nodes XP, XN), vout_min_v,
* vout_max_v (outputs); judged against the junctions and the cascodes' headroom in
* docs/design-notes.md. Stored-bias and summing nodes start from levels read at the
* bench's own corner (benches/int1_start.inc), the outputs from VREF; five cycles
* refresh every bias capacitor before the step.
* Time step: at most 0.5 ns (a before-and-after comparison at tt against 0.2 ns, in
* docs/review.md: the figures agree within their resolution; the extremes within 1.1,
* 2.4 and 5.4 mV at tt, ss_cold and ff_hot).
.param tclk = 195.3125n
.param tr0 = 5n
.param ncy = 5
.param tstep = {tr0 + ncy*tclk}
.param tstr = 2u
.param tend = {tstep + tclk + tstr}
.param vcm = 0.9

vdd   vdd   0 {vdd}
vrefs vrefs 0 {vref}
rref  vrefs vref 50
* CLK: cycles 0..ncy as a pulse train, then held low through the stretch; one more rise
vclk1 clks clkx pulse(0 {vdd} {tr0} 1n 1n {tclk/2-1n} {tclk} {ncy+1})
vclk2 clkx 0 pwl(0 0 {tend} 0 {tend+1n} {vdd})
rclk  clks clk 50
* input: x = 0, then +FS from 10 ns into cycle ncy
vinp inps 0 pwl(0 {vcm} {tstep+10n} {vcm} {tstep+11n} {vcm+vref/2})
vinn inns 0 pwl(0 {vcm} {tstep+10n} {vcm} {tstep+11n} {vcm-vref/2})
rinp inps inp 1k
rinn inns inn 1k
* D pattern (comparator stand-in): 1 in even cycles, 0 in odd ones, edges 3 ns after CLK
* rises; (ncy+1)/2 pulses, so D stays 0 from cycle ncy on, through the stretched phase 2
vd  ds  0 pulse(0 {vdd} {tr0+3n} 0.2n 0.2n {tclk-0.2n} {2*tclk} {(ncy+1)/2})
vdb dbs 0 pulse({vdd} 0 {tr0+3n} 0.2n 0.2n {tclk-0.2n} {2*tclk} {(ncy+1)/2})
rd  ds d 50
rdb dbs db 50
* trim code 8
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 {vdd}

xclk  clk p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 sahdsm_clkgen
xbias vref t0 t1 t2 t3 vbn1 vbp1 vcn1 vcp1 vbn2 vbp2 vcn2 vcp2 vsum vdd 0 sahdsm_bias
xdsel d db p1d p2d sela selab selb selbb bs vdd 0 sahdsm_dacsel
cbs   bs 0 10f
xint1 inp inn vref vsum outp outn p1 p1b p1d p1db p2 p2b p2d p2db sela selab selb selbb
+ vbn1 vbp1 vcn1 vcp1 vdd 0 vdd vdd sahdsm_int1
xint2 outp outn vref vsum u2p u2n p1 p1b p1d p1db p2 p2b p2d p2db sela selab selb selbb
+ vbn2 vbp2 vcn2 vcp2 vdd 0 sahdsm_int2

* start near the operating point (u1 = +0.00 V): benches/int1_start.inc
.ic v(outp)=0.9 v(outn)=0.9
.include benches/int1_start.inc

.csparam tend = {tend}
.csparam tph2 = {tstep + tclk/2}

.control
set num_threads=1
save v(outp) v(outn) v(p2) v(xint1.xp) v(xint1.xn)
let tstop = tend + 20e-9
tran 0.1n $&tstop 0 0.5n
let vd = v(outp) - v(outn)
let p2 = v(p2)
set wr_singlescale
set wr_vecnames
wrdata int1_step.txt vd p2
* extremes of both halves' summing nodes and outputs over the step's phase 2 (from CLK's
* fall after the step's phase 1 to the end of the stretched phase 2): junction and
* cascode headroom (docs/datasheet-inputs.md); sentinels catch a measure that fails
let xpmin = 9
let xnmin = 9
let xpmax = -9
let xnmax = -9
let opmin = 9
let onmin = 9
let opmax = -9
let onmax = -9
meas tran xpmin min v(xint1.xp) from=$&tph2 to=$&tend
meas tran xnmin min v(xint1.xn) from=$&tph2 to=$&tend
meas tran xpmax max v(xint1.xp) from=$&tph2 to=$&tend
meas tran xnmax max v(xint1.xn) from=$&tph2 to=$&tend
meas tran opmin min v(outp) from=$&tph2 to=$&tend
meas tran onmin min v(outn) from=$&tph2 to=$&tend
meas tran opmax max v(outp) from=$&tph2 to=$&tend
meas tran onmax max v(outn) from=$&tph2 to=$&tend
if xpmin > 8 or xnmin > 8 or opmin > 8 or onmin > 8 or xpmax < -8 or xnmax < -8 or opmax < -8 or onmax < -8
  echo "int1_step: an extreme was not measured, no figure printed"
  quit 1
end
let vxmin = xpmin
if xnmin < vxmin
  let vxmin = xnmin
end
let vxmax = xpmax
if xnmax > vxmax
  let vxmax = xnmax
end
let vomin = opmin
if onmin < vomin
  let vomin = onmin
end
let vomax = opmax
if onmax > vomax
  let vomax = onmax
end
echo "vx_min_v = $&vxmin"
echo "vx_max_v = $&vxmax"
echo "vout_min_v = $&vomin"
echo "vout_max_v = $&vomax"
.endc
.end
