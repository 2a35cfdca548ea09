* int2_alone: the second integrator alone, full-scale step of u1 in a stretched phase 2
.param tclk = 195.3125n
.param th = {tclk/2}
.param tr0 = 20n
.param ncy = 3
.param tstep = {tr0 + ncy*tclk}
.param tstr = 0.5u
.param t2s = {tstep + th}
.param tend = {t2s + tstr}
.param tu = {tstep - th + 20n}
.param vcm = 0.9

* SUPPLIES AND REFERENCES
vdd   vdd   0 {vdd}
vdd2  vdd2  0 {vdd}
vrefs vrefs 0 {vref}
rref  vrefs vref 50
vsums vsums 0 0.4
rsum  vsums vsum 1k
csum  vsum 0 12p

* PHASES
* Ideal levels (suffix i), then 50 ohm to the block. P1 is high from 1 ns to th - 3 ns of
* each cycle, P1D 1 ns longer; P2 likewise from th + 1 ns; after ncy pulses P2 is held
* high from t2s to tend. Every switch is closed until tr0 - 12 ns (P1 and P1D by a second
* source in series, P2 and P2D by a third), so that the operating point takes each stored
* level from its source: gates at VBP and VNR = VBN, summing nodes and top plates at VSUM,
* outputs at VREF. Phase 2 alone follows up to tr0 - 3 ns, as the clock generator starts.
vp1    p1i   p1x   pulse(0 {vdd} {tr0+1n} 1n 1n {th-4n} {tclk} {ncy+1})
vp1i   p1x   0     pwl(0 {vdd} {tr0-13n} {vdd} {tr0-12n} 0)
vp1b   p1bi  p1bx  pulse({vdd} 0 {tr0+1n} 1n 1n {th-4n} {tclk} {ncy+1})
vp1bi  p1bx  0     pwl(0 {-vdd} {tr0-13n} {-vdd} {tr0-12n} 0)
vp1d   p1di  p1dx  pulse(0 {vdd} {tr0+1n} 1n 1n {th-3n} {tclk} {ncy+1})
vp1di  p1dx  0     pwl(0 {vdd} {tr0-12n} {vdd} {tr0-11n} 0)
vp1db  p1dbi p1dbx pulse({vdd} 0 {tr0+1n} 1n 1n {th-3n} {tclk} {ncy+1})
vp1dbi p1dbx 0     pwl(0 {-vdd} {tr0-12n} {-vdd} {tr0-11n} 0)
vp2    p2i   p2x   pulse(0 {vdd} {tr0+th+1n} 1n 1n {th-4n} {tclk} {ncy})
vp2s   p2x   p2y   pwl(0 0 {t2s+1n} 0 {t2s+2n} {vdd} {tend} {vdd} {tend+1n} 0)
vp2i   p2y   0     pwl(0 {vdd} {tr0-3n} {vdd} {tr0-2n} 0)
vp2b   p2bi  p2bx  pulse({vdd} 0 {tr0+th+1n} 1n 1n {th-4n} {tclk} {ncy})
vp2bs  p2bx  p2by  pwl(0 0 {t2s+1n} 0 {t2s+2n} {-vdd} {tend} {-vdd} {tend+1n} 0)
vp2bi  p2by  0     pwl(0 {-vdd} {tr0-3n} {-vdd} {tr0-2n} 0)
vp2d   p2di  p2dx  pulse(0 {vdd} {tr0+th+1n} 1n 1n {th-3n} {tclk} {ncy})
vp2ds  p2dx  p2dy  pwl(0 0 {t2s+1n} 0 {t2s+2n} {vdd} {tend+1n} {vdd} {tend+2n} 0)
vp2di  p2dy  0     pwl(0 {vdd} {tr0-2n} {vdd} {tr0-1n} 0)
vp2db  p2dbi p2dbx pulse({vdd} 0 {tr0+th+1n} 1n 1n {th-3n} {tclk} {ncy})
vp2dbs p2dbx p2dby pwl(0 0 {t2s+1n} 0 {t2s+2n} {-vdd} {tend+1n} {-vdd} {tend+2n} 0)
vp2dbi p2dby 0     pwl(0 {-vdd} {tr0-2n} {-vdd} {tr0-1n} 0)

* DAC SELECTS
* D (0 or 1): 1 in even cycles, 0 in odd ones and from cycle ncy on, changing 3 ns into a
* cycle as the latch's output does. Both selects stay low while every switch is closed,
* so that the DAC switches do not short VREF to VSS.
vd    di    0    pulse(0 1 {tr0+3n} 0.2n 0.2n {tclk-0.2n} {2*tclk} {(ncy+1)/2})
vrun  run   0    pwl(0 0 {tr0-12n} 0 {tr0-11n} 1)
bsa   selai 0    v = v(run)*(v(p1di)*(1-v(di)) + v(p2di)*v(di))
bsb   selbi 0    v = v(run)*(v(p1di)*v(di) + v(p2di)*(1-v(di)))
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

* INPUT
* u1 = 0, then +FS in phase 2 of cycle ncy-1 (when int1 would integrate), through 1 kohm
vinp u1ps 0 pwl(0 {vcm} {tu} {vcm} {tu+10n} {vcm+vref/2})
vinn u1ns 0 pwl(0 {vcm} {tu} {vcm} {tu+10n} {vcm-vref/2})
rinp u1ps u1p 1k
rinn u1ns u1n 1k

* BIAS
* code 8: current into VBN and VCN, out of VBP and VCP
ibn vdd vbn 2.5u
ibp vbp 0 2.5u
icn vdd vcn 1.25u
icp vcp 0 1.25u

xint2 u1p u1n vref vsum u2p u2n p1 p1b p1d p1db p2 p2b p2d p2db sela selab selb selbb
+ vbn vbp vcn vcp vdd2 0 sahdsm_int2
xcmp u2p u2n p1 d db vdd 0 sahdsm_comp
cd  d  0 10f
cdb db 0 10f

.csparam tend = {tend}
.csparam tclk = {tclk}
.csparam tr0 = {tr0}
.csparam tstep = {tstep}
.csparam vsup = {vdd}

.control
set num_threads=1
save v(u2p) v(u2n) v(p2) i(vdd2)
let tstop = tend + 10e-9
tran 0.1n $&tstop 0 0.25n
let vd = v(u2p) - v(u2n)
let p2 = v(p2)
set wr_singlescale
set wr_vecnames
wrdata int2_alone.txt vd p2
* int2's supply current from cycle 1 to the step; a sentinel catches a failed measure
let iq = 9
let tq0 = tr0 + tclk
let tq1 = tstep
meas tran iq avg i(vdd2) from=$&tq0 to=$&tq1
if iq > 8
  echo "int2_alone: the current measure failed, no figure printed"
  quit 1
end
let iqa = -1e6*iq
let pw = iqa*vsup
echo "int2_iq_ua = $&iqa"
echo "int2_power_uw = $&pw"
.endc
.end
