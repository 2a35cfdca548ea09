# sahdsm_clkgen layout: one phase drawn as a half cell and placed twice, the second
# mirrored above the first, the input inverters between them, and vertical metal-4 buses
# on the left for the ports and the cross-coupled feedback. Both phases are the same
# cell and reach their pins over buses of the same length, so the drivers see equal
# wiring loads.

source layout/draw.tcl
begin sahdsm_clkgen

set GLOBAL {VDD VSS P PB PD PDB CIN FBIN FBOUT CLK CK CKB}
proc dv {inst type w l nets} {
  return [concat [list $inst $type "w $w l $l nf 1 guard 0 topc 0 botc 1"] $nets]
}
# A driver of n fingers is drawn as n devices side by side: the kit's generator puts the
# gate contacts of short fingers alternately above and below the channel, and a bank's
# gate lines reach only those below.
proc fingers {inst type w l n nets} {
  set r {}
  for {set i 0} {$i < $n} {incr i} { lappend r [dv ${inst}$i $type $w $l $nets] }
  return $r
}

# ------------------------------------------------------------------ one phase
# NMOS in one row, PMOS in a second row mirrored above it, both in the order of the
# chain: NOR, buffer, P and PB branch, delayed PD and PDB branch, NAND and the guard
# delay to the other phase. Sizes as in the schematic.
set HN [list \
  [dv nra $NS 0.84 0.15 {VSS N CIN n}] \
  [dv nrb $NS 0.84 0.15 {N VSS FBIN n}] \
  [dv sn $NS 1 0.15 {VSS I N n}] \
  [dv an $NS 0.84 0.15 {VSS A I n}] \
  [dv bn $NS 2 0.15 {VSS B A n}] \
  {*}[fingers drn $NS 4 0.15 3 {VSS P B n}] \
  [dv tn $NS 0.84 0.15 {I T VDD n}] \
  [dv cn $NS 2 0.15 {VSS C T n}] \
  {*}[fingers dbn $NS 4 0.15 3 {VSS PB C n}] \
  [dv en $NS 0.84 2 {VSS E I n}] \
  [dv fn $NS 0.84 0.15 {VSS F E n}] \
  [dv adn $NS 0.84 0.15 {VSS AD F n}] \
  [dv bdn $NS 1.5 0.15 {VSS BD AD n}] \
  {*}[fingers ddn $NS 4 0.15 2 {VSS PD BD n}] \
  [dv tdn $NS 0.84 0.15 {F TD VDD n}] \
  [dv cdn $NS 1.5 0.15 {VSS CD TD n}] \
  {*}[fingers ddbn $NS 4 0.15 2 {VSS PDB CD n}] \
  [dv qn $NS 0.84 0.15 {VSS Q PD n}] \
  [dv gan $NS 0.84 0.15 {G GS Q n}] \
  [dv gbn $NS 0.84 0.15 {GS VSS PDB n}] \
  [dv hn $NS 0.84 1.25 {VSS H G n}] \
  [dv kn $NS 0.84 1.25 {VSS FBOUT H n}]]
set HP [list \
  [dv nrpb $PS 2 0.15 {VDD NS FBIN p}] \
  [dv nrpa $PS 2 0.15 {NS N CIN p}] \
  [dv sp $PS 2.4 0.15 {VDD I N p}] \
  [dv ap $PS 2 0.15 {VDD A I p}] \
  [dv bp $PS 5 0.15 {VDD B A p}] \
  {*}[fingers drp $PS 5 0.15 6 {VDD P B p}] \
  [dv tp $PS 1.68 0.15 {I T VSS p}] \
  [dv cp $PS 5 0.15 {VDD C T p}] \
  {*}[fingers dbp $PS 5 0.15 6 {VDD PB C p}] \
  [dv ep $PS 1 0.8 {VDD E I p}] \
  [dv fp $PS 2 0.15 {VDD F E p}] \
  [dv adp $PS 2 0.15 {VDD AD F p}] \
  [dv bdp $PS 3.5 0.15 {VDD BD AD p}] \
  {*}[fingers ddp $PS 5 0.15 3 {VDD PD BD p}] \
  [dv tdp $PS 1.68 0.15 {F TD VSS p}] \
  [dv cdp $PS 3.5 0.15 {VDD CD TD p}] \
  {*}[fingers ddbp $PS 5 0.15 3 {VDD PDB CD p}] \
  [dv qp $PS 2 0.15 {VDD Q PD p}] \
  [dv gap $PS 1 0.15 {VDD G Q p}] \
  [dv gbp $PS 1 0.15 {G VDD PDB p}] \
  [dv hp $PS 1 0.65 {VDD H G p}] \
  [dv kp $PS 1 0.65 {VDD FBOUT H p}]]
