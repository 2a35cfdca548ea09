# sahdsm_int1 layout: the first integrator drawn from the kit's generators, placed and
# wired by hand. Run by `make layout`:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sahdsm_int1.tcl
# It writes build/layout/sahdsm_int1.gds (and the cells' .mag there); nothing it writes is committed.
#
# Plan (all in um):
# - Capacitor array in the centre: Cs, Cdac and Cint of both halves, 40 units of 1 pF in
#   10 columns x 4 rows, common-centroid about one centre, in a ring of dummy units tied to
#   VSS. Columns: XN XP XP XN T T XN XP XP XN (Cint of the N and P halves; T: the Cs and
#   Cdac units of both halves). Each column's top plates are joined by a metal-5 strap,
#   its bottom plates (metal 3) by metal-4 jumpers on the kit's bottom-plate via strip, or
#   leave on metal 2 under the units.
# - One half below the array, the other the same cell mirrored above it (about the array's
#   horizontal axis). A half is: its bias capacitors Cb beside the array, a signal channel
#   (horizontal metal-3 tracks), one row of devices (switches, the cascoded inverter), and
#   a clock channel. Device source/drain strips rise to the signal channel on metal 2;
#   gates drop to the clock channel on metal 2; the array and the capacitors come down to
#   the signal channel on metal 4. So X and T stay in the signal channel, which no clock
#   track enters.
# - The replicas, cascode-bias diodes, common-mode feedback and decoupling: a side bank on
#   the left, built the same way; vertical metal-4 buses on the far left carry the ports.
# Wells: NMOS on the substrate (VSS taps); switch PMOS in an n-well on VDD; each half's
# inverter PMOS in its own n-well on that half's supply (VDDP, VDDN); replica PMOS in an
# n-well on VDD. So LVS keeps VDD, VDDP and VDDN apart.

set out [file normalize build/layout]
file delete -force $out
file mkdir $out
cd $out
snap internal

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
      set stag [expr {[llength $sdl] > 1 && [lindex $sdl 1 0] - $a < 0.6 ? 0.45 : 0}]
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
# transmission gates of the schematic: {n-device} {p-device}, sizes as there
set TG(tgl) [list $NL "w 6 l 0.15 $G1" $PL "w 12 l 0.35 $G1"]
set TG(tgc) [list $NL "w 2 l 0.15 $G1" $PL "w 4 l 0.35 $G1"]
set TG(tgs) [list $NS "w 2 l 0.15 $G1" $PS "w 4 l 0.15 $G1"]
set TG(tgx) [list $NS "w 10 l 0.15 $G1" $PS "w 10 l 0.15 $G1"]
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

# nets that leave a bank on its tracks' left ends (to the buses)
set GLOBAL {VSS VDD VDDI OUT VBP VNR VSUM VREF IN1 IN2 VCP VCN VBN P1 P1B P2 P2B P1D P1DB
  P2D P2DB DR DRB DG DGB OUTP OUTN}

# ------------------------------------------------------------------ array geometry
# columns c = -1..10 at x = 27 c (c = -1 and 10 dummies), rows r = -1..4 at y = YA + 26 r
set PX 27.0
set PY 26.0
set COLS {XN XP XP XN T T XN XP XP XN}
# T units: {column row top-half bottom-net}; common-centroid for each of the four nets
set TUNITS {{4 0 P BS} {4 1 P BD} {4 2 N BD} {4 3 N BS} {5 0 N BS} {5 1 N BD} {5 2 P BD} {5 3 P BS}}
# where each half's lines land in its signal channel (x in the array's frame): X straps,
# T straps, OUT and the Cs/Cdac bottom plates on metal 2 under the units
proc landings {h} {
  global PX COLS TUNITS
  set l {}
  set c 0
  foreach k $COLS {
    if {$k eq "X$h"} {
      lappend l [list X [expr {$PX*$c - 0.73}] strap]
      lappend l [list OUT [expr {$PX*$c + 8.0}] m2]
    }
    incr c
  }
  # T straps: the P half's on the right of the column, the N half's on the left
  foreach c {4 5} { lappend l [list T [expr {$PX*$c + ($h eq "P" ? 4.0 : -6.0)}] strap] }
  foreach t $TUNITS {
    lassign $t c r hh net
    if {$hh ne $h} continue
    # each unit's own metal-2 line, on the side of its half's strap
    set off [expr {$h eq "P" ? 6.0 + 2.0*($r % 2 == ($c == 4 ? 0 : 1)) : -8.0 - 2.0*($r % 2 == ($c == 4 ? 1 : 0))}]
    lappend l [list $net [expr {$PX*$c + $off}] m2 $c $r]
  }
  return $l
}

