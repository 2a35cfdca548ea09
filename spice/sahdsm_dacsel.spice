* sahdsm_dacsel: DAC switch selects and bitstream buffer
*
* Ports: D DB (comparator SR latch), P1D P2D (delayed phases), SELA SELAB SELB SELBB (the
* DAC transmission-gate controls of both integrators), BS (bitstream out), VDD VSS.
* SELA = P1D.!D + P2D.D, SELB = P1D.D + P2D.!D (plan section 2; int1 and int2 P halves
* take VREF on SELA and VSS on SELB, the N halves the other way round). D is cleaned to
* dx = D.!DB, dbx = DB.!D, so the brief D = DB state of the SR latch selects neither.
* Each select turns on only when both devices of the other select's transmission gate
* are off (NOR with a NAND of the other's true and complement, sensed at the outputs):
* VREF and VSS never meet on a DAC bottom plate. Complements through an always-on
* transmission gate in place of one inverter, so SELx and SELxB cross together.
* Figures (schematic, estimated wire loads; `signoff sim benches/review.toml dacsel
* --corner C`, benches/dacsel.sp, run by `make review`), tt / ss_cold / ff_hot:
* SELA/SELB overlap 0 ns, time on the wrong level 0 ns, 0 level errors in 20 phases;
* selects settled 2.40 / 3.37 / 1.86 ns after P1 rises; 18.7 / 16.5 / 24.0 uW.
.subckt sahdsm_dacsel D DB P1D P2D SELA SELAB SELB SELBB BS VDD VSS
XIDN dn D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dn = !D, minimum inverter: D sees ~3 gates
XIDP dn D VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PMOS 2.4x
XIDBN dbn DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dbn = !DB, minimum
XIDBP dbn DB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PMOS 2.4x
XNXNA dx dn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dx = NOR(dn, DB) = D.!DB: 0 while the SR latch shows D = DB; minimum
XNXNB dx DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR pull-down, input DB
XNXPB nxs DB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR series PMOS 1 um
XNXPA dx dn nxs VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR series PMOS, input dn
XNXBNA dbx dbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dbx = NOR(dbn, D) = DB.!D, as dx
XNXBNB dbx D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XNXNB
XNXBPB nxbs D VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XNXPB
XNXBPA dbx dbn nxbs VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XNXPA
XOANA1 anot P1D oan1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ AOI22 anot = !(P1D.dbx + P2D.dx): NMOS 0.84, two in series
XOANB1 oan1 dbx VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ AOI22 series NMOS
XOANA2 anot P2D oan2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ AOI22, P2D branch
XOANB2 oan2 dx VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ AOI22 series NMOS
XOAPA1 oap P1D VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ AOI22 PMOS 1.68: two in series, equal rise and fall
XOAPB1 oap dbx VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ AOI22 PMOS
XOAPA2 anot P2D oap VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ AOI22 PMOS, second series level
XOAPB2 anot dx oap VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ AOI22 PMOS, second series level
XOBNA1 bnot P1D obn1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ AOI22 bnot = !(P1D.dx + P2D.dbx), as the A gate
XOBNB1 obn1 dx VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XOANB1
XOBNA2 bnot P2D obn2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XOANA2
XOBNB2 obn2 dbx VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XOANB2
XOBPA1 obp P1D VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as XOAPA1
XOBPB1 obp dx VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as XOAPB1
XOBPA2 bnot P2D obp VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as XOAPA2
XOBPB2 bnot dbx obp VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as XOAPB2
XNSANA prea anot VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR prea = !(anot + fbb): A turns on only once both B devices are off (break before make)
XNSANB prea fbb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR pull-down, input fbb
XNSAPB nsas fbb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR series PMOS 2 um
XNSAPA prea anot nsas VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR series PMOS, input anot
XSAN sa prea VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sa = !prea, feeds the true and complement branches
XSAP sa prea VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ PMOS 2.4x
XAAN aa sa VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ SELA chain stage 1, minimum
XAAP aa sa VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PMOS 2.4x
XBAN ba aa VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ SELA chain stage 2, ~3x
XBAP ba aa VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ PMOS 2.5x
XDRAN SELA ba VSS VSS sky130_fd_pr__nfet_01v8 w=6 nf=2 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16 $ SELA driver, fingers of 3 um: ~0.1 pF of DAC switch gates and wire, edges < 0.5 ns
XDRAP SELA ba VDD VDD sky130_fd_pr__pfet_01v8 w=12 nf=3 l=0.15 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ SELA driver PMOS, fingers of 4 um
XTAN ta VDD sa VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ always-on transmission gate in place of one inverter: SELAB crosses with SELA
XTAP ta VSS sa VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ always-on transmission gate, PMOS
XCAN ca ta VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ SELAB chain stage, as XBAN
XCAP ca ta VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XBAP
XDBAN SELAB ca VSS VSS sky130_fd_pr__nfet_01v8 w=6 nf=2 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16 $ SELAB driver, as XDRAN (SELAB drives the larger PMOS gates)
XDBAP SELAB ca VDD VDD sky130_fd_pr__pfet_01v8 w=12 nf=3 l=0.15 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ as XDRAP
XQAN qa SELA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ qa = !SELA sensed at the output, minimum
XQAP qa SELA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PMOS 2.4x
XGANA fba qa gas VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND fba = !(!SELA . SELAB): 1 while an A device can conduct
XGANB gas SELAB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND series NMOS, input SELAB
XGAPA fba qa VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND PMOS, input qa
XGAPB fba SELAB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND PMOS, input SELAB
XNSBNA preb bnot VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR preb = !(bnot + fba), as the A side
XNSBNB preb fba VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XNSANB
XNSBPB nsbs fba VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XNSAPB
XNSBPA preb bnot nsbs VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XNSAPA
XSBN sb preb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XSAN
XSBP sb preb VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ as XSAP
XABN ab sb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XAAN
XABP ab sb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XAAP
XBBN bb ab VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as XBAN
XBBP bb ab VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XBAP
XDRBN SELB bb VSS VSS sky130_fd_pr__nfet_01v8 w=6 nf=2 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16 $ as XDRAN
XDRBP SELB bb VDD VDD sky130_fd_pr__pfet_01v8 w=12 nf=3 l=0.15 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ as XDRAP
XTBN tb VDD sb VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XTAN
XTBP tb VSS sb VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as XTAP
XCBN cb tb VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as XCAN
XCBP cb tb VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XCAP
XDBBN SELBB cb VSS VSS sky130_fd_pr__nfet_01v8 w=6 nf=2 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16 $ as XDBAN
XDBBP SELBB cb VDD VDD sky130_fd_pr__pfet_01v8 w=12 nf=3 l=0.15 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ as XDBAP
XQBN qb SELB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XQAN
XQBP qb SELB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XQAP
XGBNA fbb qb gbs VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XGANA
XGBNB gbs SELBB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XGANB
XGBPA fbb qb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XGAPA
XGBPB fbb SELBB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XGAPB
XBS1N bsn D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ BS buffer stage 1 from D, minimum
XBS1P bsn D VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PMOS 2.4x
XBS2N BS bsn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ BS buffer stage 2: drives the decimator input and its wire
XBS2P BS bsn VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ PMOS 2.4x
* --- estimated wire loads: removed when the block is drawn ---
Cw_dn dn VSS 2f $ local
Cw_dbn dbn VSS 2f
Cw_dx dx VSS 4f $ to both AOI gates
Cw_dbx dbx VSS 4f
Cw_anot anot VSS 2f
Cw_bnot bnot VSS 2f
Cw_prea prea VSS 2f
Cw_preb preb VSS 2f
Cw_sa sa VSS 3f
Cw_sb sb VSS 3f
Cw_fba fba VSS 5f $ cross-feedback
Cw_fbb fbb VSS 5f
Cw_BS BS VSS 20f $ to the decimator
.ends sahdsm_dacsel
