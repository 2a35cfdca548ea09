# sahdsm_bias layout: rows of devices drawn as banks, the resistors as two arrays of
# equal stripes, the MIM units in two rows, all joined by vertical metal-4 buses on the
# left. Matching:
# - The pass device, the trim legs and the VCN leg are one array of 92 units W/L 1/2 in
#   two rows, each row a mirror of the other about the array's centre (so every leg's
#   centroid is the array's), with a dummy at each row end.
# - The NMOS sink units and the PMOS source units are each one row, symmetric about its
#   centre, dummies at the ends; the OTA pair and its mirror are ABBA with dummies.
# - R, the tail resistor and the nulling resistor are interdigitated stripes of one
#   array; the VSUM divider's five upper and four lower units alternate in a second
#   array; each array has a dummy stripe at either end.
# Every row has a gate channel below it and a drain channel above, so the rows see the
# same surroundings.

source layout/draw.tcl
begin sahdsm_bias

set G1 {nf 1 guard 0 topc 0 botc 1}
proc dv {inst type w l nets {nf 1}} {
  return [concat [list $inst $type "w $w l $l nf $nf guard 0 topc 0 botc 1"] $nets]
}
# a row of units from a table: one symbol a unit, D a dummy
proc units {prefix type w l map seq} {
  set r {}; set i 0
  foreach s $seq {
    lappend r [dv ${prefix}$i $type $w $l [dict get $map $s]]
    incr i
  }
  return $r
}
# the nets a bank's devices put on its channels
proc used {devs body} {
  set s {}; set c {}
  foreach d $devs {
    lassign $d inst type gargs n0 n1 gn rg
    lappend s $n0 $n1 [dict get $body $rg]; lappend c $gn
  }
  return [list [lsort -unique $s] [lsort -unique $c]]
}

set GLOBAL {VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 VBN1 VBP1 VCN1 VCP1 VBN2 VBP2 VCN2 VCP2
  VSUM ng nr nm npd nbd k0 k1 k2 k3 vcn vcp np nd ntail nmc n1c n2c n3c n4c n5c d2 nz
  tb0 tb1 tb2 tb3}

# ------------------------------------------------------------------ rows
# PMOS unit array: P pass, B base leg, 0-3 trim legs, C VCN leg. The second row is the
# first reversed, with the one unpaired unit (the 1-unit leg) against a VCN unit.
set PMAP {P {VDD npd ng p} B {VDD nbd ng p} 0 {VDD k0 ng p} 1 {VDD k1 ng p} 2 {VDD k2 ng p}
  3 {VDD k3 ng p} C {VDD vcn ng p} D {VDD VDD VDD p}}
set ARRAY0 {D P B P B 3 P B C P B P 2 P B P 3 B P B P B P 1 0 P B P B P B 3 P B P 2 P B P C B P 3 B P B P D}
set ARRAY1 {D P B P B 3 P B C P B P 2 P B P 3 B P B P B P C 1 P B P B P B 3 P B P 2 P B P C B P 3 B P B P D}
# NMOS sink units: 0 master, 1-5 sinks, 6 VCP generator
set NMAP {0 {VSS nmc nm n} 1 {VSS n1c nm n} 2 {VSS n2c nm n} 3 {VSS n3c nm n} 4 {VSS n4c nm n}
  5 {VSS n5c nm n} 6 {VSS vcp nm n} D {VSS VSS VSS n}}
set NSEQ {D 0 1 5 0 2 1 0 3 5 1 0 4 6 0 1 5 3 0 1 2 0 5 1 0 D}
# PMOS source units: 0 master, 1-4 sources
set QMAP {0 {VDD npc np p} 1 {VDD p1c np p} 2 {VDD p2c np p} 3 {VDD p3c np p} 4 {VDD p4c np p}
  D {VDD VDD VDD p}}
set QSEQ {D 0 1 2 1 0 3 1 4 1 3 0 1 2 1 0 D}

