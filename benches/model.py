#!/usr/bin/env python3
"""model: the real-number model at one corner, fed by that corner's blocks (command bench).

1. tools/model_params.py writes the parameter file from short runs of its own, made
   here through the sign-off's header and netlist (int1 extracted): int1's gain curve,
   its settling, its noise (ESTIMATES from .noise), int2's gain, settling and noise,
   the comparator's offset and hysteresis, and int1's static distortion at its input
   through the 1 kohm sources (d1_x2, d1_x3).
2. tools/model_run.py model runs model/sahdsm_model.sv in Icarus with that file and
   the 8 fixed seeds 1 to 8, every record in one simulator call: a coherent 1 kHz tone
   at -6 dBFS (sndr) and the amplitude sweep of the dynamic range (dr) for each seed;
   tools/sndr.py and model/README.md define both.
Prints sndr_db and dr_db, each the least over the seeds, with their mean and spread
(largest less least) beside, and the parameter file's main figures for the record.
Exits non-zero when any run fails.
"""

import os
import subprocess
import sys

SEEDS = "1-8"
SHOWN = ("a1", "s1_err", "n1_white_v", "n1_flicker_v2", "g2_gain_db", "cmp_offset_v",
         "d1_x2", "d1_x3")


def main():
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        print("model: SIGNOFF_DIR is not set (run under signoff)", file=sys.stderr)
        return 2
    params = os.path.join(d, "model.params")
    r = subprocess.run([sys.executable, "tools/model_params.py", params])
    if r.returncode != 0:
        return 2
    r = subprocess.run([sys.executable, "tools/model_run.py", "model", "--params", params,
                        "--seeds", SEEDS, "--build", os.path.join(d, "model")],
                       capture_output=True, text=True)
    sys.stderr.write(r.stderr)
    if r.returncode != 0:
        sys.stdout.write(r.stdout)
        return 2
    sys.stdout.write(r.stdout)
    with open(params) as f:
        for ln in f:
            p = ln.split()
            if len(p) == 2 and p[0] in SHOWN:
                print(f"param_{p[0]} = {p[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
