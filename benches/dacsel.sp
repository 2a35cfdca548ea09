* dacsel bench: sahdsm_dacsel behind the real sahdsm_clkgen and sahdsm_comp
* CLK (5.12 MHz, 1 ns edges, 50 ohm) drives sahdsm_clkgen with its estimated switch loads;
* sahdsm_comp is clocked by P1, its inputs are sources through 10 kohm (50 fF at the pins),
* +-1 mV differential around 0.9 V, the sign toggling every cycle (10 ns ramps in phase 2),
* so D flips early in every phase 1, the case where the SR latch holds D = DB = 1 briefly.
* Loads: 0.6 pF on each of SELA SELAB SELB SELBB (DAC switch gates), 60 fF on BS.
* Each block has its own supply, so power_uw is the dacsel's alone. Cycles 1 to 10.
* Prints:
*   overlap_ns     time SELA and SELB are both above VDD/2 (must be 0)
*   overlap_tg_ns  time some device of the A switches and some of the B switches are both on
*                  (SELA > VDD/2 or SELAB < VDD/2, and the same for B)
*   errors         phases (end of phase 1 and of phase 2, 2 ns before CLK moves) where a
*                  select, a complement or BS is not at the level the decision asks:
*                  phase 1 SELA = DB, SELB = D; phase 2 SELA = D, SELB = DB; BS = D
*   power_uw       dacsel supply, mean over cycles 1 to 10
*   d_valid_ns     P1 rise (50 %) to D and DB within 10 % of their rails, worst
*   sel_settle_ns  P1 rise to all four selects within 10 % of their final rails, worst
*   phase1_ns      P1 high time (50 % points), least; sel_slack_ns = phase1_ns - sel_settle_ns
.param tclk = 195.3125n
vdd vdd 0 {vdd}
vddk vddk 0 {vdd}
vddd vddd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 10n 1n 1n {tclk/2-1n} {tclk})
rclk clks clk 50
xclk clk p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 sahdsm_clkgen
cl1  p1   0 1.5p
cl1b p1b  0 1.5p
cl2  p2   0 1.5p
cl2b p2b  0 1.5p
cd1  p1d  0 0.8p
cd1b p1db 0 0.8p
cd2  p2d  0 0.8p
cd2b p2db 0 0.8p
* decision k (CLK rise k) is +1 mV for odd k, -1 mV for even k; the ramp sits in phase 2
vsp sp 0 pulse(0.8995 0.9005 138.1562n 10n 10n 185.3125n 390.625n)
vsn sn 0 pulse(0.9005 0.8995 138.1562n 10n 10n 185.3125n 390.625n)
rsp sp inp 10k
rsn sn inn 10k
cip inp 0 50f
cin inn 0 50f
xcmp inp inn p1 d db vddk 0 sahdsm_comp
xdut d db p1d p2d sela selab selb selbb bs vddd 0 sahdsm_dacsel
csa  sela  0 0.6p
csab selab 0 0.6p
csb  selb  0 0.6p
csbb selbb 0 0.6p
cbs  bs    0 60f
.control
set num_threads=1
save v(vdd) v(p1) v(d) v(db) v(sela) v(selab) v(selb) v(selbb) v(bs) i(vddd)
tran 20p 2170n
let tc = 195.3125e-9
meas tran vsup find v(vdd) at=1n
let vh = vsup/2
let v10 = 0.1*vsup
let v90 = 0.9*vsup
let bad = 0
let errs = 0
let dmax = 0
let smax = 0
let p1min = 1
let k = 1
while k < 11
  let tr = 10.5e-9 + k*tc
  let want = k - 2*floor(k/2)
  let ts = tr - 2e-9
  let m = -1
  meas tran m when v(p1)=$&vh rise=1 td=$&ts
  let tp1 = m
  let m = -1
  meas tran m when v(p1)=$&vh fall=1 td=$&ts
  let tp1f = m
  if tp1 < 0 | tp1f < 0
    let bad = bad + 1
  end
  if tp1f - tp1 < p1min
    let p1min = tp1f - tp1
  end
  * ---- levels at the end of phase 1 and of phase 2
  foreach ph 1 2
    if $ph = 1
      let te = tr + tc/2 - 2e-9
      let wa = 1 - want
    else
      let te = tr + tc - 2e-9
      let wa = want
    end
    let wb = 1 - wa
    meas tran xa find v(sela) at=$&te
    meas tran xab find v(selab) at=$&te
    meas tran xb find v(selb) at=$&te
    meas tran xbb find v(selbb) at=$&te
    meas tran xbs find v(bs) at=$&te
    let ok = 1
    if wa = 1
      if xa < v90 | xab > v10
        let ok = 0
      end
    else
      if xa > v10 | xab < v90
        let ok = 0
      end
    end
    if wb = 1
      if xb < v90 | xbb > v10
        let ok = 0
      end
    else
      if xb > v10 | xbb < v90
        let ok = 0
      end
    end
    if want = 1
      if xbs < v90
        let ok = 0
      end
    else
      if xbs > v10
        let ok = 0
      end
    end
    if ok = 0
      let errs = errs + 1
    end
  end
  * ---- chain timing in phase 1: D, DB settled; then the four selects settled
  let m1 = -1
  let m2 = -1
  if want = 1
    meas tran m1 when v(d)=$&v90 rise=1 td=$&tp1
    meas tran m2 when v(db)=$&v10 fall=1 td=$&tp1
  else
    meas tran m1 when v(d)=$&v10 fall=1 td=$&tp1
    meas tran m2 when v(db)=$&v90 rise=1 td=$&tp1
  end
  if m1 < 0 | m2 < 0 | m1 > tp1f | m2 > tp1f
    let bad = bad + 1
  end
  let dv = m1 - tp1
  if m2 - tp1 > dv
    let dv = m2 - tp1
  end
  if dv > dmax
    let dmax = dv
  end
  * final phase-1 levels: SELB = D, SELA = DB; the one ending high makes its last move up
  let m1 = -1
  let m2 = -1
  let m3 = -1
  let m4 = -1
  if want = 1
    meas tran m1 when v(selb)=$&v90 rise=1 td=$&tp1
    meas tran m2 when v(selbb)=$&v10 fall=1 td=$&tp1
    meas tran m3 when v(sela)=$&v10 fall=1 td=$&tp1
    meas tran m4 when v(selab)=$&v90 rise=1 td=$&tp1
  else
    meas tran m1 when v(sela)=$&v90 rise=1 td=$&tp1
    meas tran m2 when v(selab)=$&v10 fall=1 td=$&tp1
    meas tran m3 when v(selb)=$&v10 fall=1 td=$&tp1
    meas tran m4 when v(selbb)=$&v90 rise=1 td=$&tp1
  end
  if m1 < 0 | m2 < 0 | m3 < 0 | m4 < 0 | m1 > tp1f | m2 > tp1f | m3 > tp1f | m4 > tp1f
    let bad = bad + 1
  end
  let sv = vecmax(m1)
  if m2 > sv
    let sv = m2
  end
  if m3 > sv
    let sv = m3
  end
  if m4 > sv
    let sv = m4
  end
  if sv - tp1 > smax
    let smax = sv - tp1
  end
  let k = k + 1