set ROWS {}
# row a, b: the PMOS unit array
lappend ROWS [list arr0 [units ua $PL 1 2 $PMAP $ARRAY0] {npd nbd k3 k2 k1 k0 vcn VDD} {ng VDD}]
lappend ROWS [list arr1 [units ub $PL 1 2 $PMAP $ARRAY1] {npd nbd k3 k2 k1 k0 vcn VDD} {ng VDD}]
# row c: PMOS source units and their cascodes, the VCP diode, the OTA mirror (ABBA)
lappend ROWS [list pq [concat [units uq $PL 4 4 $QMAP $QSEQ] [list \
  [dv qc0 $PL 8 2 {npc np vcp p} 4] \
  [dv qc1 $PL 8 2 {p1c VBN1 vcp p} 6] \
  [dv qc2 $PL 8 2 {p2c VCN1 vcp p} 2] \
  [dv qc3 $PL 8 2 {p3c VBN2 vcp p} 2] \
  [dv qc4 $PL 8 2 {p4c VCN2 vcp p}] \
  [dv qb $PL 1 4 {VDD vcp vcp p}] \
  [dv md0 $PL 4 2 {VDD VDD VDD p}] \
  [dv m3a $PL 4 2 {VDD nd nd p}] \
  [dv m4a $PL 4 2 {VDD ng nd p}] \
  [dv m4b $PL 4 2 {VDD ng nd p}] \
  [dv m3b $PL 4 2 {VDD nd nd p}] \
  [dv md1 $PL 4 2 {VDD VDD VDD p}]]] \
  {p1c p2c p3c p4c npc VBN1 VCN1 VBN2 VCN2 np nd ng vcp VDD} {np vcp nd VDD}]
# row d: the NMOS sink units
lappend ROWS [list nu [units un $NS 2 4 $NMAP $NSEQ] {nmc n1c n2c n3c n4c n5c vcp VSS} {nm VSS}]
# row e: the sink cascodes, the VCN diode, the OTA pair (ABBA) and the trim inverters'
# NMOS; then the pass and leg cascodes, the trim switches and the trim inverters' PMOS
lappend ROWS [list nc [list \
  [dv mc0 $NS 4 3 {nmc nm vcn n} 8] \
  [dv mc1 $NS 4 3 {n1c VBP1 vcn n} 6] \
  [dv mc2 $NS 4 3 {n2c VCP1 vcn n} 2] \
  [dv mc3 $NS 4 3 {n3c VBP2 vcn n} 2] \
  [dv mc4 $NS 4 3 {n4c VCP2 vcn n}] \
  [dv mc5 $NS 4 3 {n5c np vcn n} 4] \
  [dv mb $NS 1 8 {VSS vcn vcn n}] \
  [dv od0 $NL 2 2 {VSS VSS VSS n}] \
  [dv m1a $NL 2 2 {ntail nd nr n}] \
  [dv m2a $NL 2 2 {ntail ng VREF n}] \
  [dv m2b $NL 2 2 {ntail ng VREF n}] \
  [dv m1b $NL 2 2 {ntail nd nr n}] \
  [dv od1 $NL 2 2 {VSS VSS VSS n}] \
  [dv i3n $NS 0.84 0.15 {VSS tb3 TRIM3 n}] \
  [dv i2n $NS 0.84 0.15 {VSS tb2 TRIM2 n}] \
  [dv i1n $NS 0.84 0.15 {VSS tb1 TRIM1 n}] \
  [dv i0n $NS 0.84 0.15 {VSS tb0 TRIM0 n}] \
  [dv i0p $PS 1.68 0.15 {VDD tb0 TRIM0 p}] \
  [dv i1p $PS 1.68 0.15 {VDD tb1 TRIM1 p}] \
  [dv i2p $PS 1.68 0.15 {VDD tb2 TRIM2 p}] \
  [dv i3p $PS 1.68 0.15 {VDD tb3 TRIM3 p}] \
  [dv s0 $PL 4 2 {l0 nm tb0 p}] \
  [dv s1 $PL 4 2 {l1 nm tb1 p}] \
  [dv s2 $PL 4 2 {l2 nm tb2 p}] \
  [dv s3 $PL 4 2 {l3 nm tb3 p}] \
  [dv tc0 $PL 1 1 {k0 l0 d2 p}] \
  [dv tc1 $PL 2 1 {k1 l1 d2 p}] \
  [dv tc2 $PL 4 1 {k2 l2 d2 p}] \
  [dv tc3 $PL 4 1 {k3 l3 d2 p} 2] \
  [dv bc $PL 4 1 {nbd nm d2 p} 8] \
  [dv pc $PL 4 1 {npd nr d2 p} 10]] \
  {nmc n1c n2c n3c n4c n5c VBP1 VCP1 VBP2 VCP2 np vcn ntail nd ng tb3 tb2 tb1 tb0 l0 l1 l2 l3 k0 k1 k2 k3 nm nbd npd nr VSS VDD} \
  {vcn nr VREF TRIM3 TRIM2 TRIM1 TRIM0 d2 tb0 tb1 tb2 tb3 VSS}]
