* int1_noise: noise of the first integrator, an estimate from .noise in each phase state
*
* ngspice has no periodic noise analysis and its devices are silent in transient, so every
* figure here is an ESTIMATE from small-signal .noise in static phase states (schematic,
* estimated wire loads). Review finding R3 (flicker, gate divider) and plan section 5.
*
* Circuit: the real sahdsm_clkgen, sahdsm_bias (trim code 8), sahdsm_int1, sahdsm_int2
* (int1's load: its input switches and Cs2 in phase 1) and sahdsm_dacsel. VREF 0.9 V
* through 50 ohm; INP/INN 0.9 V through 1 kohm each (AC 0.5 V in opposite phase: 1 V
* differential, used only for the gain runs); int2 outputs on 50 fF (comparator input).
* Phase states: CLK is held at a DC level through 50 ohm (low: phase 2, high: phase 1), so
* the real clock generator holds its eight phase lines static; D is held low (D = 0).
*
* Stored charge: in a static state the summing node X, the gates and VNR hang on
* capacitors only and have no DC operating point of their own. Bench-only stand-ins give
* each such group the DC level that the refresh and the loop give it: a DC source in
* series with a 1e12 H inductor (a short at DC, 1e14 ohm and more at 20 Hz and above,
* noiseless), connected to the subcircuit nets by name:
*   OUT - X = VREF - VSUM (u1 = 0), GP - X = VBP - VSUM, GN - X = VNR - VSUM (refreshed
*   levels), VNR = VBN (common-mode feedback settled, Vcm = VREF); the same for int2.
* The levels are read from the bias block's operating point (ideal refresh: charge
* injection is not included); with them the inverter current is the replica's.
*
* Probes (ideal E sources outside the circuit, driving nothing):
*   od  = (OUTP - XP) - (OUTN - XN): the integrator state frozen when phase 2 ends
*   qs  = (2 TP - BSP - BDP) - (2 TN - BSN - BDN): charge on the top plates (Cs = Cdac),
*         in units of Cs, frozen when phase 1 ends (the top-plate switch opens first)
*   dbp = (PGB - PXB)p - (PGB - PXB)n, dbn the same for the NMOS set B: the bias
*         capacitors' voltage frozen at the end of their refresh (set B refreshes in phase
*         1 and serves in phase 2, when charge is transferred)
* Input referral: a probe's value is referred to the differential input x by its own AC
* gain H from x in that state (1 kHz): a full cycle transfers twice what one static state
* shows (each half samples its own input in phase 1 and the other in phase 2), so
* x = probe / (2 H). Ideal: H(qs) = 1 in phase 1, H(od) = a1/2 = 0.125 in phase 2.
* A bias-capacitor error d acts as an offset in series with its gate: X moves by k d,
* k = dX/d(GP - X) (or GN) from the DC operating point of phase 2 (+1 mV on half P),
* and x = k (dP - dN). Counting set B alone with weight 1 is an upper bound: the gate's
* own charge carries part of set A's error into phase 2, with weights that add to 1.
*
* Runs and prints (uV rms at the input, differential, full scale +-0.9 V; ESTIMATES):
*   (a) in band, 20 Hz - 20 kHz, flicker and white, continuous-time:
*       inband_phi2_uv   phase-2 (integrating) state, probe od
*       inband_phi1_uv   phase-1 (sampling) state, probe qs
*       inband_bias_uv   bias-refresh state (phase 1, set B refreshing), probes dbp dbn
*       flicker_uv       flicker of the inverters (xmp xmn xmpc xmnc, both halves) in
*                        band in phase 2                         (budget 8)
*   (b) white noise over the full band (1 Hz - 100 GHz, named flicker taken out) as one
*       sample a cycle, folded: in-band share = variance * 2 * 20 kHz / 5.12 MHz
*       ktc_phi1_uv      Cs, Cdac sampled at the end of phase 1
*       ktc_phi2_uv      phase-2 noise of everything but the inverters (switches, source
*                        and reference resistors)
*       ktc_uv           both phases                             (budget 5.7)
*       inv_thermal_uv   inverter devices' white noise in phase 2 (budget 5)
*       bias_cap_uv      bias capacitors frozen at refresh        (budget 4)
*   total_folded_uv      flicker + all folded white              (int1's share of 12)
*   total_unfolded_uv    the three in-band figures of (a) added, no folding
*   alpha_p, alpha_n     least AC ratio v(gate)/v(X) of the two halves at 100 kHz in
*                        phase 2: the Cb divider (review R3: >= 0.75)
*   alpha_p_1k, _n_1k    the same at 1 kHz, lowered by the output's pull on the gates
*   a1_meas, h_phi1      2 H(od) in phase 2, H(qs) in phase 1
*   k_p, k_n             dX per volt of stored gate offset (phase 2, half P)
*   state_*_v, vbp1_v, vbn1_v, vsum_v, x_phi2_v, u1p_phi2_v: the static states' levels
*                        (the run stops unless the phase lines sit at the rails, X at
*                        VSUM and u1 at VREF within 50 mV)
*   vsum_noise_uv        noise at VSUM (phase 1, full band), and vsum_res_pct, the share
*                        of the VSUM divider's res_high_po in it: shows that the kit's
*                        resistors make noise in .noise
* The solver is SPARSE (KLU breaks .noise).

.options sparse
.param fs = 5.12e6
.param fb = 20e3

vdd vdd 0 {vdd}
vrs vrefs 0 {vref}
rvr vrefs vref 50
vinp inps 0 dc 0.9 ac 0.5
vinn inns 0 dc 0.9 ac 0.5 180
rinp inps inp 1k
rinn inns inn 1k
vclk clks 0 dc 0
rclk clks clk 50
vd ds 0 dc 0
rd ds d 50
vdb dbs 0 dc {vdd}
rdb dbs db 50

xclk clk p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 sahdsm_clkgen
xbias vref 0 0 0 vdd vbn1 vbp1 vcn1 vcp1 vbn2 vbp2 vcn2 vcp2 vsum vdd 0 sahdsm_bias
xint1 inp inn vref vsum u1p u1n p1 p1b p1d p1db p2 p2b p2d p2db sela selab selb selbb
+ vbn1 vbp1 vcn1 vcp1 vdd 0 vdd vdd sahdsm_int1
xint2 u1p u1n vref vsum u2p u2n p1 p1b p1d p1db p2 p2b p2d p2db sela selab selb selbb
+ vbn2 vbp2 vcn2 vcp2 vdd 0 sahdsm_int2
xdsel d db p1d p2d sela selab selb selbb bs vdd 0 sahdsm_dacsel
cu2p u2p 0 50f
cu2n u2n 0 50f
cbs bs 0 60f

* stored-charge stand-ins (values set in the control section)
vox1p so1p xint1.xp dc 0.5
lox1p so1p u1p 1e12
vox1n so1n xint1.xn dc 0.5
lox1n so1n u1n 1e12
vgp1p sp1p xint1.xp dc 0.4
lgp1p sp1p xint1.xhp.gp 1e12
vgp1n sp1n xint1.xn dc 0.4
lgp1n sp1n xint1.xhn.gp 1e12
vgn1p sn1p xint1.xp dc 0.3
lgn1p sn1p xint1.xhp.gn 1e12
vgn1n sn1n xint1.xn dc 0.3
lgn1n sn1n xint1.xhn.gn 1e12
vnr1 sr1 0 dc 0.7
lnr1 sr1 xint1.vnr 1e12
vox2p so2p xint2.xp dc 0.5
lox2p so2p u2p 1e12
vox2n so2n xint2.xn dc 0.5
lox2n so2n u2n 1e12
vgp2p sp2p xint2.xp dc 0.4
lgp2p sp2p xint2.xhp.gp 1e12
vgp2n sp2n xint2.xn dc 0.4
lgp2n sp2n xint2.xhn.gp 1e12
vgn2p sn2p xint2.xp dc 0.3
lgn2p sn2p xint2.xhp.gn 1e12
vgn2n sn2n xint2.xn dc 0.3
lgn2n sn2n xint2.xhn.gn 1e12
vnr2 sr2 0 dc 0.7
lnr2 sr2 xint2.vnr 1e12

* probes
eod1 pod1 0 u1p xint1.xp 1
eod2 pbod pod1 xint1.xn u1n 1
eqs1 pqs1 0 xint1.xhp.t xint1.xhp.bs 1
eqs2 pqs2 pqs1 xint1.xhp.t xint1.xhp.bd 1
eqs3 pqs3 pqs2 xint1.xhn.bs xint1.xhn.t 1
eqs4 pbqs pqs3 xint1.xhn.bd xint1.xhn.t 1
edp1 pdp1 0 xint1.xhp.pgb xint1.xhp.pxb 1
edp2 pbdp pdp1 xint1.xhn.pxb xint1.xhn.pgb 1
edn1 pdn1 0 xint1.xhp.ngb xint1.xhp.nxb 1
edn2 pbdn pdn1 xint1.xhn.nxb xint1.xhn.ngb 1

.csparam vddc = {vdd}
.csparam fsc = {fs}
.csparam fbc = {fb}

.control
set num_threads=1
* fold: in-band share of a white sample variance
let fold = 2*fbc/fsc
set foldv = $&fold
set vddv = $&vddc
* the inverter devices whose flicker and white noise are named (both halves)
set invdevs = ( xint1.xhp.xmp.msky130_fd_pr__pfet_01v8 xint1.xhn.xmp.msky130_fd_pr__pfet_01v8 xint1.xhp.xmpc.msky130_fd_pr__pfet_01v8 xint1.xhn.xmpc.msky130_fd_pr__pfet_01v8 xint1.xhp.xmn.msky130_fd_pr__nfet_01v8 xint1.xhn.xmn.msky130_fd_pr__nfet_01v8 xint1.xhp.xmnc.msky130_fd_pr__nfet_01v8 xint1.xhn.xmnc.msky130_fd_pr__nfet_01v8 )

* ---- phase-2 state; first operating point gives the bias levels for the stand-ins
op
let vgp1 = v(vbp1) - v(vsum)
let vgn1 = v(vbn1) - v(vsum)
let vgp2 = v(vbp2) - v(vsum)
let vgn2 = v(vbn2) - v(vsum)
let vox = v(vref) - v(vsum)
let vnr1v = v(vbn1)
let vnr2v = v(vbn2)
set vgp1s = $&vgp1
set vgn1s = $&vgn1
alter vgp1p dc = $&vgp1
alter vgp1n dc = $&vgp1
alter vgn1p dc = $&vgn1
alter vgn1n dc = $&vgn1
alter vnr1 dc = $&vnr1v
alter vgp2p dc = $&vgp2
alter vgp2n dc = $&vgp2
alter vgn2p dc = $&vgn2
alter vgn2n dc = $&vgn2
alter vnr2 dc = $&vnr2v
alter vox1p dc = $&vox
alter vox1n dc = $&vox
alter vox2p dc = $&vox
alter vox2n dc = $&vox
op
let xp0 = v(xint1.xp)
echo "state_phi2_p2_v = $&v(p2)"
echo "state_phi2_p1_v = $&v(p1)"
echo "vbp1_v = $&v(vbp1)"
echo "vbn1_v = $&v(vbn1)"
echo "vsum_v = $&v(vsum)"
echo "x_phi2_v = $&xp0"
echo "u1p_phi2_v = $&v(u1p)"
set xp0s = $&xp0
* the run stops unless the state is the one intended: phase lines at the rails, X at VSUM
* and u1 at VREF within 50 mV
let bad = (v(p2) lt 0.9*$vddv) + (v(p1) gt 0.1*$vddv) + (abs(xp0 - v(vsum)) gt 0.05)
let bad = bad + (abs(v(u1p) - v(vref)) gt 0.05) + (abs(v(u1n) - v(vref)) gt 0.05)
if bad gt 0
  echo "Error: int1_noise: phase-2 operating point is not the phase-2 state"
  quit 1
end
* k: +1 mV of stored PMOS, then NMOS, gate offset on half P
let t = $vgp1s + 1e-3
alter vgp1p dc = $&t
op
let kp = (v(xint1.xp) - $xp0s)/1e-3
set kps = $&kp
alter vgp1p dc = $vgp1s
let t = $vgn1s + 1e-3
alter vgn1p dc = $&t
op
let kn = (v(xint1.xp) - $xp0s)/1e-3
set kns = $&kn
alter vgn1p dc = $vgn1s
echo "k_p = $kps"
echo "k_n = $kns"
* AC gain at 1 kHz; gate ratios at 100 kHz, where the ratio is the Cb divider (flat from
* 10 kHz to 10 MHz), and at 1 kHz, where the output's pull on the gates (drain to gate
* through the cascode) lowers it while the loop gain is high
ac lin 1 1k 1k
let h2 = mag(v(pbod))
set h2s = $&h2
let g1pp = mag(v(xint1.xhp.gp))/mag(v(xint1.xp))
let g1pn = mag(v(xint1.xhp.gn))/mag(v(xint1.xp))
let g1np = mag(v(xint1.xhn.gp))/mag(v(xint1.xn))
let g1nn = mag(v(xint1.xhn.gn))/mag(v(xint1.xn))
let ap1k = g1pp
if g1np lt ap1k
  let ap1k = g1np
