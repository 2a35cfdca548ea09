# sahdsm_comp layout: the comparator drawn from the kit's generators, placed and wired by
# hand. Two halves, the D half and the same cell mirrored about the block's vertical axis
# as the DB half, each a row of the latch, reset, restoring inverters and SR latch of its
# side; the cross-coupled nets change sides in the gap on the axis. The input pair sits
# above the halves on the axis, units A B B A between dummies, tail units at its ends.

source layout/draw.tcl
begin sahdsm_comp

# ------------------------------------------------------------------ one half
# Own nets: X (pair drain), O (latch node), OB and OS (restoring inverters), Q (SR latch
# output), S (NAND stack); OO and QO are the other half's O and Q.
set HDEV [list \
  [list xms1  $PS "w 1 l 0.15 $G1"    VDD Q OS p] \
  [list xms2  $PS "w 1 l 0.15 $G1"    Q VDD QO p] \
  [list xmbbp $PS "w 2 l 0.15 $G1"    VDD OS OB p] \
  [list xms4  $NS "w 1 l 0.15 $G1"    VSS S QO n] \
  [list xms3  $NS "w 1 l 0.15 $G1"    S Q OS n] \
  [list xmbbn $NS "w 0.84 l 0.15 $G1" OS VSS OB n] \
  {- OS} \
  [list xmbap $PS "w 1 l 0.15 $G1"    OB VDD O p] \
  {- OB} \
  [list xmr3  $PS "w 0.5 l 0.15 $G1"  VDD X CLK p] \
  [list xmr1  $PS "w 0.5 l 0.15 $G1"  VDD O CLK p] \
  [list xm5   $PS "w 1 l 0.15 $G1"    O VDD OO p] \
  [list xmban $NS "w 0.42 l 0.15 $G1" OB VSS O n] \
  [list xm3   $NS "w 1 l 0.15 $G1"    O X OO n] \
  {- O}]
# the latch and its first inverter nearest the axis, so that the latch nodes stay short;
# the empty clock track below OO carries the latch nodes' twist
set HSIG {{O S} {OB OS} Q VDD VSS X}
set HCLK {{CLK OB} {O OS} OO - QO}

load sahdsm_comp_half -force
lrow $HDEV $HSIG $HCLK {{s Q 0} {s VDD 0} {s VSS 0}} 1.0 {n VSS p VDD} 0.8
array set HT [array get TRK]

# the axis, 4.5 um beyond the row
set XA [expr {$HT(xend) + 4.5}]
# tracks carried toward the axis: {channel net end}
foreach e [list {s VDD 0} {s VSS 0} {c CLK 0} {s X 2} {s Q 3} {c O 1} {c OO 2} {c QO 4.5}] {
  lassign $e ch n d
  HW metal3 $HT($ch,$n) $HT(lo,$ch,$n) [expr {$XA - $d}]
}
save sahdsm_comp_half

# ------------------------------------------------------------------ the input pair
# Units of one side take one orientation each (source left, then source right), and
# both sides the same pair of them.
set PDEV [list \
  {- VSS} \
  [list xmta $NS "w 1 l 0.15 $G1"    VSS TAIL CLK n] \
  [list dma  $NS "w 0.75 l 0.15 $G1" VSS VSS VSS n] \
  [list xm1a $NS "w 0.75 l 0.15 $G1" TAIL XP INP n] \
  [list xm2a $NS "w 0.75 l 0.15 $G1" TAIL XN INN n] \
  [list xm2b $NS "w 0.75 l 0.15 $G1" XN TAIL INN n] \
  [list xm1b $NS "w 0.75 l 0.15 $G1" XP TAIL INP n] \
  [list dmb  $NS "w 0.75 l 0.15 $G1" VSS VSS VSS n] \
  [list xmtb $NS "w 1 l 0.15 $G1"    TAIL VSS CLK n] \
  {- VSS/x}]
# INP between VSS and INN, INN between INP and a ground track of its own
load sahdsm_comp_pair -force
lrow $PDEV {TAIL VSS XN XP} {CLK VSS INP INN VSS/x} {} 1.0 {n VSS} 0.8
array set PT [array get TRK]
# the pair's centre; XN spans XP's width, INN spans INP's, the ground tracks both
set PC [expr {([lindex $PT(dev,xm2a) 1] + [lindex $PT(dev,xm2b) 0]) / 2.0}]
set PW [expr {$PC - $PT(lo,c,INP)}]
foreach {ch n} {s XN s XP c INN c INP c VSS} {
  HW metal3 $PT($ch,$n) [expr {$PC - $PW}] [expr {$PC + $PW}]
}
HW metal3 $PT(c,VSS/x) [expr {$PC - $PW}] $PT(hi,c,VSS/x)
save sahdsm_comp_pair