set BODY {n VSS p VDD}
foreach row $ROWS {
  lassign $row name devs sig clk
  load sahdsm_bias_$name -force
  bank $devs $sig $clk {} {} 2.0 $BODY
  array set T$name [array get TRK]
  lassign [used $devs $BODY] US($name) UC($name)
  save sahdsm_bias_$name
  puts "row $name: [array get TRK xend] [array get TRK sigtop] [array get TRK clkbot]"
}

# ------------------------------------------------------------------ resistor arrays
# Equal stripes from one generator cell. Stripes: {top bottom} nets, VSS VSS for a dummy.
# Returns the pads: {x y net side}.
proc resarray {inst gen l stripes xc yc} {
  global DEF
  set k [mkdef $gen l $l nx [llength $stripes] guard 0]
  place $inst $k $xc $yc
  set f [open $DEF($k).mag]; set t [read $f]; close $f
  set xy {}; set layer ""
  foreach line [split $t \n] {
    if {[regexp {^<< (\S+) >>} $line -> layer]} continue
    if {$layer eq "xpolycontact" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c e]} {
      lappend xy [list [expr {$xc + ($a+$c)/400.0}] [expr {$yc + ($b+$e)/400.0}]]
    }
  }
  set xs [lsort -real -unique [lmap p $xy {lindex $p 0}]]
  set pads {}
  foreach x $xs s $stripes {
    lassign $s nt nb
    foreach p $xy {
      lassign $p px py
      if {abs($px - $x) > 0.01} continue
      lappend pads [list $px $py [expr {$py > $yc ? $nt : $nb}] [expr {$py > $yc ? "t" : "b"}]]
    }
  }
  return $pads
}
# the arrays' pads rise (top) or drop (bottom) on metal 2 to a metal-3 track of their net,
# one channel above all arrays and one below; tracks of nets in GLOBAL start at x = 0
proc reschannels {pads top bot} {
  global RES
  set ytop -1e9; set ybot 1e9
  foreach p $pads {
    lassign $p x y n side
    if {$side eq "t"} { set ytop [expr {max($ytop, $y)}] } else { set ybot [expr {min($ybot, $y)}] }
  }
  set i 0; foreach n $top { set RES(t,$n) [expr {$ytop + 2.5 + $i}]; set lo(t$n) 1e9; set hi(t$n) -1e9; incr i }
  set i 0; foreach n $bot { set RES(b,$n) [expr {$ybot - 2.5 - $i}]; set lo(b$n) 1e9; set hi(b$n) -1e9; incr i }
  foreach p $pads {
    lassign $p x y n side
    set yt $RES($side,$n)
    V1 $x $y
    VW metal2 $x $y $yt 0.26
    V2 $x $yt
    set lo($side$n) [expr {min($lo($side$n), $x)}]; set hi($side$n) [expr {max($hi($side$n), $x)}]
  }
  foreach side {t b} list [list $top $bot] {
    foreach n $list {
      set a [expr {$n in $::GLOBAL ? 0 : $lo($side$n) - 0.2}]
      HW metal3 $RES($side,$n) $a [expr {$hi($side$n) + 0.2}]
      set RES(x,$side,$n) [expr {$a + 0.2}]
    }
  }
}

# ------------------------------------------------------------------ the block
load sahdsm_bias -force
# bottom band: the cap channel, the resistor arrays on the left, the MIM rows beside them
set CAPCH {VSS VSUM ng nz}
set i 0; foreach n $CAPCH { set CT($n) [expr {1.0 + $i}]; incr i }
set YR 42.0
# R array: D RT R RT R RZ R RT R RT D (R: XR1-XR4 nr-r1-nr1-r2-VSS; RT: ntail-rt1-rt2-rt3-VSS)
set pads [resarray xra sky130_fd_pr__res_high_po_0p69 46.6 {
  {VSS VSS} {ntail rt1} {nr r1} {rt2 rt1} {nr1 r1} {nz nr} {nr1 r2} {rt2 rt3} {VSS r2} {VSS rt3} {VSS VSS}
} 7.5 $YR]
# divider: D U L U L U L U L U D, the chain VREF-d1-d2-d3-d4-VSUM-d6-d7-d8-VSS; its
# bottom pads level with the R array's
set pads [concat $pads [resarray xrd sky130_fd_pr__res_high_po_0p35 49.2 {
  {VSS VSS} {VREF d1} {d6 VSUM} {d2 d1} {d8 d7} {d2 d3} {d6 d7} {d4 d3} {d8 VSS} {d4 VSUM} {VSS VSS}
} 21.0 [expr {$YR + 1.3}]]]
reschannels $pads {nr nr1 ntail rt2 nz VREF d2 d4 d6 d8 VSS} {r1 r2 rt1 rt3 nr d1 d3 d7 VSUM VSS}

