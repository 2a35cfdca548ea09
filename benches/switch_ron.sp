* switch_ron: on-resistance of every transmission-gate size against the level it passes
* (review finding R2), at the corner of the run (process, temperature, supply)
*
* Each gate is the cells' own subcircuit (sahdsm_int1_tgl/tgc/tgs/tgx and
* sahdsm_int2_tgl/tgc/tgs/tgx), turned on by the real sahdsm_clkgen with CLK held high
* through 50 ohm (P1 at VDD, P1B at VSS, as in phase 1). One side of every gate is the
* swept level (0 to VDD, 5 mV steps), the other is held 1 mV below it by a series source
* that reads the current: Ron = 1 mV / I (DC operating point, 1 mV across the switch).
* The other blocks hold no transmission gate that switches a signal (the clock
* generator's always-on pass gates are delay elements; the bias trim switches are single
* PMOS devices in series with current legs).
*
* Levels passed (schematic levels at the three corners):
*   near VSUM   0.3 - 0.5 V   top plate to VSUM and to X, X-side bias switches, (tgs, tgx)
*   mid-rail    0.5 - 1.2 V   inputs 0.9 +- 0.225 V, u1 0.9 +- 0.3 V, VBP (0.57 V at
*                             ss_cold to 1.03 V at ff_hot), VNR/VBN (0.70 - 0.76 V), VREF
*                             (tgl); common-mode feedback 0.55 - 1.25 V (tgc)
*   DAC         0 .. VREF on the plate, but each DAC switch keeps one side at its own
*               level, VREF (tgl, in the mid-rail window) or VSS (tgs, in 0 - 0.5 V), and
*               its settling tail is at that level; early in a transition the side at
*               VSS or VREF holds the switch's devices well on (current-limited, not
*               resistive). The curves cover 0 .. VDD for reading.
* Bounds on Ron C: phase/10 = 9.5 ns for sampling and refresh switches, 1 ns inside the
* loop (top plate to X; an X-side bias switch in service, in series with Cb and the gate,
* C = Cb in series with the gate: taken as Cb (1 - alpha) <= 0.5 pF in int1, 0.125 pF
* in int2).
*
* Prints (schematic): ron_*_kohm the largest Ron over the window, tau_*_ns = Ron C:
*   int1 tgl   mid-rail,  C = 2 pF (Cs, Cdac, Cb)            bound 9.5 ns
*   int1 tgc   0.55-1.25, C = 1 pF (Cc2)                     bound 9.5 ns
*   int1 tgs   near VSUM: top plate to VSUM C = 4 pF          bound 9.5 ns
*                         X-side bias in service C = 0.5 pF   bound 1 ns
*   int1 tgx   near VSUM, C = 4 pF (Cs + Cdac onto X)        bound 1 ns
*   int2 tgl   mid-rail,  C = 0.5 pF (Cs2, Cb2)              bound 9.5 ns
*   int2 tgc   0.55-1.25, C = 0.25 pF (Cc2)                  bound 9.5 ns
*   int2 tgs   near VSUM: top plate C = 0.625 pF              bound 9.5 ns
*                         X-side bias C = 0.125 pF            bound 1 ns
*   int2 tgx   near VSUM, C = 0.625 pF                        bound 1 ns
*   switch_misses  the number of tau_*_ns above their bounds
* The curves (level, Ron of each size in ohm) go to ron_curves.txt in the run folder.

vdd vdd 0 {vdd}
vclk clks 0 dc {vdd}
rclk clks clk 50
xclk clk p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 sahdsm_clkgen
vsw a 0 dc 0
* sahdsm_int1 and sahdsm_int2 themselves, unpowered with every pin at VSS: they load the
* cells that define the gate subcircuits swept below, and take no part in the sweep
xidle1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sahdsm_int1
xidle2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sahdsm_int2

vm1 a b1 dc 1m
x1 b1 a p1 p1b vdd 0 sahdsm_int1_tgl
vm2 a b2 dc 1m
x2 b2 a p1 p1b vdd 0 sahdsm_int1_tgc
vm3 a b3 dc 1m
x3 b3 a p1 p1b vdd 0 sahdsm_int1_tgs
vm4 a b4 dc 1m
x4 b4 a p1 p1b vdd 0 sahdsm_int1_tgx
vm5 a b5 dc 1m
x5 b5 a p1 p1b vdd 0 sahdsm_int2_tgl
vm6 a b6 dc 1m
x6 b6 a p1 p1b vdd 0 sahdsm_int2_tgc
vm7 a b7 dc 1m
x7 b7 a p1 p1b vdd 0 sahdsm_int2_tgs
vm8 a b8 dc 1m
x8 b8 a p1 p1b vdd 0 sahdsm_int2_tgx

