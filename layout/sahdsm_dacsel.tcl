# sahdsm_dacsel layout: the DAC selects drawn from the kit's generators, placed and wired
# by hand in one row of gates: the SELA and SELAB drivers at the left end beside their
# pins, the SELB and SELBB drivers the same list mirrored at the right end, the decision
# logic between them, so that the two phases' selects see the same wiring.

source layout/draw.tcl
begin sahdsm_dacsel

# ------------------------------------------------------------------ the A side
# From the left edge inward: the SELA and SELAB drivers next to their pins, the inverter
# chains, the output sensing (qa, the NAND giving fba) and the NOR and AOI22 that choose
# the level; the B side is the same list mirrored.
set N1 "l 0.15 $G1"
set ADEV [list \
  [list xdran1 $NS "w 3 $N1"    VSS SELA ba n] \
  [list xdran2 $NS "w 3 $N1"    SELA VSS ba n] \
  [list xdban1 $NS "w 3 $N1"    VSS SELAB ca n] \
  [list xdban2 $NS "w 3 $N1"    SELAB VSS ca n] \
  [list xdrap1 $PS "w 4 $N1"    VDD SELA ba p] \
  [list xdrap2 $PS "w 4 $N1"    SELA VDD ba p] \
  [list xdrap3 $PS "w 4 $N1"    VDD SELA ba p] \
  {- SELA} \
  [list xdbap1 $PS "w 4 $N1"    SELAB VDD ca p] \
  [list xdbap2 $PS "w 4 $N1"    VDD SELAB ca p] \
  [list xdbap3 $PS "w 4 $N1"    SELAB VDD ca p] \
  {- SELAB} \
  [list xbap   $PS "w 3 $N1"    VDD ba aa p] \
  {- ba} \
  [list xcap   $PS "w 3 $N1"    VDD ca ta p] \
  {- ca} \
  [list xban   $NS "w 1.2 $N1"  ba VSS aa n] \
  [list xcan   $NS "w 1.2 $N1"  ca VSS ta n] \
  [list xaan   $NS "w 0.42 $N1" VSS aa sa n] \
  {- aa} \
  [list xtan   $NS "w 0.84 $N1" ta sa VDD/a n] \
  {- VDD/a} \
  {- ta} \
  [list xsan   $NS "w 1 $N1"    VSS sa prea n] \
  {- sa} \
  [list xsap   $PS "w 2.4 $N1"  sa VDD prea p] \
  [list xtap   $PS "w 1.68 $N1" ta sa VSS/a p] \
  {- VSS/a} \
  [list xaap   $PS "w 1 $N1"    aa VDD sa p] \
  [list xqap   $PS "w 1 $N1"    VDD qa SELA p] \
  [list xgapa  $PS "w 1 $N1"    VDD fba qa p] \
  [list xgapb  $PS "w 1 $N1"    fba VDD SELAB p] \
  [list xqan   $NS "w 0.42 $N1" qa VSS SELA n] \
  {- qa} \
  [list xgana  $NS "w 0.84 $N1" fba gas qa n] \
  {- fba} \
  [list xganb  $NS "w 0.84 $N1" gas VSS SELAB n] \
  [list xnsanb $NS "w 0.84 $N1" VSS prea fbb n] \
  [list xnsana $NS "w 0.84 $N1" prea VSS anot n] \
  {- prea} \
  [list xnsapa $PS "w 2 $N1"    prea nsas anot p] \
  [list xnsapb $PS "w 2 $N1"    nsas VDD fbb p] \
  [list xoapa2 $PS "w 1.68 $N1" anot oap P2D p] \
  [list xoapa1 $PS "w 1.68 $N1" oap VDD P1D p] \
  [list xoapb1 $PS "w 1.68 $N1" VDD oap dbx p] \
  [list xoapb2 $PS "w 1.68 $N1" oap anot dx p] \
  {- anot} \
  [list xoana2 $NS "w 0.84 $N1" anot oan2 P2D n] \
  [list xoanb2 $NS "w 0.84 $N1" oan2 VSS dx n] \
  [list xoanb1 $NS "w 0.84 $N1" VSS oan1 dbx n] \
  [list xoana1 $NS "w 0.84 $N1" oan1 anot P1D n]]

# the B side: the A side mirrored, its nets renamed
set BMAP {SELA SELB SELAB SELBB ba bb ca cb aa ab ta tb sa sb prea preb qa qb fba fbb
  fbb fba gas gbs anot bnot nsas nsbs oap obp oan1 obn1 oan2 obn2 dbx dx dx dbx
  VDD/a VDD/b VSS/a VSS/b}