# MIM rows: the Miller capacitor (2 units) and 3 decoupling units in the first row, 5 and
# 4 decoupling units above; exits on metal 4 to the cap channel at the bottom
set XC 40.0
set e [capgroup xcc {1 1} $XC 18.0 1];         capexit $e 35.5 37.0 $CT(ng) $CT(nz)
set XE [expr {$XC + 5*25.57 - 1.5}]
set e [capgroup xcs1 {1 1 1} $XE 18.0 -1];     capexit $e [expr {$XE + 2.0}] [expr {$XE + 3.5}] $CT(VSUM) $CT(VSS)
set e [capgroup xcs2 {1 1 1 1 1} $XC 44.0 1];  capexit $e 33.5 32.0 $CT(VSUM) $CT(VSS)
set e [capgroup xcs3 {1 1 1 1} $XC 70.0 1];    capexit $e 33.5 32.0 $CT(VSUM) $CT(VSS)
foreach n $CAPCH { HW metal3 $CT($n) 0 [expr {$XE + 4.0}] }
set YTOP 84.0

# the rows, from the band up
set y $YTOP
foreach name {nc nu pq arr0 arr1} {
  set y [expr {$y + 2.0 - [set T${name}(clkbot)]}]
  set RY($name) $y
  box values 0 0 0 0
  getcell sahdsm_bias_$name child 0 0 parent 0 [U $y]
  identify x$name
  select clear
  set y [expr {$y + [set T${name}(sigtop)]}]
}
set YEND $y

# ------------------------------------------------------------------ buses
# one vertical metal-4 line for each net that leaves a cell; each track of it reaches
# its line on metal 3 from x = 0
set BUS {VSS VDD VREF VSUM TRIM0 TRIM1 TRIM2 TRIM3 VBN1 VBP1 VCN1 VCP1 VBN2 VBP2 VCN2 VCP2
  nr ntail nz ng nd d2 npd nbd k0 k1 k2 k3 nm vcn tb0 tb1 tb2 tb3 nmc n1c n2c n3c n4c n5c
  np vcp}
set k 0
foreach n $BUS { set BX($n) [expr {-2.0 - 0.8*$k}]; set BLO($n) 1e9; set BHI($n) -1e9; incr k }
proc tobus {y net} {
  global BX BLO BHI
  HW metal3 $y $BX($net) 0.5
  V3 $BX($net) $y
  set BLO($net) [expr {min($BLO($net), $y)}]; set BHI($net) [expr {max($BHI($net), $y)}]
}
foreach row $ROWS {
  set name [lindex $row 0]
  foreach n $US($name) { if {$n in $BUS} { tobus [expr {$RY($name) + [set T${name}(s,$n)]}] $n } }
  foreach n $UC($name) { if {$n in $BUS} { tobus [expr {$RY($name) + [set T${name}(c,$n)]}] $n } }
}
foreach key [array names RES {[tb],*}] {
  lassign [split $key ,] side n
  if {$n in $BUS} { tobus $RES($key) $n }
}
foreach n $CAPCH { tobus $CT($n) $n }
foreach n $BUS {
  set ym [expr {($BLO($n) + $BHI($n))/2.0}]
  VW metal4 $BX($n) [expr {min($BLO($n) - 0.2, $ym - 1.0)}] [expr {max($BHI($n) + 0.2, $ym + 1.0)}] 0.4
  # ports labelled on the bus, in the top cell; nr and ntail are inner nets that benches probe
  LBL $n metal4 $BX($n) $ym [expr {$n in {VSS VDD VREF VSUM TRIM0 TRIM1 TRIM2 TRIM3 VBN1 VBP1 VCN1 VCP1 VBN2 VBP2 VCN2 VCP2}}]
}
# inner nets of the resistor chains, labelled so that the extracted netlist keeps their
# names (series resistors leave them out of the match)
foreach n {r1 nr1 r2 rt1 rt2 rt3 d1 d3 d4 d6 d7 d8} {
  foreach side {t b} {
    if {[info exists RES($side,$n)]} { inner $n metal3 [expr {$RES(x,$side,$n) + 0.3}] $RES($side,$n) }
  }
}
finish sahdsm_bias
