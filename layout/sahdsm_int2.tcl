# sahdsm_int2 layout: the second integrator, drawn in the manner of sahdsm_int1
# The capacitor array holds Cs2, Cdac2 and Cint2 of both halves in 0.125 pF units, each
# capacitor centred on the array's centre, in a ring of dummy units tied to VSS. The P half
# lies below the array and the N half is the same cell mirrored above it; the side banks and
# their capacitors sit left of the port buses.

source layout/draw.tcl
begin sahdsm_int2

# transmission gates of the schematic: {n-device} {p-device}
set TG(tgl) [list $NL "w 2 l 0.15 $G1" $PL "w 4 l 0.35 $G1"]
set TG(tgc) [list $NL "w 1 l 0.15 $G1" $PL "w 2 l 0.35 $G1"]
set TG(tgs) [list $NS "w 1 l 0.15 $G1" $PS "w 2 l 0.15 $G1"]
set TG(tgx) [list $NS "w 2 l 0.15 $G1" $PS "w 4 l 0.15 $G1"]
# nets that leave a bank on its tracks' ends (to the buses)
set GLOBAL {VSS VDD OUT BS VBP VNR VSUM VREF IN1 VCP VCN VBN P1 P1B P2 P2B P1D P1DB
  P2D P2DB DR DRB DG DGB OUTP OUTN BSP BSN}

# MIM units beside draw.tcl's: 0.125 pF (the array's) and 0.25 pF, in UNIT's fields
set UNIT(q) [list 7.756 4.81 4.08 -4.41 2.95 3.68 4.31 4.79 3.94]
set UNIT(c) [list 11.03 6.445 5.715 -6.045 4.585 5.315 5.945 6.425 5.575]

# one unit that is a capacitor of its own, placed as capgroup places the first of a row;
# returns capgroup's exits, kept inside the plate of a small unit
proc cap1 {inst s x y dir} {
  global UNIT
  lassign $UNIT($s) w a h p1 p2 ph
  set c [expr {$x + $dir*$a}]
  place $inst [mkunit $s] $c $y [expr {$dir > 0 ? "" : "h"}]
  set e [expr {min(5.0, $ph - 1.2)}]
  return [list [expr {$c + $dir*($p1 + 0.6)}] [expr {$y + $e}] [expr {$c - $dir*($a - 0.4)}] [expr {$y - $e}]]
}

# ------------------------------------------------------------------ ARRAY GEOMETRY
# columns c = -1..7 at x = AX + PX c, rows r = -1..4 at y = YA + PY r; the outer ones are
# dummies, the left ring column just inside the halves' left edge
set PX 11.6
set PY 11.6
set AX [expr {$PX + 5.5}]
set COLS {XN XP T T T XP XN}
# T units {column row half bottom-net}: each half's four Cs2 units centred on the array's
# centre, the two Cdac2 units on either side of it; (3 0) and (3 3) are inner dummies
set TUNITS {{2 0 P BS} {2 1 N BS} {2 2 P BS} {2 3 N BS} {3 1 P BD} {3 2 N BD}
  {4 0 N BS} {4 1 P BS} {4 2 N BS} {4 3 P BS}}
set TDUMMY {{3 0} {3 3}}
# x offsets from a column's centre: the X strap over the plate's middle and the OUT line;
# each half's T strap; each half's bottom-plate lines, for the unit nearer the half first
set OX -0.73
set OOUT 3.5
array set OT {P 1.37 N -2.33}
array set OB {P {2.6 3.6} N {-3.5 -4.3}}