end
let an1k = g1pn
if g1nn lt an1k
  let an1k = g1nn
end
set ap1ks = $&ap1k
set an1ks = $&an1k
ac lin 1 100k 100k
let g2pp = mag(v(xint1.xhp.gp))/mag(v(xint1.xp))
let g2pn = mag(v(xint1.xhp.gn))/mag(v(xint1.xp))
let g2np = mag(v(xint1.xhn.gp))/mag(v(xint1.xn))
let g2nn = mag(v(xint1.xhn.gn))/mag(v(xint1.xn))
let ap = g2pp
if g2np lt ap
  let ap = g2np
end
let an = g2pn
if g2nn lt an
  let an = g2nn
end
let h2 = $h2s
let a1m = 2*h2
echo "alpha_p = $&ap"
echo "alpha_n = $&an"
echo "alpha_p_1k = $ap1ks"
echo "alpha_n_1k = $an1ks"
echo "a1_meas = $&a1m"
* in band
noise v(pbod) vinp dec 20 20 20k 1
let fl = 0
foreach dv $invdevs
  let fl = fl + onoise_total.m.{$dv}.1overf^2
end
let tot = onoise_total^2
let ref = 4*$h2s*$h2s
let inb2 = tot/ref
let fl2 = fl/ref
set inb2s = $&inb2
set fl2s = $&fl2
* full band
noise v(pbod) vinp dec 20 1 1e11 1
let fl = 0
let inv = 0
foreach dv $invdevs
  let fl = fl + onoise_total.m.{$dv}.1overf^2
  let inv = inv + onoise_total.m.{$dv}^2
