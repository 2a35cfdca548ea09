* int1_gain: first integrator, open-loop gain seen at the summing node over its output range
*
* The integrator runs in its real clocked loop: the real clock generator (sahdsm_clkgen)
* makes every phase from CLK; the real bias (sahdsm_bias, trim code 8) feeds VBN1 VBP1
* VCN1 VCP1 and VSUM to int1 and VBN2..VCP2 to int2; the real DAC-select logic
* (sahdsm_dacsel) drives SELA.. from D held at 0 (the DAC feeds -FS every cycle); the real
* sahdsm_int2 loads int1's outputs. INP/INN come through 1 kohm each, CLK (1 ns edges,
* 5.12 MHz, high = phase 1) and VREF (0.9 V) through 50 ohm each.
*
* The input is x = -0.75 FS (INP - INN = -0.675 V), so each cycle adds
* a1 (x - v) VREF = 0.25 * 0.25 * 0.9 = +56 mV to the differential output u1, which starts
* from -0.85 V (.ic) and ramps through +0.85 V in ncy cycles. At the end of each phase 1
* (int1 holding, its amplifier settled) the summing nodes carry -u1/A: the gain A is read
* from the slope of the differential summing-node voltage against the output.
*
* Writes int1_gain.txt: vo = v(outp) - v(outn), vx = v(xint1.xp) - v(xint1.xn), p1 (the
* clock generator's P1); tools/meas.py gain samples them 0.5 ns before each P1 fall.
* Writes int1_gain_curve.txt: the same two quantities sampled here at each P1 fall
* (0.5 ns before it), one row a cycle: the summing-node error against the output, the
* curve the model takes its gain from (not one gain figure).
* Time step: at most 1 ns. Against the former 0.2 ns cap at tt the curve's points differ
* by 0.41 uV rms (as much as two 0.2 ns runs that differ only in their start), the line
* over +-0.3 V by 0.01 dB; the least local slope, gain_db, resolves about +-1 dB
* (doc/design-notes.md, resolution of the int1 figures). The P1 fall times that set the
* samples agree with the 0.2 ns run's to the printed digits (103.73 ns to 6158.4 ns).
.param tclk = 195.3125n
.param tr0 = 5n
.param ncy = 32
.param tend = {tr0 + ncy*tclk + 5n}
.param vcm = 0.9
.param xin = -0.75

vdd   vdd   0 {vdd}
vrefs vrefs 0 {vref}
rref  vrefs vref 50
vclk  clks  0 pulse(0 {vdd} {tr0} 1n 1n {tclk/2-1n} {tclk})
rclk  clks  clk 50
vinp inps 0 {vcm + xin*vref/2}
vinn inns 0 {vcm - xin*vref/2}
rinp inps inp 1k
rinn inns inn 1k
* D held at 0 (comparator stand-in): DAC at -FS every cycle
vd  ds  0 0
vdb dbs 0 {vdd}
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

* start near the operating point (u1 = -0.85 V): benches/int1_start.inc
.ic v(outp)=0.475 v(outn)=1.325
.include benches/int1_start.inc

.csparam tend = {tend}
.csparam ncy = {ncy}
* tight tolerance: the summing node moves by tens of microvolts over the whole range
.options reltol=1e-4

.control
set num_threads=1
save v(outp) v(outn) v(xint1.xp) v(xint1.xn) v(p1) v(vdd)
tran 0.1n $&tend 0 1n
set tplot = $curplot
let vo = v(outp) - v(outn)
let vx = v(xint1.xp) - v(xint1.xn)
let p1 = v(p1)
set wr_singlescale
set wr_vecnames
wrdata int1_gain.txt vo vx p1
* one sample a cycle, 0.5 ns before each P1 fall (P1 falls ncy times in the run)
let pmid = 0.5*v(vdd)[0]
let vos = vector(ncy)
let vxs = vector(ncy)
let k = 1
while k <= ncy
  let tf = -1
  meas tran tf when v(p1)=pmid fall=$&k
  if tf < 0
    echo "int1_gain: P1 fall $&k not found"
    quit 1
  end
  let ts = tf - 0.5e-9
  let a = 99
  let b = 99
  meas tran a find vo at=$&ts
  meas tran b find vx at=$&ts
  if a > 90 or b > 90
    echo "int1_gain: sample $&k not measured"
    quit 1
  end
  let vos[k-1] = a
  let vxs[k-1] = b
  let k = k + 1
end
setplot new
let vo = {$tplot}.vos
let vx = {$tplot}.vxs
setscale vo
wrdata int1_gain_curve.txt vx
.endc
.end
