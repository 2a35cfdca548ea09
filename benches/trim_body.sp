* trim_body: the circuit of the `trim` bench (included by benches/trim.py, which
* sets .param vdd, .temp and the trim bits b0..b3, and writes the control part).
* int1 with its real bias, clock generator and DAC selects, int2 and the comparator
* as its load. The two inverter supplies of int1 (VDDP, VDDN) come from their own
* sources, so the inverter quiescent current of each half is read from a transient
* (never from .op alone). x = 0; D toggles every cycle from a bench source with
* real edges (just after each rise of phase 1, as the comparator's would).
.param tclk = 195.3125n
.include spice/sahdsm.spice
vdd   vdd   0 {vdd}
vddp  vddp  0 {vdd}
vddn  vddn  0 {vdd}
vrefs vrefs 0 {vref}
rref  vrefs vref 50
vinp  inps  0 0.9
vinn  inns  0 0.9
rinp  inps  inp 1k
rinn  inns  inn 1k
vclk  clks  0 pulse(0 {vdd} 5n 1n 1n {tclk/2-1n} {tclk})
rclk  clks  clk 50
vt0 t0 0 {b0*vdd}
vt1 t1 0 {b1*vdd}
vt2 t2 0 {b2*vdd}
vt3 t3 0 {b3*vdd}
vd  ds  0 pulse(0 {vdd} 10n 1n 1n {tclk-1n} {2*tclk})
vdb dbs 0 pulse({vdd} 0 10n 1n 1n {tclk-1n} {2*tclk})
rd  ds  d  50
rdb dbs db 50
xclk  clk p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 sahdsm_clkgen
xbias vref t0 t1 t2 t3 vbn1 vbp1 vcn1 vcp1 vbn2 vbp2 vcn2 vcp2 vsum vdd 0 sahdsm_bias
xint1 inp inn vref vsum u1p u1n p1 p1b p1d p1db p2 p2b p2d p2db sela selab selb selbb
+ vbn1 vbp1 vcn1 vcp1 vdd 0 vddp vddn sahdsm_int1
xint2 u1p u1n vref vsum u2p u2n p1 p1b p1d p1db p2 p2b p2d p2db sela selab selb selbb
+ vbn2 vbp2 vcn2 vcp2 vdd 0 sahdsm_int2
xcomp u2p u2n p1 dc dcb vdd 0 sahdsm_comp
xdsel d db p1d p2d sela selab selb selbb bs vdd 0 sahdsm_dacsel
cbs bs 0 10f
