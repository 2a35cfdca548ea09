# Drawing procedures shared by the block scripts in layout/ (sourced before a script
# draws): rectangles, vias, wires and labels in microns, the kit's devices made and
# placed, a bank of devices with its channels, and MIM units in rows.

# ------------------------------------------------------------------ work folder
# each block is drawn in its own folder under build/layout, so that the generated
# device cells of two blocks never meet; the GDS goes to build/layout/CELL.gds
proc begin {cell} {
  set dir [file normalize build/layout/$cell]
  file delete -force $dir
  file mkdir $dir
  cd $dir
  snap internal
}
proc finish {cell} {
  save $cell
  gds write ../$cell.gds
  puts "$cell: written [file normalize ../$cell.gds]"
  quit -noprompt
}

# ------------------------------------------------------------------ drawing helpers
proc U {x} { return [expr {int(round($x*200.0))}] }
proc R {layer x1 y1 x2 y2} {
  if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
  if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
  box values [U $x1] [U $y1] [U $x2] [U $y2]; paint $layer
}
# vias centred at (x, y), with their metal enclosures
proc V1 {x y} { R via1 [expr {$x-.13}] [expr {$y-.13}] [expr {$x+.13}] [expr {$y+.13}]
  R metal1 [expr {$x-.16}] [expr {$y-.13}] [expr {$x+.16}] [expr {$y+.13}]
  R metal2 [expr {$x-.13}] [expr {$y-.16}] [expr {$x+.13}] [expr {$y+.16}] }
proc V2 {x y} { R via2 [expr {$x-.14}] [expr {$y-.14}] [expr {$x+.14}] [expr {$y+.14}]
  R metal2 [expr {$x-.14}] [expr {$y-.19}] [expr {$x+.14}] [expr {$y+.19}]
  R metal3 [expr {$x-.2}] [expr {$y-.2}] [expr {$x+.2}] [expr {$y+.2}] }
proc V3 {x y} { R via3 [expr {$x-.16}] [expr {$y-.16}] [expr {$x+.16}] [expr {$y+.16}]
  R metal3 [expr {$x-.2}] [expr {$y-.2}] [expr {$x+.2}] [expr {$y+.2}]
  R metal4 [expr {$x-.2}] [expr {$y-.2}] [expr {$x+.2}] [expr {$y+.2}] }
proc V4 {x y} { R via4 [expr {$x-.59}] [expr {$y-.59}] [expr {$x+.59}] [expr {$y+.59}]
  R metal5 [expr {$x-1.05}] [expr {$y-1.05}] [expr {$x+1.05}] [expr {$y+1.05}] }
# vertical and horizontal wires of width w
proc VW {layer x y1 y2 {w 0.2}} { R $layer [expr {$x-$w/2}] $y1 [expr {$x+$w/2}] $y2 }
proc HW {layer y x1 x2 {w 0.4}} { R $layer $x1 [expr {$y-$w/2}] $x2 [expr {$y+$w/2}] }
# a port or an inner-net label on metal
proc LBL {name layer x y {port 1}} {
  box values [U $x] [U $y] [U $x] [U $y]
  label $name c $layer
  if {$port} { port make }
}

# a kit device: made once per size by the kit's generator; its contacts are read back from
# the written cell (source/drain strips from the diffusion contacts, gates from the poly
# contacts)
array set DEF {}
proc mkdef {type args} {
  global DEF
  set key "$type $args"
  if {[info exists DEF($key)]} { return $key }
  box values 0 0 0 0
  set before [cellname list allcells]
  eval magic::gencell sky130::$type tmpdev $args
  set d ""
  foreach c [cellname list allcells] {
    if {[lsearch -exact $before $c] < 0 && $c ne "(UNNAMED)"} { set d $c }
  }
  select cell tmpdev; delete; select clear
  writeall force $d
  set f [open $d.mag]; set txt [read $f]; close $f
  set sd {}; set g {}; set layer ""
  foreach line [split $txt \n] {
    if {[regexp {^<< (\S+) >>} $line -> layer]} continue
    if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c e]} {
      set r [list [expr {$a/200.0}] [expr {$b/200.0}] [expr {$c/200.0}] [expr {$e/200.0}]]
      if {$layer in {ndiffc pdiffc}} { lappend sd $r }
      if {$layer eq "polycont"} { lappend g $r }
    }
  }
  set DEF($key) $d
  set DEF($key,sd) [lsort -real -index 0 $sd]
  set DEF($key,g) [lsort -real -index 0 $g]
  return $key
}
# place a made device with its local origin at (x, y), orientation o ("" or "v", "h")
proc place {inst key x y {o ""}} {
  global DEF
  box values 0 0 0 0
  if {$o eq ""} {
    getcell $DEF($key) child 0 0 parent [U $x] [U $y]
  } else {
    getcell $DEF($key) child 0 0 parent [U $x] [U $y] $o
  }
  identify $inst
  select clear
}

