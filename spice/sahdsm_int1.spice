* sahdsm_int1: first integrator, cascoded inverters with switched-capacitor bias
* VDDP and VDDN supply only the two halves' inverters, so that a bench can meter each one.

* SWITCHES
* mid-rail levels: input, DAC VREF, gate-side bias
.subckt sahdsm_int1_tgl A B EN ENB VDD VSS
xn A EN B VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lvt, shortest L: least Ron at mid-rail
xp A ENB B VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ lvt pfet takes L >= 0.35; 2x W for its lower mobility
.ends sahdsm_int1_tgl

* common-mode feedback
.subckt sahdsm_int1_tgc A B EN ENB VDD VSS
xn A EN B VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 18 tau a phase on 1 pF at ss_cold
xp A ENB B VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x the nfet width
.ends sahdsm_int1_tgc

* levels near VSUM or VSS
.subckt sahdsm_int1_tgs A B EN ENB VDD VSS
xn A EN B VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ Vgs = VDD - 0.4 V: well on
xp A ENB B VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ carries the kicks above mid-rail
.ends sahdsm_int1_tgs

* top plate to summing node, inside the loop
.subckt sahdsm_int1_tgx A B EN ENB VDD VSS
xn A EN B VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ sets Ron at 0.4 V
xp A ENB B VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ conducts during the kick of the other half
.ends sahdsm_int1_tgx

* ONE HALF
* IN1 own input (P1D), IN2 the other (P2D); DR, DG the DAC selects to VREF and VSS.
* Capacitors are written as their drawn MIM units of 1 pF and 0.5 pF.
.subckt sahdsm_int1_half IN1 IN2 VREF VSUM OUT X P1 P1B P1D P1DB P2 P2B P2D P2DB
+ DR DRB DG DGB VBP VNR VCN VCP VDD VSS VDDI
* sampling and DAC
xs1  BS IN1 P1D P1DB VDD VSS sahdsm_int1_tgl $ own input on P1D
xs2  BS IN2 P2D P2DB VDD VSS sahdsm_int1_tgl $ other input on P2D
xd1  BD VREF DR DRB VDD VSS sahdsm_int1_tgl $ DAC VREF level: mid-rail, lvt
xd0  BD VSS DG DGB VDD VSS sahdsm_int1_tgs $ DAC VSS level
xt1  T VSUM P1 P1B VDD VSS sahdsm_int1_tgs $ top plate reference, opens before bottom plates
xt2  T X P2 P2B VDD VSS sahdsm_int1_tgx $ top plate to summing node, in the loop
xcs1 T BS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ Cs = 2 pF: kT/C and a1
xcs2 T BS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ Cs unit 2 of 2
xcd1 T BD sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ Cdac = Cs (two units): full-scale feedback = VREF
xcd2 T BD sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ Cdac unit 2 of 2
* Cint = 16 pF, a1 = 2 Cs / Cint = 0.25
xci1 X OUT sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ Cint unit 1 of 16
xci2 X OUT sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ Cint unit 2 of 16
xci3 X OUT sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ Cint unit 3 of 16
xci4 X OUT sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ Cint unit 4 of 16
xci5 X OUT sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ Cint unit 5 of 16
xci6 X OUT sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ Cint unit 6 of 16
xci7 X OUT sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ Cint unit 7 of 16
xci8 X OUT sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ Cint unit 8 of 16
xci9 X OUT sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ Cint unit 9 of 16
xci10 X OUT sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ Cint unit 10 of 16
xci11 X OUT sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ Cint unit 11 of 16
xci12 X OUT sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ Cint unit 12 of 16
xci13 X OUT sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ Cint unit 13 of 16
xci14 X OUT sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ Cint unit 14 of 16
xci15 X OUT sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ Cint unit 15 of 16
xci16 X OUT sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ Cint unit 16 of 16
* cascoded inverter, 60 uA
xmp  SP GP VDDI VDDI sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=16 ad=23.2 as=23.2 pd=183.3 ps=183.3 $ 80 um2 for flicker; larger gm share
xmpc OUT VCP SP VDDI sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=8 ad=9.28 as=9.28 pd=74.3 ps=74.3 $ cascode, low Vdsat for +0.31 V swing at 1.7 V
xmnc OUT VCN SN VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=8 ad=4.64 as=4.64 pd=38.3 ps=38.3 $ cascode, low Vdsat for -0.31 V swing
xmn  SN GN VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=3 nf=8 ad=4.64 as=4.64 pd=38.3 ps=38.3 $ 96 um2, long L: NMOS flicker
* PMOS bias, set A in P1, set B in P2
xcpa1 PGA PXA sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ Cb = 2 pF: gate divider >= 0.75
xcpa2 PGA PXA sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ Cb unit 2 of 2
xpa1 PGA GP P1 P1B VDD VSS sahdsm_int1_tgl $ gate side in service
xpa2 PXA X P1 P1B VDD VSS sahdsm_int1_tgs $ X side in service
xpa3 PGA VBP P2D P2DB VDD VSS sahdsm_int1_tgl $ gate side to VBP, opens last
xpa4 PXA VSUM P2 P2B VDD VSS sahdsm_int1_tgs $ X side to VSUM, opens first
xcpb1 PGB PXB sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ Cb = 2 pF, set B, unit 1 of 2
xcpb2 PGB PXB sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ Cb unit 2 of 2
xpb1 PGB GP P2 P2B VDD VSS sahdsm_int1_tgl $ gate side in service
xpb2 PXB X P2 P2B VDD VSS sahdsm_int1_tgs $ X side in service
xpb3 PGB VBP P1D P1DB VDD VSS sahdsm_int1_tgl $ gate side to VBP
xpb4 PXB VSUM P1 P1B VDD VSS sahdsm_int1_tgs $ X side to VSUM
* NMOS bias, refreshed to VNR
xcna1 NGA NXA sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ Cb = 2.5 pF: divider >= 0.75 at ff_hot
xcna2 NGA NXA sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ Cb unit 2 of 3 (1 pF)
xcna3 NGA NXA sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Cb unit 3 of 3 (0.5 pF)
xna1 NGA GN P1 P1B VDD VSS sahdsm_int1_tgl $ gate side in service
xna2 NXA X P1 P1B VDD VSS sahdsm_int1_tgs $ X side in service
xna3 NGA VNR P2D P2DB VDD VSS sahdsm_int1_tgl $ gate side to VNR
xna4 NXA VSUM P2 P2B VDD VSS sahdsm_int1_tgs $ X side to VSUM
xcnb1 NGB NXB sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ Cb = 2.5 pF, set B; two 1 pF units and one 0.5 pF unit
xcnb2 NGB NXB sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ Cb unit 2 of 3 (1 pF)
xcnb3 NGB NXB sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Cb unit 3 of 3 (0.5 pF)
xnb1 NGB GN P2 P2B VDD VSS sahdsm_int1_tgl $ gate side in service
xnb2 NXB X P2 P2B VDD VSS sahdsm_int1_tgs $ X side in service
xnb3 NGB VNR P1D P1DB VDD VSS sahdsm_int1_tgl $ gate side to VNR
xnb4 NXB VSUM P1 P1B VDD VSS sahdsm_int1_tgs $ X side to VSUM
.ends sahdsm_int1_half