end
let tot = onoise_total^2
let ref = 4*$h2s*$h2s
* white of the inverters, and of the rest (named flicker taken out)
let w2inv = (inv - fl)/ref
let w2rest = (tot - inv)/ref
set w2invs = $&w2inv
set w2rests = $&w2rest

* ---- phase-1 (sampling) state and bias refresh of set B
alter vclk dc = $vddv
op
echo "state_phi1_p1_v = $&v(p1)"
echo "state_phi1_p2_v = $&v(p2)"
let bad = (v(p1) lt 0.9*$vddv) + (v(p2) gt 0.1*$vddv) + (v(p1d) lt 0.9*$vddv)
if bad gt 0
  echo "Error: int1_noise: phase-1 operating point is not the phase-1 state"
  quit 1
end
ac lin 1 1k 1k
let h1 = mag(v(pbqs))
set h1s = $&h1
echo "h_phi1 = $&h1"
noise v(pbqs) vinp dec 20 20 20k 1
let inb1 = onoise_total^2/(4*$h1s*$h1s)
set inb1s = $&inb1
noise v(pbqs) vinp dec 20 1 1e11 1
let fl = 0
foreach dv $invdevs
  let fl = fl + onoise_total.m.{$dv}.1overf^2
end
let w1 = (onoise_total^2 - fl)/(4*$h1s*$h1s)
set w1s = $&w1
* bias capacitors, PMOS then NMOS set B
noise v(pbdp) vinp dec 20 20 20k 1
let ib = $kps*$kps*onoise_total^2
set ibps = $&ib
noise v(pbdp) vinp dec 20 1 1e11 1
let fl = 0
foreach dv $invdevs
  let fl = fl + onoise_total.m.{$dv}.1overf^2