.csparam vddc = {vdd}

.control
set num_threads=1
op
let vs = v(vdd)
* the gates must see the rails: P1 within 10 mV of VDD, P1B within 10 mV of VSS
let bad = (v(p1) lt vs - 0.01) + (v(p1b) gt 0.01)
if bad gt 0
  echo "Error: switch_ron: the clock generator does not hold P1 and P1B at the rails"
  quit 1
end
dc vsw 0 $&vddc 0.005
let int1_tgl = 1e-3/abs(i(vm1))
let int1_tgc = 1e-3/abs(i(vm2))
let int1_tgs = 1e-3/abs(i(vm3))
let int1_tgx = 1e-3/abs(i(vm4))
let int2_tgl = 1e-3/abs(i(vm5))
let int2_tgc = 1e-3/abs(i(vm6))
let int2_tgs = 1e-3/abs(i(vm7))
let int2_tgx = 1e-3/abs(i(vm8))
set wr_singlescale
set wr_vecnames
wrdata ron_curves.txt int1_tgl int1_tgc int1_tgs int1_tgx int2_tgl int2_tgc int2_tgs int2_tgx
* largest Ron over each window (Ron > 0, so the curve masked to 0 outside the window)
let lv = v(a)
let r1l = vecmax(int1_tgl*(lv ge 0.5)*(lv le 1.2))
let r1c = vecmax(int1_tgc*(lv ge 0.55)*(lv le 1.25))
let r1s = vecmax(int1_tgs*(lv le 0.5))
let r1x = vecmax(int1_tgx*(lv ge 0.3)*(lv le 0.5))
let r2l = vecmax(int2_tgl*(lv ge 0.5)*(lv le 1.2))
let r2c = vecmax(int2_tgc*(lv ge 0.55)*(lv le 1.25))
let r2s = vecmax(int2_tgs*(lv le 0.5))
let r2x = vecmax(int2_tgx*(lv ge 0.3)*(lv le 0.5))
* Ron C in ns and the bounds
let t1l = r1l*2e-12*1e9
let t1c = r1c*1e-12*1e9
let t1st = r1s*4e-12*1e9
let t1sx = r1s*0.5e-12*1e9
let t1x = r1x*4e-12*1e9
let t2l = r2l*0.5e-12*1e9
let t2c = r2c*0.25e-12*1e9
let t2st = r2s*0.625e-12*1e9
let t2sx = r2s*0.125e-12*1e9
let t2x = r2x*0.625e-12*1e9
let miss = (t1l gt 9.5) + (t1c gt 9.5) + (t1st gt 9.5) + (t1sx gt 1) + (t1x gt 1)
let miss = miss + (t2l gt 9.5) + (t2c gt 9.5) + (t2st gt 9.5) + (t2sx gt 1) + (t2x gt 1)
let k1l = r1l/1e3
let k1c = r1c/1e3
let k1s = r1s/1e3
let k1x = r1x/1e3
let k2l = r2l/1e3
let k2c = r2c/1e3
let k2s = r2s/1e3
let k2x = r2x/1e3
echo "ron_int1_tgl_kohm = $&k1l"
echo "ron_int1_tgc_kohm = $&k1c"
echo "ron_int1_tgs_kohm = $&k1s"
echo "ron_int1_tgx_kohm = $&k1x"
echo "ron_int2_tgl_kohm = $&k2l"
echo "ron_int2_tgc_kohm = $&k2c"
echo "ron_int2_tgs_kohm = $&k2s"
echo "ron_int2_tgx_kohm = $&k2x"
echo "tau_int1_tgl_ns = $&t1l"
echo "tau_int1_tgc_ns = $&t1c"
echo "tau_int1_tgs_top_ns = $&t1st"
echo "tau_int1_tgs_xbias_ns = $&t1sx"
echo "tau_int1_tgx_ns = $&t1x"
echo "tau_int2_tgl_ns = $&t2l"
echo "tau_int2_tgc_ns = $&t2c"
echo "tau_int2_tgs_top_ns = $&t2st"
echo "tau_int2_tgs_xbias_ns = $&t2sx"
echo "tau_int2_tgx_ns = $&t2x"
echo "switch_misses = $&miss"
.endc
.end