# a half's T units {column row net k}, k = 0 for the unit nearer the half in its column
proc tunits {h} {
  global TUNITS
  set l {}
  foreach t $TUNITS {
    lassign $t c r hh net
    if {$hh ne $h} continue
    set k 0
    foreach u $TUNITS {
      lassign $u c2 r2 h2
      if {$h2 eq $h && $c2 == $c && ($h eq "P" ? $r2 < $r : $r2 > $r)} { incr k }
    }
    lappend l [list $c $r $net $k]
  }
  return $l
}
# the columns that hold a half's T units
proc tcolumns {h} {
  return [lsort -unique [lmap t [tunits $h] {lindex $t 0}]]
}
# where each half's lines land in its signal channel: X straps, T straps, OUT and the
# Cs2 and Cdac2 bottom plates on metal 2 under the units
proc landings {h} {
  global AX PX COLS OX OOUT OT OB
  set l {}
  set c 0
  foreach k $COLS {
    if {$k eq "X$h"} {
      lappend l [list X [expr {$AX + $PX*$c + $OX}] strap]
      lappend l [list OUT [expr {$AX + $PX*$c + $OOUT}] m2]
    }
    incr c
  }
  foreach c [tcolumns $h] { lappend l [list T [expr {$AX + $PX*$c + $OT($h)}] strap] }
  foreach t [tunits $h] {
    lassign $t c r net k
    lappend l [list $net [expr {$AX + $PX*$c + [lindex $OB($h) $k]}] m2 $c $r]
  }
  return $l
}

# ------------------------------------------------------------------ HALF
# The P half as drawn; IN1 own input (P1D), BS the Cs2 bottom plate, DR/DG the DAC selects
set HSW {
  {xs1 tgl BS IN1 P1D P1DB} {xd1 tgl BD VREF DR DRB} {xd0 tgs BD VSS DG DGB}
  {xt1 tgs T VSUM P1 P1B} {xt2 tgx T X P2 P2B}
  {xpa1 tgl PGA GP P1 P1B} {xpa2 tgs PXA X P1 P1B} {xpa3 tgl PGA VBP P2D P2DB} {xpa4 tgs PXA VSUM P2 P2B}
  {xpb1 tgl PGB GP P2 P2B} {xpb2 tgs PXB X P2 P2B} {xpb3 tgl PGB VBP P1D P1DB} {xpb4 tgs PXB VSUM P1 P1B}
  {xna1 tgl NGA GN P1 P1B} {xna2 tgs NXA X P1 P1B} {xna3 tgl NGA VNR P2D P2DB} {xna4 tgs NXA VSUM P2 P2B}
  {xnb1 tgl NGB GN P2 P2B} {xnb2 tgs NXB X P2 P2B} {xnb3 tgl NGB VNR P1D P1DB} {xnb4 tgs NXB VSUM P1 P1B}
}
# the cascoded inverter, each input device between dummy fingers of its own size (every
# terminal on the well's or substrate's net, which LVS drops)
set HINV [list \
  [list dmp1 $PS "w 10 l 0.5 nf 1 guard 0 topc 0 botc 1" VDD VDD VDD p] \
  [list xmp  $PS "w 10 l 0.5 nf 4 guard 0 topc 0 botc 1" VDD SP GP p] \
  [list dmp2 $PS "w 10 l 0.5 nf 1 guard 0 topc 0 botc 1" VDD VDD VDD p] \
  [list xmpc $PS "w 8 l 0.5 nf 2 guard 0 topc 0 botc 1" SP OUT VCP p] \
  [list xmnc $NS "w 4 l 0.5 nf 2 guard 0 topc 0 botc 1" OUT SN VCN n] \
  [list dmn1 $NS "w 2 l 3 nf 1 guard 0 topc 0 botc 1" VSS VSS VSS n] \
  [list xmn  $NS "w 2 l 3 nf 4 guard 0 topc 0 botc 1" VSS SN GN n] \
  [list dmn2 $NS "w 2 l 3 nf 1 guard 0 topc 0 botc 1" VSS VSS VSS n]]
# the summing node, top plates, output and stored gates nearest the row, kept apart by
# empty slots and by VSUM, a held reference
set HSIG {X - - T VSUM - OUT - GP - GN - BS BD PGA PGB NGA NGB PXA PXB NXA NXB VBP VNR VREF IN1 SP SN VSS VDD}
set HCLK {GP - GN - VCP VCN VDD VSS P1 P1B P2 P2B P1D P1DB P2D P2DB DR DRB DG DGB}

