* sahdsm_clkgen: non-overlapping two-phase clock generator
*
* Ports: CLK (5.12 MHz, high = phase 1) -> P1 P1B P1D P1DB P2 P2B P2D P2DB; VDD VSS.
* Cross-coupled NOR pair: phase 1 (n1 = CLK . !fb2) starts only when phase 2's delayed
* outputs have turned off (fb2 = NAND(!P2D, P2DB) through two long-L delay inverters), and
* the other way round, so P1 and P2 never overlap (gap >= 2 ns at every corner, plan
* section 2). Each phase has two branches: P/PB (top-plate switches) and PD/PDB, about
* 1 ns later on both edges (bottom-plate switches, DAC selects). Each complement goes
* through an always-on transmission gate in place of one inverter, so a phase and its
* complement cross within ~0.1 ns.
* Loads (every switch gate of the integrators, the comparator clock and the dacsel
* inputs, from the netlists, plus wire): P1, P2 ~0.15 pF of gate; P1B, P2B ~0.4 pF;
* P1D, P2D ~0.1 pF; P1DB, P2DB ~0.3 pF. The drivers are sized for about twice that.
* Figures (schematic, estimated wire loads; `signoff sim benches/review.toml clkgen
* --corner C`, benches/clkgen.sp, run by `make review`), tt / ss_cold / ff_hot:
* non-overlap gap 4.05 / 4.99 / 3.47 ns (plan: >= 2 ns); PD after P 1.11 / 1.32 /
* 0.96 ns; skew 0.09 / 0.14 / 0.06 ns; slowest edge 0.40 / 0.52 / 0.33 ns; 70 / 62 /
* 87 uW with the loads charged.
.subckt sahdsm_clkgen CLK P1 P1B P1D P1DB P2 P2B P2D P2DB VDD VSS
* ---------------------------------------------------------------- input
XI0N ckb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input inverter: one light load on CLK (50 ohm source), PMOS 2.4x for equal edges
XI0P ckb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input inverter: one light load on CLK (50 ohm source), PMOS 2.4x for equal edges
XI1N ck ckb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ second input inverter: CLK true for the phase-2 NOR
XI1P ck ckb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second input inverter: CLK true for the phase-2 NOR
* ---------------------------------------------------------------- phase 1
XNR1NA n1 ckb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR n1 = !(ckb + fb2): phase 1 starts only when phase 2 is off; NMOS minimum 0.84
XNR1NB n1 fb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR pull-down, second input (fb2)
XNR1PB nr1s fb2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR series PMOS pair 2 um each: rise equal to the fall of one 0.84 um NMOS
XNR1PA n1 ckb nr1s VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR series PMOS, input ckb
XS1N i1 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ buffer i1 = !n1 for the three branches (P, PB, delayed chain), 1/2.4
XS1P i1 n1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ buffer i1 = !n1 for the three branches (P, PB, delayed chain), 1/2.4
XA1N a1 i1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ P chain stage 1, small: P path has three inverters after i1 (fan-out ~4 each)
XA1P a1 i1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ P chain stage 1, small: P path has three inverters after i1 (fan-out ~4 each)
XB1N b1 a1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ P chain stage 2: ~4x of stage 1
XB1P b1 a1 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ P chain stage 2: ~4x of stage 1
XDR1N P1 b1 VSS VSS sky130_fd_pr__nfet_01v8 w=12 nf=3 l=0.15 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ P1 driver: nf fingers of 4/5 um; ~0.3 pF of switch gates and wire, edges < 0.3 ns
XDR1P P1 b1 VDD VDD sky130_fd_pr__pfet_01v8 w=30 nf=6 l=0.15 ad=4.35 as=4.35 pd=33.48 ps=33.48 $ P1 driver: nf fingers of 4/5 um; ~0.3 pF of switch gates and wire, edges < 0.3 ns
XT1N t1 VDD i1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ always-on transmission gate: matches the P path delay with one inverter less, so P and PB cross together
XT1P t1 VSS i1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ always-on transmission gate: matches the P path delay with one inverter less, so P and PB cross together
XC1N c1 t1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PB chain stage: same size as B1
XC1P c1 t1 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ PB chain stage: same size as B1
XDB1N P1B c1 VSS VSS sky130_fd_pr__nfet_01v8 w=12 nf=3 l=0.15 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ P1B driver: as the P1 driver (PB carries the larger PMOS switch gates)
XDB1P P1B c1 VDD VDD sky130_fd_pr__pfet_01v8 w=30 nf=6 l=0.15 ad=4.35 as=4.35 pd=33.48 ps=33.48 $ P1B driver: as the P1 driver (PB carries the larger PMOS switch gates)
XE1N e1 i1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay element of the bottom-plate phase: long L 4/3 um gives ~1 ns more than the P path
XE1P e1 i1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay element of the bottom-plate phase: long L 4/3 um gives ~1 ns more than the P path
XF1N f1 e1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ delayed chain restorer, minimum inverter
XF1P f1 e1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delayed chain restorer, minimum inverter
XAD1N ad1 f1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delayed chain stage 1
XAD1P ad1 f1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delayed chain stage 1
XBD1N bd1 ad1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ delayed chain stage 2: ~3.5x of stage 1
XBD1P bd1 ad1 VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ delayed chain stage 2: ~3.5x of stage 1
XDD1N P1D bd1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 nf=2 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ P1D driver: nf fingers of 4/5 um; ~0.2 pF of bottom-plate and DAC-select gates
XDD1P P1D bd1 VDD VDD sky130_fd_pr__pfet_01v8 w=15 nf=3 l=0.15 ad=2.175 as=2.175 pd=16.74 ps=16.74 $ P1D driver: nf fingers of 4/5 um; ~0.2 pF of bottom-plate and DAC-select gates
XTD1N td1 VDD f1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ always-on transmission gate: matches the PD path delay (as XT1)
XTD1P td1 VSS f1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ always-on transmission gate: matches the PD path delay (as XT1)
XCD1N cd1 td1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ PDB chain stage: same size as BD1
XCD1P cd1 td1 VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ PDB chain stage: same size as BD1
XDDB1N P1DB cd1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 nf=2 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ P1DB driver: as the P1D driver
XDDB1P P1DB cd1 VDD VDD sky130_fd_pr__pfet_01v8 w=15 nf=3 l=0.15 ad=2.175 as=2.175 pd=16.74 ps=16.74 $ P1DB driver: as the P1D driver
XQ1N q1 P1D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ senses P1D itself at its load: the other phase waits for the real output, not the chain
XQ1P q1 P1D VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ senses P1D itself at its load: the other phase waits for the real output, not the chain
XG1NA g1 q1 g1s VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND g1 = !(!P1D . P1DB): 1 while any delayed phase-1 device can still conduct
XG1NB g1s P1DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND series NMOS, input P1DB
XG1PA g1 q1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND PMOS, input q1
XG1PB g1 P1DB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND PMOS, input P1DB
XH1N h1 g1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ non-overlap delay, L = 2 um: adds ~1 ns of guard after P1D and P1DB have crossed
XH1P h1 g1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ non-overlap delay, L = 2 um: adds ~1 ns of guard after P1D and P1DB have crossed
XK1N fb1 h1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ non-overlap delay, second long-L inverter: fb1 = g1 delayed
XK1P fb1 h1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ non-overlap delay, second long-L inverter: fb1 = g1 delayed
* ---------------------------------------------------------------- phase 2
* the mirror of phase 1: n2 = !(ck + fb1), fb1 from NAND(!P1D, P1DB); same sizes
XNR2NA n2 ck VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XNR1NA
XNR2NB n2 fb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XNR1NB
XNR2PB nr2s fb1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XNR1PB
XNR2PA n2 ck nr2s VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XNR1PA
XS2N i2 n2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XS1N
XS2P i2 n2 VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ as XS1P
XA2N a2 i2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XA1N
XA2P a2 i2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as XA1P
XB2N b2 a2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XB1N
XB2P b2 a2 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as XB1P
XDR2N P2 b2 VSS VSS sky130_fd_pr__nfet_01v8 w=12 nf=3 l=0.15 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ as XDR1N
XDR2P P2 b2 VDD VDD sky130_fd_pr__pfet_01v8 w=30 nf=6 l=0.15 ad=4.35 as=4.35 pd=33.48 ps=33.48 $ as XDR1P
XT2N t2 VDD i2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XT1N
XT2P t2 VSS i2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as XT1P
XC2N c2 t2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XC1N
XC2P c2 t2 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as XC1P
XDB2N P2B c2 VSS VSS sky130_fd_pr__nfet_01v8 w=12 nf=3 l=0.15 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ as XDB1N
XDB2P P2B c2 VDD VDD sky130_fd_pr__pfet_01v8 w=30 nf=6 l=0.15 ad=4.35 as=4.35 pd=33.48 ps=33.48 $ as XDB1P
XE2N e2 i2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XE1N
XE2P e2 i2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XE1P
XF2N f2 e2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XF1N
XF2P f2 e2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XF1P
XAD2N ad2 f2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XAD1N
XAD2P ad2 f2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XAD1P
XBD2N bd2 ad2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XBD1N
XBD2P bd2 ad2 VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ as XBD1P
XDD2N P2D bd2 VSS VSS sky130_fd_pr__nfet_01v8 w=8 nf=2 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ as XDD1N
XDD2P P2D bd2 VDD VDD sky130_fd_pr__pfet_01v8 w=15 nf=3 l=0.15 ad=2.175 as=2.175 pd=16.74 ps=16.74 $ as XDD1P
XTD2N td2 VDD f2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XTD1N
XTD2P td2 VSS f2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as XTD1P
XCD2N cd2 td2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XCD1N
XCD2P cd2 td2 VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ as XCD1P
XDDB2N P2DB cd2 VSS VSS sky130_fd_pr__nfet_01v8 w=8 nf=2 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ as XDDB1N
XDDB2P P2DB cd2 VDD VDD sky130_fd_pr__pfet_01v8 w=15 nf=3 l=0.15 ad=2.175 as=2.175 pd=16.74 ps=16.74 $ as XDDB1P
XQ2N q2 P2D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XQ1N
XQ2P q2 P2D VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XQ1P
XG2NA g2 q2 g2s VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XG1NA
XG2NB g2s P2DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XG1NB
XG2PA g2 q2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XG1PA
XG2PB g2 P2DB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XG1PB
XH2N h2 g2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XH1N
XH2P h2 g2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XH1P
XK2N fb2 h2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XK1N
XK2P fb2 h2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XK1P
* --- estimated wire loads: removed when the block is drawn ---
Cw_ckb ckb VSS 3f $ local
Cw_ck ck VSS 3f $ local
Cw_n1 n1 VSS 3f $ local
Cw_n2 n2 VSS 3f $ local
Cw_i1 i1 VSS 5f $ fans out to three branches
Cw_i2 i2 VSS 5f $ fans out to three branches
Cw_fb1 fb1 VSS 5f $ feedback across the block
Cw_fb2 fb2 VSS 5f $ feedback across the block
Cw_q1 q1 VSS 3f $ local
Cw_q2 q2 VSS 3f $ local
.ends sahdsm_clkgen
