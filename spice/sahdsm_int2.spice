* sahdsm_int2: second integrator, cascoded inverters with switched-capacitor bias
* The topology of sahdsm_int1 with a quarter of its input fingers. Each half samples its
* own input in phase 1 only; in phase 2 the two Cs2 bottom plates are shorted, so each half
* takes Cs2 u1 / 2 free of u1's common mode. Capacitors are written as their drawn MIM
* units: 7.756 um (0.125 pF) in the common-centroid array, 15.66 um (0.5 pF) and larger
* beside it.

* SWITCHES
* Low threshold, W 2/4: input, bottom-plate short, DAC VREF and gate-side bias switches
.subckt sahdsm_int2_tgl A B EN ENB VDD VSS
xn A EN B VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, shortest L: mid-rail levels
xp A ENB B VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt pfet takes L >= 0.35; 2x W
.ends sahdsm_int2_tgl

* Low threshold, W 1/2: common-mode feedback switches on 0.25 pF
.subckt sahdsm_int2_tgc A B EN ENB VDD VSS
xn A EN B VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half int1's tgc on a quarter of its Cc2
xp A ENB B VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x the nfet width
.ends sahdsm_int2_tgc

* Standard threshold, W 1/2: levels near VSUM or VSS (top plate to VSUM, X-side bias
* switches, DAC VSS level)
.subckt sahdsm_int2_tgs A B EN ENB VDD VSS
xn A EN B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Vgs = VDD - VSUM
xp A ENB B VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries kicks above mid-rail
.ends sahdsm_int2_tgs

* Standard threshold, W 2/4: top plate to summing node, inside the loop
.subckt sahdsm_int2_tgx A B EN ENB VDD VSS
xn A EN B VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets Ron at VSUM: Ron (Cs2 + Cdac2) well under 1 ns
xp A ENB B VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ conducts during kicks
.ends sahdsm_int2_tgx

* HALF
* IN1 = own input (P1D); BS = Cs2 bottom plate, shorted to the other half's in P2 at the
* block level; DR = DAC select to VREF, DG = to VSS.
.subckt sahdsm_int2_half IN1 BS VREF VSUM OUT X P1 P1B P1D P1DB P2 P2B P2D P2DB
+ DR DRB DG DGB VBP VNR VCN VCP VDD VSS
* SAMPLING AND DAC
xs1  BS IN1 P1D P1DB VDD VSS sahdsm_int2_tgl $ own input on P1D, while int1 holds
xd1  BD VREF DR DRB VDD VSS sahdsm_int2_tgl $ DAC VREF level
xd0  BD VSS DG DGB VDD VSS sahdsm_int2_tgs $ DAC VSS level
xt1  T VSUM P1 P1B VDD VSS sahdsm_int2_tgs $ top plate reference, opens before bottom plates
xt2  T X P2 P2B VDD VSS sahdsm_int2_tgx $ top plate to summing node, in the loop
xcs1 T BS sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756 $ Cs2 = 0.5 pF as four units: a2 = Cs2/Cint2 = 0.5
xcs2 T BS sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756 $ Cs2 unit 2 of 4
xcs3 T BS sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756 $ Cs2 unit 3 of 4
xcs4 T BS sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756 $ Cs2 unit 4 of 4
xcd  T BD sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756 $ Cdac2 = 0.125 pF, one unit: c = 2 Cdac2/Cs2 = 0.5

* INTEGRATING CAPACITOR
xci1 X OUT sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756 $ Cint2 = 1 pF as eight units
xci2 X OUT sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756 $ Cint2 unit 2 of 8
xci3 X OUT sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756 $ Cint2 unit 3 of 8
xci4 X OUT sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756 $ Cint2 unit 4 of 8
xci5 X OUT sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756 $ Cint2 unit 5 of 8
xci6 X OUT sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756 $ Cint2 unit 6 of 8
xci7 X OUT sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756 $ Cint2 unit 7 of 8
xci8 X OUT sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756 $ Cint2 unit 8 of 8

* CASCODED INVERTER
* 10 uA a half at code 8, 2.5 uA an input finger
xmp  SP GP VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=5.8 pd=46.32 ps=46.32 $ 4 fingers of int1's 10 um; 20 um2, alpha ~0.8 on Cb2
xmpc OUT VCP SP VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ 2 of int1's 8 um fingers
xmnc OUT VCN SN VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=1.16 pd=10.32 ps=10.32 $ 2 of int1's 4 um fingers
xmn  SN GN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=3 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32 $ int1's L: low flicker; 24 um2, alpha ~0.75 on Cb2

