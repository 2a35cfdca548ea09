# sahdsm_int1 layout
# Capacitor array in the centre: Cs, Cdac and Cint of both halves, 40 units of 1 pF in 10
# columns by 4 rows, common-centroid, in a ring of dummies on VSS. One half lies below the
# array and the other, the same cell mirrored, above it. A half is a row of devices between
# a signal channel (metal-3 tracks, X and T nearest the row) and a clock channel, which no
# signal track enters. Each inverter's PMOS has its own n-well on its half's supply.

source layout/draw.tcl
begin sahdsm_int1

# transmission gates of the schematic: {n-device} {p-device}, sizes as there
set TG(tgl) [list $NL "w 6 l 0.15 $G1" $PL "w 12 l 0.35 $G1"]
set TG(tgc) [list $NL "w 2 l 0.15 $G1" $PL "w 4 l 0.35 $G1"]
set TG(tgs) [list $NS "w 2 l 0.15 $G1" $PS "w 4 l 0.15 $G1"]
set TG(tgx) [list $NS "w 10 l 0.15 $G1" $PS "w 10 l 0.15 $G1"]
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

# --- inner nets that the benches probe or start
inner XP metal3 50.0 [ty P s X]
inner XN metal3 50.0 [ty N s X]
foreach h {P N} i {xhp xhn} {
  foreach n {GP GN} { inner ${i}_$n metal3 [expr {$HT(x,s,$n) + 0.3}] [ty $h s $n] }
}
finish sahdsm_int1
