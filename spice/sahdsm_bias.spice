* sahdsm_bias: trimmed reference current, bias currents and VSUM
* Iref = VREF/R with a PMOS pass device and an NMOS-input OTA; the pass gate drives
* binary trim legs, I = Iref (0.8 + 0.025 code). Every PMOS is low-threshold because
* standard PMOS |Vt| nears 1 V at ss, -40 C. Groups of parallel unit devices are one
* instance with m = mult = units, so the kit scales the group's mismatch by 1/sqrt(units).
.subckt sahdsm_bias VREF TRIM0 TRIM1 TRIM2 TRIM3 VBN1 VBP1 VCN1 VCP1 VBN2 VBP2 VCN2 VCP2
+ VSUM VDD VSS
*
* ---------------------------------------------------------------- reference loop: OTA
* input pair: low-threshold, W/L 4/2 at ~2 uA each (weak inversion, gm ~ 40 uS); low Vgs
* keeps the tail node at 0.3-0.4 V across corners; 8 um2 each for ~2 mV offset sigma
XM1 nd nr ntail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 ng VREF ntail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mirror load: low-threshold so the diode node stays above the pair at 1.6 V ss -40 C;
* W/L 8/2 at 2 uA, near the pass units' current density, so ng sits close to nd and the
* systematic offset stays below 1 mV; L = 2 for output resistance
XM3 nd nd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4 ng nd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* tail resistor 95 kohm (W 0.69, 290 squares): 3.5 uA at tt, 2.8 ss_cold, 4.3 ff_hot
XRT ntail VSS VSS sky130_fd_pr__res_high_po w=0.69 l=200
*
* ---------------------------------------------------------------- reference loop: pass device and R
* pass device: 40 unit devices W/L 1/2 (0.25 uA each, 0.5 uA/sq, gm/Id ~ 10); 40 units so
* the 1-unit leg is 2.5 % of it; small units keep ng's load (~1.5 pF) low for the loop
XP nr ng VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=40 mult=40
* R = 2 x 45 kohm (W 0.69, 94.3 um: 137 squares each plus head) = 90 kohm: Iref = 10 uA
XR1 nr nr1 VSS sky130_fd_pr__res_high_po w=0.69 l=94.3
XR2 nr1 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=94.3
* Miller capacitor ng -> nr, 2 pF (31.6 um square): loop crossing 1.4-4 MHz with phase
* margin ~90 deg for 0.5x to 2x OTA current (loop-gain AC runs while designing)
XCC ng nz sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
* nulling resistor 18 kohm (~2/gm of the pass device): the Miller zero moves into the
* left half plane (~8 MHz) and adds phase at the crossing
XRZ nz nr VSS sky130_fd_pr__res_high_po w=0.69 l=38
*
* ---------------------------------------------------------------- trim legs (same unit as the pass device)
* base leg: 32 units = 0.8 Inom, always on
XB nm ng VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32
* TRIM0 leg: 1 unit = 0.025 Inom
XT0_01 l0 ng VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* TRIM1 leg: 2 units
XT1 l1 ng VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
* TRIM2 leg: 4 units
XT2 l2 ng VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
* TRIM3 leg: 8 units
XT3 l3 ng VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
* series switches on the leg drains, low-threshold PMOS (gate low = on; a standard PMOS
* would not turn on at Vsg ~ 0.8 V at ss -40 C). W/L 4/2: the leg only needs to stay
* saturated (2 uA at Vsg ~ 0.85 V, ss -40 C), and L = 2 holds an open switch's leakage
* to a few nA at ff 85 C (L = 0.35 leaked 0.5 uA there: 2 % of the current)
XS0 nm tb0 l0 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1 nm tb1 l1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2 nm tb2 l2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS3 nm tb3 l3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* TRIM inverters (static logic, minimum devices, PMOS twice the NMOS width)
XI0N tb0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI0P tb0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI1N tb1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1P tb1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI2N tb2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2P tb2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI3N tb3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI3P tb3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
*
* ---------------------------------------------------------------- NMOS master and sinks
* NMOS unit W/L 2/4 at 1.25 uA (2.5 uA/sq, gm/Id ~ 12), 8 um2 for 1.2 mV Vt sigma
* master: 8 units (10 uA), low-voltage cascode (its gate on the cascode's drain nm)
XN0 nmc nm VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8
* cascodes: W/L 2/1.5 per 1.25 uA (L >= 1.5: some L = 1 bins fail here); one instance each
XMC0 nm vcn nmc VSS sky130_fd_pr__nfet_01v8 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* VBP1 sink 7.5 uA: 6 units (int1 at 60 uA a half: settling at ss, 85 C)
XN1 n1c nm VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6 mult=6
XMC1 VBP1 vcn n1c VSS sky130_fd_pr__nfet_01v8 w=12 l=1.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
* VCP1 sink 2.5 uA: 2 units
XN2 n2c nm VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
XMC2 VCP1 vcn n2c VSS sky130_fd_pr__nfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* VBP2 sink 2.5 uA: 2 units
XN3 n3c nm VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
XMC3 VBP2 vcn n3c VSS sky130_fd_pr__nfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* VCP2 sink 1.25 uA: 1 unit
XN4_01 n4c nm VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC4 VCP2 vcn n4c VSS sky130_fd_pr__nfet_01v8 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS master feed 5 uA: 4 units
XN5 n5c nm VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XMC5 np vcn n5c VSS sky130_fd_pr__nfet_01v8 w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* VCP generator sink 1.25 uA: 1 unit, no cascode (its Vds only moves VCP a little)
XN6_01 vcp nm VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
*
* ---------------------------------------------------------------- cascode bias VCN
* 5 pass-gate units (1.25 uA, untrimmed: VCN exists as soon as Iref does)
XLB vcn ng VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5 mult=5
* diode W/L 1/8 at 1.25 uA: VCN = Vgs(cascode) + 0.15-0.2 V, so the sink bottoms sit at
* Vds 0.15-0.2 V; the sinks hold their current within 1 % down to 0.25 V
XMB vcn vcn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
*
* ---------------------------------------------------------------- PMOS master and sources
* PMOS unit W/L 4/4 at 1.25 uA (0.3 uA/sq), 16 um2 for 2.7 mV Vt sigma
* master: 4 units (5 uA), low-voltage cascode (its gate on the cascode's drain np)
XQ0 npc np VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
* cascodes W/L 4/1 per 1.25 uA
XQC0 np vcp npc VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* VBN1 source 7.5 uA: 6 units
XQ1 p1c np VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=6 mult=6
XQC1 VBN1 vcp p1c VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* VCN1 source 2.5 uA: 2 units
XQ2 p2c np VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
XQC2 VCN1 vcp p2c VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* VBN2 source 2.5 uA: 2 units
XQ3 p3c np VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
XQC3 VBN2 vcp p3c VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* VCN2 source 1.25 uA: 1 unit
XQ4_01 p4c np VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQC4 VCN2 vcp p4c VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---------------------------------------------------------------- cascode bias VCP
* diode W/L 1/4 at 1.25 uA: the source bottoms sit at Vsd 0.2-0.35 V; the sources hold
* their current within 1 % up to VDD - 0.4 V
XQB vcp vcp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
*
* ---------------------------------------------------------------- VSUM = 4/9 VREF = 0.40 V
* nine equal 50 kohm units (W 0.35, 49.2 um), 5 above and 4 below VSUM: ratio set by
* matched units; 2 uA from VREF
XD1 VREF d1 VSS sky130_fd_pr__res_high_po w=0.35 l=49.2
XD2 d1 d2 VSS sky130_fd_pr__res_high_po w=0.35 l=49.2
XD3 d2 d3 VSS sky130_fd_pr__res_high_po w=0.35 l=49.2
XD4 d3 d4 VSS sky130_fd_pr__res_high_po w=0.35 l=49.2
XD5 d4 VSUM VSS sky130_fd_pr__res_high_po w=0.35 l=49.2
XD6 VSUM d6 VSS sky130_fd_pr__res_high_po w=0.35 l=49.2
XD7 d6 d7 VSS sky130_fd_pr__res_high_po w=0.35 l=49.2
XD8 d7 d8 VSS sky130_fd_pr__res_high_po w=0.35 l=49.2
XD9 d8 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=49.2
* decoupling: 3 x 45 x 45 um MIM = 12.2 pF (10.8 pF at cap-low): >= 10 pF (R2)
XCS1 VSUM VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45
XCS2 VSUM VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45
XCS3 VSUM VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45
*
* --- estimated wire loads: removed when the block is drawn ---
Cw_ng ng VSS 30f $ pass array, 47 leg units, VCN leg, OTA output: ~300 um
Cw_nr nr VSS 20f $ R top, pass array, OTA input, Miller capacitor: ~200 um
Cw_nz nz VSS 5f $ Miller capacitor to nulling resistor
Cw_nd nd VSS 10f $ OTA mirror gate node
Cw_ntail ntail VSS 5f $ OTA tail
Cw_nr1 nr1 VSS 5f $ between the R halves
Cw_nm nm VSS 30f $ leg drains and switches to the NMOS master and all sink gates: ~300 um
Cw_nmc nmc VSS 5f $ NMOS master cascode source
Cw_vcn vcn VSS 30f $ NMOS cascode gates: ~300 um
Cw_np np VSS 30f $ PMOS master and all source gates: ~300 um
Cw_npc npc VSS 5f $ PMOS master cascode source
Cw_vcp vcp VSS 30f $ PMOS cascode gates: ~300 um
Cw_l0 l0 VSS 5f $ leg to switch
Cw_l1 l1 VSS 5f $ leg to switch
Cw_l2 l2 VSS 5f $ leg to switch
Cw_l3 l3 VSS 5f $ leg to switch
Cw_tb0 tb0 VSS 5f $ inverter to switch gate
Cw_tb1 tb1 VSS 5f $ inverter to switch gate
Cw_tb2 tb2 VSS 5f $ inverter to switch gate
Cw_tb3 tb3 VSS 5f $ inverter to switch gate
Cw_n1c n1c VSS 5f $ sink cascode source
Cw_n2c n2c VSS 5f $ sink cascode source
Cw_n3c n3c VSS 5f $ sink cascode source
Cw_n4c n4c VSS 5f $ sink cascode source
Cw_n5c n5c VSS 5f $ sink cascode source
Cw_p1c p1c VSS 5f $ source cascode source
Cw_p2c p2c VSS 5f $ source cascode source
Cw_p3c p3c VSS 5f $ source cascode source
Cw_p4c p4c VSS 5f $ source cascode source
Cw_d1 d1 VSS 5f $ divider link
Cw_d2 d2 VSS 5f $ divider link
Cw_d3 d3 VSS 5f $ divider link
Cw_d4 d4 VSS 5f $ divider link
Cw_d6 d6 VSS 5f $ divider link
Cw_d7 d7 VSS 5f $ divider link
Cw_d8 d8 VSS 5f $ divider link
Cw_VBN1 VBN1 VSS 20f $ output inside the block, to its pin: ~200 um
Cw_VBP1 VBP1 VSS 20f $ output inside the block, to its pin: ~200 um
Cw_VCN1 VCN1 VSS 20f $ output inside the block, to its pin: ~200 um
Cw_VCP1 VCP1 VSS 20f $ output inside the block, to its pin: ~200 um
Cw_VBN2 VBN2 VSS 20f $ output inside the block, to its pin: ~200 um
Cw_VBP2 VBP2 VSS 20f $ output inside the block, to its pin: ~200 um
Cw_VCN2 VCN2 VSS 20f $ output inside the block, to its pin: ~200 um
Cw_VCP2 VCP2 VSS 20f $ output inside the block, to its pin: ~200 um
Cw_VSUM VSUM VSS 20f $ divider and decoupling to the pin
Cw_VREF VREF VSS 20f $ pin to OTA input and divider
.ends sahdsm_bias
