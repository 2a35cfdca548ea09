* comp_alone: the comparator alone resolving +-1 mV after large inputs, the DAC selects as its load
.param tclk = 195.3125n
.param th = {tclk/2}
.param t0 = 10n
.param vcm = 0.9

vdd  vdd  0 {vdd}
vddk vddk 0 {vdd}

* CLOCK
* P1 as the clock generator gives it (rising 1 ns into a cycle, falling 3 ns before its
* half), P1D and P2D 1 ns later on both edges; 0.5 ns edges through 50 ohm
vp1  p1i  0 pulse(0 {vdd} {t0+1n} 0.5n 0.5n {th-4.5n} {tclk})
vp1d p1di 0 pulse(0 {vdd} {t0+2n} 0.5n 0.5n {th-4.5n} {tclk})
vp2d p2di 0 pulse(0 {vdd} {t0+th+2n} 0.5n 0.5n {th-4.5n} {tclk})
r1 p1i p1 50
r2 p1di p1d 50
r3 p2di p2d 50

* INPUTS
* Decision k (P1 rise k) on a differential input of +1 (k = 0, not judged), then -1 +500
* -1 -500 +1 mV: the 1 mV decisions each change D, two of them right after a large input
* of the other sign. Each level is set in the phase 2 before it (10 ns ramps); each input
* comes through 10 kohm with 50 fF at the pin, an integrator output's stand-in.
.param ta = {t0 + th + 40n}
vsp sp 0 pwl(0 {vcm+0.5m}
+ {ta+0*tclk} {vcm+0.5m} {ta+0*tclk+10n} {vcm-0.5m}
+ {ta+1*tclk} {vcm-0.5m} {ta+1*tclk+10n} {vcm+250m}
+ {ta+2*tclk} {vcm+250m} {ta+2*tclk+10n} {vcm-0.5m}
+ {ta+3*tclk} {vcm-0.5m} {ta+3*tclk+10n} {vcm-250m}
+ {ta+4*tclk} {vcm-250m} {ta+4*tclk+10n} {vcm+0.5m})
vsn sn 0 pwl(0 {vcm-0.5m}
+ {ta+0*tclk} {vcm-0.5m} {ta+0*tclk+10n} {vcm+0.5m}
+ {ta+1*tclk} {vcm+0.5m} {ta+1*tclk+10n} {vcm-250m}
+ {ta+2*tclk} {vcm-250m} {ta+2*tclk+10n} {vcm+0.5m}
+ {ta+3*tclk} {vcm+0.5m} {ta+3*tclk+10n} {vcm+250m}
+ {ta+4*tclk} {vcm+250m} {ta+4*tclk+10n} {vcm-0.5m})
rsp sp inp 10k
rsn sn inn 10k
cip inp 0 50f
cin inn 0 50f

* BLOCKS
* The comparator on its own supply; D and DB drive the DAC selects, whose outputs carry
* the switch gates of both integrators and their wire, doubled.
xdut inp inn p1 d db vddk 0 sahdsm_comp
xsel d db p1d p2d sela selab selb selbb bs vdd 0 sahdsm_dacsel
csa  sela  0 0.15p
csab selab 0 0.25p
csb  selb  0 0.15p
csbb selbb 0 0.25p
cbs  bs    0 10f

.csparam t0c = {t0}
.control
set num_threads=1
save v(vdd) v(p1) v(d) v(db) i(vddk)
let tc = 195.3125e-9
let tstop = t0c + 6*tc
* a 0.1 ns step cap resolves the regeneration from a 1 mV imbalance
tran 0.02n $&tstop 0 0.1n

* RESOLUTION
* resolved: D and DB both within 10 % of VDD of their rails; every decision's level is
* checked at the end of its cycle, the resolution of the 1 mV ones timed
compose want values 1 0 1 0 0 1
compose small values 0 1 0 1 0 1
meas tran vsup find v(vdd) at=1n
let vh = vsup/2
let v10 = 0.1*vsup
let v90 = 0.9*vsup
let bad = 0
let errs = 0
let resmax = 0
let k = 1
while k < 6
  let ts = t0c + k*tc - 2e-9
  let m = -1
  meas tran m when v(p1)=$&vh rise=1 td=$&ts
  let tp1 = m
  if tp1 < 0
    let bad = bad + 1
    let tp1 = ts + 3e-9
  end
  let te = t0c + (k+1)*tc - 2e-9
  let m = -9
  meas tran m find v(d) at=$&te
  let vd = m
  let m = -9
  meas tran m find v(db) at=$&te
  let vdb = m
  if vd < -8 | vdb < -8
    let bad = bad + 1
  end
  let ok = 1
  let w = want[k]
  if w = 1
    if vd < v90 | vdb > v10
      let ok = 0
    end
  else
    if vd > v10 | vdb < v90
      let ok = 0
    end
  end
  let sm = small[k]
  if ok = 0
    let errs = errs + 1
  end
  if ok = 1 & sm = 1
    let m1 = -1
    let m2 = -1
    if w = 1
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
    if rs > resmax
      let resmax = rs
    end
  end
  let k = k + 1
end

* POWER
* comparator supply, mean over cycles 1 to 5
let pa = t0c + tc
let pb = t0c + 6*tc
let m = 1
meas tran m avg i(vddk) from=$&pa to=$&pb
if m > 0
  let bad = bad + 1
end
let pw = -m*vsup

if bad > 0
  echo "comp_alone: $&bad measurements failed, no figure printed"
  quit 1
end
if errs > 0
  echo "comp_alone: $&errs of 5 decisions wrong, no figure printed"
  quit 1
end
let r = resmax*1e9
echo "resolve_ns = $&r"
let r = pw*1e6
echo "power_uw = $&r"
.endc
.end
