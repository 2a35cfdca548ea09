#!/usr/bin/env python3
import os
import re
import sys

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "tools"))
import meas  # noqa: E402
import model_params as mp  # noqa: E402
import power_split as ps  # noqa: E402

# the window of `whole`: 200 cycles after 20, from the same stored state
SKIP, CYCLES = 20, 200
TSTOP = "43.5u"
STATE = os.path.join(ROOT, "benches", "whole_ic.inc")


def state_for(layout, folder):
    """The stored state, which names int1's inner nets as its layout does (xhp_gp).

    On int1's schematic those nets are xhp.gp: a copy with the names put back is
    written to the run folder. A copy that renames nothing fails, since ngspice would
    only warn and start those nets at 0 V."""
    if layout:
        return STATE
    with open(STATE) as f:
        text = f.read()
    text, n = re.subn(r"^(\.ic v\(xdut\.xcore\.xint1\.xh[pn])_", r"\1.", text, flags=re.M)
    if n == 0:
        raise mp.ParamError(f"{STATE}: no int1 inner net to rename for the schematic")
    path = os.path.join(folder, "state_schematic.inc")
    with open(path, "w") as f:
        f.write(text)
    return path


def main():
    try:
        d = mp.env("SIGNOFF_DIR")
        with open(mp.env("SIGNOFF_NETLIST")) as f:
            layout = mp.extracted(f.read())
        with open(os.path.join(ROOT, "spice", "sahdsm.spice")) as f:
            instances, meters = ps.metered_core(f.read(), os.path.join(ROOT, "spice"))

        # DECK
        body = (".param xin = 0.25\n.param b0 = 0 b1 = 0 b2 = 0 b3 = 1\n"
                + mp.deck_body("benches/whole_body.sp")
                + f".include {state_for(layout, d)}\n"
                + ps.deck_text(instances, meters, TSTOP))
        mp.run_checked("power_blocks", body, d)

        # SPLIT
        tab = meas.read_wrdata(os.path.join(d, ps.RECORD))
        blocks, total, sources = ps.split(tab, "p1", SKIP, CYCLES)
    except (mp.ParamError, ps.SplitError, meas.MeasError, OSError) as e:
        print(f"power_blocks: {e}", file=sys.stderr)
        return 2
    print(f"# int1 {'extracted' if layout else 'schematic'}")
    for name, w in sorted(blocks.items()):
        meas.emit(f"{name}_uw", w * 1e6)
    meas.emit("sum_uw", total * 1e6)
    meas.emit("power_uw", sources * 1e6)
    return 0


if __name__ == "__main__":
    sys.exit(main())