# bias capacitors right of the array, two rows of two; their lines drop left and right
set XC1 [expr {$AX + 7*$PX + 4.81 + 5.0}]
set XC2 [expr {$XC1 + 4*8.76 + 1.5}]
load sahdsm_int2_half -force
set ext {}
foreach h {P N} { foreach l [landings $h] { lappend ext [lrange $l 0 1] } }
foreach n {PGA PXA NGA NXA} d {1 2 3 4} { lappend ext [list $n [expr {$XC1 - $d}]] }
foreach n {PGB PXB NGB NXB} d {1 2 3 4} { lappend ext [list $n [expr {$XC2 + $d}]] }
bank [concat [tgrow $HSW] $HINV] $HSIG $HCLK $ext {GP GN VDD VSS} 2.0 {n VSS p VDD}
array set HT [array get TRK]
set ya [expr {$HT(sigtop) + 8.5}]
set yb [expr {$ya + 17.6}]
set e [cap1 xcpa h $XC1 $ya 1];  capexit $e [expr {$XC1-1}] [expr {$XC1-2}] $HT(s,PGA) $HT(s,PXA)
set e [cap1 xcpb h $XC2 $ya -1]; capexit $e [expr {$XC2+1}] [expr {$XC2+2}] $HT(s,PGB) $HT(s,PXB)
set e [cap1 xcna h $XC1 $yb 1];  capexit $e [expr {$XC1-3}] [expr {$XC1-4}] $HT(s,NGA) $HT(s,NXA)
set e [cap1 xcnb h $XC2 $yb -1]; capexit $e [expr {$XC2+3}] [expr {$XC2+4}] $HT(s,NGB) $HT(s,NXB)
save sahdsm_int2_half
puts "half: [array get HT sigtop] [array get HT xend] [array get HT clkbot]"

# ------------------------------------------------------------------ SIDE BANKS
# A bank with its capacitors in rows above it. rows: {left unit} {right unit}, either ""
# or {inst size top bottom}; the left unit's lines drop at its left, the right one's at
# its right, the lower rows' innermost. Leaves the bank's tracks in TRK, with TRK(top)
# and TRK(right), the cell's top and right edge.
proc sidecell {cell devs sig clk joins rows left right} {
  global TRK UNIT
  load $cell -force
  set ext {}
  set dl 1; set dr 1
  foreach row $rows {
    lassign $row l r
    if {$l ne ""} { lappend ext [list [lindex $l 2] [expr {$left - $dl}]] [list [lindex $l 3] [expr {$left - $dl - 1}]]; incr dl 2 }
    if {$r ne ""} { lappend ext [list [lindex $r 2] [expr {$right + $dr}]] [list [lindex $r 3] [expr {$right + $dr + 1}]]; incr dr 2 }
  }
  bank $devs $sig $clk $ext $joins 2.0 {n VSS p VDD}
  set y [expr {$TRK(sigtop) + 0.5}]
  set dl 1; set dr 1
  foreach row $rows {
    set h 0
    foreach u $row { if {$u ne ""} { set h [expr {max($h, [lindex $UNIT([lindex $u 1]) 2])}] } }
    set y [expr {$y + $h}]
    foreach u $row x [list $left $right] s {1 -1} {
      if {$u eq ""} continue
      lassign $u inst size top bot
      set d [expr {$s > 0 ? $dl : $dr}]
      set e [cap1 $inst $size $x $y $s]
      capexit $e [expr {$x - $s*$d}] [expr {$x - $s*($d+1)}] $TRK(s,$top) $TRK(s,$bot)
      if {$s > 0} { incr dl 2 } else { incr dr 2 }
    }
    set y [expr {$y + $h + 1.5}]
  }
  set TRK(top) $y
  set TRK(right) [expr {max($TRK(xend), $right + $dr)}]
  save $cell
}