# a substrate tap strip (region n) or an n-well with its tap strip, at y = ty, from x1 to
# x2, the well reaching up to top
proc tap {rg x1 x2 ty top} {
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
}

# ------------------------------------------------------------------ a bank of devices
# devs: {inst type {generator args} net_even net_odd gate region}, left to right.
# Source/drain strips alternate net_even, net_odd from the left. Regions: n (substrate,
# VSS taps), p (n-well on VDD), i (n-well on the inverter's supply VDDI), r (replica
# n-well on VDD); a 3 um gap between regions.
# sig, clk: the channels' nets, from the row outward. extra: {net x} points that other
# layers reach on a signal track (so the track spans them). joins: nets on both channels,
# joined by a metal-2 riser in a gap. Gate pads sit at y = 0; the row rises above.
# Returns (in TRK) each track's y, in the bank's frame.
proc bank {devs sig clk extra joins x0 body} {
  global DEF TRK
  array unset TRK
  # sizes first: the signal channel starts above the tallest device
  set top 0
  foreach d $devs {
    lassign $d inst type gargs
    set k [eval mkdef $type $gargs]
    set gy [expr {([lindex $DEF($k,g) 0 1] + [lindex $DEF($k,g) 0 3]) / 2.0}]
    foreach s $DEF($k,sd) { set top [expr {max($top, [lindex $s 3] - $gy)}] }
  }
  set ys [expr {$top + 1.6}]
  # "-" in a list is an empty slot: a track's pitch of space beside a sensitive net
  set i 0; foreach n $sig { if {$n ne "-"} { set TRK(s,$n) [expr {$ys + $i}] }; incr i }
  set TRK(sigtop) [expr {$ys + $i}]
  set i 0; foreach n $clk { if {$n ne "-"} { set TRK(c,$n) [expr {-3.0 - $i}] }; incr i }
  set TRK(clkbot) [expr {-3.0 - $i}]
  set sig [lsearch -all -inline -not -exact $sig -]
  set clk [lsearch -all -inline -not -exact $clk -]
  # track spans
  foreach n $sig { set lo($n) 1e9; set hi($n) -1e9 }
  foreach n $clk { set lo(c$n) 1e9; set hi(c$n) -1e9 }
  set x $x0; set reg ""; set regs {}
  foreach d $devs {
    lassign $d inst type gargs n0 n1 gn rg
    set k [eval mkdef $type $gargs]
    if {$rg ne $reg} {
      if {$reg ne ""} { lappend regs [list $reg $rx $x]; set x [expr {$x + 3.0}] }
      set reg $rg; set rx $x; set x [expr {$x + 1.0}]
    }
    set sdl $DEF($k,sd)
    set ox [expr {$x - [lindex $sdl 0 0] + 0.3}]
    set gy [expr {([lindex $DEF($k,g) 0 1] + [lindex $DEF($k,g) 0 3]) / 2.0}]
    set oy [expr {-$gy}]
    place $inst $k $ox $oy
    set j 0
    foreach s $sdl {
      lassign $s a b c e
      set sx [expr {($a + $c)/2.0 + $ox}]
      set net [expr {$j % 2 == 0 ? $n0 : $n1}]
      # on short channels the odd strips' vias sit lower, so that neighbouring via pads
      # keep their spacing
      set stag [expr {[llength $sdl] > 1 && [lindex $sdl 1 0] - [lindex $sdl 0 0] < 0.6 ? 0.45 : 0}]
      set vy [expr {$e + $oy - 0.12 - $stag*($j % 2)}]
      V1 $sx $vy
      VW metal2 $sx $vy $TRK(s,$net)
      V2 $sx $TRK(s,$net)
      set lo($net) [expr {min($lo($net), $sx)}]; set hi($net) [expr {max($hi($net), $sx)}]
      incr j
      set x [expr {max($x, $c + $ox)}]
    }
    foreach g $DEF($k,g) {
      lassign $g a b c e
      set gx [expr {($a + $c)/2.0 + $ox}]
      # a diode: the strip on the gate's net is joined to the gate contact on metal 1
      if {$gn eq $n1 && $n0 ne $n1 && [llength $sdl] == 2} {
        lassign [lindex $sdl 1] sa sb sc se
        R metal1 [expr {$sa + $ox - 0.03}] [expr {$e + $oy}] [expr {$sc + $ox + 0.03}] [expr {$sb + $oy + 0.1}]
        R metal1 [expr {$c + $ox - 0.3}] [expr {$b + $oy - 0.03}] [expr {$sc + $ox + 0.03}] [expr {$e + $oy + 0.03}]
      }
      R metal1 [expr {$gx-.16}] -.13 [expr {$gx+.16}] .13
      V1 $gx 0
      VW metal2 $gx 0 $TRK(c,$gn)
      V2 $gx $TRK(c,$gn)
      set lo(c$gn) [expr {min($lo(c$gn), $gx)}]; set hi(c$gn) [expr {max($hi(c$gn), $gx)}]
    }
    set x [expr {$x + 1.2}]
  }
  lappend regs [list $reg $rx $x]
  # wells and taps: a tap strip under each region, joined to its track by a riser
  foreach r $regs {
    lassign $r rg x1 x2
    set net [dict get $body $rg]
    set ty -1.5
    tap $rg $x1 $x2 $ty $top
    set rx [expr {$x1 + 0.5}]
    V1 $rx $ty
    VW metal2 $rx $ty $TRK(s,$net)
    V2 $rx $TRK(s,$net)
    set lo($net) [expr {min($lo($net), $rx)}]; set hi($net) [expr {max($hi($net), $rx)}]
  }
  set TRK(xend) $x
  # nets on both channels: a riser in the gap at the row's right end
  set jx [expr {$x + 0.5}]
  foreach n $joins {
    V2 $jx $TRK(s,$n); V2 $jx $TRK(c,$n)
    VW metal2 $jx $TRK(c,$n) $TRK(s,$n)
    set lo($n) [expr {min($lo($n), $jx)}]; set hi($n) [expr {max($hi($n), $jx)}]
    set lo(c$n) [expr {min($lo(c$n), $jx)}]; set hi(c$n) [expr {max($hi(c$n), $jx)}]
    set jx [expr {$jx + 0.8}]
  }
  set TRK(xend) $jx
  foreach e $extra {
    lassign $e n ex
    set lo($n) [expr {min($lo($n), $ex)}]; set hi($n) [expr {max($hi($n), $ex)}]
  }
  # tracks: local nets from their first to their last point; nets in TRK(global) from x = 0
  foreach n $sig {
    if {$hi($n) < $lo($n)} continue
    set a [expr {$n in $::GLOBAL ? 0 : $lo($n) - 0.2}]
    HW metal3 $TRK(s,$n) $a [expr {max($hi($n) + 0.2, $a + 1.0)}]
    set TRK(x,s,$n) [expr {$a + 0.2}]
  }
  foreach n $clk {
    if {$hi(c$n) < $lo(c$n)} continue
    set a [expr {$n in $::GLOBAL ? 0 : $lo(c$n) - 0.2}]
    HW metal3 $TRK(c,$n) $a [expr {max($hi(c$n) + 0.2, $a + 1.0)}]
    set TRK(x,c,$n) [expr {$a + 0.2}]
  }
}

