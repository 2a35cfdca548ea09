# sahdsm_dacsel layout: the DAC selects drawn from the kit's generators, placed and wired
# by hand in one row of gates: the SELA and SELAB drivers at the left end beside their
# pins, the SELB and SELBB drivers the same list mirrored at the right end, the decision
# logic between them, so that the two phases' selects see the same wiring.

source layout/draw.tcl
begin sahdsm_dacsel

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
proc pin {name layer x y} {
  R $layer [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
  LBL $name $layer $x $y
}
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
