* bias_step: step response of the reference-current loop of sahdsm_bias
*
* The loop holds the top of R (node nr inside the block) at VREF, so the current in R is
* v(xdut.nr)/R with R fixed within a run. VREF comes through 50 ohm from a 0.9 V source
* and steps by +20 mV with a 1 ns edge at 5 us, once the loop has settled. Three runs:
* the OTA as built, then its tail current halved and doubled by a bench current source
* on the tail node (the pair carries the tail resistor's current less the injected
* current), to show stability over a 2x spread of OTA current either way.
* Prints (schematic):
*   overshoot_pct         (the post command, tools/meas.py overshoot on bias_step.txt)
*                         overshoot beyond the final value, % of the step (as built)
*   overshoot_check_pct   the same from the deck's own measures (final value = mean of
*                         the last 1 us), a cross-check of the post command
*   overshoot_half_pct    the same with the OTA current halved
*   overshoot_double_pct  the same with the OTA current doubled
*   tail_ua, tail_half_ua, tail_double_ua   OTA pair current in each run
*   rise_ns               10-90 % rise time of v(nr) (as built)
*   t_step_ns             time of the step
* Writes bias_step.txt (time, vr = v(xdut.nr), vstim = VREF source, as built) for the
* project's measurement code, and bias_step_half.txt, bias_step_double.txt for the other two runs.
* Time step: at most 5 ns (rise 130 to 230 ns); against the former 1 ns cap at tt the
* rise time read 175.78 against 175.83 ns and the overshoot 0.0004 against 0 % (both
* under the simulator's 1 uV tolerance on the 20 mV step): doc/review.md.
* Loads: the integrators' replica diodes stand in as an nfet_01v8 diode W/L 5/1 on each
* VBN/VCN output and a pfet_01v8 diode W/L 10/1 on each VBP/VCP output. Trim code 8.

vdd vdd 0 {vdd}
vrs vrefs 0 pwl(0 {vref} 5u {vref} 5.001u {vref+0.02})
rvr vrefs vref 50
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 {vdd}
xdut vref t0 t1 t2 t3 vbn1 vbp1 vcn1 vcp1 vbn2 vbp2 vcn2 vcp2 vsum vdd 0 sahdsm_bias
* the tail resistor's current, read on a copy of it held at the tail node (the
* extracted netlist renumbers the block's devices)
et  rtt 0 xdut.ntail 0 1
vmt rtt rtc0 0
xrt1 rtc0 rtc1 0 sky130_fd_pr__res_high_po w=0.69 l=46.6
xrt2 rtc1 rtc2 0 sky130_fd_pr__res_high_po w=0.69 l=46.6
xrt3 rtc2 rtc3 0 sky130_fd_pr__res_high_po w=0.69 l=46.6
xrt4 rtc3 0 0 sky130_fd_pr__res_high_po w=0.69 l=46.6
* bench current source on the OTA tail node (0 for the run as built)
itx 0 xdut.ntail dc 0
* stand-in replica diodes
xlbn1 vbn1 vbn1 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlcn1 vcn1 vcn1 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlbn2 vbn2 vbn2 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlcn2 vcn2 vcn2 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlbp1 vbp1 vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlcp1 vcp1 vcp1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlbp2 vbp2 vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlcp2 vcp2 vcp2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.save v(xdut.nr) v(vrefs) v(xdut.ntail) i(vmt)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set itail0 = 0
* run 0: as built; run 1: OTA current halved; run 2: doubled
foreach run 0 1 2
  let ix = 0
  if $run > 0
    * target pair current: half or double the as-built tail current; the tail node
    * moves a little with the pair current, so three operating points correct ix
    if $run = 1
      let target = $itail0/2
    else
      let target = 2*$itail0
    end
    let ix = $itail0 - target
    foreach k 1 2 3
      alter itx dc = $&ix
      op
      let ix = ix + (i(vmt) - ix) - target
    end
  end
  alter itx dc = $&ix
  tran 1n 10u 0 5n
  let vr = v(xdut.nr)
  let vstim = v(vrefs)
  * sentinels: a measure that fails leaves its sentinel, caught below
  let v0 = -1
  let vf = -1
  let vmax = -1
  let ir = -1
  let t10 = -1
  let t90 = -1
  meas tran v0 avg vr from=4u to=5u
  meas tran vf avg vr from=9u to=10u
  meas tran vmax max vr from=5u to=10u
  meas tran ir avg i(vmt) from=4u to=5u
  let lo = v0 + 0.1*(vf - v0)
  let hi = v0 + 0.9*(vf - v0)
  meas tran t10 when vr=lo cross=1 from=5u
  meas tran t90 when vr=hi cross=1 from=5u
  if v0 < 0 or vf < 0 or vmax < 0 or ir < 0 or t10 < 0 or t90 < 0
    echo "bias_step: a measure failed in run $run"
    quit 1
  end
  if vf - v0 < 0.015
    echo "bias_step: the loop did not follow the step in run $run"
    quit 1
  end
  let ov = 100*(vmax - vf)/(vf - v0)
  let ipair = 1e6*(ir - ix)
  if $run = 0
    set itail0 = $&ir
    let rise = 1e9*(t90 - t10)
    let ts = 1e9*5e-6
    echo "overshoot_check_pct = $&ov"
    echo "tail_ua = $&ipair"
    echo "rise_ns = $&rise"
    echo "t_step_ns = $&ts"
    wrdata bias_step.txt vr vstim
  end
  if $run = 1
    echo "overshoot_half_pct = $&ov"
    echo "tail_half_ua = $&ipair"
    wrdata bias_step_half.txt vr vstim
  end
  if $run = 2
    echo "overshoot_double_pct = $&ov"
    echo "tail_double_ua = $&ipair"
    wrdata bias_step_double.txt vr vstim
  end
  destroy all
end
.endc
.end
