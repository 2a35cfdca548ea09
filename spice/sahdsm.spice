* sahdsm: second-order single-bit switched-capacitor sigma-delta modulator
* The top holds no device. sahdsm_core brings out VDDP and VDDN, the supplies of int1's two
* inverters, so that the trim and start-up benches can meter them; sahdsm joins them to VDD.

* IP TOP
.subckt sahdsm VDD VSS VREF INP INN CLK TRIM0 TRIM1 TRIM2 TRIM3 BS
xcore VDD VSS VREF INP INN CLK TRIM0 TRIM1 TRIM2 TRIM3 BS VDD VDD sahdsm_core
.ends sahdsm

* CORE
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
