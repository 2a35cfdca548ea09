* sahdsm_int2: second integrator. The topology of sahdsm_int1 scaled down: a
* pseudo-differential switched-capacitor integrator, one cascoded inverter a half, each
* input gate AC-coupled to the summing node through bias capacitors (two sets a gate,
* alternate phases, the set out of service refreshed in full every cycle to bias level
* minus VSUM), PMOS level VBP from a replica, NMOS level VNR from a switched-capacitor
* common-mode feedback (VNR = VBN + Vout_cm - VREF).
*
* Ports: INP INN     input u1 from int1 (U1P, U1N)
*        VREF        0.9 V reference (DAC level, output common-mode target)
*        VSUM        ~0.4 V summing-node and top-plate reference
*        OUTP OUTN   outputs u2, to the comparator
*        P1 P1B P1D P1DB P2 P2B P2D P2DB   phases, high = on (as int1)
*        SELA SELAB SELB SELBB   DAC selects (as int1)
*        VBN VBP     replica inputs: 2.5 uA sourced into VBN, 2.5 uA sunk from VBP (code 8)
*        VCN VCP     cascode-bias inputs: 1.25 uA sourced into VCN, 1.25 uA sunk from VCP
*        VDD VSS
*
* Charge per half (plan sections 1-3): Cs2 = 0.5 pF and Cdac2 = 0.125 pF share the top
* plate T; T <- VSUM in P1, T <- X in P2. Cs2 bottom <- own input on P1D (U1P for the P
* half, sampled while int1 holds); in P2 the two Cs2 bottom plates are shorted (one
* transmission gate on P2D), so each half takes Cs2 u1 / 2 free of u1's common mode.
* Cint2 = 1 pF: a2 = Cs2 / Cint2 = 0.5 on the differential output; the DAC gives
* 2 Cdac2 VREF / Cint2 = 0.25 FS = a2 c FS with c = 0.5. Inverter 10 uA a half.
*
* Figures (schematic, estimated wire loads; `signoff sim signoff/sahdsm.toml int2_step
* --corner C`, benches/int2_step.sp with tools/meas.py settle), tt / ss_cold / ff_hot:
*   full-scale step of one phase 2 (u1 = +FS, DAC opposite): 0.675 / 0.680 / 0.670 V diff
*   overshoot_pct 9e-5 / 1e-5 / 6e-5 % (limit 5 %); settle_err_pct 5e-5 / 6e-4 / 3e-4 %
*   int2 supply current 18.1 / 13.8 / 23.6 uA (both halves, PMOS replica and cascode
*   diode; untrimmed, code 8), 32.6 / 23.5 / 44.9 uW

* ----------------------------------------------------------------- switches (own sizes)
* Low-threshold transmission gate W 2/4: input, bottom-plate short, DAC VREF and
* gate-side bias switches (mid-rail levels); ~5 kohm at 0.9 V ss_cold: 2.5 ns on 0.5 pF.
.subckt sahdsm_int2_tgl A B EN ENB VDD VSS
xn A EN B VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, shortest L
xp A ENB B VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt pfet L >= 0.35, 2x W
.ends sahdsm_int2_tgl

* Low-threshold transmission gate W 1/2: common-mode feedback switches on 0.25 pF.
.subckt sahdsm_int2_tgc A B EN ENB VDD VSS
xn A EN B VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ~10 kohm at 0.9 V ss_cold: 2.5 ns
xp A ENB B VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x the nfet width
.ends sahdsm_int2_tgc

* Standard transmission gate W 1/2: levels near VSUM or VSS (top plate to VSUM, X-side
* bias switches, DAC VSS level); ~1.3 kohm at 0.4 V ss_cold.
.subckt sahdsm_int2_tgs A B EN ENB VDD VSS
xn A EN B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Vgs = VDD - 0.4 V
xp A ENB B VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries kicks above mid-rail
.ends sahdsm_int2_tgs

* Standard transmission gate W 2/4: top plate to summing node, inside the loop:
* ~0.65 kohm at 0.4 V ss_cold, Ron (Cs2 + Cdac2) = 0.4 ns (bound 1 ns).
.subckt sahdsm_int2_tgx A B EN ENB VDD VSS
xn A EN B VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets Ron at 0.4 V
xp A ENB B VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ conducts during kicks
.ends sahdsm_int2_tgx

