* param_comp: the comparator's offset and hysteresis for the real-number model
* Run by tools/model_params.py, which puts the sign-off's header and netlist in front.
* The circuit of benches/comp.sp: the real sahdsm_clkgen with
* its estimated switch loads clocks sahdsm_comp by P1 (CLK 5.12 MHz, 1 ns edges, 50 ohm),
* D and DB drive the real sahdsm_dacsel with its select loads; each input comes from a
* source through 10 kohm with 50 fF at the pin (an integrator output's stand-in), common
* mode 0.9 V.
* Stimulus: the differential input ramps from -0.3 mV to +0.3 mV over cycles 1 to 7 and
* back to -0.3 mV over cycles 7 to 13 (0.1 mV a cycle), so that the comparator decides
* on each level once going up (after 0 decisions) and once going down (after 1
* decisions). The control part reads D at the end of every cycle and prints each
* decision's input (the differential source at the P1 rise) and D as
*   p_cmp_K = input_V   p_d_K = 0 or 1      (K = 1 .. 12)
* from which tools/model_params.py takes the up and down thresholds. Time step capped at
* 0.1 ns: with a 1 ns cap the decisions on these sub-millivolt inputs came out at random
* (the regeneration from a 0.1 mV imbalance is not resolved), with 0.1 ns they follow the
* input (doc/design-notes.md).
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
* the ramp, as a differential source split about 0.9 V
.param ta = {t0 + 0.5n + 1*tclk}
.param tb = {t0 + 0.5n + 7*tclk}
.param tc = {t0 + 0.5n + 13*tclk}
vsp sp 0 pwl(0 {0.9 - 0.15m} {ta} {0.9 - 0.15m} {tb} {0.9 + 0.15m} {tc} {0.9 - 0.15m})
vsn sn 0 pwl(0 {0.9 + 0.15m} {ta} {0.9 + 0.15m} {tb} {0.9 - 0.15m} {tc} {0.9 + 0.15m})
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
let tstop = t0c + 14*tcl
tran 0.02n $&tstop 0 0.1n
let vh = 0.5*v(vdd)[0]
let k = 1
while k < 13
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
