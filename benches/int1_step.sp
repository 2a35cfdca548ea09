* int1_step: first-integrator full-scale step, settling and overshoot
.param tclk = 195.3125n
.param ncy = 8
.param tstep = {ncy*tclk}
.param tstr = 2u
.param vcm = 0.9

vdd vdd 0 {vdd}
vrefs vrefs 0 {vref}
rref vrefs vref 50
vsums vsums 0 0.4
rsum vsums vsum 50
ibp vbp 0 5u
ibn vdd vbn 5u
icp vcp 0 2.5u
icn vdd vcn 2.5u

* input: x = 0 for ncy cycles, then +FS (INP - INN = +VREF) from the start of cycle ncy
* (the edge ends as P1 of that cycle begins, after P2D of the cycle before has opened)
vinp inps 0 pwl(0 {vcm} {tstep-1n} {vcm} {tstep} {vcm+vref/2})
vinn inns 0 pwl(0 {vcm} {tstep-1n} {vcm} {tstep} {vcm-vref/2})
rinp inps inp 1k
rinn inns inn 1k

* phases (bench sources until the clock generator is wired): cycle n starts at n*tclk in
* phase 1; P1 falls at 93 ns, P1D 1 ns later, P2 rises at 96.7 ns, falls at 189.7 ns, P2D
* 1 ns later. P1 cycles 0..ncy; P2 cycles 0..ncy-1, then the stretched P2 of cycle ncy.
.param tp2 = {tclk/2-1n}
.param ts2 = {tstep+tp2}
* P1, P1D: the first pulse (high at t = 0, so that the operating point is in phase 1) is a
* pwl, then a train for cycles 1..ncy
vp1 p1s p1x pulse(0 {vdd} {tclk-1n} 1n 1n 93n {tclk} {ncy})
vp1x p1x 0 pwl(0 {vdd} 93n {vdd} 94n 0)
vp1b p1bs p1bx pulse(0 {-vdd} {tclk-1n} 1n 1n 93n {tclk} {ncy})
vp1bx p1bx 0 pwl(0 0 93n 0 94n {vdd})
vp1d p1ds p1dx pulse(0 {vdd} {tclk-1n} 1n 1n 94n {tclk} {ncy})
vp1dx p1dx 0 pwl(0 {vdd} 94n {vdd} 95n 0)
vp1db p1dbs p1dbx pulse(0 {-vdd} {tclk-1n} 1n 1n 94n {tclk} {ncy})
vp1dbx p1dbx 0 pwl(0 0 94n 0 95n {vdd})
vp2 p2s p2x pulse(0 {vdd} {tp2} 1n 1n 92n {tclk} {ncy})
vp2x p2x 0 pwl(0 0 {ts2} 0 {ts2+1n} {vdd} {ts2+1n+tstr} {vdd} {ts2+2n+tstr} 0)
vp2b p2bs p2bx pulse(0 {-vdd} {tp2} 1n 1n 92n {tclk} {ncy})
vp2bx p2bx 0 pwl(0 {vdd} {ts2} {vdd} {ts2+1n} 0 {ts2+1n+tstr} 0 {ts2+2n+tstr} {vdd})
vp2d p2ds p2dx pulse(0 {vdd} {tp2} 1n 1n 93n {tclk} {ncy})
vp2dx p2dx 0 pwl(0 0 {ts2} 0 {ts2+1n} {vdd} {ts2+2n+tstr} {vdd} {ts2+3n+tstr} 0)
vp2db p2dbs p2dbx pulse(0 {-vdd} {tp2} 1n 1n 93n {tclk} {ncy})
vp2dbx p2dbx 0 pwl(0 {vdd} {ts2} {vdd} {ts2+1n} 0 {ts2+2n+tstr} 0 {ts2+3n+tstr} {vdd})
rp1 p1s p1 50
rp1b p1bs p1b 50
rp1d p1ds p1d 50
rp1db p1dbs p1db 50
rp2 p2s p2 50
rp2b p2bs p2b 50
rp2d p2ds p2d 50
rp2db p2dbs p2db 50
* DAC selects, D toggling 0,1,0,1,... and D = 0 in cycle ncy (ncy even)
* SELA = P1D in even cycles + P2D in odd cycles; SELB = P1D odd + P2D even (+ stretched)
vsa1 sas sa1 pulse(0 {vdd} {2*tclk-1n} 1n 1n 94n {2*tclk} {ncy/2})
vsa1x sa1 sa2 pwl(0 {vdd} 94n {vdd} 95n 0)
vsa2 sa2 0 pulse(0 {vdd} {tclk+tp2} 1n 1n 93n {2*tclk} {ncy/2})
vsab1 sabs sab1 pulse(0 {-vdd} {2*tclk-1n} 1n 1n 94n {2*tclk} {ncy/2})
vsab1x sab1 sab2 pwl(0 {-vdd} 94n {-vdd} 95n 0)
vsab2 sab2 sab3 pulse(0 {-vdd} {tclk+tp2} 1n 1n 93n {2*tclk} {ncy/2})
vsab3 sab3 0 {vdd}
vsb1 sbs sb2 pulse(0 {vdd} {tclk-1n} 1n 1n 94n {2*tclk} {ncy/2})
vsb2 sb2 sb3 pulse(0 {vdd} {tp2} 1n 1n 93n {2*tclk} {ncy/2})
vsb3 sb3 0 pwl(0 0 {ts2} 0 {ts2+1n} {vdd} {ts2+2n+tstr} {vdd} {ts2+3n+tstr} 0)
vsbb1 sbbs sbb2 pulse(0 {-vdd} {tclk-1n} 1n 1n 94n {2*tclk} {ncy/2})
vsbb2 sbb2 sbb3 pulse(0 {-vdd} {tp2} 1n 1n 93n {2*tclk} {ncy/2})
vsbb3 sbb3 0 pwl(0 {vdd} {ts2} {vdd} {ts2+1n} 0 {ts2+2n+tstr} 0 {ts2+3n+tstr} {vdd})
rsa sas sela 50
rsab sabs selab 50
rsb sbs selb 50
rsbb sbbs selbb 50

