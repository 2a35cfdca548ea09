* bias_vdd: sahdsm_bias against its supply (design review finding R1), and its start-up
*
* One transient from zero charge (uic): VDD ramps from 0 to 1.6 V in 5 us with no help
* to the loop, then steps to 1.7, 1.8 and 1.9 V (1 us ramps, 9 us dwells), back to
* 1.8 V, then every output node is raised by 0.3 V above its stand-in diode (series
* bench source) to show each output holds its current. Figures are averages over the
* last 5 us of each supply dwell (the last 2 and 4 us for the output shift), at the
* corner of the run (process, temperature, res/cap).
* Prints (schematic):
*   ratio_err_pct      largest |v(nr)/v(VREF pin) - 1| over VDD 1.6..1.9 V, in %:
*                      I(R) R / VREF - 1, R's top against VREF
*   vsd_min_v          least VSD of the pass device (VDD - v(nr)) over VDD 1.6..1.9 V
*   tail_ua            OTA tail current at 1.8 V (current of the tail resistor)
*   iout_err_pct       largest distance of the VBN1 output current from its value at
*                      1.8 V over VDD 1.6..1.9 V, in %
*   ivbn1_ua           the VBN1 output current at 1.8 V (5 uA nominal at code 8)
*   startup_us         time from the start of the supply ramp until v(nr) is within
*                      1 % of its settled value at 1.6 V
*   out_range_err_pct  largest change of any of the eight output currents when its node
*                      is raised by 0.3 V, at 1.8 V, in %
*   power_uw           power from VDD and VREF at 1.8 V, output currents and VSUM
*                      divider included (the stand-in diodes hang on the same VDD)
* Loads: an nfet_01v8 diode W/L 5/1 on each VBN/VCN output and a pfet_01v8 diode W/L
* 10/1 on each VBP/VCP output, each through a bench source (0 V, then +0.3 V) that also
* reads its current. VREF through 50 ohm from a 0.9 V source. Trim code 8.

vdd vdd 0 pwl(0 0 5u 1.6 15u 1.6 16u 1.7 25u 1.7 26u 1.8 35u 1.8 36u 1.9 45u 1.9
+ 46u 1.8 94u 1.8)
vrs vrefs 0 {vref}
rvr vrefs vref 50
* trim pins follow the supply: code 8 (TRIM3 high) until 62 us, then codes 0 to 15,
* 2 us each (a binary count of 0/1 levels s0..s3, scaled by VDD)
vs0 s0 0 pulse(0 1 64u 1n 1n 2u 4u)
vs1 s1 0 pulse(0 1 66u 1n 1n 4u 8u)
vs2 s2 0 pulse(0 1 70u 1n 1n 8u 16u)
vs3 s3 0 pulse(1 0 62u 1n 1n 16u 1)
bt0 t0 0 v=v(vdd)*v(s0)
bt1 t1 0 v=v(vdd)*v(s1)
bt2 t2 0 v=v(vdd)*v(s2)
bt3 t3 0 v=v(vdd)*v(s3)
xdut vref t0 t1 t2 t3 vbn1 vbp1 vcn1 vcp1 vbn2 vbp2 vcn2 vcp2 vsum vdd 0 sahdsm_bias
* the tail resistor's current, read on a copy of it held at the tail node (the
* extracted netlist renumbers the block's devices)
et  rtt 0 xdut.ntail 0 1
vmt rtt rtc0 0
xrt1 rtc0 rtc1 0 sky130_fd_pr__res_high_po w=0.69 l=46.6
xrt2 rtc1 rtc2 0 sky130_fd_pr__res_high_po w=0.69 l=46.6
xrt3 rtc2 rtc3 0 sky130_fd_pr__res_high_po w=0.69 l=46.6
xrt4 rtc3 0 0 sky130_fd_pr__res_high_po w=0.69 l=46.6
* stand-in replica diodes, each through a series source: node = diode + shift
vmbn1 vbn1 lbn1 pwl(0 0 50u 0 51u 0.3 60u 0.3 61u 0)
xlbn1 lbn1 lbn1 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vmcn1 vcn1 lcn1 pwl(0 0 50u 0 51u 0.3 60u 0.3 61u 0)
xlcn1 lcn1 lcn1 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vmbn2 vbn2 lbn2 pwl(0 0 50u 0 51u 0.3 60u 0.3 61u 0)
xlbn2 lbn2 lbn2 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vmcn2 vcn2 lcn2 pwl(0 0 50u 0 51u 0.3 60u 0.3 61u 0)
xlcn2 lcn2 lcn2 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vmbp1 vbp1 lbp1 pwl(0 0 50u 0 51u 0.3 60u 0.3 61u 0)
xlbp1 lbp1 lbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vmcp1 vcp1 lcp1 pwl(0 0 50u 0 51u 0.3 60u 0.3 61u 0)
xlcp1 lcp1 lcp1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vmbp2 vbp2 lbp2 pwl(0 0 50u 0 51u 0.3 60u 0.3 61u 0)
xlbp2 lbp2 lbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vmcp2 vcp2 lcp2 pwl(0 0 50u 0 51u 0.3 60u 0.3 61u 0)
xlcp2 lcp2 lcp2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.save v(vdd) v(vref) v(vrefs) v(xdut.nr) v(t0) v(t1) v(t2) v(t3) i(vdd) i(vrs) i(vmt)
+ i(vmbn1) i(vmcn1) i(vmbn2) i(vmcn2) i(vmbp1) i(vmcp1) i(vmbp2) i(vmcp2)

