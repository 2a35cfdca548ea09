#!/usr/bin/env python3
"""int1_step: the first integrator's full-scale step at the trim code that the part holds."""

import os
import sys

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import meas  # noqa: E402
import model_params as mp  # noqa: E402
import trim  # noqa: E402

UNTRIMMED = 8
TRIM_SOURCES = "vt0 t0 0 0\nvt1 t1 0 0\nvt2 t2 0 0\nvt3 t3 0 {vdd}\n"
EXTREMES = ("vx_min_v", "vx_max_v", "vout_min_v", "vout_max_v")


def step(code, layout, tag):
    bits = [(code >> k) & 1 for k in range(4)]
    sources = "".join(f"vt{k} t{k} 0 {{{bits[k]}*vdd}}\n" for k in range(4))
    body = mp.deck_body("benches/int1_step.sp", subs=((TRIM_SOURCES, sources),), layout=layout)
    folder, figures = mp.run_deck(tag, body, folder=os.path.join(mp.env("SIGNOFF_DIR"), tag))
    tab = meas.read_wrdata(os.path.join(folder, "int1_step.txt"))
    err, over, _ = meas.settle(tab["time"], meas.column(tab, "vd"), meas.column(tab, "p2"))
    for name in EXTREMES:
        mp.need(figures, name, tag)
    return err, over, figures


def main():
    try:
        with open(mp.env("SIGNOFF_NETLIST")) as f:
            layout = mp.extracted(f.read())
        state = trim.STATE.format("tt")
        if not os.path.exists(state):
            raise mp.ParamError(f"the stored state {state} is missing")

        # held code, predicted as the trim predicts it: one run at code 8, 1.8 V, 27 C
        i8 = trim.run(UNTRIMMED, 1.8, 27, "code8_27c", state, trim.SETTLE_NEAR)
        code = meas.trim_code(sum(i8) / 2, trim.INOM_UA)

        err, over, figures = step(code, layout, "held")
        if code == UNTRIMMED:
            err8, over8 = err, over
        else:
            err8, over8, _ = step(UNTRIMMED, layout, "untrimmed")
        meas.emit("code", code)
        meas.emit("i8_ua", sum(i8) / 2)
        for name in EXTREMES:
            meas.emit(name, figures[name])
        meas.emit("settle_err_pct", err)
        meas.emit("overshoot_pct", over)
        meas.emit("untrimmed_settle_err_pct", err8)
        meas.emit("untrimmed_overshoot_pct", over8)
    except (mp.ParamError, meas.MeasError, OSError) as e:
        print(f"int1_step: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
