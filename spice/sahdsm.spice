* sahdsm: second-order, single-bit switched-capacitor sigma-delta modulator (SKY130).
* Top level: wires the leaf blocks; it is not a leaf and holds no device of its own.
*
* Pins: VDD VSS VREF INP INN CLK TRIM0..TRIM3 BS
*   VREF   0.9 V reference (full scale +-0.9 V differential), from a reference buffer
*   INP/INN differential input, sampled on 2 pF per half by int1
*   CLK    5.12 MHz clock; CLK high = phase 1
*   TRIM3..TRIM0 bias-current trim code, code 8 = nominal, 2.5 % a step
*   BS     bitstream (1 = u2 positive = feedback of +FS)
*
* Loop (specification, Function; plan section 1): u1 += a1 (x - v), u2 += a2 (u1 - c v),
* v = sign(u2); a1 = 0.25, a2 = 0.5, c = 0.5. int1 integrates in phase 2 and holds in
* phase 1; int2 samples u1 in phase 1 and integrates in phase 2; the comparator decides
* at the rising edge of phase 1; dacsel turns D into the DAC switch controls.
*
* Two levels, neither holding a device: `sahdsm_core` wires the blocks and brings out
* int1's VDDP and VDDN, the supplies of its P and N halves' inverters (input device and
* cascode only), so that a bench can read each inverter's current through an ammeter
* (the trim and startup benches); `sahdsm`, the IP, is the core with both on VDD.
.subckt sahdsm VDD VSS VREF INP INN CLK TRIM0 TRIM1 TRIM2 TRIM3 BS
xcore VDD VSS VREF INP INN CLK TRIM0 TRIM1 TRIM2 TRIM3 BS VDD VDD sahdsm_core
.ends sahdsm

.subckt sahdsm_core VDD VSS VREF INP INN CLK TRIM0 TRIM1 TRIM2 TRIM3 BS VDDP VDDN
xclk  CLK P1 P1B P1D P1DB P2 P2B P2D P2DB VDD VSS sahdsm_clkgen
xbias VREF TRIM0 TRIM1 TRIM2 TRIM3 VBN1 VBP1 VCN1 VCP1 VBN2 VBP2 VCN2 VCP2 VSUM VDD VSS
+ sahdsm_bias
xint1 INP INN VREF VSUM U1P U1N P1 P1B P1D P1DB P2 P2B P2D P2DB SELA SELAB SELB SELBB
+ VBN1 VBP1 VCN1 VCP1 VDD VSS VDDP VDDN sahdsm_int1
xint2 U1P U1N VREF VSUM U2P U2N P1 P1B P1D P1DB P2 P2B P2D P2DB SELA SELAB SELB SELBB
+ VBN2 VBP2 VCN2 VCP2 VDD VSS sahdsm_int2
xcomp U2P U2N P1 D DB VDD VSS sahdsm_comp
xdsel D DB P1D P2D SELA SELAB SELB SELBB BS VDD VSS sahdsm_dacsel
.ends sahdsm_core
