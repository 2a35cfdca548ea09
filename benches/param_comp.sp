* param_comp: the comparator's offset and hysteresis for the real-number model
.param tclk = 195.3125n
.param t0 = 10n
vdd vdd 0 {vdd}
vddk vddk 0 {vdd}
vddd vddd 0 {vdd}
vclk clks 0 pulse(0 {vdd} {t0} 1n 1n {tclk/2-1n} {tclk})
rclk clks clk 50
xclk clk p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 sahdsm_clkgen
* switch-gate loads of both integrators, the comparator and the dacsel, plus wire
* (as in benches/comp.sp)
cl1  p1   0 0.3p
cl1b p1b  0 0.6p
cl2  p2   0 0.3p
cl2b p2b  0 0.6p
cd1  p1d  0 0.25p
cd1b p1db 0 0.5p
cd2  p2d  0 0.25p
cd2b p2db 0 0.5p
* RAMP
* -3 mV to +3 mV and back in 0.5 mV steps, one decision a step: the drawn comparator's
* own offset reaches beyond -0.3 mV at ff_hot
.param ta = {t0 + 0.5n + 1*tclk}
.param tb = {t0 + 0.5n + 13*tclk}
.param tc = {t0 + 0.5n + 25*tclk}
vsp sp 0 pwl(0 {0.9 - 1.5m} {ta} {0.9 - 1.5m} {tb} {0.9 + 1.5m} {tc} {0.9 - 1.5m})
vsn sn 0 pwl(0 {0.9 + 1.5m} {ta} {0.9 + 1.5m} {tb} {0.9 - 1.5m} {tc} {0.9 + 1.5m})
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
.csparam t0c = {t0}
.control
set num_threads=1
save v(vdd) v(p1) v(d) v(sp) v(sn)
let tcl = 195.3125e-9
let tstop = t0c + 26*tcl
tran 0.02n $&tstop 0 0.1n
let vh = 0.5*v(vdd)[0]
let k = 1
while k < 25
  let ts = t0c + k*tcl - 2e-9
  let m = -1
  meas tran m when v(p1)=$&vh rise=1 td=$&ts
  if m < 0
    echo "Error: param_comp: P1 rise $&k not found"
    quit 1
  end
  let tp = m
  let m = -9
  meas tran m find v(sp) at=$&tp
  let vin = m
  let m = -9
  meas tran m find v(sn) at=$&tp
  let vin = vin - m
  let te = tp + tcl - 10e-9
  let m = -9
  meas tran m find v(d) at=$&te
  let dv = m
  if dv < -8
    echo "Error: param_comp: D not read at cycle $&k"
    quit 1
  end
  let dd = 0
  if dv > vh
    let dd = 1
  end
  echo "p_cmp_$&k = $&vin"
  echo "p_d_$&k = $&dd"
  let k = k + 1
end
.endc
.end