# channels, from the row outward: outputs first, the chain's nets, supplies last
set NSIG {P PB PD PDB N I A B T C E F AD BD TD CD Q G GS H FBOUT VSS}
set PSIG {P PB PD PDB NS N I A B T C E F AD BD TD CD Q G H FBOUT VDD}
set NCLK {N I A B T C E F AD BD TD CD Q G H CIN FBIN PD PDB VDD}
set PCLK {N I A B T C E F AD BD TD CD Q G H CIN FBIN PD PDB VSS}
# the chain's nets: each joins its two signal tracks and two clock tracks on metal 4
set JOIN {N I A B T C E F AD BD TD CD Q G H}

# where a row's devices landed: strip and gate x of each net, read back from the cells
proc points {devs} {
  global DEF
  set pts {}
  foreach d $devs {
    lassign $d inst type gargs n0 n1 gn
    set k [eval mkdef $type $gargs]
    select cell $inst
    lassign [select bbox] x1 y1 x2 y2
    set ox [expr {($x1 + $x2)/400.0}]
    set j 0
    foreach s $DEF($k,sd) {
      lappend pts [list s [expr {$j % 2 == 0 ? $n0 : $n1}] [expr {$ox + ([lindex $s 0] + [lindex $s 2])/2.0}]]
      incr j
    }
    lappend pts [list c $gn $ox]
    select clear
  }
  return $pts
}

load sahdsm_clkgen_nrow -force
bank $HN $NSIG $NCLK {} {} 2.0 {n VSS}
array set NT [array get TRK]
set NPTS [points $HN]
save sahdsm_clkgen_nrow
load sahdsm_clkgen_prow -force
bank $HP $PSIG $PCLK {} {} 2.0 {p VDD}
array set PT [array get TRK]
set PPTS [points $HP]
save sahdsm_clkgen_prow

# the half: NMOS row at the origin, PMOS row mirrored above, signal channels facing
load sahdsm_clkgen_half -force
set YP [expr {$NT(sigtop) + $PT(sigtop) + 1.0}]
box values 0 0 0 0
getcell sahdsm_clkgen_nrow child 0 0 parent 0 0
identify xn
box values 0 0 0 0
getcell sahdsm_clkgen_prow child 0 0 parent 0 [U $YP] v
identify xp
select clear
# a track's y in the half: row n or p, channel s or c
proc hy {row kind net} {
  global NT PT YP
  return [expr {$row eq "n" ? $NT($kind,$net) : $YP - $PT($kind,$net)}]
}
# each chain net: a metal-4 line at the first gate that it drives, from its NMOS clock
# track to its PMOS clock track, each of its four tracks drawn out to the line
set used {}
foreach n $JOIN {
  set xs {}
  foreach p [concat $NPTS $PPTS] { lassign $p kind net x; if {$net eq $n && $kind eq "c"} { lappend xs $x } }
  set xv [tcl::mathfunc::min {*}$xs]
  while {1} {
    set ok 1
    foreach u $used { if {abs($u - $xv) < 0.8} { set ok 0 } }
    if {$ok} break
    set xv [expr {$xv + 0.8}]
  }
  lappend used $xv
  foreach row {n p} pts [list $NPTS $PPTS] {
    foreach kind {s c} {
      foreach p $pts {
        lassign $p k net x
        if {$net eq $n && $k eq $kind} {
          set y [hy $row $kind $n]
          HW metal3 $y [expr {min($x, $xv) - 0.2}] [expr {max($x, $xv) + 0.2}]
          V3 $xv $y
          break
        }
      }
    }
  }
  VW metal4 $xv [hy n c $n] [hy p c $n] 0.4
}
save sahdsm_clkgen_half
set HTOP [expr {$YP - $PT(clkbot)}]
set HBOT $NT(clkbot)
puts "half: width [expr {max($NT(xend), $PT(xend))}] from $HBOT to $HTOP"

