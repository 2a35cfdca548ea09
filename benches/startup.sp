* startup: power-up of the whole modulator from zero charge, clock running
* VDD ramps from 0 to the corner's supply in 5 us (VREF, from a reference buffer on the
* same supply, follows it up to 0.9 V); every node starts at 0 V (uic, no .ic). The
* stored bias must refresh itself up from nothing: settle_us is the time from the
* supply ramp until the first integrator's output common mode enters and stays within
* 5 mV of its final value, read at the end of every phase 1 (tools/meas.py startup).
* The run lasts 60 us and the time step is capped at 1 ns: the common mode still creeps
* by about +1 mV between 30 and 50 us (tt), and at ss_cold a run cut at 40 us is still
* moving by 3 mV with no level in reach; caps of 2 and 5 ns changed the bit pattern's
* common-mode ripple and moved settle_us by 3 cycles or left it unreadable
* (docs/design-notes.md). tools/meas.py checks the final value against the converged
* level extrapolated from the tail.
* Also printed, as means over the last 5 us: Iref (the current of the bias block's
* reference resistor), the currents into int1's P-half and N-half inverter supplies
* (VDDP, VDDN of the core: input device and cascode of each half, read through the 0 V
* ammeters vinvp and vinvn, so that an extracted int1 is read as the schematic is) and
* the whole supply current. DC input 0 (INP = INN = 0.9 V through 1 kohm).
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
* the core of the IP top `sahdsm`, with int1's two inverter supplies on ammeters from VDD
vinvp vdd vddp 0
vinvn vdd vddn 0
xdut vdd 0 vref inp inn clk t0 t1 t2 t3 bs vddp vddn sahdsm_core
.control
set num_threads=1
save v(xdut.u1p) v(xdut.u1n) v(xdut.p1) v(vdd) i(vdd) i(vinvp) i(vinvn) @r.xdut.xbias.xr1.rbody[i]
tran 0.5n 60u 0 1n uic
let vcm = (v(xdut.u1p) + v(xdut.u1n))/2
let p1 = v(xdut.p1)
let vddv = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata startup.txt vcm p1 vddv
meas tran iref_end avg @r.xdut.xbias.xr1.rbody[i] from=55u to=60u
meas tran iinv_end avg i(vinvp) from=55u to=60u
meas tran iinvn_end avg i(vinvn) from=55u to=60u
meas tran idd_end avg i(vdd) from=55u to=60u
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
