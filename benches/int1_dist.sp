* int1_dist: first integrator at four DC levels, its static error against the input
*
* The blocks around int1 are those of int1_gain.sp: the real clock generator, bias (trim
* code 8 here; tools/model_params.py sets the held code), DAC selects and int2 as load.
* INP and INN come through 1 kohm each. D comes from a source that gives the ideal loop's
* decisions at each level (benches/int1_dist_sources.inc, tools/int1_dist.py), so over
* one period of them int1 would return to the same output but for its own error.
* Writes int1_dist.txt: vo = v(outp) - v(outn) and p1; tools/int1_dist.py reads vo
* 0.5 ns before each P1 fall.
* Tolerance: reltol 1e-4. At the default 1e-3 the simulator's own error in int1's charge
* reads as a third harmonic near -80 dBc (design notes, "The third harmonic in int1's
* charge was the simulator's").
.param tclk = 195.3125n
.param tr0 = 5n
.param vcm = 0.9
.include benches/int1_dist_sources.inc
.param tend = {tr0 + ncy*tclk}

vdd   vdd   0 {vdd}
vrefs vrefs 0 {vref}
rref  vrefs vref 50
vclk  clks  0 pulse(0 {vdd} {tr0} 1n 1n {tclk/2-1n} {tclk})
rclk  clks  clk 50
rinp inps inp 1k
rinn inns inn 1k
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

* START STATE
.ic v(outp)=0.9 v(outn)=0.9
.include benches/int1_start.inc

.csparam tend = {tend}
.options reltol=1e-4

.control
set num_threads=1
save v(outp) v(outn) v(p1)
tran 0.1n $&tend 0 1n
let vo = v(outp) - v(outn)
let p1 = v(p1)
set wr_singlescale
set wr_vecnames
wrdata int1_dist.txt vo p1
.endc
.end