# ------------------------------------------------------------------ the block
load sahdsm_comp -force
box values 0 0 0 0
getcell sahdsm_comp_half child 0 0 parent 0 0
identify xhd
box values 0 0 0 0
getcell sahdsm_comp_half child 0 0 parent [U [expr {2*$XA}]] 0 h
identify xhdb
# the pair upside down above the halves, its channel facing theirs
set YP [expr {$HT(sigtop) + $PT(sigtop)}]
box values 0 0 0 0
getcell sahdsm_comp_pair child 0 0 parent [U [expr {$XA - $PC}]] [U $YP] v
identify xpair
select clear
proc py {kind net} { global PT YP; return [expr {$YP - $PT($kind,$net)}] }

# straight across the axis
foreach {ch n} {s VDD s VSS c CLK} { HW metal3 $HT($ch,$n) [expr {$XA - 0.5}] [expr {$XA + 0.5}] }

# Cross-coupled nets change sides in a twist: each net drops from its own half's track
# on metal 4, crosses on metal 3 (one net on the other half's track, the other one pitch
# below it) and meets the other half's track; a stub on metal 4 gives each net the same
# lengths of each layer as its partner.
proc twist {yown yoth xown xoth} {
  global XA
  set y2 [expr {$yoth - 1.0}]
  # the D half's net: down at -xown, across on the other half's track, stub at +xoth
  set x1 [expr {$XA - $xown}]; set x2 [expr {$XA + $xoth}]
  V3 $x1 $yown; VW metal4 $x1 $y2 $yown 0.4; V3 $x1 $yoth
  HW metal3 $yoth $x1 $x2
  VW metal4 $x2 $y2 $yoth 0.4
  # the DB half's net: down at +xown to one pitch below, across, up at -xoth
  set x1 [expr {$XA + $xown}]; set x2 [expr {$XA - $xoth}]
  V3 $x1 $yown; VW metal4 $x1 $y2 $yown 0.4; V3 $x1 $y2
  HW metal3 $y2 $x2 $x1
  V3 $x2 $y2; VW metal4 $x2 $y2 $yoth 0.4; V3 $x2 $yoth
}
# latch nodes on and op; SR latch outputs D and DB
twist $HT(c,O) $HT(c,OO) 1 2
twist $HT(s,Q) $HT(c,QO) 3 4.5

# pair drains, ground and clock between the pair and the halves, on metal 4
foreach s {-1 1} n {XP XN} {
  set x [expr {$XA + 2*$s}]
  V3 $x $HT(s,X)
  V3 $x [py s $n]
  VW metal4 $x $HT(s,X) [expr {max([py s XP], [py s XN])}] 0.4
  set x [expr {$XA + $s}]
  V3 $x $HT(s,VSS)
  V3 $x [py s VSS]
  VW metal4 $x $HT(s,VSS) [py s VSS] 0.4
}
V3 $XA $HT(c,CLK)
V3 $XA [py c CLK]
VW metal4 $XA $HT(c,CLK) [py c CLK] 0.4

# ------------------------------------------------------------------ ports and inner nets
set XR [expr {2*$XA}]
pin D   metal3 0.3 $HT(s,Q)
pin DB  metal3 [expr {$XR - 0.3}] $HT(s,Q)
pin VDD metal3 0.3 $HT(s,VDD)
pin VSS metal3 0.3 $HT(s,VSS)
pin CLK metal4 $XA [expr {($HT(sigtop) + $YP)/2.0}]
pin INP metal3 [expr {$XA - $PW + 0.3}] [py c INP]
pin INN metal3 [expr {$XA + $PW - 0.3}] [py c INN]
foreach {n m} {xp xn on op onb opb ons ops s1 s2} {
  set k [dict get {xp X on O onb OB ons OS s1 S} $n]
  set y $HT(s,$k)
  set x [expr {$HT(lo,s,$k) + 0.2}]
  inner $n metal3 $x $y
  inner $m metal3 [expr {$XR - $x}] $y
}
inner tail metal3 [expr {$XA - $PC + $PT(lo,s,TAIL) + 0.5}] [py s TAIL]
finish sahdsm_comp