* ----------------------------------------------------------------- one half
* IN1 = own input (P1D); BS = Cs2 bottom plate, shorted to the other half's in P2 at the
* block level; DR = DAC select to VREF, DG = to VSS.
.subckt sahdsm_int2_half IN1 BS VREF VSUM OUT X P1 P1B P1D P1DB P2 P2B P2D P2DB
+ DR DRB DG DGB VBP VNR VCN VCP VDD VSS
xs1  BS IN1 P1D P1DB VDD VSS sahdsm_int2_tgl $ own input on P1D, while int1 holds
xd1  BD VREF DR DRB VDD VSS sahdsm_int2_tgl $ DAC VREF level
xd0  BD VSS DG DGB VDD VSS sahdsm_int2_tgs $ DAC VSS level
xt1  T VSUM P1 P1B VDD VSS sahdsm_int2_tgs $ top plate reference, opens before bottom plates
xt2  T X P2 P2B VDD VSS sahdsm_int2_tgx $ top plate to summing node, in the loop
xcs  T BS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Cs2 = 0.5 pF: a2 = Cs2/Cint2 = 0.5
xcd  T BD sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756 $ Cdac2 = 0.125 pF: c = 2 Cdac2/Cs2 = 0.5
xci  X OUT sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ Cint2 = 1 pF
* cascoded inverter, 10 uA at code 8: the int1 devices' finger sizes and current density
xmp  SP GP VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=5.8 pd=46.32 ps=46.32 $ 4 fingers of int1's 10 um: same density, 2.5 uA a finger; 20 um2, alpha ~0.8 on Cb2
xmpc OUT VCP SP VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ cascode, 2 of int1's 8 um fingers: same Vdsat
xmnc OUT VCN SN VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=1.16 pd=10.32 ps=10.32 $ cascode, 2 of int1's 4 um fingers: same Vdsat
xmn  SN GN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=3 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32 $ 1/4 of int1's W at its L: int1's density; 24 um2, alpha ~0.75 on Cb2
* PMOS bias capacitors (set A: service P1, refresh P2; set B the other way round)
xcpa PGA PXA sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Cb2 = 0.5 pF: alpha ~0.8 on ~0.1 pF of gate
xpa1 PGA GP P1 P1B VDD VSS sahdsm_int2_tgl $ gate side in service
xpa2 PXA X P1 P1B VDD VSS sahdsm_int2_tgs $ X side in service
xpa3 PGA VBP P2D P2DB VDD VSS sahdsm_int2_tgl $ gate side to VBP, opens last
xpa4 PXA VSUM P2 P2B VDD VSS sahdsm_int2_tgs $ X side to VSUM, opens first
xcpb PGB PXB sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Cb2 = 0.5 pF, set B
xpb1 PGB GP P2 P2B VDD VSS sahdsm_int2_tgl $ gate side in service (set B, P2)
xpb2 PXB X P2 P2B VDD VSS sahdsm_int2_tgs $ X side in service
xpb3 PGB VBP P1D P1DB VDD VSS sahdsm_int2_tgl $ gate side to VBP, opens last
xpb4 PXB VSUM P1 P1B VDD VSS sahdsm_int2_tgs $ X side to VSUM, opens first
* NMOS bias capacitors, refreshed to VNR
xcna NGA NXA sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Cb2 = 0.5 pF, set A
xna1 NGA GN P1 P1B VDD VSS sahdsm_int2_tgl $ gate side in service (set A, P1)
xna2 NXA X P1 P1B VDD VSS sahdsm_int2_tgs $ X side in service
xna3 NGA VNR P2D P2DB VDD VSS sahdsm_int2_tgl $ gate side to VNR, opens last
xna4 NXA VSUM P2 P2B VDD VSS sahdsm_int2_tgs $ X side to VSUM, opens first
xcnb NGB NXB sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Cb2 = 0.5 pF, set B
xnb1 NGB GN P2 P2B VDD VSS sahdsm_int2_tgl $ gate side in service (set B, P2)
xnb2 NXB X P2 P2B VDD VSS sahdsm_int2_tgs $ X side in service
xnb3 NGB VNR P1D P1DB VDD VSS sahdsm_int2_tgl $ gate side to VNR, opens last
xnb4 NXB VSUM P1 P1B VDD VSS sahdsm_int2_tgs $ X side to VSUM, opens first
* --- estimated wire loads: removed when the block is drawn ---
Cw_X X VSS 15f $ summing node: Cint2, two switches, four bias capacitors
Cw_T T VSS 10f $ top plates of Cs2, Cdac2
Cw_OUT OUT VSS 20f $ output to the comparator
Cw_BS BS VSS 10f $ Cs2 bottom plate, runs to the other half's short switch
Cw_BD BD VSS 5f
Cw_GP GP VSS 5f
Cw_GN GN VSS 5f
Cw_SP SP VSS 3f
Cw_SN SN VSS 3f
Cw_PGA PGA VSS 3f
Cw_PGB PGB VSS 3f
Cw_NGA NGA VSS 3f
Cw_NGB NGB VSS 3f
Cw_PXA PXA VSS 3f
Cw_PXB PXB VSS 3f
Cw_NXA NXA VSS 3f
Cw_NXB NXB VSS 3f
.ends sahdsm_int2_half