# ------------------------------------------------------------------ capacitor units
# The kit's MIM unit, its top plate first: top plate on metal 4 over the capacitor, bottom
# plate on metal 3 with the generator's via strip to metal 4 along its right edge.
set UNIT(1)  [list 22.21 12.035 11.305 -11.64 10.18 10.91 11.535 12.015 11.245]
set UNIT(h)  [list 15.66 8.76 8.03 -8.36 6.90 7.63 8.26 8.74 7.89]
# (side, met3 half-width, met3 half-height, plate x1, plate x2, plate half-height,
#  strip x1, strip x2, strip half-height), in the unit's own frame
proc mkunit {s} {
  global UNIT
  set w [lindex $UNIT($s) 0]
  return [mkdef sky130_fd_pr__cap_mim_m3_1 w $w l $w]
}
# a row of units of one capacitor, all drawn alike: bottom plates joined by metal 3
# between units, top plates by a metal-5 bar over them. x: the exit end; dir +1: units
# extend to the right and exits leave to the left (units plain, the kit's via strip away
# from the exit); -1 the other way (units mirrored). Returns the exits:
# {top_x top_y bottom_x bottom_y} (top plate on metal 4, bottom plate on metal 3).
proc capgroup {inst sizes x y dir} {
  global UNIT
  set cx {}; set i 0; set edge $x
  set o [expr {$dir > 0 ? "" : "h"}]
  foreach s $sizes {
    lassign $UNIT($s) w a
    set c [expr {$edge + $dir * $a}]
    place ${inst}_$i [mkunit $s] $c $y $o
    lappend cx [list $c $s]
    set edge [expr {$c + $dir * ($a + 1.5)}]
    # the top plate reaches the metal-5 bar through a metal-4 tab beyond the capacitor
    # (a via may not sit on the plate's own contact)
    lassign $UNIT($s) w a h p1 p2 ph
    R metal4 [expr {$c - 0.73*$dir - 1.0}] [expr {$y+$ph-0.2}] [expr {$c - 0.73*$dir + 1.0}] [expr {$y+13.6}]
    V4 [expr {$c - 0.73*$dir}] [expr {$y+12.6}]
    incr i
  }
  for {set i 0} {$i < [llength $cx] - 1} {incr i} {
    lassign [lindex $cx $i] c0 s0
    lassign [lindex $cx [expr {$i+1}]] c1 s1
    lassign $UNIT($s0) w a0 h0
    lassign $UNIT($s1) w a1 h1
    set hh [expr {min($h0, $h1)}]
    R metal3 [expr {$c0 + $dir*($a0-0.1)}] [expr {$y-$hh}] [expr {$c1 - $dir*($a1-0.1)}] [expr {$y+$hh}]
    R metal5 [expr {$c0 - 0.73*$dir}] [expr {$y+11.7}] [expr {$c1 - 0.73*$dir}] [expr {$y+13.5}]
  }
  lassign [lindex $cx 0] c0 s0
  lassign $UNIT($s0) w a0 h0 p10
  # exits at y +- 5 off the first unit's outer edge
  set tx [expr {$c0 + $dir*($p10 + 0.6)}]
  set bx [expr {$c0 - $dir*($a0 - 0.4)}]
  return [list $tx [expr {$y+5}] $bx [expr {$y-5}]]
}
# route a group's exits to two vertical metal-4 lines at xt, xb that drop to tracks yt, yb
proc capexit {ex xt xb yt yb} {
  lassign $ex tx ty bx by
  HW metal4 $ty [expr {min($xt,$tx)-0.2}] [expr {max($xt,$tx)+0.2}]
  VW metal4 $xt $yt [expr {$ty+0.2}] 0.4
  V3 $xt $yt
  HW metal3 $by $xb $bx
  V3 $xb $by
  VW metal4 $xb $yb [expr {$by+0.2}] 0.4
  V3 $xb $yb
}