* PMOS BIAS CAPACITORS
* set A in service in P1 and refreshed in P2, set B the other way round
xcpa PGA PXA sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Cb2 = 0.5 pF: alpha ~0.8 on ~0.1 pF of gate
xpa1 PGA GP P1 P1B VDD VSS sahdsm_int2_tgl $ gate side in service
xpa2 PXA X P1 P1B VDD VSS sahdsm_int2_tgs $ X side in service
xpa3 PGA VBP P2D P2DB VDD VSS sahdsm_int2_tgl $ gate side to VBP, opens last
xpa4 PXA VSUM P2 P2B VDD VSS sahdsm_int2_tgs $ X side to VSUM, opens first
xcpb PGB PXB sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Cb2, set B
xpb1 PGB GP P2 P2B VDD VSS sahdsm_int2_tgl
xpb2 PXB X P2 P2B VDD VSS sahdsm_int2_tgs
xpb3 PGB VBP P1D P1DB VDD VSS sahdsm_int2_tgl
xpb4 PXB VSUM P1 P1B VDD VSS sahdsm_int2_tgs

* NMOS BIAS CAPACITORS
* refreshed to VNR
xcna NGA NXA sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Cb2, set A
xna1 NGA GN P1 P1B VDD VSS sahdsm_int2_tgl
xna2 NXA X P1 P1B VDD VSS sahdsm_int2_tgs
xna3 NGA VNR P2D P2DB VDD VSS sahdsm_int2_tgl
xna4 NXA VSUM P2 P2B VDD VSS sahdsm_int2_tgs
xcnb NGB NXB sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Cb2, set B
xnb1 NGB GN P2 P2B VDD VSS sahdsm_int2_tgl
xnb2 NXB X P2 P2B VDD VSS sahdsm_int2_tgs
xnb3 NGB VNR P1D P1DB VDD VSS sahdsm_int2_tgl
xnb4 NXB VSUM P1 P1B VDD VSS sahdsm_int2_tgs
.ends sahdsm_int2_half

* BLOCK
.subckt sahdsm_int2 INP INN VREF VSUM OUTP OUTN P1 P1B P1D P1DB P2 P2B P2D P2DB
+ SELA SELAB SELB SELBB VBN VBP VCN VCP VDD VSS
* P half: samples INP, DAC VREF on SELA; N half: samples INN, DAC VREF on SELB
xhp INP BSP VREF VSUM OUTP XP P1 P1B P1D P1DB P2 P2B P2D P2DB SELA SELAB SELB SELBB
+ VBP VNR VCN VCP VDD VSS sahdsm_int2_half
xhn INN BSN VREF VSUM OUTN XN P1 P1B P1D P1DB P2 P2B P2D P2DB SELB SELBB SELA SELAB
+ VBP VNR VCN VCP VDD VSS sahdsm_int2_half
xsh BSP BSN P2D P2DB VDD VSS sahdsm_int2_tgl $ Cs2 bottom plates shorted in P2

* REPLICAS
* one finger of each input device, cascoded as in int1
xrp  RPM VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one finger of xmp (1/4)
xrpc VBP VCP RPM VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1/4 of xmpc: same density, same drain voltage
xrn  RNM VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one finger of xmn (1/4)
xrnc VBN VCN RNM VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1/4 of xmnc: same density, same drain voltage

* CASCODE BIAS
* half int1's W/L at half its current
xdp  VCP VCP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W/L 1/4
xdn  VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ W/L 1/20

* DECOUPLING
xkbp VBP VDD sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ 1 pF: each refresh draws two 0.5 pF Cb2
xkcp VCP VDD sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pF
xkbn VBN VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ 1 pF
xkcn VCN VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pF

* COMMON-MODE FEEDBACK
* onto the stored NMOS level, as int1: VNR = VBN + Vout_cm - VREF
xcc1p VNR OUTP sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756 $ Cc1 = 0.125 pF, one array unit
xcc1n VNR OUTN sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756 $ Cc1
xcc2p C2TP C2BP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ Cc2 = 0.25 pF
xcc2n C2TN C2BN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ Cc2
xf1p C2BP OUTP P1 P1B VDD VSS sahdsm_int2_tgc $ to output in P1
xf2p C2TP VNR P1 P1B VDD VSS sahdsm_int2_tgc $ Cc2 top to VNR in P1
xf3p C2BP VREF P2 P2B VDD VSS sahdsm_int2_tgc $ refresh to VREF - VBN in P2
xf4p C2TP VBN P2 P2B VDD VSS sahdsm_int2_tgc $ Cc2 top to VBN in P2
xf1n C2BN OUTN P1 P1B VDD VSS sahdsm_int2_tgc
xf2n C2TN VNR P1 P1B VDD VSS sahdsm_int2_tgc
xf3n C2BN VREF P2 P2B VDD VSS sahdsm_int2_tgc
xf4n C2TN VBN P2 P2B VDD VSS sahdsm_int2_tgc
.ends sahdsm_int2