# ------------------------------------------------------------------ input inverters
set IDEV [list \
  [dv i0n $NS 0.84 0.15 {VSS CKB CLK n}] \
  [dv i1n $NS 0.84 0.15 {VSS CK CKB n}] \
  [dv i0p $PS 2 0.15 {VDD CKB CLK p}] \
  [dv i1p $PS 2 0.15 {VDD CK CKB p}]]
load sahdsm_clkgen_in -force
bank $IDEV {CKB CK VSS VDD} {CLK CKB} {} {} 2.0 {n VSS p VDD}
array set IT [array get TRK]
save sahdsm_clkgen_in

# ------------------------------------------------------------------ the block
# phase 1 at the origin; the input inverters above it; phase 2 mirrored above them
load sahdsm_clkgen -force
set YI [expr {$HTOP + 2.0 - $IT(clkbot)}]
set YN [expr {$YI + $IT(sigtop) + 2.0 + $HTOP}]
box values 0 0 0 0
getcell sahdsm_clkgen_half child 0 0 parent 0 0
identify xph1
box values 0 0 0 0
getcell sahdsm_clkgen_in child 0 0 parent 0 [U $YI]
identify xin
box values 0 0 0 0
getcell sahdsm_clkgen_half child 0 0 parent 0 [U $YN] v
identify xph2
select clear

# --- buses: every net that leaves a cell, one vertical metal-4 line each
set BUS {VSS VDD P1 P1B P1D P1DB P2 P2B P2D P2DB fb1 fb2 CLK ckb ck}
set k 0
foreach n $BUS { set BX($n) [expr {-2.0 - $k}]; set BLO($n) 1e9; set BHI($n) -1e9; incr k }
proc tobus {y net} {
  global BX BLO BHI
  HW metal3 $y $BX($net) 0.5
  V3 $BX($net) $y
  set BLO($net) [expr {min($BLO($net), $y)}]; set BHI($net) [expr {max($BHI($net), $y)}]
}
array set MAP {
  1 {P P1 PB P1B PD P1D PDB P1DB CIN ckb FBIN fb2 FBOUT fb1}
  2 {P P2 PB P2B PD P2D PDB P2DB CIN ck FBIN fb1 FBOUT fb2}
}
foreach h {1 2} {
  array unset M; array set M $MAP($h)
  foreach row {n p} lists [list [list $NSIG $NCLK] [list $PSIG $PCLK]] {
    foreach kind {s c} list $lists {
      foreach n $list {
        if {$n ni $GLOBAL} continue
        set y [hy $row $kind $n]
        if {$h == 2} { set y [expr {$YN - $y}] }
        tobus $y [expr {[info exists M($n)] ? $M($n) : $n}]
      }
    }
  }
}
foreach n {CKB CK VSS VDD} { tobus [expr {$YI + $IT(s,$n)}] [string map {CKB ckb CK ck} $n] }
foreach n {CLK CKB} { tobus [expr {$YI + $IT(c,$n)}] [string map {CKB ckb} $n] }
foreach n $BUS {
  set ym [expr {($BLO($n) + $BHI($n))/2.0}]
  VW metal4 $BX($n) [expr {min($BLO($n) - 0.2, $ym - 1.0)}] [expr {max($BHI($n) + 0.2, $ym + 1.0)}] 0.4
  # ports labelled on the bus, in the top cell
  if {$n ni {fb1 fb2 ckb ck}} { LBL $n metal4 $BX($n) $ym }
}
finish sahdsm_clkgen