.control
set num_threads=1
tran 5n 94u uic
let nr = v(xdut.nr)
let ratio = nr/v(vref)
let vsd = v(vdd) - nr
let ibn1 = i(vmbn1)
* windows: 1.6 V 10-15 us, 1.7 V 20-25, 1.8 V 30-35, 1.9 V 40-45, 1.8 V 48-50 and,
* outputs raised by 0.3 V, 56-60
let r16 = -1
let r17 = -1
let r18 = -1
let r19 = -1
let s16 = -1
let s17 = -1
let s18 = -1
let s19 = -1
let b16 = -1
let b17 = -1
let b18 = -1
let b19 = -1
let it = -1
let nr16 = -1
let tsu = -1
meas tran r16 avg ratio from=10u to=15u
meas tran r17 avg ratio from=20u to=25u
meas tran r18 avg ratio from=30u to=35u
meas tran r19 avg ratio from=40u to=45u
meas tran s16 min vsd from=10u to=15u
meas tran s17 min vsd from=20u to=25u
meas tran s18 min vsd from=30u to=35u
meas tran s19 min vsd from=40u to=45u
meas tran b16 avg ibn1 from=10u to=15u
meas tran b17 avg ibn1 from=20u to=25u
meas tran b18 avg ibn1 from=30u to=35u
meas tran b19 avg ibn1 from=40u to=45u
meas tran it avg i(vmt) from=30u to=35u
meas tran nr16 avg nr from=10u to=15u
let bad = 0
if r16 < 0 or r17 < 0 or r18 < 0 or r19 < 0 or s16 < 0 or s17 < 0 or s18 < 0 or s19 < 0
  let bad = 1
end
if b16 < 0 or b17 < 0 or b18 < 0 or b19 < 0 or it < 0 or nr16 < 0
  let bad = 1
end
if bad > 0
  echo "bias_vdd: a measure failed"
  quit 1
end
* start-up: last time v(nr) is outside 1 % of its settled 1.6 V value before 15 us
let lo = 0.99*nr16
let hi = 1.01*nr16
meas tran tsu when nr=lo cross=last from=0 to=15u
let tsu_hi = -1
meas tran tsu_hi when nr=hi cross=last from=0 to=15u
if tsu < 0
  echo "bias_vdd: v(nr) never reached its settled value"
  quit 1
end
if tsu_hi > tsu
  let tsu = tsu_hi
end
let e16 = abs(r16 - 1)
let e17 = abs(r17 - 1)
let e18 = abs(r18 - 1)
let e19 = abs(r19 - 1)
let rerr = 100*max(max(e16, e17), max(e18, e19))
let smin = min(min(s16, s17), min(s18, s19))
let d16 = abs(b16/b18 - 1)
let d17 = abs(b17/b18 - 1)
let d19 = abs(b19/b18 - 1)
let ierr = 100*max(max(d16, d17), d19)
let ita = 1e6*it
let ib18 = 1e6*b18
let su = 1e6*tsu
echo "ratio_err_pct = $&rerr"
echo "vsd_min_v = $&smin"
echo "tail_ua = $&ita"
echo "iout_err_pct = $&ierr"
echo "ivbn1_ua = $&ib18"
echo "startup_us = $&su"
* outputs: base 48-50 us, raised 56-60 us
let oerr = 0
foreach out vmbn1 vmcn1 vmbn2 vmcn2 vmbp1 vmcp1 vmbp2 vmcp2
  let io = i($out)
  let ia = 0
  let ib = 0
  meas tran ia avg io from=48u to=50u
  meas tran ib avg io from=56u to=60u
  if abs(ia) < 0.5e-6
    echo "bias_vdd: output $out carries no current"
    quit 1
  end
  let d = 100*abs(ib/ia - 1)
  if d > oerr
    let oerr = d
  end
end
echo "out_range_err_pct = $&oerr"
* power at 1.8 V (30-35 us): VDD (block and stand-in loads) and VREF
let pw = -v(vdd)*i(vdd) - v(vrefs)*i(vrs)
let p18 = -1
meas tran p18 avg pw from=30u to=35u
if p18 < 0
  echo "bias_vdd: power measure failed"
  quit 1
end
let puw = 1e6*p18
echo "power_uw = $&puw"
* trim law at 1.8 V: code k held from 62+2k us, read over its last 1 us
let ibn = i(vmbn1)
let itr = vector(16)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let ta = 63e-6 + 2e-6*$k
  let tb = 64e-6 + 2e-6*$k
  let ik = -1
  meas tran ik avg ibn from=$&ta to=$&tb
  if ik < 0.5e-6
    echo "bias_vdd: trim code $k: measure failed or no current"
    quit 1
  end
  let itr[$k] = ik
end
let terr = 0
let smin = 100
let smax = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let e = 100*abs(itr[$k]/itr[8] - (0.8 + 0.025*$k))
  if e > terr
    let terr = e
  end
  if $k > 0
    let st = 100*(itr[$k] - itr[$k - 1])/itr[8]
    if st < smin
      let smin = st
    end
    if st > smax
      let smax = st
    end
  end
end
let t0r = itr[0]/itr[8]
let t15r = itr[15]/itr[8]
echo "trim_err_pct = $&terr"
echo "trim_step_min_pct = $&smin"
echo "trim_step_max_pct = $&smax"
echo "trim_code0_ratio = $&t0r"
echo "trim_code15_ratio = $&t15r"
.endc
.end