proc rename {n} {
  global BMAP
  return [expr {[dict exists $BMAP $n] ? [dict get $BMAP $n] : $n}]
}
set BDEV {}
foreach d [lreverse $ADEV] {
  lassign $d inst type gargs n0 n1 gn rg
  if {$inst eq "-"} {
    lappend BDEV [list - [rename $type]]
  } else {
    lappend BDEV [list b_$inst $type $gargs [rename $n1] [rename $n0] [rename $gn] $rg]
  }
}

# ------------------------------------------------------------------ the decision, between the sides
set CDEV [list \
  [list xidn   $NS "w 0.42 $N1" VSS dn D n] \
  [list xnxna  $NS "w 0.42 $N1" dx VSS dn n] \
  [list xnxnb  $NS "w 0.42 $N1" VSS dx DB n] \
  {- dx} \
  [list xbs1n  $NS "w 0.42 $N1" bsn VSS D n] \
  [list xbs2n  $NS "w 1 $N1"    VSS BS bsn n] \
  [list xbs2p  $PS "w 2.4 $N1"  BS VDD bsn p] \
  {- bsn} \
  [list xbs1p  $PS "w 1 $N1"    VDD bsn D p] \
  [list xidp   $PS "w 1 $N1"    dn VDD D p] \
  {- dn} \
  [list xnxpa  $PS "w 1 $N1"    dx nxs dn p] \
  [list xnxpb  $PS "w 1 $N1"    nxs VDD DB p] \
  [list xnxbpb $PS "w 1 $N1"    VDD nxbs D p] \
  [list xnxbpa $PS "w 1 $N1"    nxbs dbx dbn p] \
  [list xidbp  $PS "w 1 $N1"    dbn VDD DB p] \
  {- dbn} \
  [list xidbn  $NS "w 0.42 $N1" VSS dbn DB n] \
  [list xnxbna $NS "w 0.42 $N1" dbx VSS dbn n] \
  {- dbx} \
  [list xnxbnb $NS "w 0.42 $N1" VSS dbx D n]]

# ------------------------------------------------------------------ the row
# Signal tracks from the row up and clock tracks from the row down; nets that do not meet
# share a track, and each A net shares its B twin's track.
set SIG {
  VDD
  VSS
  {SELA ba aa qa gas prea anot dn dbn bnot preb gbs qb ab bb SELB}
  {SELAB ca ta fba nsas oap oan2 oan1 BS nxs nxbs obn1 obn2 obp nsbs fbb tb cb SELBB}
  {sa dx dbx sb}
  bsn}
set CLK {
  {ba ta prea P1D preb tb bb}
  {ca sa qa P2D qb sb cb}
  {SELA anot dn dbn bnot SELB}
  {SELAB D SELBB}
  {aa VDD/a VSS/a fba VSS/b VDD/b ab}
  fbb
  dx
  dbx
  DB
  bsn}

load sahdsm_dacsel -force
lrow [concat $ADEV $CDEV $BDEV] $SIG $CLK {{s SELA 0} {s SELAB 0} {s VDD 0} {s VSS 0}} 1.0 {n VSS p VDD} 0.5 1.0
set XE $TRK(xend)
foreach n {SELB SELBB VDD VSS} { HW metal3 $TRK(s,$n) $TRK(lo,s,$n) $XE }

# ------------------------------------------------------------------ ports and inner nets
proc mid {ch n} { global TRK; return [expr {($TRK(lo,$ch,$n) + $TRK(hi,$ch,$n)) / 2.0}] }
foreach n {SELA SELAB VDD VSS} { pin $n metal3 0.3 $TRK(s,$n) }
foreach n {SELB SELBB} { pin $n metal3 [expr {$XE - 0.3}] $TRK(s,$n) }
foreach n {D DB P1D P2D} { pin $n metal3 [mid c $n] $TRK(c,$n) }
pin BS metal3 [mid s BS] $TRK(s,BS)
foreach n {aa ab anot ba bb bnot bsn ca cb dbn dbx dn dx fba fbb gas gbs nsas nsbs nxbs nxs
    oan1 oan2 oap obn1 obn2 obp prea preb qa qb sa sb ta tb} {
  inner $n metal3 [expr {$TRK(lo,s,$n) + 0.2}] $TRK(s,$n)
}
finish sahdsm_dacsel
