#!/usr/bin/env python3
import os
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "tools"))
import dc_transfer as dc  # noqa: E402
import meas  # noqa: E402
import model_params as mp  # noqa: E402
import model_run  # noqa: E402

INPUTS = ((-0.5, "m050"), (0.0, "000"), (0.5, "p050"))
SKIP, CYCLES = 20, 200          # the window of `whole`
SEED = 1

# The model's figure is its plain density over a long record: its window term is
# at most about 1.4 / (a1 N) = 2e-5 FS, far below the transistors' 200-cycle figure.
MODEL_DROP = 1024
MODEL_CYCLES = 262144


def transistor_point(x, tag, layout, folder):
    """One `whole` run at a DC input of x FS; returns (x as the run saw it, estimate)."""
    d = os.path.join(folder, f"x_{tag}")
    body = mp.deck_body("benches/whole.sp", subs=(
        (".param xin = 0.25\n", f".param xin = {x}\n"),), layout=layout)
    mp.run_checked("whole", body, d)
    x_run, est, density = dc.record_point(meas.read_wrdata(os.path.join(d, "whole.txt")),
                                          SKIP, CYCLES)
    meas.emit(f"density_{tag}", density)
    meas.emit(f"corrected_{tag}_fs", est)
    return x_run, est


def model_point(model, x, tag):
    bits = model.run("dc", x, MODEL_DROP + MODEL_CYCLES)
    est = 2.0 * float(np.mean(bits[MODEL_DROP:] > 0)) - 1.0
    meas.emit(f"model_{tag}_fs", est)
    return x, est


def main():
    try:
        d = mp.env("SIGNOFF_DIR")
        with open(mp.env("SIGNOFF_NETLIST")) as f:
            layout = mp.extracted(f.read())
        print(f"# int1 {'extracted' if layout else 'schematic'}")

        # TRANSISTORS
        points = [transistor_point(x, tag, layout, d) for x, tag in INPUTS]
        gain, offset, residual = dc.fit(points)
        meas.emit("gain_err_pct", gain)
        meas.emit("offset_pct", offset)
        meas.emit("residual_pct", residual)

        # MODEL
        params = os.path.join(d, "model.params")
        mp_run = mp.main(["model_params.py", params])
        if mp_run != 0:
            raise mp.ParamError("the model's parameter runs failed")
        model = model_run.Model(params, SEED, os.path.join(d, "model"))
        gain, offset, residual = dc.fit([model_point(model, x, tag) for x, tag in INPUTS])
        meas.emit("model_gain_err_pct", gain)
        meas.emit("model_offset_pct", offset)
        meas.emit("model_residual_pct", residual)
    except (mp.ParamError, meas.MeasError, model_run.RunError, OSError, ValueError) as e:
        print(f"dc_gain: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
