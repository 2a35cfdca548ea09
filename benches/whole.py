#!/usr/bin/env python3
"""whole: the whole modulator on transistors at a DC input, and the model over the same
window (command bench).

1. The deck benches/whole.sp (every block as transistors, from the stored state
   benches/whole_ic.inc, DC input +0.25 FS) runs here with the sign-off's header and
   netlist (for an extracted int1 the half nets of its included files are renamed as in
   tools/model_params.py). tools/meas.py reads it as the deck's post command did:
   density_err_pct, density, input_fs, density_corr_err_pct over 200 cycles after 20,
   the window's start state u1_start_fs and u2_start_fs, and power_uw.
2. tools/model_params.py writes the model's parameters at this corner from short runs
   of its own, made here (nothing is read from another bench's run), all but int1's
   distortion (--without-dist: at 0.25 FS it moves the input by less than 1e-5 FS).
3. The model (tools/model_run.py density) runs the same 200 cycles at the same input
   from the transistors' u1 and u2 at the window's first cycle (end of its phase 1;
   review R5), with a fixed seed. model_diff_pct = |(2 d_model - 1) - (2 d - 1)| in %
   of full scale, the transistors' density d, from the counts of ones (one decision in
   200 is 1 %).
Exits non-zero when any run or measurement fails.
"""

import os
import subprocess
import sys

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "tools"))
import model_params as mp  # noqa: E402

SKIP, CYCLES = 20, 200
SEED = 1


def figures(text):
    out = {}
    for ln in text.splitlines():
        m = mp.FIG.match(ln.strip())
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def tool(args, what):
    r = subprocess.run([sys.executable] + args, cwd=ROOT, capture_output=True, text=True)
    if r.returncode != 0:
        raise mp.ParamError(f"{what} failed: {r.stderr.strip() or r.stdout.strip()}")
    return r.stdout


def main():
    try:
        d = mp.env("SIGNOFF_DIR")
        with open(mp.env("SIGNOFF_NETLIST")) as f:
            layout = mp.extracted(f.read())
        mp.run_deck("whole", mp.deck_body("benches/whole.sp", layout=layout), folder=d)
        rec = os.path.join(d, "whole.txt")
        dens = tool(["tools/meas.py", "density", rec, "--bits", "bsig", "--input", "vin",
                     "--u1", "u1", "--u2", "u2", "--fs", "vrefi", "--clock", "p1",
                     "--skip", str(SKIP), "--cycles", str(CYCLES)], "density")
        pw = tool(["tools/meas.py", "power", rec, "--pairs", "idd:vddv,iref:vrefv",
                   "--clock", "p1", "--skip", str(SKIP), "--cycles", str(CYCLES)], "power")
        print(dens + pw, end="")
        f = figures(dens)
        for k in ("density", "input_fs", "u1_start_fs", "u2_start_fs"):
            if k not in f:
                raise mp.ParamError(f"the density measurement printed no {k}")
        params = os.path.join(d, "model.params")
        tool(["tools/model_params.py", params, "--without-dist"], "model parameters")
        out = tool(["tools/model_run.py", "density", "--params", params,
                    "--x", repr(f["input_fs"]), "--u1-0", repr(f["u1_start_fs"]),
                    "--u2-0", repr(f["u2_start_fs"]), "--cycles", str(CYCLES),
                    "--seed", str(SEED), "--build", os.path.join(d, "model")], "model")
        m = figures(out)
        if "model_density" not in m:
            raise mp.ParamError("the model printed no model_density")
        # from the counts of ones, so that one decision in 200 reads 1 % exactly
        n_t = round(f["density"] * CYCLES)
        n_m = round(m["model_density"] * CYCLES)
        if abs(n_t - f["density"] * CYCLES) > 1e-3 or abs(n_m - m["model_density"] * CYCLES) > 1e-3:
            raise mp.ParamError("a density is no count of ones over the window")
        diff = 200.0 * abs(n_m - n_t) / CYCLES
        print(f"model_density = {m['model_density']:.6g}")     # fraction of ones
        print(f"model_diff_pct = {diff:.6g}")
    except (mp.ParamError, OSError, ValueError) as e:
        print(f"whole: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