# common-mode feedback and the bottom-plate short, with Cc2 and Cc1
set SSW {
  {xf1p tgc C2BP OUTP P1 P1B} {xf2p tgc C2TP VNR P1 P1B} {xf3p tgc C2BP VREF P2 P2B} {xf4p tgc C2TP VBN P2 P2B}
  {xf1n tgc C2BN OUTN P1 P1B} {xf2n tgc C2TN VNR P1 P1B} {xf3n tgc C2BN VREF P2 P2B} {xf4n tgc C2TN VBN P2 P2B}
  {xsh tgl BSP BSN P2D P2DB}
}
set FSIG {VSS VDD VBN VNR VREF C2TP C2BP C2TN C2BN OUTP OUTN BSP BSN}
set FCLK {P1 P1B P2 P2B P2D P2DB}
set FCAP {
  {{xcc2p c C2TP C2BP} {xcc2n c C2TN C2BN}}
  {{xcc1p q VNR OUTP} {xcc1n q VNR OUTN}}
}
sidecell sahdsm_int2_cmfb [tgrow $SSW] $FSIG $FCLK {} $FCAP 6.0 [expr {6.0 + 4*6.445 + 1.5}]
array set SA [array get TRK]
# the replicas and cascode-bias diodes, with the decoupling
set SDEV [list \
  [list xrp  $PS "w 10 l 0.5 nf 1 guard 0 topc 0 botc 1" VDD RPM VBP p] \
  [list xrpc $PS "w 4 l 0.5 nf 1 guard 0 topc 0 botc 1" RPM VBP VCP p] \
  [list xdp  $PS "w 1 l 4 nf 1 guard 0 topc 0 botc 1" VDD VCP VCP p] \
  [list xrn  $NS "w 2 l 3 nf 1 guard 0 topc 0 botc 1" VSS RNM VBN n] \
  [list xrnc $NS "w 2 l 0.5 nf 1 guard 0 topc 0 botc 1" RNM VBN VCN n] \
  [list xdn  $NS "w 0.5 l 10 nf 1 guard 0 topc 0 botc 1" VSS VCN VCN n]]
set RSIG {VSS VDD RPM RNM VBP VCP VCN VBN}
# two empty slots keep the cmfb bank's clock tracks, mirrored below, away from the gates
set RCLK {VBP VCP VCN VBN - -}
set RCAP {
  {{xkbp 1 VBP VDD} ""} {"" {xkbn 1 VBN VSS}} {{xkcp h VCP VDD} {xkcn h VCN VSS}}
}
sidecell sahdsm_int2_rep $SDEV $RSIG $RCLK {VBP VCP VCN VBN} $RCAP 6.0 [expr {6.0 + 4*8.76 + 1.5}]
array set SB [array get TRK]
puts "side: cmfb [array get SA sigtop] [array get SA right] [array get SA clkbot] top $SA(top)"
puts "side: rep [array get SB sigtop] [array get SB right] [array get SB clkbot] top $SB(top)"

# ------------------------------------------------------------------ BLOCK
load sahdsm_int2 -force
# the P half at the origin, the array above it, the N half mirrored above the array
set ytrP [expr {$HT(sigtop) + 1.5}]
set YA [expr {$ytrP + 2.0 + 4.08 + $PY}]
set YM [expr {$YA + 1.5*$PY}]
set YN [expr {2.0*$YM}]
set ytrN [expr {$YN - $ytrP}]
box values 0 0 0 0
getcell sahdsm_int2_half child 0 0 parent 0 0
identify xhp
box values 0 0 0 0
getcell sahdsm_int2_half child 0 0 parent 0 [U $YN] v
identify xhn
select clear

