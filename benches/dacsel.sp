* dacsel bench: sahdsm_dacsel behind the real sahdsm_clkgen and sahdsm_comp
* CLK (5.12 MHz, 1 ns edges, 50 ohm) drives sahdsm_clkgen with its estimated switch loads;
* sahdsm_comp is clocked by P1, its inputs are sources through 10 kohm (50 fF at the pins),
* +-1 mV differential around 0.9 V, the sign toggling every cycle (10 ns ramps in phase 2),
* so D flips early in every phase 1, the case where the SR latch holds D = DB = 1 briefly.
* Loads: the DAC switch gates of both integrators (int1 W 6/12 low-threshold and W 2/4,
* int2 W 2/4 and W 1/2, both halves: about 11 um of nfet gate on SELA/SELB, 22 um of pfet
* gate, 16 um of it at L 0.35, on SELAB/SELBB: 20 and 65 fF) plus ~0.5 mm of wire
* (50 fF), doubled for margin: 0.15 pF on SELA SELB, 0.25 pF on SELAB SELBB; 10 fF on BS
* (a digital input). Each block has its own supply, so power_uw is the dacsel's alone.
* Cycles 1 to 10; D is 1 for odd cycles, so every select changes in every phase.
* Wanted levels (plan section 2): SELA = P1D.!D + P2D.D, SELB = P1D.D + P2D.!D, BS = D.
* Prints (schematic):
*   overlap_ns     time SELA and SELB are both above VDD/2 (must be 0: VREF shorted to VSS
*                  through a DAC bottom plate)
*   overlap_tg_ns  time some device of the A switches and some of the B switches are both
*                  on (SELA > VDD/2 or SELAB < VDD/2, and the same for B)
*   wrong_ns       longest time, within one phase (P rise to the end of the phase, 2 ns
*                  before CLK moves), that the switch the decision leaves off is on: the
*                  DAC on the wrong level
*   errors         phase ends (2 ns before CLK moves) where a select, a complement or BS
*                  is not within 10 % of the level the decision asks
*   d_valid_ns     P1 rise (50 %) to D and DB within 10 % of their rails, worst
*   sel_settle_ns  P rise (50 %, P1; sel_settle_p2_ns for P2) to all four selects within 10 % of their levels
*                  for good (last entry into the band before the phase ends), worst
*   phase1_ns      P1 high time (50 % points), least; sel_slack_ns = phase1_ns less the
*                  worst phase-1 select settling
*   power_uw       dacsel supply, mean over cycles 1 to 10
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
* decision k (CLK rise k) is +1 mV for odd k, -1 mV for even k; the ramp sits in phase 2
vsp sp 0 pulse(0.8995 0.9005 138.1562n 10n 10n 185.3125n 390.625n)
vsn sn 0 pulse(0.9005 0.8995 138.1562n 10n 10n 185.3125n 390.625n)
rsp sp inp 10k
rsn sn inn 10k
cip inp 0 50f
cin inn 0 50f
xcmp inp inn p1 d db vddk 0 sahdsm_comp
xdut d db p1d p2d sela selab selb selbb bs vddd 0 sahdsm_dacsel
csa  sela  0 0.15p
csab selab 0 0.25p
csb  selb  0 0.15p
csbb selbb 0 0.25p
cbs  bs    0 10f
.control
set num_threads=1
save v(vdd) v(p1) v(p2) v(d) v(db) v(sela) v(selab) v(selb) v(selbb) v(bs) i(vddd)
tran 20p 2170n
let tc = 195.3125e-9
meas tran vsup find v(vdd) at=1n
let vh = vsup/2
let v10 = 0.1*vsup
let v90 = 0.9*vsup
* on-state of the A and B switches (either device of the gate conducting)
let ona = ((v(sela) gt vh) + (v(selab) lt vh)) gt 0
let onb = ((v(selb) gt vh) + (v(selbb) lt vh)) gt 0
let bad = 0
let errs = 0
let dmax = 0
let s1max = 0
let s2max = 0
let wmax = 0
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
  let m = -1
  meas tran m when v(p2)=$&vh rise=1 td=$&ts
  let tp2 = m
  if tp1 < 0 | tp1f < 0 | tp2 < 0 | tp2 < tp1f
    let bad = bad + 1
    let tp1 = tr
    let tp1f = tr + tc/2
    let tp2 = tr + tc/2
  end
  if tp1f - tp1 < p1min
    let p1min = tp1f - tp1
  end
  * ---- D and DB valid in phase 1 (D changes every cycle)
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
  * ---- each phase: levels at its end, settling of the selects, time on the wrong level
  foreach ph 1 2
    if $ph = 1
      let ta = tp1
      let te = tr + tc/2 - 2e-9
      let wa = 1 - want
    else
      let ta = tp2
      let te = tr + tc - 2e-9
      let wa = want
    end
    let wb = 1 - wa
    * wanted level of each select: SELA, SELAB, SELB, SELBB
    compose lv values 0 0 0 0
    let lv[0] = wa
    let lv[1] = 1 - wa
    let lv[2] = wb
    let lv[3] = 1 - wb
    let ok = 1
    let sv = ta
    let j = 0
    foreach sg sela selab selb selbb
      let x = -9
      meas tran x find v($sg) at=$&te
      if x < -8
        let bad = bad + 1
      end
      if lv[j] = 1
        let oob = time*(v($sg) lt v90)
        if x < v90
          let ok = 0
        end
      else
        let oob = time*(v($sg) gt v10)
        if x > v10
          let ok = 0
        end
      end
      * last sample outside the band before the end of the phase (0: inside throughout)
      let m = -1
      meas tran m max oob from=$&ta to=$&te
      if m < 0
        let bad = bad + 1
      end
      if m > sv
        let sv = m
      end
      let j = j + 1
    end
    let xbs = -9
    meas tran xbs find v(bs) at=$&te
    if xbs < -8
      let bad = bad + 1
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
    if $ph = 1
      if sv - ta > s1max
        let s1max = sv - ta
      end
    else
      if sv - ta > s2max
        let s2max = sv - ta
      end
    end
    * the switch that must stay off this phase
    if wa = 1
      let wrong = onb
    else
      let wrong = ona
    end
    let m = -1
    meas tran m integ wrong from=$&ta to=$&te
    if m < 0
      let bad = bad + 1
    end
    if m > wmax
      let wmax = m
    end
  end
  let k = k + 1
end
let ta = 10.5e-9 + 1*tc - 10e-9
let tb = 10.5e-9 + 11*tc - 10e-9
let ov = (v(sela) gt vh) * (v(selb) gt vh)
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
if m > 0
  let bad = bad + 1
end
let pw = -m*vsup
if bad = 0
  let r = ovl*1e9
  echo "overlap_ns = $&r"
  let r = ovltg*1e9
  echo "overlap_tg_ns = $&r"
  let r = wmax*1e9
  echo "wrong_ns = $&r"
  echo "errors = $&errs"
  let r = dmax*1e9
  echo "d_valid_ns = $&r"
  let r = s1max*1e9
  echo "sel_settle_ns = $&r"
  let r = s2max*1e9
  echo "sel_settle_p2_ns = $&r"
  let r = p1min*1e9
  echo "phase1_ns = $&r"
  let r = (p1min - s1max)*1e9
  echo "sel_slack_ns = $&r"
  let r = pw*1e6
  echo "power_uw = $&r"
else
  echo "dacsel bench: $&bad measurements failed, no figure printed"
  quit 1
end
.endc
.end