* THE BLOCK
.subckt sahdsm_int1 INP INN VREF VSUM OUTP OUTN P1 P1B P1D P1DB P2 P2B P2D P2DB
+ SELA SELAB SELB SELBB VBN VBP VCN VCP VDD VSS VDDP VDDN
* halves
xhp INP INN VREF VSUM OUTP XP P1 P1B P1D P1DB P2 P2B P2D P2DB SELA SELAB SELB SELBB
+ VBP VNR VCN VCP VDD VSS VDDP sahdsm_int1_half
xhn INN INP VREF VSUM OUTN XN P1 P1B P1D P1DB P2 P2B P2D P2DB SELB SELBB SELA SELAB
+ VBP VNR VCN VCP VDD VSS VDDN sahdsm_int1_half
* replicas, cascoded like the inverters
xrp  RPM VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1/8 of xmp fingers: 7.5 uA -> 60 uA
xrpc VBP VCP RPM VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1/8 of xmpc
xrn  RNM VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=3 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1/8 of xmn fingers
xrnc VBN VCN RNM VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1/8 of xmnc
* cascode-bias diodes, 2.5 uA
xdp  VCP VCP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W/L 0.5: VSG = VSG(cascode) + ~0.2 V
xdn  VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ W/L 1/10: VGS = VGS(cascode) + ~0.3 V
* decoupling
xkbp1 VBP VDD sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ 2 pF to VDD as two units: VSG held against supply
xkbp2 VBP VDD sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ unit 2 of 2
xkcp VCP VDD sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ 1 pF
xkbn1 VBN VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ 2 pF as two units
xkbn2 VBN VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ unit 2 of 2
xkcn VCN VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ 1 pF
* COMMON-MODE FEEDBACK
* Cc2 takes VREF - VBN in P2 and lies between an output and VNR in P1, so VNR moves a quarter
* of its error a cycle. Only the NMOS refresh reads VNR, so Ch holds it to VSS.
xchp VNR VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Ch = 0.5 pF: no kick from the outputs
xchn VNR VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Ch = 0.5 pF, second unit beside Cc2 of the N side
xcc2p C2TP C2BP sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ Cc2 = 1 pF: loop damping
xcc2n C2TN C2BN sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ Cc2 = 1 pF
xf1p C2BP OUTP P1 P1B VDD VSS sahdsm_int1_tgc $ to output in P1 (hold)
xf2p C2TP VNR P1 P1B VDD VSS sahdsm_int1_tgc
xf3p C2BP VREF P2 P2B VDD VSS sahdsm_int1_tgc $ refresh to VREF - VBN in P2
xf4p C2TP VBN P2 P2B VDD VSS sahdsm_int1_tgc
xf1n C2BN OUTN P1 P1B VDD VSS sahdsm_int1_tgc
xf2n C2TN VNR P1 P1B VDD VSS sahdsm_int1_tgc
xf3n C2BN VREF P2 P2B VDD VSS sahdsm_int1_tgc
xf4n C2TN VBN P2 P2B VDD VSS sahdsm_int1_tgc
.ends sahdsm_int1