# --- the capacitor array
set UQ [mkunit q]
lassign $UNIT(q) w ua uh up1 up2 uph uq1 uq2 uqh
for {set c -1} {$c <= 7} {incr c} {
  for {set r -1} {$r <= 4} {incr r} {
    set x [expr {$AX + $PX*$c}]; set y [expr {$YA + $PY*$r}]
    place xu_${c}_[expr {$r+1}] $UQ $x $y
    set ring [expr {$c < 0 || $c > 6 || $r < 0 || $r > 3}]
    if {!$ring && [list $c $r] ni $TDUMMY} continue
    # dummy: plates joined, tied to its neighbour in the ring on metal 4
    R metal4 [expr {$x+$up2-0.2}] [expr {$y-3.5}] [expr {$x+$uq1+0.2}] [expr {$y+3.5}]
    if {($r == -1 || $r == 4) && $c < 7} {
      R metal4 [expr {$x+$uq1}] [expr {$y-1.5}] [expr {$x+$PX+$up1+0.5}] [expr {$y+1.5}]
    }
    if {(($c == -1 || $c == 7) && $r < 4) || [list $c $r] in $TDUMMY && $r > 0} {
      R metal4 [expr {$x-2.5}] [expr {$y+$uph-0.5}] [expr {$x+2.5}] [expr {$y+$PY-$uph+0.5}]
    }
    if {[list $c $r] in $TDUMMY && $r == 0} {
      R metal4 [expr {$x-2.5}] [expr {$y-$PY+$uph-0.5}] [expr {$x+2.5}] [expr {$y-$uph+0.5}]
    }
  }
}
# top plate to a metal-5 strap through a tab into the row gap above the unit
proc tab {x y} {
  R metal4 [expr {$x-1.0}] [expr {$y+3.47}] [expr {$x+1.0}] [expr {$y+6.58}]
  V4 $x [expr {$y+5.37}]
}
# bottom plate to metal 2 through a metal-3 tab into the row gap (below: dir -1, above: +1)
proc btab {x y dir} {
  R metal3 [expr {$x-0.3}] [expr {$y + $dir*3.875}] [expr {$x+0.3}] [expr {$y + $dir*5.975}]
  V2 $x [expr {$y + $dir*5.375}]
  return [expr {$y + $dir*5.375}]
}
# Cint2 columns: top plates joined across the row gaps, bottom plates along the kit's via
# strips; both leave at their half's end of the column
set c 0
foreach k $COLS {
  set x [expr {$AX + $PX*$c}]
  if {$k ne "T"} {
    set h [string index $k 1]
    for {set r 0} {$r < 3} {incr r} {
      set y [expr {$YA + $PY*$r}]
      R metal4 [expr {$x+$OX-2.5}] [expr {$y+3.3}] [expr {$x+$OX+2.5}] [expr {$y+$PY-3.3}]
      R metal4 [expr {$x+$uq1}] [expr {$y+3.5}] [expr {$x+$uq2}] [expr {$y+$PY-3.5}]
    }
    if {$h eq "P"} {
      R metal4 [expr {$x+$OX-1.0}] [expr {$YA-6.58}] [expr {$x+$OX+1.0}] [expr {$YA-3.47}]
      V4 [expr {$x+$OX}] [expr {$YA-5.37}]
      land P [expr {$x+$OX}] [expr {$YA-5.37}] m5 X
      land P [expr {$x+$OOUT}] [btab [expr {$x+$OOUT}] $YA -1] m2 OUT
    } else {
      set y [expr {$YA + 3*$PY}]
      tab [expr {$x+$OX}] $y
      land N [expr {$x+$OX}] [expr {$y+5.37}] m5 X
      land N [expr {$x+$OOUT}] [btab [expr {$x+$OOUT}] $y 1] m2 OUT
    }
  }
  incr c
}
# Cs2 and Cdac2 units: top plates to their half's strap, bottom plates each on its own
# metal-2 line
foreach h {P N} {
  foreach t [tunits $h] {
    lassign $t c r net k
    set x [expr {$AX + $PX*$c + [lindex $OB($h) $k]}]
    set y [expr {$YA + $PY*$r}]
    land $h $x [btab $x $y [expr {$h eq "P" ? -1 : 1}]] m2 $net
    tab [expr {$AX + $PX*$c + $OT($h)}] $y
  }
  # each strap starts at its half's farthest unit in the column
  foreach c [tcolumns $h] {
    set rs {}
    foreach t [tunits $h] { lassign $t tc tr; if {$tc == $c} { lappend rs $tr } }
    set r [expr {$h eq "P" ? [tcl::mathfunc::max {*}$rs] : [tcl::mathfunc::min {*}$rs]}]
    land $h [expr {$AX + $PX*$c + $OT($h)}] [expr {$YA + $PY*$r + 5.37}] m5 T
  }
}

# --- the dummy ring to VSS, on the VSS track of each half
foreach h {P N} r {-1 4} {
  set y [expr {$YA + $PY*$r}]
  set yk [ty $h s VSS]
  VW metal4 [expr {$AX - $PX}] $yk [expr {$y + ($h eq "P" ? -3 : 3)}] 0.8
  V3 [expr {$AX - $PX}] $yk
}

