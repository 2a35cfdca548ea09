* int1_start: the starting state shared by the int1 benches (int1_step, int1_gain,
* int1_cm), which instantiate xint1 and xint2 at the top level; each deck sets its own
* output levels (outp, outn) beside this include. Stored gate levels and VNR as settled
* runs read them at each corner, keyed by the corner's supply (1.7 V ss_cold, 1.8 V tt,
* 1.9 V ff_hot); the bias capacitors are refreshed within a cycle, the common-mode
* feedback within about ten.
.param gp0 = {vdd < 1.75 ? 0.58 : (vdd > 1.85 ? 1.04 : 0.81)}
.param gn0 = {vdd < 1.75 ? 0.76 : (vdd > 1.85 ? 0.68 : 0.72)}
.ic v(xint1.xp)=0.4 v(xint1.xn)=0.4 v(xint1.vnr)={gn0}
.ic v(xint1.xhp.gp)={gp0} v(xint1.xhn.gp)={gp0} v(xint1.xhp.gn)={gn0} v(xint1.xhn.gn)={gn0}
.ic v(u2p)=0.9 v(u2n)=0.9 v(xint2.xp)=0.4 v(xint2.xn)=0.4 v(xint2.vnr)=0.6
.ic v(xint2.xhp.gp)=0.9 v(xint2.xhn.gp)=0.9 v(xint2.xhp.gn)=0.6 v(xint2.xhn.gn)=0.6
