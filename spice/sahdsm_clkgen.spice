* sahdsm_clkgen: non-overlapping two-phase clock generator
.subckt sahdsm_clkgen CLK P1 P1B P1D P1DB P2 P2B P2D P2DB VDD VSS

* INPUT
XI0N ckb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input inverter, one light load on CLK
XI0P ckb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS 2.4x: equal edges
XI1N ck ckb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ CLK true for the phase-2 NOR
XI1P ck ckb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS 2.4x

* PHASE 1: NOR, P and PB branch, delayed PD and PDB branch, feedback
XNR1NA n1 ckb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR n1 = !(ckb + fb2): phase 1 waits for phase 2 off
XNR1NB n1 fb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR pull-down, feedback input
XNR1PB nr1s fb2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series PMOS 2 um: rise equal to one 0.84 um NMOS fall
XNR1PA n1 ckb nr1s VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series PMOS, clock input
XS1N i1 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ buffer i1 for the three branches
XS1P i1 n1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ PMOS 2.4x
XA1N a1 i1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ P chain stage 1, 0.84 um: the drawn rows take no narrower short device
XA1P a1 i1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS 2.4x
XB1N b1 a1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ P chain stage 2
XB1P b1 a1 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ PMOS 2.5x
XDR1N P1 b1 VSS VSS sky130_fd_pr__nfet_01v8 w=12 nf=3 l=0.15 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ P1 driver, fingers of 4 um: switch gates and wire
XDR1P P1 b1 VDD VDD sky130_fd_pr__pfet_01v8 w=30 nf=6 l=0.15 ad=4.35 as=4.35 pd=33.48 ps=33.48 $ P1 driver, fingers of 5 um
XT1N t1 VDD i1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ always-on gate in place of an inverter: P and PB cross together
XT1P t1 VSS i1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as XT1N
XC1N c1 t1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PB chain stage, as XB1
XC1P c1 t1 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as XB1P
XDB1N P1B c1 VSS VSS sky130_fd_pr__nfet_01v8 w=12 nf=3 l=0.15 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ P1B driver, as the P1 driver
XDB1P P1B c1 VDD VDD sky130_fd_pr__pfet_01v8 w=30 nf=6 l=0.15 ad=4.35 as=4.35 pd=33.48 ps=33.48 $ as XDR1P
XE1N e1 i1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long L delays the bottom-plate phase, set on the drawn wiring
XE1P e1 i1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L, as XE1N
XF1N f1 e1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores the delayed edge, minimum inverter
XF1P f1 e1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS 2.4x
XAD1N ad1 f1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ delayed chain stage 1, as XA1N
XAD1P ad1 f1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS 2.4x
XBD1N bd1 ad1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ delayed chain stage 2
XBD1P bd1 ad1 VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ PMOS 2.3x
XDD1N P1D bd1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 nf=2 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ P1D driver, fingers of 4 um: bottom-plate and select gates
XDD1P P1D bd1 VDD VDD sky130_fd_pr__pfet_01v8 w=15 nf=3 l=0.15 ad=2.175 as=2.175 pd=16.74 ps=16.74 $ P1D driver, fingers of 5 um
XTD1N td1 VDD f1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ always-on transmission gate, as XT1
XTD1P td1 VSS f1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as XT1P
XCD1N cd1 td1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ PDB chain stage, as XBD1
XCD1P cd1 td1 VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ as XBD1P
XDDB1N P1DB cd1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 nf=2 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ P1DB driver, as the P1D driver
XDDB1P P1DB cd1 VDD VDD sky130_fd_pr__pfet_01v8 w=15 nf=3 l=0.15 ad=2.175 as=2.175 pd=16.74 ps=16.74 $ as XDD1P
XQ1N q1 P1D VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ senses P1D at its load, not the chain; 0.84 um as XA1N
XQ1P q1 P1D VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS 2.4x
XG1NA g1 q1 g1s VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND g1 = !(!P1D . P1DB): high while phase 1 can conduct
XG1NB g1s P1DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND series NMOS, input P1DB
XG1PA g1 q1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND PMOS, input q1
XG1PB g1 P1DB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND PMOS, input P1DB
XH1N h1 g1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long L: guard delay after P1D and P1DB cross, set on the drawn wiring
XH1P h1 g1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.65 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L, as XH1N
XK1N fb1 h1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ second guard stage: fb1 = g1 delayed
XK1P fb1 h1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.65 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L, as XH1N

* PHASE 2: the mirror of phase 1, n2 = !(ck + fb1)
XNR2NA n2 ck VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNR2NB n2 fb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNR2PB nr2s fb1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNR2PA n2 ck nr2s VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2N i2 n2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2P i2 n2 VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
XA2N a2 i2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XA2P a2 i2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB2N b2 a2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB2P b2 a2 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XDR2N P2 b2 VSS VSS sky130_fd_pr__nfet_01v8 w=12 nf=3 l=0.15 ad=1.74 as=1.74 pd=13.74 ps=13.74
XDR2P P2 b2 VDD VDD sky130_fd_pr__pfet_01v8 w=30 nf=6 l=0.15 ad=4.35 as=4.35 pd=33.48 ps=33.48
XT2N t2 VDD i2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT2P t2 VSS i2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC2N c2 t2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC2P c2 t2 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XDB2N P2B c2 VSS VSS sky130_fd_pr__nfet_01v8 w=12 nf=3 l=0.15 ad=1.74 as=1.74 pd=13.74 ps=13.74
XDB2P P2B c2 VDD VDD sky130_fd_pr__pfet_01v8 w=30 nf=6 l=0.15 ad=4.35 as=4.35 pd=33.48 ps=33.48
XE2N e2 i2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XE2P e2 i2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF2N f2 e2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XF2P f2 e2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XAD2N ad2 f2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XAD2P ad2 f2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBD2N bd2 ad2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XBD2P bd2 ad2 VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XDD2N P2D bd2 VSS VSS sky130_fd_pr__nfet_01v8 w=8 nf=2 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16
XDD2P P2D bd2 VDD VDD sky130_fd_pr__pfet_01v8 w=15 nf=3 l=0.15 ad=2.175 as=2.175 pd=16.74 ps=16.74
XTD2N td2 VDD f2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTD2P td2 VSS f2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XCD2N cd2 td2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCD2P cd2 td2 VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XDDB2N P2DB cd2 VSS VSS sky130_fd_pr__nfet_01v8 w=8 nf=2 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16
XDDB2P P2DB cd2 VDD VDD sky130_fd_pr__pfet_01v8 w=15 nf=3 l=0.15 ad=2.175 as=2.175 pd=16.74 ps=16.74
XQ2N q2 P2D VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XQ2P q2 P2D VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG2NA g2 q2 g2s VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG2NB g2s P2DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG2PA g2 q2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2PB g2 P2DB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH2N h2 g2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XH2P h2 g2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.65 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK2N fb2 h2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XK2P fb2 h2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.65 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends sahdsm_clkgen