# ------------------------------------------------------------------ one half
# The P half as drawn; the N half is this cell mirrored about the array's axis.
# IN1 own input (P1D), IN2 other input (P2D); DR/DG the DAC selects to VREF and to VSS.
set HSW {
  {xs1 tgl BS IN1 P1D P1DB} {xs2 tgl BS IN2 P2D P2DB} {xd1 tgl BD VREF DR DRB} {xd0 tgs BD VSS DG DGB}
  {xt1 tgs T VSUM P1 P1B} {xt2 tgx T X P2 P2B}
  {xpa1 tgl PGA GP P1 P1B} {xpa2 tgs PXA X P1 P1B} {xpa3 tgl PGA VBP P2D P2DB} {xpa4 tgs PXA VSUM P2 P2B}
  {xpb1 tgl PGB GP P2 P2B} {xpb2 tgs PXB X P2 P2B} {xpb3 tgl PGB VBP P1D P1DB} {xpb4 tgs PXB VSUM P1 P1B}
  {xna1 tgl NGA GN P1 P1B} {xna2 tgs NXA X P1 P1B} {xna3 tgl NGA VNR P2D P2DB} {xna4 tgs NXA VSUM P2 P2B}
  {xnb1 tgl NGB GN P2 P2B} {xnb2 tgs NXB X P2 P2B} {xnb3 tgl NGB VNR P1D P1DB} {xnb4 tgs NXB VSUM P1 P1B}
}
# the cascoded inverter: input PMOS 16 fingers of 10 um, its cascode 8 of 8 um (n-well on
# VDDI); NMOS cascode 8 of 4 um, input NMOS 8 of 4 um at L 3 um (substrate)
# Each input device has a dummy finger of its own size on either side, every terminal on
# its well's or the substrate's net (LVS drops such shorted dummies).
set HINV [list \
  [list dmp1 $PS "w 10 l 0.5 nf 1 guard 0 topc 0 botc 1" VDDI VDDI VDDI i] \
  [list xmp  $PS "w 10 l 0.5 nf 16 guard 0 topc 0 botc 1" VDDI SP GP i] \
  [list dmp2 $PS "w 10 l 0.5 nf 1 guard 0 topc 0 botc 1" VDDI VDDI VDDI i] \
  [list xmpc $PS "w 8 l 0.5 nf 8 guard 0 topc 0 botc 1" SP OUT VCP i] \
  [list xmnc $NS "w 4 l 0.5 nf 8 guard 0 topc 0 botc 1" OUT SN VCN n] \
  [list dmn1 $NS "w 4 l 3 nf 1 guard 0 topc 0 botc 1" VSS VSS VSS n] \
  [list xmn  $NS "w 4 l 3 nf 8 guard 0 topc 0 botc 1" VSS SN GN n] \
  [list dmn2 $NS "w 4 l 3 nf 1 guard 0 topc 0 botc 1" VSS VSS VSS n]]
# from the row up: the summing node, top plates, output and stored gates nearest the row
# (their many device lines stay short; the few lines from the array cross the channel),
# kept apart by empty slots and by VSUM, a held reference
set HSIG {X - - T VSUM - OUT - GP - GN - BS BD PGA PGB NGA NGB PXA PXB NXA NXB VBP VNR VREF IN1 IN2 SP SN VSS VDD VDDI}
set HCLK {GP - GN - VCP VCN VDDI VSS P1 P1B P2 P2B P1D P1DB P2D P2DB DR DRB DG DGB}

load sahdsm_int1_half -force
set ext {}
foreach h {P N} { foreach l [landings $h] { lappend ext [lrange $l 0 1] } }
# the bias capacitors' lines (below) land at x 287..290 and 431..434
foreach n {NXA NGA PXA PGA} x {287 288 289 290} { lappend ext [list $n $x] }
foreach n {PGB PXB NGB NXB} x {431 432 433 434} { lappend ext [list $n $x] }
bank [concat [tgrow $HSW] $HINV] $HSIG $HCLK $ext {GP GN VDDI VSS} 2.0 {n VSS p VDD i VDDI}
array set HT [array get TRK]
# bias capacitors beside the array: row a (PMOS Cb, sets A and B), row b (NMOS Cb)
set ya [expr {$HT(sigtop) + 14.0}]
set yb [expr {$ya + 26.0}]
set e [capgroup xcpa {1 1} 291.5 $ya 1]
capexit $e 290 289 $HT(s,PGA) $HT(s,PXA)
set e [capgroup xcpb {1 1} 430.0 $ya -1]
capexit $e 431 432 $HT(s,PGB) $HT(s,PXB)
set e [capgroup xcna {1 1 h} 291.5 $yb 1]
capexit $e 288 287 $HT(s,NGA) $HT(s,NXA)
set e [capgroup xcnb {1 1 h} 430.0 $yb -1]
capexit $e 433 434 $HT(s,NGB) $HT(s,NXB)
save sahdsm_int1_half
puts "half: tracks [array get HT sigtop] [array get HT xend] [array get HT clkbot]"

