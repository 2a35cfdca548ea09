* clkgen: non-overlap, delays, skew, edges and power of sahdsm_clkgen at its loads
.param tclk = 195.3125n
vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 10n 1n 1n {tclk/2-1n} {tclk})
rclk clks clk 50

xdut clk p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 sahdsm_clkgen

* LOADS
* The switch gates of both integrators, the comparator clock and the DAC select inputs,
* W L Cox + 2 W Cov summed from their netlists, each with about 0.15 pF of wire.
cl1  p1   0 0.3p
cl1b p1b  0 0.6p
cl2  p2   0 0.3p
cl2b p2b  0 0.6p
cd1  p1d  0 0.25p
cd1b p1db 0 0.5p
cd2  p2d  0 0.25p
cd2b p2db 0 0.5p
.control
set num_threads=1
save v(vdd) v(clk) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) i(vdd)
* cycles 2 and 3 are measured: the first two settle
tran 20p 800n 0 50p
let tc = 195.3125e-9
let bad = 0
meas tran vsup find v(vdd) at=1n
let vh = vsup/2
let v10 = 0.1*vsup
let v90 = 0.9*vsup
let gapmin = 1
let skewmax = 0
let edgemax = 0
let d1max = 0
let d1min = 1
let d2max = 0
let d2min = 1
let k = 2
while k < 4
  * CLK rises: phase 2 off, then phase 1 on
  let ts = 10.5e-9 + k*tc - 20e-9
  let m = -1
  meas tran m when v(p2)=$&vh fall=1 td=$&ts
  let t_p2 = m
  let m = -1
  meas tran m when v(p2b)=$&vh rise=1 td=$&ts
  let t_p2b = m
  let m = -1
  meas tran m when v(p2d)=$&vh fall=1 td=$&ts
  let t_p2d = m
  let m = -1
  meas tran m when v(p2db)=$&vh rise=1 td=$&ts
  let t_p2db = m
  let m = -1
  meas tran m when v(p1)=$&vh rise=1 td=$&ts
  let t_p1 = m
  let m = -1
  meas tran m when v(p1b)=$&vh fall=1 td=$&ts
  let t_p1b = m
  let m = -1
  meas tran m when v(p1d)=$&vh rise=1 td=$&ts
  let t_p1d = m
  let m = -1
  meas tran m when v(p1db)=$&vh fall=1 td=$&ts
  let t_p1db = m
  if t_p2 < 0 | t_p2b < 0 | t_p2d < 0 | t_p2db < 0 | t_p1 < 0 | t_p1b < 0 | t_p1d < 0 | t_p1db < 0
    let bad = bad + 1
  end
  let off = t_p2
  if t_p2b > off
    let off = t_p2b
  end
  if t_p2d > off
    let off = t_p2d
  end
  if t_p2db > off
    let off = t_p2db
  end
  let on = t_p1
  if t_p1b < on
    let on = t_p1b
  end
  if t_p1d < on
    let on = t_p1d
  end
  if t_p1db < on
    let on = t_p1db
  end
  if on - off < gapmin
    let gapmin = on - off
  end
  let d2 = t_p2d - t_p2
  if d2 > d2max
    let d2max = d2
  end
  if d2 < d2min
    let d2min = d2
  end
  let sk = abs(t_p2b - t_p2)
  if sk > skewmax
    let skewmax = sk
  end
  let sk = abs(t_p2db - t_p2d)
  if sk > skewmax
    let skewmax = sk
  end
  let sk = abs(t_p1b - t_p1)
  if sk > skewmax
    let skewmax = sk
  end
  let sk = abs(t_p1db - t_p1d)
  if sk > skewmax
    let skewmax = sk
  end
  * CLK falls: phase 1 off, then phase 2 on
  let ts = 10.5e-9 + k*tc + tc/2 - 20e-9
  let m = -1
  meas tran m when v(p1)=$&vh fall=1 td=$&ts
  let t_p1 = m
  let m = -1
  meas tran m when v(p1b)=$&vh rise=1 td=$&ts
  let t_p1b = m
  let m = -1
  meas tran m when v(p1d)=$&vh fall=1 td=$&ts
  let t_p1d = m
  let m = -1
  meas tran m when v(p1db)=$&vh rise=1 td=$&ts
  let t_p1db = m
  let m = -1
  meas tran m when v(p2)=$&vh rise=1 td=$&ts
  let t_p2 = m
  let m = -1
  meas tran m when v(p2b)=$&vh fall=1 td=$&ts
  let t_p2b = m
  let m = -1
  meas tran m when v(p2d)=$&vh rise=1 td=$&ts
  let t_p2d = m
  let m = -1
  meas tran m when v(p2db)=$&vh fall=1 td=$&ts
  let t_p2db = m
  if t_p2 < 0 | t_p2b < 0 | t_p2d < 0 | t_p2db < 0 | t_p1 < 0 | t_p1b < 0 | t_p1d < 0 | t_p1db < 0
    let bad = bad + 1
  end
  let off = t_p1
  if t_p1b > off
    let off = t_p1b
  end
  if t_p1d > off
    let off = t_p1d
  end
  if t_p1db > off
    let off = t_p1db
  end
  let on = t_p2
  if t_p2b < on
    let on = t_p2b
  end
  if t_p2d < on
    let on = t_p2d
  end
  if t_p2db < on
    let on = t_p2db
  end
  if on - off < gapmin
    let gapmin = on - off
  end
  let d1 = t_p1d - t_p1
  if d1 > d1max
    let d1max = d1
  end
  if d1 < d1min
    let d1min = d1
  end
  let sk = abs(t_p2b - t_p2)
  if sk > skewmax
    let skewmax = sk
  end
  let sk = abs(t_p2db - t_p2d)
  if sk > skewmax
    let skewmax = sk
  end
  let sk = abs(t_p1b - t_p1)
  if sk > skewmax
    let skewmax = sk
  end
  let sk = abs(t_p1db - t_p1d)
  if sk > skewmax
    let skewmax = sk
  end
  let k = k + 1
end
* 10-90 % edges at the loads, cycle 3
let ts = 10.5e-9 + 3*tc - 30e-9
foreach s p1 p1b p1d p1db p2 p2b p2d p2db
  let m = -1
  meas tran m trig v($s) val=$&v10 rise=1 td=$&ts targ v($s) val=$&v90 rise=1 td=$&ts
  if m < 0
    let bad = bad + 1
  end
  if m > edgemax
    let edgemax = m
  end
  let m = -1
  meas tran m trig v($s) val=$&v90 fall=1 td=$&ts targ v($s) val=$&v10 fall=1 td=$&ts
  if m < 0
    let bad = bad + 1
  end
  if m > edgemax
    let edgemax = m
  end
end
* power over cycles 2 and 3, load charging included
let ta = 10.5e-9 + 2*tc
let tb = ta + 2*tc
let m = 1
meas tran m avg i(vdd) from=$&ta to=$&tb
let pw = -m*vsup
if bad = 0
  let r = gapmin*1e9
  echo "gap_min_ns = $&r"
  let r = d1min*1e9
  echo "p1d_delay_ns = $&r"
  let r = d1max*1e9
  echo "p1d_delay_max_ns = $&r"
  let r = d2min*1e9
  echo "p2d_delay_ns = $&r"
  let r = skewmax*1e9
  echo "skew_max_ns = $&r"
  let r = edgemax*1e9
  echo "edge_max_ns = $&r"
  let r = pw*1e6
  echo "power_uw = $&r"
else
  echo "clkgen bench: $&bad measurements failed, no figure printed"
end
.endc
.end
