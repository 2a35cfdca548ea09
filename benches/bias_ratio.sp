* bias_ratio: sahdsm_bias output currents against the current in its resistor
vdd vdd 0 {vdd}
vrs vrefs 0 {vref}
rvr vrefs vref 50
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 {vdd}
xdut vref t0 t1 t2 t3 vbn1 vbp1 vcn1 vcp1 vbn2 vbp2 vcn2 vcp2 vsum vdd 0 sahdsm_bias

* CURRENT IN R
* A copy of R, written as the block writes it, held at the top of R by an ideal
* follower: its current is the current in R at this corner, read without naming a
* device of the block (the extracted netlist renumbers them).
er  rtop 0 xdut.nr 0 1
vmr rtop rc0 0
xr1 rc0 rc1 0 sky130_fd_pr__res_high_po w=0.69 l=46.6
xr2 rc1 rc2 0 sky130_fd_pr__res_high_po w=0.69 l=46.6
xr3 rc2 rc3 0 sky130_fd_pr__res_high_po w=0.69 l=46.6
xr4 rc3 0 0 sky130_fd_pr__res_high_po w=0.69 l=46.6

* LOADS
* the integrators' replicas, each output through an ammeter: int1 on the outputs 1, int2
* on the outputs 2, as in their schematics
vmbn1 vbn1 lbn1 0
vmcn1 vcn1 lcn1 0
vmbp1 lbp1 vbp1 0
vmcp1 lcp1 vcp1 0
xrp1  rpm1 lbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrpc1 lbp1 lcp1 rpm1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrn1  rnm1 lbn1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrnc1 lbn1 lcn1 rnm1 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp1  lcp1 lcp1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn1  lcn1 lcn1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58
vmbn2 vbn2 lbn2 0
vmcn2 vcn2 lcn2 0
vmbp2 lbp2 vbp2 0
vmcp2 lcp2 vcp2 0
xrp2  rpm2 lbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrpc2 lbp2 lcp2 rpm2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrn2  rnm2 lbn2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrnc2 lbn2 lcn2 rnm2 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp2  lcp2 lcp2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn2  lcn2 lcn2 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58

.save i(vmr) i(vmbn1) i(vmcn1) i(vmbp1) i(vmcp1) i(vmbn2) i(vmcn2) i(vmbp2) i(vmcp2)
+ v(vbn1) v(vcn1) v(vbp1) v(vcp1) v(vbn2) v(vcn2) v(vbp2) v(vcp2) v(vsum) v(xdut.nr)

.control
set num_threads=1
* Started from the operating point, then 4 us of transient: the currents are read over
* the last 2 us, so that a false operating point cannot stand in for the settled block.
tran 5n 4u 0 5n
let iref = -1
meas tran iref avg i(vmr) from=2u to=4u
if iref < 1e-6
  echo "bias_ratio: no current in R"
  quit 1
end
compose ratio values 0.75 0.75 0.25 0.25 0.25 0.25 0.125 0.125
let worst = 0
let bad = 0
let k = 0
foreach out vmbn1 vmbp1 vmcn1 vmcp1 vmbn2 vmbp2 vmcn2 vmcp2
  let io = -1
  meas tran io avg i($out) from=2u to=4u
  if io < 0.1e-6
    let bad = bad + 1
  else
    let e = 100*(io/(ratio[k]*iref) - 1)
    echo "err_{$out}_pct = $&e"
    if abs(e) > worst
      let worst = abs(e)
    end
  end
  let k = k + 1
end
if bad > 0
  echo "bias_ratio: $&bad outputs carry no current"
  quit 1
end
let iua = 1e6*iref
echo "iref_ua = $&iua"
echo "ratio_err_pct = $&worst"
.endc
.end
