* int1_alone: the first integrator alone, full-scale step in a stretched phase 2
* Phases, selects and bias come from sources (bias at the nominal code-8 currents) and
* int2 is the load, so that the drawn block is judged without the rest of the modulator.
.param tclk = 195.3125n
.param th = {tclk/2}
.param tr0 = 10n
.param ncy = 5
.param tstep = {tr0 + ncy*tclk}
.param tstr = 1u
.param t2s = {tstep + th}
.param tend = {t2s + tstr}
.param vcm = 0.9

vdd   vdd   0 {vdd}
vrefs vrefs 0 {vref}
rref  vrefs vref 50
vsums vsums 0 0.4
rsum  vsums vsum 1k
csum  vsum 0 12p

* phases, ideal levels (suffix i), then 50 ohm to the block. P1 is high from 1 ns to
* th - 3 ns of each cycle, P1D 1 ns longer; P2 likewise from th + 1 ns; after ncy
* pulses P2 is held high from t2s to tend (a second source in series). The run starts in
* phase 2 (a third source, up to tr0 - 2 ns), as the clock generator does with CLK low,
* so that the operating point finds every capacitor connected as in phase 2.
vp1   p1i   0    pulse(0 {vdd} {tr0+1n} 1n 1n {th-4n} {tclk} {ncy+1})
vp1b  p1bi  0    pulse({vdd} 0 {tr0+1n} 1n 1n {th-4n} {tclk} {ncy+1})
vp1d  p1di  0    pulse(0 {vdd} {tr0+1n} 1n 1n {th-3n} {tclk} {ncy+1})
vp1db p1dbi 0    pulse({vdd} 0 {tr0+1n} 1n 1n {th-3n} {tclk} {ncy+1})
vp2   p2i   p2x  pulse(0 {vdd} {tr0+th+1n} 1n 1n {th-4n} {tclk} {ncy})
vp2s  p2x   p2y  pwl(0 0 {t2s+1n} 0 {t2s+2n} {vdd} {tend} {vdd} {tend+1n} 0)
vp2i  p2y   0    pwl(0 {vdd} {tr0-3n} {vdd} {tr0-2n} 0)
vp2b  p2bi  p2bx pulse({vdd} 0 {tr0+th+1n} 1n 1n {th-4n} {tclk} {ncy})
vp2bs p2bx  p2by pwl(0 0 {t2s+1n} 0 {t2s+2n} {-vdd} {tend} {-vdd} {tend+1n} 0)
vp2bi p2by  0    pwl(0 {-vdd} {tr0-3n} {-vdd} {tr0-2n} 0)
vp2d  p2di  p2dx pulse(0 {vdd} {tr0+th+1n} 1n 1n {th-3n} {tclk} {ncy})
vp2ds p2dx  p2dy pwl(0 0 {t2s+1n} 0 {t2s+2n} {vdd} {tend+1n} {vdd} {tend+2n} 0)
vp2di p2dy  0    pwl(0 {vdd} {tr0-2n} {vdd} {tr0-1n} 0)
vp2db p2dbi p2dbx pulse({vdd} 0 {tr0+th+1n} 1n 1n {th-3n} {tclk} {ncy})
vp2dbs p2dbx p2dby pwl(0 0 {t2s+1n} 0 {t2s+2n} {-vdd} {tend+1n} {-vdd} {tend+2n} 0)
vp2dbi p2dby 0   pwl(0 {-vdd} {tr0-2n} {-vdd} {tr0-1n} 0)
* D (the comparator's decision, 0 or 1): 1 in even cycles, 0 in odd ones and from cycle
* ncy on; it changes 3 ns into a cycle, while P1D is high, as the latch's output does
vd    di    0    pulse(0 1 {tr0+3n} 0.2n 0.2n {tclk-0.2n} {2*tclk} {(ncy+1)/2})
bsa   selai 0    v = v(p1di)*(1-v(di)) + v(p2di)*v(di)
bsb   selbi 0    v = v(p1di)*v(di) + v(p2di)*(1-v(di))
bsab  selabi 0   v = {vdd} - v(selai)
bsbb  selbbi 0   v = {vdd} - v(selbi)
r1  p1i p1 50
r2  p1bi p1b 50
r3  p1di p1d 50
r4  p1dbi p1db 50
r5  p2i p2 50
r6  p2bi p2b 50
r7  p2di p2d 50
r8  p2dbi p2db 50
r9  selai sela 50
r10 selabi selab 50
r11 selbi selb 50
r12 selbbi selbb 50

* input: x = 0, then +FS from 10 ns into cycle ncy, through 1 kohm each
vinp inps 0 pwl(0 {vcm} {tstep+10n} {vcm} {tstep+11n} {vcm+vref/2})
vinn inns 0 pwl(0 {vcm} {tstep+10n} {vcm} {tstep+11n} {vcm-vref/2})
rinp inps inp 1k
rinn inns inn 1k

* bias at code 8: current into VBN/VCN, out of VBP/VCP
ibn1 vdd vbn1 7.5u
ibp1 vbp1 0 7.5u
icn1 vdd vcn1 2.5u
icp1 vcp1 0 2.5u
ibn2 vdd vbn2 2.5u
ibp2 vbp2 0 2.5u
icn2 vdd vcn2 1.25u
icp2 vcp2 0 1.25u

xint1 inp inn vref vsum outp outn p1 p1b p1d p1db p2 p2b p2d p2db sela selab selb selbb
+ vbn1 vbp1 vcn1 vcp1 vdd 0 vdd vdd sahdsm_int1
xint2 outp outn vref vsum u2p u2n p1 p1b p1d p1db p2 p2b p2d p2db sela selab selb selbb
+ vbn2 vbp2 vcn2 vcp2 vdd 0 sahdsm_int2

.ic v(outp)=0.9 v(outn)=0.9
.include benches/int1_start.inc

.csparam tend = {tend}

.control
set num_threads=1
save v(outp) v(outn) v(p2)
let tstop = tend + 10e-9
tran 0.1n $&tstop 0 0.25n
let vd = v(outp) - v(outn)
let p2 = v(p2)
set wr_singlescale
set wr_vecnames
wrdata int1_alone.txt vd p2
.endc
.end