# ------------------------------------------------------------------ devices by kind
set NL {sky130_fd_pr__nfet_01v8_lvt}
set PL {sky130_fd_pr__pfet_01v8_lvt}
set NS {sky130_fd_pr__nfet_01v8}
set PS {sky130_fd_pr__pfet_01v8}
set G1 {nf 1 guard 0 topc 0 botc 1}
# a transmission gate's two devices come from TG(kind), which each script sets
# the row of a bank: n-devices of the gates, then p-devices; sw: {inst kind A B EN ENB}
proc tgrow {sw} {
  global TG
  set n {}; set p {}
  foreach s $sw {
    lassign $s inst k a b en enb
    lassign $TG($k) nt na pt pa
    lappend n [list ${inst}_n $nt $na $a $b $en n]
    lappend p [list ${inst}_p $pt $pa $a $b $enb p]
  }
  return [concat $n $p]
}

# an inner net that a bench probes or starts, labelled on metal in the top cell (no port)
proc inner {name layer x y} {
  R $layer [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
  LBL $name $layer $x $y 0
}

# ------------------------------------------------------------------ a row of small devices
# As bank above, for single-finger devices down to the kit's least width: each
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
    tap $rg $x1 $x2 $ty $top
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

# a port labelled on a square of metal, in the top cell
proc pin {name layer x y} {
  R $layer [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
  LBL $name $layer $x $y
}

# ------------------------------------------------------------------ an integrator's two halves
# The P half lies below its capacitor array and the N half, the same cell mirrored, above
# it; each script sets HT (the half's tracks), YN (the N half's origin) and ytrP, ytrN.
# a half's track y in the block's frame
proc ty {h kind net} {
  global HT YN
  set y $HT($kind,$net)
  return [expr {$h eq "P" ? $y : $YN - $y}]
}
# landing of a line in its half's signal channel: metal 5 or metal 2 from the array, to
# metal 4, down to the track
proc land {h x y0 layer net} {
  global ytrP ytrN
  set s [expr {$h eq "P" ? -1 : 1}]
  set yt [expr {$h eq "P" ? $ytrP : $ytrN}]
  set yk [ty $h s $net]
  if {$layer eq "m5"} {
    R metal5 [expr {$x-0.8}] $y0 [expr {$x+0.8}] $yt
    V4 $x $yt
    VW metal4 $x $yt $yk 0.4
  } else {
    VW metal2 $x $y0 [expr {$yt - $s*0.5}] 0.2
    V2 $x [expr {$yt - $s*0.5}]
    VW metal3 $x [expr {$yt - $s*0.5}] [expr {$yt + $s*0.5}] 0.4
    V3 $x [expr {$yt + $s*0.5}]
    VW metal4 $x [expr {$yt + $s*0.5}] $yk 0.4
  }
  V3 $x $yk
}
