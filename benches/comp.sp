* comp bench: sahdsm_comp deciding +-1 mV, clocked as in the top
* CLK (5.12 MHz, 1 ns edges, 50 ohm) drives the real sahdsm_clkgen with its estimated switch
* loads; the comparator is clocked by P1 and its D/DB drive the real sahdsm_dacsel (with the
* dacsel bench's select loads, 0.15 pF on SELA/SELB and 0.25 pF on SELAB/SELBB, and 10 fF on
* BS), as in the top. Each input is a source through
* 10 kohm with 50 fF at the comparator pin (stand-in for an integrator output). Inputs move
* in phase 2, with 10 ns ramps, to the next differential value; common mode 0.9 V.
* Decisions (CLK rise k = 1..12, differential in mV):
*   +1 -1 +1 -1 +1 -1 +500 -1 +1 -500 +1 -1   (every decision flips D; +-500 mV is
*   +-0.25 V on each input, the integrator's swing; a 1 mV decision follows each of them)
* Prints:
*   resolve_ns  P1 rise (50 %) to D and DB both within 10 % of their final rails, worst
*   errors      decisions (D and DB, read at the end of phase 2) that differ from the sign
*   kick_mv     largest distance of either input pin from its source, cycles 1 to 6 (+-1 mV)
*   kick_diff_mv  the same for the differential input
*   power_uw    comparator supply only, mean over cycles 1 to 12
.param tclk = 195.3125n
vdd vdd 0 {vdd}
vddk vddk 0 {vdd}
vddd vddd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 10n 1n 1n {tclk/2-1n} {tclk})
rclk clks clk 50
xclk clk p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 sahdsm_clkgen
* switch-gate loads of both integrators, the comparator and the dacsel (summed from the
* netlists: P 0.14-0.16 pF, PB 0.40-0.43, PD 0.09, PDB 0.31-0.33 pF) plus ~0.15 pF of wire
cl1  p1   0 0.3p
cl1b p1b  0 0.6p
cl2  p2   0 0.3p
cl2b p2b  0 0.6p
cd1  p1d  0 0.25p
cd1b p1db 0 0.5p
cd2  p2d  0 0.25p
cd2b p2db 0 0.5p
vsp sp 0 pwl(0.0000n 0.8995 138.1562n 0.8995 148.1562n 0.9005 333.4688n 0.9005 343.4688n 0.8995
+ 528.7812n 0.8995 538.7812n 0.9005 724.0938n 0.9005 734.0938n 0.8995 919.4062n 0.8995
+ 929.4062n 0.9005 1114.7188n 0.9005 1124.7188n 0.8995 1310.0312n 0.8995 1320.0312n 1.1500
+ 1505.3438n 1.1500 1515.3438n 0.8995 1700.6562n 0.8995 1710.6562n 0.9005 1895.9688n 0.9005
+ 1905.9688n 0.6500 2091.2812n 0.6500 2101.2812n 0.9005 2286.5938n 0.9005 2296.5938n 0.8995)
vsn sn 0 pwl(0.0000n 0.9005 138.1562n 0.9005 148.1562n 0.8995 333.4688n 0.8995 343.4688n 0.9005
+ 528.7812n 0.9005 538.7812n 0.8995 724.0938n 0.8995 734.0938n 0.9005 919.4062n 0.9005
+ 929.4062n 0.8995 1114.7188n 0.8995 1124.7188n 0.9005 1310.0312n 0.9005 1320.0312n 0.6500
+ 1505.3438n 0.6500 1515.3438n 0.9005 1700.6562n 0.9005 1710.6562n 0.8995 1895.9688n 0.8995
+ 1905.9688n 1.1500 2091.2812n 1.1500 2101.2812n 0.8995 2286.5938n 0.8995 2296.5938n 0.9005)
rsp sp inp 10k
rsn sn inn 10k
cip inp 0 50f
cin inn 0 50f
xdut inp inn p1 d db vddk 0 sahdsm_comp
xsel d db p1d p2d sela selab selb selbb bs vddd 0 sahdsm_dacsel
csa  sela  0 0.15p
csab selab 0 0.25p
csb  selb  0 0.15p
csbb selbb 0 0.25p
cbs  bs    0 10f
.control
set num_threads=1
save v(vdd) v(p1) v(d) v(db) v(inp) v(inn) v(sp) v(sn) i(vddk)
tran 20p 2560n
let tc = 195.3125e-9
compose sgn values 0 1 0 1 0 1 0 1 0 1 0 1 0
meas tran vsup find v(vdd) at=1n
let vh = vsup/2
let v10 = 0.1*vsup
let v90 = 0.9*vsup
let bad = 0
let errs = 0
let resmax = 0
let k = 1
while k < 13
  let tr = 10.5e-9 + k*tc
  let ts = tr - 2e-9
  let m = -1
  meas tran m when v(p1)=$&vh rise=1 td=$&ts
  let tp1 = m
  if tp1 < 0
    let bad = bad + 1
  end
  let te = tr + tc - 8e-9
  let m = -1
  meas tran m find v(d) at=$&te
  let vd = m
  let m = -1
  meas tran m find v(db) at=$&te
  let vdb = m
  let want = sgn[k]
  let ok = 1
  if want = 1
    if vd < v90 | vdb > v10
      let ok = 0
    end
  else
    if vd > v10 | vdb < v90
      let ok = 0
    end
  end
  if ok = 0
    let errs = errs + 1
  else
    let m1 = -1
    let m2 = -1
    if want = 1
      meas tran m1 when v(d)=$&v90 rise=1 td=$&tp1
      meas tran m2 when v(db)=$&v10 fall=1 td=$&tp1
    else
      meas tran m1 when v(d)=$&v10 fall=1 td=$&tp1
      meas tran m2 when v(db)=$&v90 rise=1 td=$&tp1
    end
    if m1 < 0 | m2 < 0
      let bad = bad + 1
    end
    let rs = m1 - tp1
    if m2 - tp1 > rs
      let rs = m2 - tp1
    end
    if rs > tc/2
      let bad = bad + 1
    end
    if rs > resmax
      let resmax = rs
    end
  end
  let k = k + 1
end
* kickback over the +-1 mV cycles 1 to 6 (before the ramp to +500 mV)
let ka = 10.5e-9 + 1*tc - 20e-9
let kb = 10.5e-9 + 6*tc + tc/2 + 29e-9
let kp = abs(v(inp) - v(sp))
let kn = abs(v(inn) - v(sn))
let kd = abs(v(inp) - v(inn) - v(sp) + v(sn))
let m = -1
meas tran m max kp from=$&ka to=$&kb
let kickp = m
let m = -1
meas tran m max kn from=$&ka to=$&kb
let kickn = m
let m = -1
meas tran m max kd from=$&ka to=$&kb
let kickd = m
if kickp < 0 | kickn < 0 | kickd < 0
  let bad = bad + 1
end
let kick = kickp
if kickn > kick
  let kick = kickn
end
let pa = 10.5e-9 + 1*tc
let pb = 10.5e-9 + 13*tc
let m = 1
meas tran m avg i(vddk) from=$&pa to=$&pb
let pw = -m*vsup
if bad = 0
  let r = resmax*1e9
  echo "resolve_ns = $&r"
  echo "errors = $&errs"
  let r = kick*1e3
  echo "kick_mv = $&r"
  let r = kickd*1e3
  echo "kick_diff_mv = $&r"
  let r = pw*1e6
  echo "power_uw = $&r"
else
  echo "comp bench: $&bad measurements failed, no figure printed"
end
.endc
.end
