#!/usr/bin/env python3
"""trim: inverter quiescent current of int1 after the bias trim (command bench).

For the run's process corner and mismatch sample (specification, Rows; plan
section 6):
  1. one run at 1.8 V, 27 C, code 8 gives I8, the mean inverter current of the
     two halves;
  2. the code is predicted: code = 8 + round(40 (Inom / I8 - 1)), clipped to 0..15
     (a step is 2.5 % of the nominal current);
  3. that code is verified once at 1.8 V, 27 C;
  4. the code is then held and the current measured at the corner's supply and
     temperature (iq_err_pct), and so is code 8 (untrimmed_err_pct).
At the typical corner (1.8 V, 27 C) runs 3 and 4 are the same runs as 3 and 1.

Each figure is the worse of the two halves' distance from Inom, in % of Inom.
Currents are the currents into int1's VDDP and VDDN (each feeds only its half's
inverter: input device and cascode), read through 0 V ammeters at the bench's
level (benches/trim_body.sp), so that an extracted int1, whose devices are
renumbered, is read as the schematic is. Each is a mean over whole clock cycles
of a transient (tools/meas.py, a trapezoid on the simulator's own points) from
the stored state of benches/trim_ic.inc (x = 0, tt, 1.8 V, 27 C).
Each run is a plain ngspice deck: the sign-off's header and netlist, the
corner's parameters, then benches/trim_body.sp. Exits non-zero when any run
or measurement fails.
"""

import os
import subprocess
import sys

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "tools"))
import meas  # noqa: E402

# the currents into int1's P-half and N-half inverter supplies (benches/trim_body.sp)
IP = "i(vinvp)"
IN = "i(vinvn)"
INOM_UA = 40.0          # int1 inverter current per half, nominal (plan section 5)
# Cycles before the mean is taken. The stored state (benches/trim_ic.inc) is the circuit's
# own at x = 0, typical process, 1.8 V and 27 C, so a run at 1.8 V and 27 C (every process
# corner and mismatch sample) starts near its level and takes SETTLE_27C cycles; a run at
# another supply and temperature moves its stored bias from there (at ff_hot the current
# still moved by about 1 uA between cycles 16 and 30 from the state at x = 0.25) and keeps
# SETTLE_CORNER (docs/design-notes.md).
SETTLE_27C = 8
SETTLE_CORNER = 30
MEAN_CYCLES = 10        # cycles averaged
TMAX = "5n"             # time step cap (a before-and-after comparison with 1 ns)


def env(name):
    v = os.environ.get(name)
    if not v:
        raise SystemExit(f"trim: {name} is not set (run under signoff)")
    return v


def run(code, vdd, temp, tag, settle):
    """One transient at (code, vdd, temp); returns the two halves' mean
    inverter currents in uA over MEAN_CYCLES after `settle` cycles."""
    d = env("SIGNOFF_DIR")
    bits = [(code >> k) & 1 for k in range(4)]
    out = f"trim_{tag}.txt"
    stop = (settle + MEAN_CYCLES + 1.5) * 195.3125e-9
    deck = f"""* trim run {tag}: code {code}, {vdd} V, {temp} C
.include {env("SIGNOFF_HEADER")}
.include {env("SIGNOFF_NETLIST")}
.param vdd={vdd}
.temp {temp}
.param b0={bits[0]} b1={bits[1]} b2={bits[2]} b3={bits[3]}
.include {ROOT}/benches/trim_body.sp
.control
set num_threads=1
save {IP} {IN} v(xdut.xcore.p1)
tran 0.5n {stop:.6e} 0 {TMAX} uic
let ip = {IP}
let in = {IN}
let p1 = v(xdut.xcore.p1)
set wr_singlescale
set wr_vecnames
wrdata {out} ip in p1
.endc
.end
"""
    path = os.path.join(d, f"trim_{tag}.sp")
    with open(path, "w") as f:
        f.write(deck)
    log = os.path.join(d, f"trim_{tag}.log")
    with open(log, "w") as lf:
        rc = subprocess.run(["ngspice", "-b", path], cwd=d, stdout=lf,
                            stderr=subprocess.STDOUT).returncode
    if rc != 0:
        raise SystemExit(f"trim: ngspice failed in run {tag} (see {log})")
    tab = meas.read_wrdata(os.path.join(d, out))
    t, p1 = tab["time"], meas.column(tab, "p1")
    return [meas.mean_over_cycles(t, meas.column(tab, h), p1, settle, MEAN_CYCLES) * 1e6
            for h in ("ip", "in")]


def main():
    vdd = float(env("SIGNOFF_VDD"))
    temp = float(env("SIGNOFF_TEMP"))
    typical = abs(vdd - 1.8) < 1e-9 and abs(temp - 27) < 1e-9
    try:
        i8 = run(8, 1.8, 27, "code8_27c", SETTLE_27C)
        code = meas.trim_code(sum(i8) / 2, INOM_UA)
        i_ver = run(code, 1.8, 27, "trimmed_27c", SETTLE_27C) if code != 8 else i8
        if typical:
            i_corner, i_untrim = i_ver, i8
        else:
            i_corner = run(code, vdd, temp, "trimmed_corner", SETTLE_CORNER)
            i_untrim = run(8, vdd, temp, "code8_corner", SETTLE_CORNER)
    except meas.MeasError as e:
        print(f"trim: {e}", file=sys.stderr)
        return 2
    meas.emit("code", code)
    meas.emit("i8_ua", sum(i8) / 2)
    meas.emit("iq_27c_err_pct", meas.worst_err_pct(i_ver, INOM_UA))
    meas.emit("iq_ua", meas.worst(i_corner, INOM_UA))
    meas.emit("iq_err_pct", meas.worst_err_pct(i_corner, INOM_UA))
    meas.emit("untrimmed_err_pct", meas.worst_err_pct(i_untrim, INOM_UA))
    return 0


if __name__ == "__main__":
    sys.exit(main())
