* sahdsm_comp: StrongARM comparator with a NAND SR latch
*
* Ports: INP INN (int2 outputs u2p, u2n, common mode 0.9 V), CLK (P1: evaluates while
* high, resets while low), D DB (D = 1 when INP > INN, held by the SR latch from the
* decision at the P1 rising edge to the next), VDD VSS.
* NMOS input pair at 0.9 V, NMOS and PMOS cross-coupled latch, four reset PMOS; two
* inverters a side restore the latch nodes before the SR latch. No static current.
* Figures (schematic, estimated wire loads; `signoff sim benches/review.toml comp
* --corner C`, benches/comp.sp, run by `make review`), tt / ss_cold / ff_hot: +-1 mV
* decided in 1.01 / 1.72 / 0.79 ns from the P1 rise (phase 1 is ~91 ns; review N1),
* 0 errors in 12 decisions, input kick 15 / 12 / 18 mV through 10 kohm, 1.0 / 0.85 /
* 1.7 uW.
.subckt sahdsm_comp INP INN CLK D DB VDD VSS
XMT tail CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clocked tail W 2/0.15: 1.3x the pair width, so the pair, not the tail, sets the current; no static current
XM1 xp INP tail VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ input pair W 1.5/0.15, separate instances: gm for regeneration at 0.9 V common mode; offset is shaped by both integrators
XM2 xn INN tail VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ input pair, matched to XM1 (separate instance: its own mismatch draw)
XM3 on op xp VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NMOS latch W 1/0.15: regeneration tau ~ C/gm of a few ten ps at ss_cold
XM4 op on xn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NMOS latch, matched to XM3
XM5 on op VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PMOS latch W 1/0.15: standard threshold; resolves 1 mV in 1.7 ns at ss_cold (review N1: no low-threshold device needed)
XM6 op on VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PMOS latch, matched to XM5
XMR1 on CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset PMOS W 0.5: pulls the outputs to VDD within a few ns of phase 2
XMR2 op CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset PMOS, as XMR1
XMR3 xp CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset PMOS on the pair drains: no memory of the last decision
XMR4 xn CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset PMOS, as XMR3
XMBAPN onb on VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output buffer 1, minimum: light load on the latch node on
XMBAPP onb on VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output buffer 1, PMOS 2.4x
XMBBPN ons onb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output buffer 2: 2x stage 1, drives the NAND latch input
XMBBPP ons onb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output buffer 2, PMOS 2.4x
XMBANN opb op VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output buffer 1 on op: same as on side (equal load on both latch nodes)
XMBANP opb op VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMBAPP
XMBBNN ops opb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMBBPN
XMBBNP ops opb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMBBPP
XMS1 D ons VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND SR latch, W 1 um: holds D through phase 2 (reset: both inputs high)
XMS2 D DB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND SR latch, feedback PMOS
XMS3 D ons s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND SR latch, series NMOS (input ons)
XMS4 s1 DB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND SR latch, series NMOS (feedback DB)
XMS5 DB ops VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND SR latch, other side, as XMS1
XMS6 DB D VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMS2
XMS7 DB ops s2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMS3
XMS8 s2 D VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMS4
* --- estimated wire loads: removed when the block is drawn ---
Cw_tail tail VSS 2f $ local
Cw_xp xp VSS 2f $ local, symmetric with xn
Cw_xn xn VSS 2f
Cw_on on VSS 3f $ latch node, symmetric with op
Cw_op op VSS 3f
Cw_onb onb VSS 2f
Cw_opb opb VSS 2f
Cw_ons ons VSS 3f
Cw_ops ops VSS 3f
Cw_s1 s1 VSS 1f
Cw_s2 s2 VSS 1f
Cw_D D VSS 10f $ to the dacsel and BS buffer
Cw_DB DB VSS 10f
.ends sahdsm_comp
