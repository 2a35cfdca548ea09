* sahdsm_bias: trimmed reference current, bias currents and VSUM
.subckt sahdsm_bias VREF TRIM0 TRIM1 TRIM2 TRIM3 VBN1 VBP1 VCN1 VCP1 VBN2 VBP2 VCN2 VCP2
+ VSUM VDD VSS

* OTA
* Every PMOS of the block is low-threshold: a standard PMOS |Vt| nears 1 V at ss, -40 C.
XM1 nd nr ntail VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2 $ two units, ABBA with XM2: weak inversion, 8 um2
XM2 ng VREF ntail VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2 $ as XM1
XM3 nd nd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2 $ mirror near the pass units' density: ng sits close to nd
XM4 ng nd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2 $ as XM3
XRT1 ntail rt1 VSS sky130_fd_pr__res_high_po w=0.69 l=46.6 $ tail resistor, four R segments: no zero-current state
XRT2 rt1 rt2 VSS sky130_fd_pr__res_high_po w=0.69 l=46.6
XRT3 rt2 rt3 VSS sky130_fd_pr__res_high_po w=0.69 l=46.6
XRT4 rt3 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=46.6

* PASS DEVICE AND R
XP npd ng VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=40 mult=40 $ 40 units: the 1-unit leg is 2.5 %; small units keep ng light
XPC nr d2 npd VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10 mult=10 $ cascode: pass and legs see one drain voltage
XR1 nr r1 VSS sky130_fd_pr__res_high_po w=0.69 l=46.6 $ R = four segments, Iref = VREF/R = 10 uA
XR2 r1 nr1 VSS sky130_fd_pr__res_high_po w=0.69 l=46.6
XR3 nr1 r2 VSS sky130_fd_pr__res_high_po w=0.69 l=46.6
XR4 r2 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=46.6
XCC1 ng nz sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ Miller 2 pF as two units: margin for 0.5x to 2x OTA current
XCC2 ng nz sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XRZ nz nr VSS sky130_fd_pr__res_high_po w=0.69 l=46.6 $ nulling resistor, one R segment: left-half-plane zero

* TRIM LEGS
* The pass gate drives binary legs of the pass unit: I = Iref (0.8 + 0.025 code). Each leg
* has a cascode like the pass device's, then its switch.
XB nbd ng VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32 $ base leg 0.8 Inom, always on
XBC nm d2 nbd VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8
XT0 k0 ng VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTC0 l0 d2 k0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT1 k1 ng VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
XTC1 l1 d2 k1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT2 k2 ng VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
XTC2 l2 d2 k2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT3 k3 ng VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
XTC3 l3 d2 k3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
XS0 nm tb0 l0 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gate low = on; L = 2 holds an open switch's leakage at ff 85 C
XS1 nm tb1 l1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2 nm tb2 l2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS3 nm tb3 l3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XI0N tb0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static inverter; no narrower device in the drawn rows
XI0P tb0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XI1N tb1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI1P tb1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XI2N tb2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI2P tb2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XI3N tb3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI3P tb3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* NMOS MASTER AND SINKS
* Unit W/L 2/4 at 1.25 uA, 8 um2; cascodes one W/L 4/3 unit per unit, so that every
* bottom sits at the same drain voltage. The master's cascode gate is the low-voltage one.
XN0 nmc nm VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8 $ master, 10 uA
XMC0 nm vcn nmc VSS sky130_fd_pr__nfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8
XN1 n1c nm VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6 mult=6 $ VBP1 sink 7.5 uA: int1 at 60 uA a half
XMC1 VBP1 vcn n1c VSS sky130_fd_pr__nfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=6 mult=6
XN2 n2c nm VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2 $ VCP1 sink 2.5 uA
XMC2 VCP1 vcn n2c VSS sky130_fd_pr__nfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
XN3 n3c nm VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2 $ VBP2 sink 2.5 uA
XMC3 VBP2 vcn n3c VSS sky130_fd_pr__nfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
XN4 n4c nm VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ VCP2 sink 1.25 uA
XMC4 VCP2 vcn n4c VSS sky130_fd_pr__nfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN5 n5c nm VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4 $ PMOS master feed 5 uA
XMC5 np vcn n5c VSS sky130_fd_pr__nfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
XN6 vcp nm VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ VCP generator 1.25 uA, no cascode: its Vds moves VCP little

* CASCODE BIAS VCN
XLB vcn ng VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5 mult=5 $ five pass units, untrimmed: VCN exists as soon as Iref
XMB vcn vcn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W/L 1/8: sink bottoms at Vds 0.15-0.2 V

* PMOS MASTER AND SOURCES
* Unit W/L 4/4 at 1.25 uA, 16 um2; cascodes one W/L 8/2 unit per unit.
XQ0 npc np VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4 $ master, 5 uA
XQC0 np vcp npc VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4
XQ1 p1c np VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=6 mult=6 $ VBN1 source 7.5 uA
XQC1 VBN1 vcp p1c VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=6 mult=6
XQ2 p2c np VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2 $ VCN1 source 2.5 uA
XQC2 VCN1 vcp p2c VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2
XQ3 p3c np VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2 $ VBN2 source 2.5 uA
XQC3 VBN2 vcp p3c VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2
XQ4 p4c np VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ VCN2 source 1.25 uA
XQC4 VCN2 vcp p4c VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* CASCODE BIAS VCP
XQB vcp vcp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W/L 1/4: source bottoms at Vsd 0.2-0.35 V

* VSUM = 4/9 VREF
* Nine equal units, five above VSUM and four below, interleaved in one array; d2 also
* biases the pass and leg cascodes.
XD1 VREF d1 VSS sky130_fd_pr__res_high_po w=0.35 l=49.2 $ 50 kohm units
XD2 d1 d2 VSS sky130_fd_pr__res_high_po w=0.35 l=49.2
XD3 d2 d3 VSS sky130_fd_pr__res_high_po w=0.35 l=49.2
XD4 d3 d4 VSS sky130_fd_pr__res_high_po w=0.35 l=49.2
XD5 d4 VSUM VSS sky130_fd_pr__res_high_po w=0.35 l=49.2
XD6 VSUM d6 VSS sky130_fd_pr__res_high_po w=0.35 l=49.2
XD7 d6 d7 VSS sky130_fd_pr__res_high_po w=0.35 l=49.2
XD8 d7 d8 VSS sky130_fd_pr__res_high_po w=0.35 l=49.2
XD9 d8 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=49.2
XCS1 VSUM VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ decoupling 12 pF in 1 pF units: >= 10 pF at cap-low
XCS2 VSUM VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCS3 VSUM VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCS4 VSUM VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCS5 VSUM VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCS6 VSUM VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCS7 VSUM VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCS8 VSUM VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCS9 VSUM VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCS10 VSUM VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCS11 VSUM VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCS12 VSUM VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
.ends sahdsm_bias
