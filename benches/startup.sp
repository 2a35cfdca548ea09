* startup: power-up of the whole modulator from zero charge, clock running
.param tclk = 195.3125n
.include spice/sahdsm.spice
vdd   vdd   0 pwl(0 0 1u 0 6u {vdd})
vrefs vrefs 0 pwl(0 0 1u 0 6u {vref})
rref  vrefs vref 50
vinp  inps  0 pwl(0 0 1u 0 6u 0.9)
vinn  inns  0 pwl(0 0 1u 0 6u 0.9)
rinp  inps  inp 1k
rinn  inns  inn 1k
vclk  clks  0 pulse(0 {vdd} 5n 1n 1n {tclk/2-1n} {tclk})
rclk  clks  clk 50
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 pwl(0 0 1u 0 6u {vdd})
cbs   bs    0 10f

* CIRCUIT
* int1's two inverter supplies on ammeters
vinvp vdd vddp 0
vinvn vdd vddn 0
xdut vdd 0 vref inp inn clk t0 t1 t2 t3 bs vddp vddn sahdsm_core

* Iref read on a copy of R held at R's top, because the extracted bias has no device names
erc rct 0 xdut.xbias.nr 0 1
vrc rct rc0 0
xrc1 rc0 rc1 0 sky130_fd_pr__res_high_po w=0.69 l=46.6
xrc2 rc1 rc2 0 sky130_fd_pr__res_high_po w=0.69 l=46.6
xrc3 rc2 rc3 0 sky130_fd_pr__res_high_po w=0.69 l=46.6
xrc4 rc3 0 0 sky130_fd_pr__res_high_po w=0.69 l=46.6
.control
set num_threads=1
save v(xdut.u1p) v(xdut.u1n) v(xdut.p1) v(vdd) i(vdd) i(vinvp) i(vinvn) i(vrc)

* CHUNKS
* Each chunk ends on a rise of the clock source, a breakpoint of the run in any case, so
* that the chunked run keeps the time points of an uninterrupted one. A stop time goes
* through $& with 6 digits: 8 periods (1.5625 us) after the 5 ns delay keep it exact.
let period = @vclk[pulse][6]
let delay = @vclk[pulse][2]
let window = 26*period
let chunk = 12
let chunks = 32
let tmax = delay + chunks*8*period
let tnext = delay + chunk*8*period
stop when time > $&tnext
tran 0.5n $&tmax 0 1n uic
while chunk < chunks
  let tend = time[length(time)-1]
  let ta = tend - 3*window
  let tb = tend - 2*window
  let tc = tend - window
  let vcm = (v(xdut.u1p) + v(xdut.u1n))/2
  meas tran cm_first avg vcm from=$&ta to=$&tb
  meas tran cm_middle avg vcm from=$&tb to=$&tc
  meas tran cm_last avg vcm from=$&tc to=$&tend
  let means = vector(3)
  let means[0] = cm_first
  let means[1] = cm_middle
  let means[2] = cm_last
  let spread = vecmax(means) - vecmin(means)
  let tend_us = tend*1e6
  let spread_mv = spread*1e3
  echo "startup: window means at $&tend_us us spread $&spread_mv mV"
  if spread < 1m
    break
  end
  delete all
  let chunk = chunk + 1
  let tnext = delay + chunk*8*period
  stop when time > $&tnext
  resume
end

* RECORD
let tend = time[length(time)-1]
let tc = tend - window
let vcm = (v(xdut.u1p) + v(xdut.u1n))/2
let p1 = v(xdut.p1)
let vddv = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata startup.txt vcm p1 vddv

* CURRENTS OVER THE LAST WINDOW
meas tran iref_end avg i(vrc) from=$&tc to=$&tend
meas tran iinv_end avg i(vinvp) from=$&tc to=$&tend
meas tran iinvn_end avg i(vinvn) from=$&tc to=$&tend
meas tran idd_end avg i(vdd) from=$&tc to=$&tend
let iref_ua = abs(iref_end)*1e6
let iinv_ua = iinv_end*1e6
let iinvn_ua = iinvn_end*1e6
let idd_ua = -idd_end*1e6
echo "iref_ua = $&iref_ua"
echo "iinv_ua = $&iinv_ua"
echo "iinvn_ua = $&iinvn_ua"
echo "idd_ua = $&idd_ua"
.endc
.end