# ------------------------------------------------------------------ the side bank
# Common-mode feedback switches, the replicas of the inverters' input devices with their
# cascodes, the cascode-bias diodes, and their capacitors (decoupling, Ch, Cc2).
set SSW {
  {xf1p tgc C2BP OUTP P1 P1B} {xf2p tgc C2TP VNR P1 P1B} {xf3p tgc C2BP VREF P2 P2B} {xf4p tgc C2TP VBN P2 P2B}
  {xf1n tgc C2BN OUTN P1 P1B} {xf2n tgc C2TN VNR P1 P1B} {xf3n tgc C2BN VREF P2 P2B} {xf4n tgc C2TN VBN P2 P2B}
}
set SDEV [list \
  [list xrp  $PS "w 10 l 0.5 nf 2 guard 0 topc 0 botc 1" VDD RPM VBP p] \
  [list xrpc $PS "w 8 l 0.5 nf 1 guard 0 topc 0 botc 1" RPM VBP VCP p] \
  [list xdp  $PS "w 1 l 2 nf 1 guard 0 topc 0 botc 1" VDD VCP VCP p] \
  [list xrn  $NS "w 4 l 3 nf 1 guard 0 topc 0 botc 1" VSS RNM VBN n] \
  [list xrnc $NS "w 4 l 0.5 nf 1 guard 0 topc 0 botc 1" RNM VBN VCN n] \
  [list xdn  $NS "w 0.5 l 5 nf 1 guard 0 topc 0 botc 1" VSS VCN VCN n]]
set SSIG {VSS VDD RPM RNM VBP VCP VCN VBN VNR VREF C2TP C2BP C2TN C2BN OUTP OUTN}
set SCLK {VBP VCP VCN VBN P1 P1B P2 P2B}
load sahdsm_int1_side -force
set ext {}
foreach n {VSS VNR VDD VBP VDD VCP C2BP C2TP} x {2 3 4 5 6 7 8 9} { lappend ext [list $n $x] }
foreach n {C2TN C2BN VCN VSS VBN VSS} x {113.5 114.5 115.5 116.5 117.5 118.5} { lappend ext [list $n $x] }
bank [concat [tgrow $SSW] $SDEV] $SSIG $SCLK $ext {VBP VCP VCN VBN} 12.0 {n VSS p VDD}
array set ST [array get TRK]
set y0 [expr {$ST(sigtop) + 14.0}]
# rows from the channel up: Cc2 of each side; VCP and VCN decoupling; VBP and VBN
# decoupling; the two Ch units on VNR
set e [capgroup xcc2p {1} 10.5 $y0 1];              capexit $e 9 8 $ST(s,C2TP) $ST(s,C2BP)
set e [capgroup xcc2n {1} 112.5 $y0 -1];            capexit $e 113.5 114.5 $ST(s,C2TN) $ST(s,C2BN)
set y1 [expr {$y0 + 26.0}]
set e [capgroup xkcp {1} 10.5 $y1 1];               capexit $e 7 6 $ST(s,VCP) $ST(s,VDD)
set e [capgroup xkcn {1} 112.5 $y1 -1];             capexit $e 115.5 116.5 $ST(s,VCN) $ST(s,VSS)
set y2 [expr {$y1 + 26.0}]
set e [capgroup xkbp {1 1} 10.5 $y2 1];             capexit $e 5 4 $ST(s,VBP) $ST(s,VDD)
set e [capgroup xkbn {1 1} 112.5 $y2 -1];           capexit $e 117.5 118.5 $ST(s,VBN) $ST(s,VSS)
set y3 [expr {$y2 + 26.0}]
set e [capgroup xch {h h} 10.5 $y3 1];              capexit $e 3 2 $ST(s,VNR) $ST(s,VSS)
set ST(top) [expr {$y3 + 15.0}]
save sahdsm_int1_side
puts "side: [array get ST sigtop] [array get ST xend] [array get ST clkbot] top $ST(top)"