* ----------------------------------------------------------------- the block
.subckt sahdsm_int2 INP INN VREF VSUM OUTP OUTN P1 P1B P1D P1DB P2 P2B P2D P2DB
+ SELA SELAB SELB SELBB VBN VBP VCN VCP VDD VSS
* P half: samples INP, DAC VREF on SELA; N half: samples INN, DAC VREF on SELB
xhp INP BSP VREF VSUM OUTP XP P1 P1B P1D P1DB P2 P2B P2D P2DB SELA SELAB SELB SELBB
+ VBP VNR VCN VCP VDD VSS sahdsm_int2_half
xhn INN BSN VREF VSUM OUTN XN P1 P1B P1D P1DB P2 P2B P2D P2DB SELB SELBB SELA SELAB
+ VBP VNR VCN VCP VDD VSS sahdsm_int2_half
xsh BSP BSN P2D P2DB VDD VSS sahdsm_int2_tgl $ Cs2 bottom plates shorted in P2
* replicas (1/4 of the input devices' fingers), cascoded as in int1
xrp  RPM VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one finger of xmp (1/4): 2.5 uA -> 10 uA
xrpc VBP VCP RPM VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1/4 of xmpc: same current density, same drain voltage
xrn  RNM VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one finger of xmn (1/4): 2.5 uA -> 10 uA
xrnc VBN VCN RNM VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1/4 of xmnc: same current density, same drain voltage
* cascode-bias diodes at 1.25 uA: half int1's W/L at half its current
xdp  VCP VCP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W/L 1/4
xdn  VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ W/L 1/20
* decoupling
xkbp VBP VDD sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ 1 pF: refresh draws 2 x 0.5 pF a phase
xkcp VCP VDD sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pF
xkbn VBN VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ 1 pF
xkcn VCN VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pF
* common-mode feedback onto the stored NMOS bias (as int1)
xcc1p VNR OUTP sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756 $ Cc1 = 0.125 pF
xcc1n VNR OUTN sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756 $ Cc1 = 0.125 pF
xcc2p C2TP C2BP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ Cc2 = 0.25 pF
xcc2n C2TN C2BN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ Cc2 = 0.25 pF
xf1p C2BP OUTP P1 P1B VDD VSS sahdsm_int2_tgc $ to output in P1
xf2p C2TP VNR P1 P1B VDD VSS sahdsm_int2_tgc $ Cc2 top to VNR in P1
xf3p C2BP VREF P2 P2B VDD VSS sahdsm_int2_tgc $ refresh to VREF - VBN in P2
xf4p C2TP VBN P2 P2B VDD VSS sahdsm_int2_tgc $ Cc2 top to VBN in P2
xf1n C2BN OUTN P1 P1B VDD VSS sahdsm_int2_tgc $ as xf1p, N output
xf2n C2TN VNR P1 P1B VDD VSS sahdsm_int2_tgc $ as xf2p
xf3n C2BN VREF P2 P2B VDD VSS sahdsm_int2_tgc $ as xf3p
xf4n C2TN VBN P2 P2B VDD VSS sahdsm_int2_tgc $ as xf4p
* --- estimated wire loads: removed when the block is drawn ---
Cw_VNR VNR VSS 15f
Cw_VBP VBP VSS 10f
Cw_VBN VBN VSS 5f
Cw_VCP VCP VSS 10f
Cw_VCN VCN VSS 10f
Cw_C2TP C2TP VSS 3f
Cw_C2TN C2TN VSS 3f
Cw_C2BP C2BP VSS 3f
Cw_C2BN C2BN VSS 3f
.ends sahdsm_int2
