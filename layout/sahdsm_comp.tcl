# sahdsm_comp layout: the comparator drawn from the kit's generators, placed and wired by
# hand. Two halves, the D half and the same cell mirrored about the block's vertical axis
# as the DB half, each a row of the latch, reset, restoring inverters and SR latch of its
# side; the cross-coupled nets change sides in the gap on the axis. The input pair sits
# above the halves on the axis, units A B B A between dummies, tail units at its ends.

source layout/draw.tcl
begin sahdsm_comp

# ------------------------------------------------------------------ a row of small devices
# As bank in draw.tcl, for single-finger devices down to the kit's least width: each
# drain and source strip rises to its track on metal 2 through a via whose metal runs
# along the strip (no staggering, which would land on the gate pad of a short device),
# and each gate drops to its track. devs, left to right: devices {inst type {generator
# args} net_even net_odd gate region}, each centred in its own width, or risers {- NET}, a
# metal-2 slot joining NET's two tracks. A gate net written NET/k takes its own clock track
# that a riser {- NET/k} joins to NET's signal track. sig, clk: the channels' tracks from
# the row outward, each a list of nets that share it ("-" an empty track). extra:
# {channel net x} points that a track must reach. Returns in TRK each track's y, each
# net's drawn span (lo,s,NET hi,s,NET), each device's strip x (dev,INST) and xend.
proc V1v {x y} {
  R via1 [expr {$x-.13}] [expr {$y-.13}] [expr {$x+.13}] [expr {$y+.13}]
  R metal1 [expr {$x-.13}] [expr {$y-.16}] [expr {$x+.13}] [expr {$y+.16}]
  R metal2 [expr {$x-.13}] [expr {$y-.16}] [expr {$x+.13}] [expr {$y+.16}]
}
proc lrow {devs sig clk extra x0 body {dgap 1.2} {rgap 1.5}} {
  global DEF TRK
  array unset TRK
  set top 0
  foreach d $devs {
    lassign $d inst type gargs
    if {$inst eq "-"} continue
    set k [eval mkdef $type $gargs]
    set g0 [lindex $DEF($k,g) 0 1]
    foreach g $DEF($k,g) {
      if {abs([lindex $g 1] - $g0) > 0.01} { error "lrow: $inst has gate contacts on both sides" }
    }
    set gy [expr {($g0 + [lindex $DEF($k,g) 0 3]) / 2.0}]
    foreach s $DEF($k,sd) { set top [expr {max($top, [lindex $s 3] - $gy)}] }
  }
  set TRK(top) $top
  set ys [expr {$top + 1.6}]
  set i 0
  foreach row $sig { foreach n $row { if {$n ne "-"} { set TRK(s,$n) [expr {$ys + $i}] } }; incr i }
  set TRK(sigtop) [expr {$ys + $i}]
  set i 0
  foreach row $clk { foreach n $row { if {$n ne "-"} { set TRK(c,$n) [expr {-3.0 - $i}] } }; incr i }
  set TRK(clkbot) [expr {-3.0 - $i}]
  array set lo {}; array set hi {}
  # a point that a track must reach
  set mark {{ch n x} {
    upvar lo lo hi hi
    if {![info exists ::TRK($ch,$n)]} { error "lrow: no $ch track for $n" }
    set lo($ch,$n) [expr {[info exists lo($ch,$n)] ? min($lo($ch,$n), $x) : $x}]
    set hi($ch,$n) [expr {[info exists hi($ch,$n)] ? max($hi($ch,$n), $x) : $x}]
  }}
  set x $x0; set reg ""; set regs {}
  foreach d $devs {
    lassign $d inst type gargs n0 n1 gn rg
    if {$inst eq "-"} {
      # a riser: the slot is its via's width
      set net $type
      set sn [lindex [split $net /] 0]
      set xr [expr {$x + 0.14}]
      V2 $xr $TRK(s,$sn); V2 $xr $TRK(c,$net)
      VW metal2 $xr $TRK(c,$net) $TRK(s,$sn)
      apply $mark s $sn $xr; apply $mark c $net $xr
      set x [expr {$x + 0.28 + $dgap}]
      continue
    }
    set k [eval mkdef $type $gargs]
    if {$rg ne $reg} {
      if {$reg ne ""} { lappend regs [list $reg $rx $x]; set x [expr {$x + $rgap}] }
      set reg $rg; set rx $x; set x [expr {$x + 1.0}]
    }
    set sdl $DEF($k,sd)
    set ox [expr {$x - [lindex $sdl 0 0] + 0.3}]
    set gy [expr {([lindex $DEF($k,g) 0 1] + [lindex $DEF($k,g) 0 3]) / 2.0}]
    set oy [expr {-$gy}]
    place $inst $k $ox $oy
    set j 0; set sxs {}
    foreach s $sdl {
      lassign $s a b c e
      set sx [expr {($a + $c)/2.0 + $ox}]
      set net [expr {$j % 2 == 0 ? $n0 : $n1}]
      set vy [expr {$e + $oy - 0.12}]
      V1v $sx $vy
      VW metal2 $sx $vy $TRK(s,$net)
      V2 $sx $TRK(s,$net)
      apply $mark s $net $sx
      lappend sxs $sx
      incr j
      set x [expr {max($x, $c + $ox)}]
    }
    set TRK(dev,$inst) $sxs
    foreach g $DEF($k,g) {
      lassign $g a b c e
      set gx [expr {($a + $c)/2.0 + $ox}]
      R metal1 [expr {$gx-.16}] -.13 [expr {$gx+.16}] .13
      V1 $gx 0
      VW metal2 $gx 0 $TRK(c,$gn)
      V2 $gx $TRK(c,$gn)
      apply $mark c $gn $gx
    }
    set x [expr {$x + 0.3 + $dgap}]
  }
  lappend regs [list $reg $rx $x]
  # wells and taps: a tap strip under each region, joined to its track by a riser
  foreach r $regs {
    lassign $r rg x1 x2
    set net [dict get $body $rg]
    set ty -1.5
    if {$rg eq "n"} {
      R psubdiff $x1 [expr {$ty-.25}] $x2 [expr {$ty+.25}]
      R psubdiffcont [expr {$x1+.2}] [expr {$ty-.085}] [expr {$x2-.2}] [expr {$ty+.085}]
    } else {
      R nwell [expr {$x1-.6}] [expr {$ty-.6}] [expr {$x2+.6}] [expr {$top+.5}]
      R nsubdiff $x1 [expr {$ty-.25}] $x2 [expr {$ty+.25}]
      R nsubdiffcont [expr {$x1+.2}] [expr {$ty-.085}] [expr {$x2-.2}] [expr {$ty+.085}]
    }
    R locali [expr {$x1+.1}] [expr {$ty-.17}] [expr {$x2-.1}] [expr {$ty+.17}]
    R viali [expr {$x1+.2}] [expr {$ty-.085}] [expr {$x2-.2}] [expr {$ty+.085}]
    R metal1 [expr {$x1+.1}] [expr {$ty-.16}] [expr {$x2-.1}] [expr {$ty+.16}]
    set tx [expr {$x1 + 0.5}]
    V1 $tx $ty
    VW metal2 $tx $ty $TRK(s,$net)
    V2 $tx $TRK(s,$net)
    apply $mark s $net $tx
  }
  set TRK(xend) $x
  foreach e $extra { lassign $e ch n ex; apply $mark $ch $n $ex }
  # tracks, and nets that share one kept apart
  foreach {ch rows} [list s $sig c $clk] {
    foreach row $rows {
      set spans {}
      foreach n $row {
        if {$n eq "-"} continue
        if {![info exists lo($ch,$n)]} { error "lrow: $ch track of $n reaches nothing" }
        set a [expr {$lo($ch,$n) - 0.2}]
        set b [expr {max($hi($ch,$n) + 0.2, $a + 1.0)}]
        HW metal3 $TRK($ch,$n) $a $b
        set TRK(lo,$ch,$n) $a; set TRK(hi,$ch,$n) $b
        lappend spans [list $a $b $n]
      }
      set spans [lsort -real -index 0 $spans]
      for {set i 1} {$i < [llength $spans]} {incr i} {
        lassign [lindex $spans [expr {$i-1}]] a0 b0 n0
        lassign [lindex $spans $i] a1 b1 n1
        if {$a1 - $b0 < 0.4} { error "lrow: $n0 and $n1 overlap on one $ch track" }
      }
    }
  }
}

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
proc pin {name layer x y} {
  R $layer [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
  LBL $name $layer $x $y
}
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
