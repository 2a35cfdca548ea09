* int1_step: first integrator, full-scale step into a stretched phase 2
.param tclk = 195.3125n
.param tr0 = 5n
.param ncy = 5
.param tstep = {tr0 + ncy*tclk}
.param tstr = 0.5u
.param tend = {tstep + tclk + tstr}
.param vcm = 0.9

* SOURCES
vdd   vdd   0 {vdd}
vrefs vrefs 0 {vref}
rref  vrefs vref 50
* CLK held low through the stretch, one rise after it
vclk1 clks clkx pulse(0 {vdd} {tr0} 1n 1n {tclk/2-1n} {tclk} {ncy+1})
vclk2 clkx 0 pwl(0 0 {tend} 0 {tend+1n} {vdd})
rclk  clks clk 50
* x = 0, then +FS 10 ns into cycle ncy
vinp inps 0 pwl(0 {vcm} {tstep+10n} {vcm} {tstep+11n} {vcm+vref/2})
vinn inns 0 pwl(0 {vcm} {tstep+10n} {vcm} {tstep+11n} {vcm-vref/2})
rinp inps inp 1k
rinn inns inn 1k
* comparator stand-in: D toggles 3 ns after CLK rises, then stays 0 from cycle ncy on
vd  ds  0 pulse(0 {vdd} {tr0+3n} 0.2n 0.2n {tclk-0.2n} {2*tclk} {(ncy+1)/2})
vdb dbs 0 pulse({vdd} 0 {tr0+3n} 0.2n 0.2n {tclk-0.2n} {2*tclk} {(ncy+1)/2})
rd  ds d 50
rdb dbs db 50
* trim code 8 (benches/int1_step.py sets the held code here)
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 {vdd}

* BLOCKS
xclk  clk p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 sahdsm_clkgen
xbias vref t0 t1 t2 t3 vbn1 vbp1 vcn1 vcp1 vbn2 vbp2 vcn2 vcp2 vsum vdd 0 sahdsm_bias
xdsel d db p1d p2d sela selab selb selbb bs vdd 0 sahdsm_dacsel
cbs   bs 0 10f
xint1 inp inn vref vsum outp outn p1 p1b p1d p1db p2 p2b p2d p2db sela selab selb selbb
+ vbn1 vbp1 vcn1 vcp1 vdd 0 vdd vdd sahdsm_int1
xint2 outp outn vref vsum u2p u2n p1 p1b p1d p1db p2 p2b p2d p2db sela selab selb selbb
+ vbn2 vbp2 vcn2 vcp2 vdd 0 sahdsm_int2

* START STATE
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
* extremes over the step's phase 2; the sentinels catch a measure that failed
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