end
let wb = $kps*$kps*(onoise_total^2 - fl)
set wbps = $&wb
noise v(pbdn) vinp dec 20 20 20k 1
let ib = $kns*$kns*onoise_total^2
set ibns = $&ib
noise v(pbdn) vinp dec 20 1 1e11 1
let fl = 0
foreach dv $invdevs
  let fl = fl + onoise_total.m.{$dv}.1overf^2
end
let wb = $kns*$kns*(onoise_total^2 - fl)
set wbns = $&wb
* resistor check: VSUM, full band
noise v(vsum) vinp dec 20 1 1e11 1
let rs = 0
foreach rn d1 d2 d3 d4 d5 d6 d7 d8 d9
  let rs = rs + onoise_total_r.xbias.x{$rn}.rbody^2 + onoise_total_r.xbias.x{$rn}.rhead^2
end
let vsn = 1e6*onoise_total
let vsr = 100*rs/onoise_total^2
echo "vsum_noise_uv = $&vsn"
echo "vsum_res_pct = $&vsr"

* ---- figures, uV rms at the input (estimates)
let f = $foldv
let inb2 = $inb2s
let inb1 = $inb1s
let inbb = $ibps + $ibns
let fl2 = $fl2s
let k1 = $w1s*f
let k2 = $w2rests*f
let iv = $w2invs*f
let bc = ($wbps + $wbns)*f
let tf = fl2 + k1 + k2 + iv + bc
let tu = inb2 + inb1 + inbb
let r_inb2 = 1e6*sqrt(inb2)
let r_inb1 = 1e6*sqrt(inb1)
let r_inbb = 1e6*sqrt(inbb)
let r_fl = 1e6*sqrt(fl2)
let r_k1 = 1e6*sqrt(k1)
let r_k2 = 1e6*sqrt(k2)
let r_k = 1e6*sqrt(k1 + k2)
let r_iv = 1e6*sqrt(iv)
let r_bc = 1e6*sqrt(bc)
let r_tf = 1e6*sqrt(tf)
let r_tu = 1e6*sqrt(tu)
echo "inband_phi2_uv = $&r_inb2"
echo "inband_phi1_uv = $&r_inb1"
echo "inband_bias_uv = $&r_inbb"
echo "flicker_uv = $&r_fl"
echo "ktc_phi1_uv = $&r_k1"
echo "ktc_phi2_uv = $&r_k2"
echo "ktc_uv = $&r_k"
echo "inv_thermal_uv = $&r_iv"
echo "bias_cap_uv = $&r_bc"
echo "total_folded_uv = $&r_tf"
echo "total_unfolded_uv = $&r_tu"
.endc
.end
