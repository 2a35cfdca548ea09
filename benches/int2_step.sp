* int2_step: second-integrator full-scale step, settling and overshoot (schematic)
*
* sahdsm_int2 in its own loop: the real sahdsm_clkgen (CLK 5.12 MHz, 1 ns edges, through
* 50 ohm; CLK high = phase 1), the real sahdsm_bias (VREF 0.9 V through 50 ohm, trim code
* 8) feeding VBN2 VBP2 VCN2 VCP2 and VSUM, the real sahdsm_comp deciding on the outputs
* (its load) and the real sahdsm_dacsel turning D into the DAC selects. The first
* integrator is not in the bench: its output u1 is a source through 1 kohm a side
* (common mode 0.9 V, moves only in phase 2, when int1 integrates), its switch gates are
* capacitors on the clock lines, its bias diodes load VBN1 VBP1 VCN1 VCP1.
*
* Sequence (cycle k starts at CLK rise k, 5 ns + k tclk):
*   cycles 0 to 5   u1 = -0.45 V differential: with the feedback u2 += 0.5 (u1 - 0.5 v)
*                   the loop holds u2 negative (v = -1 adds 0), so D = 0 before the step
*   cycle 6         u1 steps to +FS (+0.9 V) in the phase 2 of cycle 5 (10 ns ramp);
*                   int2 samples it in phase 1 of cycle 6; CLK then stays low for 2 us:
*                   the stretched phase 2 integrates 0.5 (0.9 + 0.45) = +0.675 V
*                   (full-scale input, DAC at the opposite level)
*   cycle 7         CLK rises again and ends the stretched phase 2
* Written: int2_step.txt (time, vd = v(OUTP) - v(OUTN) of int2, p2 = v(P2)), read by
* tools/meas.py settle (settle_err_pct, overshoot_pct: overshoot against the final value
* once the response has crossed half its step, after the kick at the start of phase 2).
* Prints from the deck (schematic):
*   int2_step_v      the step of the stretched phase 2, differential (V)
*   int2_vd0_v       the differential output at its start (V)
*   int2_cm_err_mv   output common mode against VREF at the end of the stretched phase 2
*   int2_iq_ua       int2 supply current, mean over cycles 2 to 5 (both halves, replicas
*                    and CMFB; its own VDD source), and int2_power_uw at the corner's VDD
*   int2_d_before    D (0 or 1) at the end of phase 1 of cycle 6 (must be 0: DAC at +FS
*                    feedback of the opposite sign)
.param tclk = 195.3125n
.param tstr = 2u
.param ncy = 6
* CLK: pulses 0..ncy (phase 1 of cycles 0..6), low for tstr, then one more phase 1
.param tlast = {5n + ncy*tclk}
.param tend = {tlast + tclk/2 + tstr}
vdd  vdd  0 {vdd}
vdd2 vdd2 0 {vdd}
vck1 clks ck2 pulse(0 {vdd} 5n 1n 1n {tclk/2-1n} {tclk} {ncy+1})
vck2 ck2 0 pwl(0 0 {tend} 0 {tend+1n} {vdd})
rclk clks clk 50
vrefs vrefs 0 {vref}
rref vrefs vref 50
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 {vdd}
* u1 stand-in: -0.45 V differential, +0.9 V from the middle of phase 2 of cycle ncy-1
.param tu = {5n + (ncy-1)*tclk + tclk/2 + 40n}
vup ups 0 pwl(0 0.675 {tu} 0.675 {tu+10n} 1.35)
vun uns 0 pwl(0 1.125 {tu} 1.125 {tu+10n} 0.45)
rup ups u1p 1k
run uns u1n 1k

xclk clk p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 sahdsm_clkgen
xbias vref t0 t1 t2 t3 vbn1 vbp1 vcn1 vcp1 vbn2 vbp2 vcn2 vcp2 vsum vdd 0 sahdsm_bias
xdut u1p u1n vref vsum u2p u2n p1 p1b p1d p1db p2 p2b p2d p2db sela selab selb selbb
+ vbn2 vbp2 vcn2 vcp2 vdd2 0 sahdsm_int2
xcmp u2p u2n p1 d db vdd 0 sahdsm_comp
xsel d db p1d p2d sela selab selb selbb bs vdd 0 sahdsm_dacsel
cbs bs 0 10f
* int1's switch gates on the clock lines (estimate: both halves' transmission gates and
* CMFB switches, about 50 um of nfet and 100 um of pfet gate a phase line, plus wire)
cl1  p1   0 0.3p
cl1b p1b  0 0.5p
cl2  p2   0 0.3p
cl2b p2b  0 0.5p
cd1  p1d  0 0.15p
cd1b p1db 0 0.25p
cd2  p2d  0 0.15p
cd2b p2db 0 0.25p
* int1's DAC switch gates on the selects (lvt W 6/12 and standard W 2/4, both halves)
csa  sela  0 50f
csab selab 0 100f
csb  selb  0 50f
csbb selbb 0 100f
* int1's replica and cascode-bias diodes on the int1 bias outputs
xlbn1 vbn1 vbn1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlcn1 vcn1 vcn1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlbp1 vbp1 vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xlcp1 vcp1 vcp1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start: outputs at u2 = -0.2 V differential around VREF, summing nodes at VSUM, stored
* NMOS level and gates near their bias (the refresh corrects them within a cycle)
.ic v(u2p)=0.8 v(u2n)=1.0 v(xdut.xp)=0.4 v(xdut.xn)=0.4 v(xdut.vnr)=0.65
.ic v(xdut.xhp.gp)={vdd-0.75} v(xdut.xhn.gp)={vdd-0.75} v(xdut.xhp.gn)=0.65 v(xdut.xhn.gn)=0.65

.csparam tend = {tend}
.csparam tclk = {tclk}
.csparam tlast = {tlast}
.csparam vsup = {vdd}

.control
set num_threads=1
save v(u2p) v(u2n) v(p2) v(p1) v(d) i(vdd2)
let tstop = tend + 30n
tran 0.1n $&tstop 0 0.2n
let vd = v(u2p) - v(u2n)
let p2 = v(p2)
set wr_singlescale
set wr_vecnames
wrdata int2_step.txt vd p2
* sentinels: a measure that fails leaves its sentinel, caught below
let vd0 = -9
let vdf = -9
let vcmf = -9
let iq = 9
let dbit = -9
let t0 = tlast + tclk/2
let tf = tend - 1n
let tq0 = 5n + 2*tclk
let tq1 = 5n + 6*tclk
let td = tlast + tclk/2 - 5n
let vcm = (v(u2p) + v(u2n))/2
meas tran vd0 find vd at=$&t0
meas tran vdf find vd at=$&tf
meas tran vcmf find vcm at=$&tf
meas tran iq avg i(vdd2) from=$&tq0 to=$&tq1
meas tran dbit find v(d) at=$&td
if vd0 < -8 | vdf < -8 | vcmf < -8 | iq > 8 | dbit < -8
  echo "int2_step: a measure failed, no figure printed"
  quit 1
end
let step = vdf - vd0
let cmerr = 1e3*(vcmf - 0.9)
let iqa = -1e6*iq
let pw = iqa*vsup
let db = 0
if dbit > vsup/2
  let db = 1
end
echo "int2_step_v = $&step"
echo "int2_vd0_v = $&vd0"
echo "int2_cm_err_mv = $&cmerr"
echo "int2_iq_ua = $&iqa"
echo "int2_power_uw = $&pw"
echo "int2_d_before = $&db"
.endc
.end
