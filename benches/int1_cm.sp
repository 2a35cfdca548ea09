* int1_cm: first integrator, output common mode after a 100 mV input common-mode step
*
* The real clock generator (sahdsm_clkgen) makes every phase from CLK; the real bias
* (sahdsm_bias, trim code 8) feeds VBN1 VBP1 VCN1 VCP1 and VSUM to int1 and VBN2..VCP2
* to int2; the real DAC-select logic (sahdsm_dacsel) drives SELA.. from a D pattern that
* stands in for the comparator (D = 1, 0, 1, 0, ..., changing 3 ns after CLK rises, as
* the latch does); the real sahdsm_int2 loads int1's outputs. INP/INN come through
* 1 kohm each, CLK (1 ns edges, 5.12 MHz, high = phase 1) and VREF (0.9 V) through 50 ohm.
*
* The differential input is 0 (both inputs at 0.9 V); after ncy cycles, in which the
* common-mode feedback settles from the .ic start, both inputs rise by 100 mV with a 1 ns
* edge 45 ns after CLK falls, in the middle of phase 2: P1 has sampled the old level and P2
* samples the new one (the worst case: one cycle of common-mode charge, plan section 2).
* The target is VREF at the block, averaged by meas.py over the whole clock cycle before
* the step, so that its DAC kicks at the phase edges do not set it.
* The run goes on for nafter cycles. Lead-in: 12 cycles (20 before): against the 20-cycle
* run, cm_err moved by -0.14 / +0.30 / +0.37 mV at tt / ss_cold / ff_hot (19.64 / 18.91 /
* 20.09 mV, extracted int1), the common-mode feedback's leftover of the start after 12
* cycles at about a quarter a cycle (doc/design-notes.md).
*
* Writes int1_cm.txt: vcm = (v(outp) + v(outn))/2, vicm = (v(inps) + v(inns))/2 at the
* sources (the pins behind 1 kohm carry the sampling kicks, which are not the stimulus),
* vrefi = v(vref) at the block, and p1, p2 from the clock generator. tools/meas.py
* cm reads the largest |vcm - vrefi| at the end of every phase after the step.
* Also prints int1_iq_p_ua, int1_iq_n_ua (inverter current of each half) and
* int1_power_uw (int1's power from VDD), means over the two whole cycles before the step.
.param tclk = 195.3125n
.param tr0 = 5n
.param ncy = 12
.param nafter = 8
.param tstep = {tr0 + ncy*tclk + tclk/2 + 45n}
.param tend = {tr0 + (ncy + nafter)*tclk + 5n}
.param vcm = 0.9

vdd   vdd   0 {vdd}
vrefs vrefs 0 {vref}
rref  vrefs vref 50
vclk  clks  0 pulse(0 {vdd} {tr0} 1n 1n {tclk/2-1n} {tclk})
rclk  clks  clk 50
vinp inps 0 pwl(0 {vcm} {tstep} {vcm} {tstep+1n} {vcm+0.1})
vinn inns 0 pwl(0 {vcm} {tstep} {vcm} {tstep+1n} {vcm+0.1})
rinp inps inp 1k
rinn inns inn 1k
* D pattern (comparator stand-in): 1 in even cycles, 0 in odd ones
vd  ds  0 pulse(0 {vdd} {tr0+3n} 0.2n 0.2n {tclk-0.2n} {2*tclk})
vdb dbs 0 pulse({vdd} 0 {tr0+3n} 0.2n 0.2n {tclk-0.2n} {2*tclk})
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
* ammeters: int1's VDD pin (replicas, cascode-bias diodes) and its two inverter supplies
vmv vdd vdd1 0
vmp vdd vddp1 0
vmn vdd vddn1 0
xint1 inp inn vref vsum outp outn p1 p1b p1d p1db p2 p2b p2d p2db sela selab selb selbb
+ vbn1 vbp1 vcn1 vcp1 vdd1 0 vddp1 vddn1 sahdsm_int1
xint2 outp outn vref vsum u2p u2n p1 p1b p1d p1db p2 p2b p2d p2db sela selab selb selbb
+ vbn2 vbp2 vcn2 vcp2 vdd 0 sahdsm_int2

* start near the operating point (u1 = +0.00 V): benches/int1_start.inc
.ic v(outp)=0.9 v(outn)=0.9
.include benches/int1_start.inc

.csparam tend = {tend}
.csparam tq0 = {tr0 + (ncy-2)*tclk}
.csparam tq1 = {tr0 + ncy*tclk}

.control
set num_threads=1
save v(outp) v(outn) v(inps) v(inns) v(vref) v(p1) v(p2) i(vmv) i(vmp) i(vmn) v(vdd)
tran 0.1n $&tend 0 0.2n
let vcm = (v(outp) + v(outn))/2
let vicm = (v(inps) + v(inns))/2
let vrefi = v(vref)
let p1 = v(p1)
let p2 = v(p2)
set wr_singlescale
set wr_vecnames
wrdata int1_cm.txt vcm vicm vrefi p1 p2
* int1 supply current over the two whole cycles before the step: the inverter of each
* half, and int1's power from VDD (its inverters, replicas and cascode-bias diodes)
let iqp = -1
let iqn = -1
let iqv = -1
meas tran iqp avg i(vmp) from=$&tq0 to=$&tq1
meas tran iqn avg i(vmn) from=$&tq0 to=$&tq1
meas tran iqv avg i(vmv) from=$&tq0 to=$&tq1
if iqp <= 0 or iqn <= 0 or iqv <= 0
  echo "int1_cm: a supply-current measure failed"
  quit 1
end
let iq_p_ua = 1e6*iqp
let iq_n_ua = 1e6*iqn
let pw_uw = 1e6*v(vdd)[0]*(iqp + iqn + iqv)
echo "int1_iq_p_ua = $&iq_p_ua"
echo "int1_iq_n_ua = $&iq_n_ua"
echo "int1_power_uw = $&pw_uw"
.endc
.end
