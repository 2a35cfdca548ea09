* param_noise: int1's noise for the real-number model, an ESTIMATE from .noise in each phase
* state (ngspice has no periodic noise analysis and its devices are silent in transient).
* Run by tools/model_params.py, which puts the sign-off's header and netlist in front and,
* for an extracted int1, writes the nets inside its halves as the extracted netlist names
* them (xint1.xhp_gp for xint1.xhp.gp).
*
* The circuit, phase states, stored-charge stand-ins and probes are those of
* benches/int1_noise.sp (which says why each is there); this deck names no device, so it
* serves the extracted int1, and splits flicker from white noise by the spectrum's shape
* instead of by device: with S(f) = K/f + W, the noise integrated over 20 - 200 Hz and over
* 2 - 20 kHz gives K and W; K is the flicker, and K ln(f2/f1) its integral from f1 to f2
* (ln: ngspice's natural logarithm; its log is base 10).
* Prints (input-referred, differential, V and V^2/Hz; ESTIMATES):
*   p_a1          2 H(od) in phase 2: the loop coefficient a1 as the circuit has it
*   p_k1          flicker coefficient K of phase 2: S(f) = K/f at the input (V^2)
*   p_wd2         white density W of phase 2 in band at the input (V^2/Hz)
*   p_w2          phase-2 white noise over the full band (1 Hz - 100 GHz) less its flicker,
*                 as a variance per sample (V^2; it all folds into 0 .. fs/2)
*   p_w1          phase-1 white noise of the charge on the top plates, variance per sample
*   p_wb          the bias capacitors' white noise frozen at refresh, variance per sample
*                 (set B, both PMOS and NMOS, weighted by k = dX/dVgate: an upper bound)
*   p_h1          H(qs) in phase 1 (1 ideally)
*   p_wod2        int2's phase-2 output noise (od2 = (U2P - XP2) - (U2N - XN2)) over the
*                 full band, V^2 (the caller refers it to int2's input by a2)
.options sparse
* START HINT
* The first operating point fails at ss, -40 C, 1.7 V with int1 extracted unless the bias
* nodes start near their levels. A nodeset steers only the first iterations.
.nodeset v(vsum)=0.4 v(vbp1)={vdd-1.1} v(vbn1)=0.78 v(vbp2)={vdd-1.1} v(vbn2)=0.78
+ v(u1p)=0.9 v(u1n)=0.9 v(u2p)=0.9 v(u2n)=0.9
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
* int2's integrator state, as od for int1: (U2P - XP2) - (U2N - XN2)
eo21 po21 0 u2p xint2.xp 1
eo22 pbod2 po21 xint2.xn u2n 1

.control
set num_threads=1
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
let vddq = v(vdd)
set vdds = $&vddq
let bad = (v(p2) lt 0.9*vddq) + (v(p1) gt 0.1*vddq) + (abs(v(xint1.xp) - v(vsum)) gt 0.05)
let bad = bad + (abs(v(u1p) - v(vref)) gt 0.05) + (abs(v(u1n) - v(vref)) gt 0.05)
if bad gt 0
  echo "Error: param_noise: phase-2 operating point is not the phase-2 state"
  quit 1
end
* k: dX per volt of stored gate offset (phase 2, half P)
let xp0 = v(xint1.xp)
set xp0s = $&xp0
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
op
ac lin 1 1k 1k
let h2 = mag(v(pbod))
set h2s = $&h2
let a1m = 2*h2
echo "p_a1 = $&a1m"
* phase 2 in band (input-referred by 2 H): with S(f) = K/f + W, the integrals over
* 20 - 200 Hz and 2 - 20 kHz are K ln 10 + 180 W and K ln 10 + 18000 W
noise v(pbod) vinp dec 20 20 200 1
let n1 = onoise_total^2/(4*$h2s*$h2s)
set n1s = $&n1
noise v(pbod) vinp dec 20 2k 20k 1
let n2 = onoise_total^2/(4*$h2s*$h2s)
let wd = (n2 - $n1s)/17820
let kf = ($n1s - 180*wd)/ln(10)
set kfs = $&kf
echo "p_k1 = $&kf"
echo "p_wd2 = $&wd"
* phase 2, full band, less the flicker's integral over it
noise v(pbod) vinp dec 20 1 1e11 1
let w2 = onoise_total^2/(4*$h2s*$h2s) - $kfs*ln(1e11)
echo "p_w2 = $&w2"
* int2, phase 2, full band at its state (its input referral is the caller's)
noise v(pbod2) vinp dec 20 1 1e11 1
let wo2 = onoise_total^2
echo "p_wod2 = $&wo2"
* phase 1: CLK high through 50 ohm holds the clock generator in phase 1
alter vclk dc = $vdds
op
let bad = (v(p1) lt 0.9*$vdds) + (v(p2) gt 0.1*$vdds) + (v(p1d) lt 0.9*$vdds)
if bad gt 0
  echo "Error: param_noise: phase-1 operating point is not the phase-1 state"
  quit 1
end
ac lin 1 1k 1k
let h1 = mag(v(pbqs))
set h1s = $&h1
echo "p_h1 = $&h1"
noise v(pbqs) vinp dec 20 1 1e11 1
let w1 = onoise_total^2/(4*$h1s*$h1s) - $kfs*ln(1e11)
echo "p_w1 = $&w1"
noise v(pbdp) vinp dec 20 1 1e11 1
let wbp = $kps*$kps*onoise_total^2
set wbps = $&wbp
noise v(pbdn) vinp dec 20 1 1e11 1
let wb = $wbps + $kns*$kns*onoise_total^2
echo "p_wb = $&wb"
.endc
.end
