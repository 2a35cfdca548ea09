* dacsel_alone: the DAC selects alone, from the comparator's decision to the selects settled
.param tclk = 195.3125n
.param th = {tclk/2}
.param t0 = 10n
.param vcm = 0.9

vdd  vdd  0 {vdd}
vddk vddk 0 {vdd}

* PHASES
* P1D and P2D as the clock generator gives them (rising 2 ns into their half, falling
* 2 ns before its end), 0.5 ns edges through 50 ohm
vp1d p1di 0 pulse(0 {vdd} {t0+2n} 0.5n 0.5n {th-4.5n} {tclk})
vp2d p2di 0 pulse(0 {vdd} {t0+th+2n} 0.5n 0.5n {th-4.5n} {tclk})
r1 p1di p1d 50
r2 p2di p2d 50
* The comparator's clock: P1 (1 ns before P1D) in cycles 0 to 2, so that D changes about
* when P1D rises, as in the modulator; 2 ns after P1D in cycles 3 and 4, so that D
* changes while P1D is high.
vcka cki ckm pulse(0 {vdd} {t0+1n} 0.5n 0.5n {th-4.5n} {tclk} 3)
vckb ckm 0 pulse(0 {vdd} {t0+3*tclk+4n} 0.5n 0.5n {th-7.5n} {tclk} 2)
r3 cki ck 50

* DECISIONS
* +-1 mV about 0.9 V, the sign changing in every phase 2 (10 ns ramps): D is 0 after
* cycle 0 and flips at every decision; each input through 10 kohm with 50 fF at the pin
.param ta = {t0 + th + 40n}
vsp sp 0 pulse({vcm-0.5m} {vcm+0.5m} {ta} 10n 10n {tclk-10n} {2*tclk})
vsn sn 0 pulse({vcm+0.5m} {vcm-0.5m} {ta} 10n 10n {tclk-10n} {2*tclk})
rsp sp inp 10k
rsn sn inn 10k
cip inp 0 50f
cin inn 0 50f
xcmp inp inn ck d db vddk 0 sahdsm_comp

* BLOCK
* The selects carry the switch gates of both integrators and their wire, doubled; BS a
* digital input.
xdut d db p1d p2d sela selab selb selbb bs vdd 0 sahdsm_dacsel
csa  sela  0 0.15p
csab selab 0 0.25p
csb  selb  0 0.15p
csbb selbb 0 0.25p
cbs  bs    0 10f

.csparam t0c = {t0}
.control
set num_threads=1
save v(vdd) v(ck) v(p1d) v(d) v(db) v(sela) v(selab) v(selb) v(selbb) v(bs) i(vdd)
let tc = 195.3125e-9
let tstop = t0c + 5*tc
tran 0.02n $&tstop 0 0.1n

meas tran vsup find v(vdd) at=1n
let vh = 0.5*vsup
let band = 0.1*vsup
let v10 = band
let v90 = vsup - band
let bad = 0
let errs = 0
let smax = 0

* SETTLING IN PHASE 1
* From D's change (the first of D and DB through VDD/2 after the comparator's clock
* rises) to the last time any select is outside 10 % of VDD of its final level, before
* P1D falls; worst over the four decisions, D rising and falling in each timing.
let k = 1
while k < 5
  let w = k - 2*floor(k/2)
  let ts = t0c + k*tc
  let m = -1
  meas tran m when v(ck)=$&vh rise=1 td=$&ts
  let tck = m
  let m1 = -1
  let m2 = -1
  meas tran m1 when v(d)=$&vh cross=1 td=$&tck
  meas tran m2 when v(db)=$&vh cross=1 td=$&tck
  if tck < 0 | m1 < 0 | m2 < 0
    let bad = bad + 1
  end
  let td = m1
  if m2 < td
    let td = m2
  end
  let te = ts + tc/2 - 3.5e-9
  * wanted levels: SELA, SELAB, SELB, SELBB
  compose lv values 0 0 0 0
  let lv[0] = 1 - w
  let lv[1] = w
  let lv[2] = w
  let lv[3] = 1 - w
  let sv = td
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
        let errs = errs + 1
      end
    else
      let oob = time*(v($sg) gt v10)
      if x > v10
        let errs = errs + 1
      end
    end
    let m = -1
    meas tran m max oob from=$&td to=$&te
    if m < 0
      let bad = bad + 1
    end
    if m > sv
      let sv = m
    end
    let j = j + 1
  end
  let x = -9
  meas tran x find v(bs) at=$&te
  if w = 1
    if x < v90
      let errs = errs + 1
    end
  else
    if x > v10 | x < -8
      let errs = errs + 1
    end
  end
  if sv - td > smax
    let smax = sv - td
  end
  let k = k + 1
end

* LEVELS AT THE END OF PHASE 2
let k = 1
while k < 5
  let w = k - 2*floor(k/2)
  let te = t0c + (k+1)*tc - 2.5e-9
  compose lv values 0 0 0 0
  let lv[0] = w
  let lv[1] = 1 - w
  let lv[2] = 1 - w
  let lv[3] = w
  let j = 0
  foreach sg sela selab selb selbb
    let x = -9
    meas tran x find v($sg) at=$&te
    if x < -8
      let bad = bad + 1
    end
    if lv[j] = 1
      if x < v90
        let errs = errs + 1
      end
    else
      if x > v10
        let errs = errs + 1
      end
    end
    let j = j + 1
  end
  let k = k + 1
end

* OVERLAP AND POWER
* time that some device of the A switches and some of the B switches conduct at once
let ona = ((v(sela) gt vh) + (v(selab) lt vh)) gt 0
let onb = ((v(selb) gt vh) + (v(selbb) lt vh)) gt 0
let ovtg = ona * onb
let pa = t0c + tc
let pb = t0c + 5*tc
let m = -1
meas tran m integ ovtg from=$&pa to=$&pb
let ovl = m
let m = 1
meas tran m avg i(vdd) from=$&pa to=$&pb
let pw = -m*vsup
if ovl < 0 | pw < 0
  let bad = bad + 1
end

if bad > 0
  echo "dacsel_alone: $&bad measurements failed, no figure printed"
  quit 1
end
if errs > 0
  echo "dacsel_alone: $&errs levels wrong at phase ends, no figure printed"
  quit 1
end
let r = smax*1e9
echo "sel_settle_ns = $&r"
let r = ovl*1e9
echo "overlap_ns = $&r"
let r = pw*1e6
echo "power_uw = $&r"
.endc
.end