xdut inp inn vref vsum outp outn p1 p1b p1d p1db p2 p2b p2d p2db sela selab selb selbb
+ vbn vbp vcn vcp vdd 0 vdd vdd sahdsm_int1
* next-stage load (stand-in until int2 is wired)
cl1 outp 0 0.6p
cl2 outn 0 0.6p

.ic v(outp)=0.9 v(outn)=0.9 v(xdut.xp)=0.4 v(xdut.xn)=0.4 v(xdut.vnr)=0.9
.ic v(xdut.xhp.gp)={vdd-1.1} v(xdut.xhn.gp)={vdd-1.1} v(xdut.xhp.gn)=0.9 v(xdut.xhn.gn)=0.9

.csparam tstep = {tstep}
.csparam tclk = {tclk}
.csparam tstr = {tstr}

.control
set num_threads=1
save v(outp) v(outn) v(p2) v(xdut.xp) v(xdut.xn) v(xdut.vnr) v(vbp) v(vbn) v(vcp) v(vcn) i(vdd)
let tstop = tstep + tclk/2 + tstr + 2n
tran 0.1n $&tstop 0 0.2n
let vd = v(outp) - v(outn)
let p2 = v(p2)
set wr_singlescale
set wr_vecnames
wrdata int1_step.txt vd p2
let t0 = tstep + tclk/2 - 2n
let tend_nom = tstep + tclk/2 - 1n + 93n
let tend = tstep + tclk/2 + tstr
meas tran vd0 find vd at=$&t0
meas tran vdn find vd at=$&tend_nom
meas tran vdf find vd at=$&tend
meas tran vdmax max vd from=$&t0 to=$&tend
let step = vdf - vd0
let settle_err_pct = 100*abs(vdn - vdf)/abs(step)
let overshoot_pct = 100*(vdmax - vdf)/step
echo "int1_vd0 = $&vd0"
echo "int1_step_v = $&step"
echo "settle_err_pct = $&settle_err_pct"
echo "overshoot_pct = $&overshoot_pct"
.endc
.end