# --- vertical metal-4 buses left of the halves: ports and the nets between banks
set BUS {VSS VDD - OUTP - - OUTN - INP INN VREF VSUM VBP VNR VBN VCP VCN BSP BSN -
  P1 P1B P1D P1DB P2 P2B P2D P2DB SELA SELAB SELB SELBB}
set k 0
foreach n $BUS { if {$n ne "-"} { set BX($n) [expr {-2.0 - $k}]; set BLO($n) 1e9; set BHI($n) -1e9 }; incr k }
set BUS [lsearch -all -inline -not -exact $BUS -]
set XS [expr {$BX(SELBB) - 3.0 - max($SA(right), $SB(right))}]
proc tobus {x0 y net} {
  global BX BLO BHI
  HW metal3 $y $BX($net) [expr {$x0 + 0.5}]
  V3 $BX($net) $y
  set BLO($net) [expr {min($BLO($net), $y)}]; set BHI($net) [expr {max($BHI($net), $y)}]
}
array set MAP {
  P {OUT OUTP IN1 INP BS BSP DR SELA DRB SELAB DG SELB DGB SELBB}
  N {OUT OUTN IN1 INN BS BSN DR SELB DRB SELBB DG SELA DGB SELAB}
}
foreach h {P N} {
  array unset M; array set M $MAP($h)
  foreach n $HSIG { if {$n in $GLOBAL} { tobus 0 [ty $h s $n] [expr {[info exists M($n)] ? $M($n) : $n}] } }
  foreach n $HCLK { if {$n in $GLOBAL} { tobus 0 [ty $h c $n] [expr {[info exists M($n)] ? $M($n) : $n}] } }
}

# --- the side banks, left of the buses, their tracks between the halves' channels: the
# cmfb bank mirrored (tracks up, capacitors down), the replica bank above it
set YSA [expr {$HT(sigtop) + $SA(sigtop)}]
set YSB [expr {$YSA - $SA(clkbot) + 1.0 - $SB(clkbot)}]
box values 0 0 0 0
getcell sahdsm_int2_cmfb child 0 0 parent [U $XS] [U $YSA] v
identify xcmfb
box values 0 0 0 0
getcell sahdsm_int2_rep child 0 0 parent [U $XS] [U $YSB]
identify xrep
select clear
foreach n $FSIG { if {$n in $GLOBAL} { tobus $XS [expr {$YSA - $SA(s,$n)}] $n } }
foreach n $FCLK { tobus $XS [expr {$YSA - $SA(c,$n)}] $n }
foreach n $RSIG { if {$n in $GLOBAL} { tobus $XS [expr {$YSB + $SB(s,$n)}] $n } }
foreach n $BUS {
  VW metal4 $BX($n) [expr {min($BLO($n) - 0.2, ($BLO($n) + $BHI($n))/2.0 - 2.0)}] [expr {max($BHI($n) + 0.2, ($BLO($n) + $BHI($n))/2.0 + 2.0)}] 0.4
  # ports labelled on the bus, in the top cell; VNR and the bottom plates are inner nets
  LBL $n metal4 $BX($n) [expr {($BLO($n) + $BHI($n))/2.0}] [expr {$n ni {VNR BSP BSN}}]
}

# --- inner nets, named as the schematic names them
inner XP metal3 [expr {$HT(x,s,X) + 0.3}] [ty P s X]
inner XN metal3 [expr {$HT(x,s,X) + 0.3}] [ty N s X]
foreach h {P N} i {xhp xhn} {
  foreach n {GP GN T BD SP SN PGA PGB NGA NGB PXA PXB NXA NXB} {
    inner ${i}_$n metal3 [expr {$HT(x,s,$n) + 0.3}] [ty $h s $n]
  }
}
foreach n {C2TP C2BP C2TN C2BN} { inner $n metal3 [expr {$XS + $SA(x,s,$n) + 0.3}] [expr {$YSA - $SA(s,$n)}] }
foreach n {RPM RNM} { inner $n metal3 [expr {$XS + $SB(x,s,$n) + 0.3}] [expr {$YSB + $SB(s,$n)}] }
finish sahdsm_int2