# ------------------------------------------------------------------ the block
load sahdsm_int1 -force
# the P half at the origin; the array above it; the N half mirrored above the array
set ytrP [expr {$HT(sigtop) + 1.5}]
set YA [expr {$ytrP + 2.0 + 11.305 + $PY}]
set YM [expr {$YA + 1.5*$PY}]
set YN [expr {2.0*$YM}]
set ytrN [expr {$YN - $ytrP}]
box values 0 0 0 0
getcell sahdsm_int1_half child 0 0 parent 0 0
identify xhp
box values 0 0 0 0
getcell sahdsm_int1_half child 0 0 parent 0 [U $YN] v
identify xhn
select clear
# a half's track y in the block's frame
proc ty {h kind net} {
  global HT YN
  set y $HT($kind,$net)
  return [expr {$h eq "P" ? $y : $YN - $y}]
}

# --- the capacitor array
set U1 [mkunit 1]
lassign $UNIT(1) w ua uh up1 up2 uph uq1 uq2 uqh
for {set c -1} {$c <= 10} {incr c} {
  for {set r -1} {$r <= 4} {incr r} {
    set x [expr {$PX*$c}]; set y [expr {$YA + $PY*$r}]
    place xu_${c}_[expr {$r+1}] $U1 $x $y
    if {$c < 0 || $c > 9 || $r < 0 || $r > 3} {
      # dummy: plates joined, tied into the ring on metal 4
      R metal4 [expr {$x+$up2-0.2}] [expr {$y-10}] [expr {$x+$uq1+0.2}] [expr {$y+10}]
      if {($r == -1 || $r == 4) && $c < 10} {
        R metal4 [expr {$x+$uq1}] [expr {$y-3}] [expr {$x+$PX+$up1+0.5}] [expr {$y+3}]
      }
      if {($c == -1 || $c == 10) && $r < 4} {
        R metal4 [expr {$x-5}] [expr {$y+$uph-0.5}] [expr {$x+5}] [expr {$y+$PY-$uph+0.5}]
      }
    }
  }
}
# top plates to metal-5 straps through a tab into the row gap above each unit
proc tab {x y} {
  R metal4 [expr {$x-1.0}] [expr {$y+10.7}] [expr {$x+1.0}] [expr {$y+13.6}]
  V4 $x [expr {$y+12.6}]
}
# bottom plate to metal 2 through a metal-3 tab into the row gap (below: dir -1, above: +1)
proc btab {x y dir} {
  set y1 [expr {$y + $dir*11.1}]; set y2 [expr {$y + $dir*13.2}]
  R metal3 [expr {$x-0.3}] $y1 [expr {$x+0.3}] $y2
  V2 $x [expr {$y + $dir*12.6}]
  return [expr {$y + $dir*12.6}]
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
set c 0
foreach k $COLS {
  set x [expr {$PX*$c}]
  if {$k ne "T"} {
    set h [string index $k 1]
    for {set r 0} {$r < 4} {incr r} {
      set y [expr {$YA + $PY*$r}]
      if {$r < 3} {
        # top plates joined across the row gap; bottom plates along the kit's via strips
        R metal4 [expr {$x-3.73}] [expr {$y+10.5}] [expr {$x+2.27}] [expr {$y+$PY-10.5}]
        R metal4 [expr {$x+$uq1}] [expr {$y+10}] [expr {$x+$uq2}] [expr {$y+$PY-10}]
      }
    }
    # out of the column at its half's end: a tab into the row gap, then metal 5 over the
    # dummy row (the short way: the strap spans no unit of the column)
    if {$h eq "P"} {
      R metal4 [expr {$x-1.73}] [expr {$YA-13.6}] [expr {$x+0.27}] [expr {$YA-10.7}]
      V4 [expr {$x-0.73}] [expr {$YA-12.6}]
      land $h [expr {$x-0.73}] [expr {$YA-12.6}] m5 X
    } else {
      tab [expr {$x-0.73}] [expr {$YA + 3*$PY}]
      land $h [expr {$x-0.73}] [expr {$YA + 3*$PY + 12.6}] m5 X
    }
    set rb [expr {$h eq "P" ? 0 : 3}]
    set yb [btab [expr {$x+8}] [expr {$YA + $PY*$rb}] [expr {$h eq "P" ? -1 : 1}]]
    land $h [expr {$x+8}] $yb m2 OUT
  }
  incr c
}
# Cs and Cdac units of both halves: top plates to their half's strap, bottom plates each
# on its own metal-2 line
foreach l [concat [landings P] [landings N]] {
  lassign $l net x kind c r
  if {$kind ne "m2" || $net eq "OUT"} continue
  set h [expr {$x - $PX*$c > 0 ? "P" : "N"}]
  set y [expr {$YA + $PY*$r}]
  set yb [btab $x $y [expr {$h eq "P" ? -1 : 1}]]
  land $h $x $yb m2 $net
}
foreach t $TUNITS {
  lassign $t c r h net
  set sx [expr {$PX*$c + ($h eq "P" ? 4.0 : -6.0)}]
  tab $sx [expr {$YA + $PY*$r}]
}
foreach c {4 5} {
  foreach h {P N} {
    set sx [expr {$PX*$c + ($h eq "P" ? 4.0 : -6.0)}]
    # the strap starts at its half's farthest unit in the column
    set rs {}
    foreach t $TUNITS { lassign $t tc tr th; if {$tc == $c && $th eq $h} { lappend rs $tr } }
    set ye [expr {$h eq "P" ? $YA + $PY*[tcl::mathfunc::max {*}$rs] + 12.6 : $YA + $PY*[tcl::mathfunc::min {*}$rs] + 12.6}]
    land $h $sx $ye m5 T
  }
}

# --- the side bank, left of the array, between the halves' channels
set XS -163.0
set YS [expr {$YM - ($ST(top) + $ST(clkbot))/2.0}]
box values 0 0 0 0
getcell sahdsm_int1_side child 0 0 parent [U $XS] [U $YS]
identify xside
select clear

# --- the dummy ring to VSS, on the VSS track of each half
foreach h {P N} r {-1 4} {
  set y [expr {$YA + $PY*$r}]
  set yk [ty $h s VSS]
  VW metal4 [expr {-$PX}] $yk [expr {$y + ($h eq "P" ? -5 : 5)}] 0.8
  V3 [expr {-$PX}] $yk
}

# --- vertical metal-4 buses on the far left: ports and the nets between banks
set BUS {VSS VDD VDDP VDDN - OUTP - - OUTN - INP INN VREF VSUM VBP VNR VBN VCP VCN
  P1 P1B P1D P1DB P2 P2B P2D P2DB SELA SELAB SELB SELBB}
set k 0
foreach n $BUS { if {$n ne "-"} { set BX($n) [expr {$XS - 2.0 - $k}]; set BLO($n) 1e9; set BHI($n) -1e9 }; incr k }
set BUS [lsearch -all -inline -not -exact $BUS -]
proc tobus {x0 y net} {
  global BX BLO BHI
  HW metal3 $y $BX($net) [expr {$x0 + 0.5}]
  V3 $BX($net) $y
  set BLO($net) [expr {min($BLO($net), $y)}]; set BHI($net) [expr {max($BHI($net), $y)}]
}
array set MAP {
  P {VDDI VDDP OUT OUTP IN1 INP IN2 INN DR SELA DRB SELAB DG SELB DGB SELBB}
  N {VDDI VDDN OUT OUTN IN1 INN IN2 INP DR SELB DRB SELBB DG SELA DGB SELAB}
}
foreach h {P N} {
  array unset M; array set M $MAP($h)
  foreach n $HSIG { if {$n in $GLOBAL} { tobus 0 [ty $h s $n] [expr {[info exists M($n)] ? $M($n) : $n}] } }
  foreach n $HCLK { if {$n in $GLOBAL} { tobus 0 [ty $h c $n] [expr {[info exists M($n)] ? $M($n) : $n}] } }
}
foreach n $SSIG { if {$n in $GLOBAL} { tobus $XS [expr {$YS + $ST(s,$n)}] $n } }
foreach n $SCLK { if {$n in $GLOBAL && $n ni {VBP VCP VCN VBN}} { tobus $XS [expr {$YS + $ST(c,$n)}] $n } }
foreach n $BUS {
  VW metal4 $BX($n) [expr {min($BLO($n) - 0.2, ($BLO($n) + $BHI($n))/2.0 - 2.0)}] [expr {max($BHI($n) + 0.2, ($BLO($n) + $BHI($n))/2.0 + 2.0)}] 0.4
  # ports labelled on the bus, in the top cell; VNR is an inner net
  LBL $n metal4 $BX($n) [expr {($BLO($n) + $BHI($n))/2.0}] [expr {$n ne "VNR"}]
}

# --- inner nets that the benches probe or start: labelled on metal in the top cell
proc inner {name layer x y} {
  R $layer [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
  LBL $name $layer $x $y 0
}
inner XP metal3 50.0 [ty P s X]
inner XN metal3 50.0 [ty N s X]
foreach h {P N} i {xhp xhn} {
  foreach n {GP GN} { inner ${i}_$n metal3 [expr {$HT(x,s,$n) + 0.3}] [ty $h s $n] }
}
save sahdsm_int1
gds write sahdsm_int1.gds
puts "sahdsm_int1: written [file normalize sahdsm_int1.gds]"

quit -noprompt
