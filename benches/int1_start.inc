* int1_start: the starting state shared by the int1 benches (int1_step, int1_gain,
* int1_cm), which instantiate xbias, xint1 and xint2 at the top level; each deck sets its
* own output levels (outp, outn) beside this include, with their common mode at VREF.
*
* The levels are derived in the bench at its own corner, so the state holds for any
* process, supply and temperature: the .control block below runs a first operating point
* (a 0.1 ns transient from the .ic values), in which the bias block and the integrators'
* replicas settle in DC, reads the bias outputs there, sets the .ic levels from them
* (alterparam) and re-reads the circuit (reset) before the deck's own transient:
*   summing nodes X          VSUM (the refresh lays each bias capacitor between X and
*                            the gate, charged to bias level - VSUM)
*   PMOS gates GP            VBP of the stage (its replica's gate)
*   NMOS gates GN and VNR    VBN of the stage: VNR = VBN + (Vout_cm - VREF), and the
*                            outputs start at VREF common mode
* The bias capacitors are refreshed within a cycle and the common-mode feedback takes
* about a quarter of VNR's error a cycle; starting from these levels leaves it only the
* replica-to-inverter offset to remove. The values below are placeholders for the first
* operating point only.
.param xs0 = 0.4
.param gp1 = 0.8
.param gn1 = 0.7
.param gp2 = 0.9
.param gn2 = 0.6
.ic v(xint1.xp)={xs0} v(xint1.xn)={xs0} v(xint1.vnr)={gn1}
.ic v(xint1.xhp.gp)={gp1} v(xint1.xhn.gp)={gp1} v(xint1.xhp.gn)={gn1} v(xint1.xhn.gn)={gn1}
.ic v(u2p)=0.9 v(u2n)=0.9 v(xint2.xp)={xs0} v(xint2.xn)={xs0} v(xint2.vnr)={gn2}
.ic v(xint2.xhp.gp)={gp2} v(xint2.xhn.gp)={gp2} v(xint2.xhp.gn)={gn2} v(xint2.xhn.gn)={gn2}

.control
set num_threads=1
save v(vsum) v(vbp1) v(vbn1) v(vbp2) v(vbn2)
tran 0.1n 0.1n
let s_xs = v(vsum)[0]
let s_gp1 = v(vbp1)[0]
let s_gn1 = v(vbn1)[0]
let s_gp2 = v(vbp2)[0]
let s_gn2 = v(vbn2)[0]
if s_xs < 0.2 or s_xs > 0.6 or s_gp1 < 0.2 or s_gn1 < 0.2 or s_gp2 < 0.2 or s_gn2 < 0.2
  echo "int1_start: bias levels out of range at the first operating point, no run"
  quit 1
end
echo "int1_start: VSUM $&s_xs VBP1 $&s_gp1 VBN1 $&s_gn1 VBP2 $&s_gp2 VBN2 $&s_gn2 V"
alterparam xs0 = $&s_xs
alterparam gp1 = $&s_gp1
alterparam gn1 = $&s_gn1
alterparam gp2 = $&s_gp2
alterparam gn2 = $&s_gn2
reset
destroy all
.endc