end
let ta = 10.5e-9 + 1*tc - 10e-9
let tb = 10.5e-9 + 11*tc - 10e-9
let ov = (v(sela) gt vh) * (v(selb) gt vh)
let ona = (v(sela) gt vh) + (v(selab) lt vh) gt 0
let onb = (v(selb) gt vh) + (v(selbb) lt vh) gt 0
let ovtg = ona * onb
let m = -1
meas tran m integ ov from=$&ta to=$&tb
let ovl = m
let m = -1
meas tran m integ ovtg from=$&ta to=$&tb
let ovltg = m
if ovl < 0 | ovltg < 0
  let bad = bad + 1
end
let pa = 10.5e-9 + 1*tc
let pb = 10.5e-9 + 11*tc
let m = 1
meas tran m avg i(vddd) from=$&pa to=$&pb
let pw = -m*vsup
if bad = 0
  let r = ovl*1e9
  echo "overlap_ns = $&r"
  let r = ovltg*1e9
  echo "overlap_tg_ns = $&r"
  echo "errors = $&errs"
  let r = pw*1e6
  echo "power_uw = $&r"
  let r = dmax*1e9
  echo "d_valid_ns = $&r"
  let r = smax*1e9
  echo "sel_settle_ns = $&r"
  let r = p1min*1e9
  echo "phase1_ns = $&r"
  let r = (p1min - smax)*1e9
  echo "sel_slack_ns = $&r"
else
  echo "dacsel bench: $&bad measurements failed, no figure printed"
end
.endc
.end
