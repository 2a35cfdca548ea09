#!/usr/bin/env python3
"""Generate benches/whole_ic.inc, the initial state of the `whole` bench.

Runs benches/whole_ic_gen.sp (the `whole` circuit from zero charge for 400
clock cycles at the typical corner) through `signoff sim` as a simulator, reads
every node voltage at the run's last point from its ASCII raw file, and writes
one `.ic` line per node of the modulator and of the bench's resistor-fed
nodes. Internal device nodes (names with '#') are left out.

The nodes driven straight by a source (VDD, the reference, the inputs, the
clock and trim bits of benches/whole_body.sp) get an `.ic` too, written as the
source's own expression, so that they hold the including deck's supply, input
and code. Without them a run with `uic` takes every such node as 0 V when it
sets the capacitors' initial voltages: each capacitor to VDD (decoupling, PMOS
junctions and gates) then starts with VDD too little across it, and the first
time point puts VBP at 2.5 V and turns int1's inverters off for about 20
cycles (doc/design-notes.md).

    python3 tools/whole_ic.py            # runs the generator deck (about 17 min of one core)
    python3 tools/whole_ic.py --raw FILE # only converts an existing raw file
    python3 tools/whole_ic.py --xin 0 --corner ss_cold --layout \
        --out benches/trim_ic_ss_cold.inc
                                         # the same at another DC input and corner, with
                                         # the drawn blocks extracted: the `trim`
                                         # bench's state at that corner

With --xin, the deck run is a copy of benches/whole_ic_gen.sp in build/dev/ whose
`.param xin` line holds that input; nothing else of it changes. With --layout, the
run simulates every drawn block's extracted layout (the [[cell]] entries of
signoff/sahdsm.toml, from `make extracted`), as every bench of that configuration does,
and the nets inside them keep the extracted netlists' names.

The output file says that it is generated, by this program, from which run.
"""

import argparse
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "benches", "whole_ic.inc")
GEN_DECK = os.path.join("benches", "whole_ic_gen.sp")
XIN_LINE = ".param xin = 0.25\n"
BENCH_NODES = {"vref", "inp", "inn", "clk", "bs"}
TCLK = 195.3125e-9
# the sources of benches/whole_body.sp, node: the source's value (keep in step with it);
# the clock source is low at t = 0 and rises at 5 ns
SOURCE_NODES = {
    "vdd": "{vdd}",
    "vrefs": "{vref}",
    "inps": "{0.9 + xin*vref/2}",
    "inns": "{0.9 - xin*vref/2}",
    "clks": "0",
    "t0": "{b0*vdd}",
    "t1": "{b1*vdd}",
    "t2": "{b2*vdd}",
    "t3": "{b3*vdd}",
}


def read_raw(path):
    """Names and the points (one row each) of an ngspice ASCII raw file."""
    with open(path) as f:
        lines = f.read().splitlines()
    try:
        nvar = next(int(ln.split(":")[1]) for ln in lines if ln.startswith("No. Variables:"))
        iv = lines.index("Variables:")
        ival = lines.index("Values:")
    except (StopIteration, ValueError):
        raise SystemExit(f"whole_ic: {path} is not an ASCII raw file")
    names = []
    for ln in lines[iv + 1: iv + 1 + nvar]:
        fields = ln.split()
        if len(fields) < 3:
            raise SystemExit(f"whole_ic: bad variable line {ln!r}")
        names.append(fields[1])
    values = [ln.split()[-1] for ln in lines[ival + 1:] if ln.strip()]
    if len(values) < nvar or len(values) % nvar:
        raise SystemExit(f"whole_ic: {len(values)} values for {nvar} variables")
    pts = np.array([float(v) for v in values]).reshape(-1, nvar)
    return names, pts


def node_of(name):
    n = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
    if "#" in n or n == "time" or n.startswith("i("):
        return None
    if n.startswith("xdut.") or n in BENCH_NODES:
        return n
    return None


# the integrators are drawn: on an extracted netlist, which is flat, a net of a sub-instance
# of the schematic (xint1.xhp.gp) is named with an underscore (xint1.xhp_gp, `signoff help
# drawn`); the other blocks have no sub-instance with nets of its own
EXTRACTED_CELLS = ("xdut.xcore.xint1.", "xdut.xcore.xint2.")
# the schematic's sub-instances of an integrator (its two halves), whose nets a run of the
# extracted layout names xhp_gp where the schematic has xhp.gp
HALVES = ("xhp", "xhn")


def aliases(node, names="both", layout=False):
    """The names under which the node's `.ic` is written. Below a sub-instance of an
    extracted cell: with names="both", the schematic's name and the extracted
    netlist's flattened one, so that one stored state serves both (ngspice warns of
    the other's names and ignores them: fine for a command bench such as `trim`);
    with names="extracted", the flattened one alone, for a deck that signoff runs,
    where any such warning voids the run (`whole`). A node of a run on the extracted
    layout (layout=True) already has the flattened name; with names="both" the
    schematic's name of a net inside a half is added."""
    for top in EXTRACTED_CELLS:
        if layout:
            rest = node[len(top):] if node.startswith(top) else ""
            for h in HALVES:
                if names == "both" and rest.startswith(h + "_"):
                    return [node, top + h + "." + rest[len(h) + 1:]]
            return [node]
        if node.startswith(top) and "." in node[len(top):]:
            flat = top + node[len(top):].replace(".", "_")
            return [node, flat] if names == "both" else [flat]
    return [node]


def drawn_cells():
    """The [[cell]] tables of signoff/sahdsm.toml (every drawn block, its layout and the
    netlist simulated), for a generator run on the extracted layouts."""
    import tomllib
    with open(os.path.join(ROOT, "signoff", "sahdsm.toml"), "rb") as f:
        cells = tomllib.load(f).get("cell", [])
    if not cells:
        raise SystemExit("whole_ic: signoff/sahdsm.toml has no [[cell]]: nothing is drawn")
    text = ""
    for c in cells:
        for key in ("layout", "extracted"):
            if key in c and not os.path.exists(os.path.join(ROOT, c[key])):
                raise SystemExit(f"whole_ic: {c[key]} is missing (make extracted)")
        text += "[[cell]]\n" + "".join(f'{k} = "{v}"\n' for k, v in c.items())
    return text


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--raw", help="convert this raw file instead of running the deck")
    ap.add_argument("--xin", type=float, default=0.25,
                    help="DC input of the generator run, in FS (default 0.25, as in `whole`)")
    ap.add_argument("--out", default=OUT, help="the file written (default benches/whole_ic.inc)")
    ap.add_argument("--names", choices=("extracted", "both"), default="extracted",
                    help="names of the nets inside the integrators' halves: the extracted layout's "
                         "(default, for the `whole` deck) or both it and the schematic's "
                         "(for the `trim` command bench)")
    ap.add_argument("--corner", default="tt", help="corner of the generator run (default tt)")
    ap.add_argument("--layout", action="store_true",
                    help="simulate the drawn blocks' extracted layouts (nets keep the extracted names)")
    args = ap.parse_args()
    out = os.path.abspath(args.out)
    raw = args.raw
    deck = GEN_DECK
    if args.xin != 0.25:
        with open(os.path.join(ROOT, GEN_DECK)) as f:
            text = f.read()
        if text.count(XIN_LINE) != 1:
            raise SystemExit(f"whole_ic: {GEN_DECK} has no single line {XIN_LINE.strip()!r}")
        deck = os.path.join("build", "dev", f"whole_ic_gen_x{args.xin:g}.sp")
        os.makedirs(os.path.join(ROOT, "build", "dev"), exist_ok=True)
        with open(os.path.join(ROOT, deck), "w") as f:
            f.write(text.replace(XIN_LINE, f".param xin = {args.xin:g}\n"))
    tag = f"x{args.xin:g}_{args.corner}" + ("_layout" if args.layout else "")
    config = os.path.join("build", "dev", f"whole_ic_{tag}.toml")
    out_dir = os.path.join("build", "signoff", f"whole_ic_{tag}")
    if raw is None:
        os.makedirs(os.path.join(ROOT, "build", "dev"), exist_ok=True)
        with open(os.path.join(ROOT, config), "w") as f:
            f.write('include = "signoff/sahdsm.limits.toml"\n'
                    '[library]\n'
                    'cells = ["sahdsm_clkgen", "sahdsm_bias", "sahdsm_int1", '
                    '"sahdsm_int2", "sahdsm_comp", "sahdsm_dacsel"]\n'
                    'schematic = "spice/{cell}.spice"\n')
            if args.layout:
                f.write(drawn_cells())
            f.write('[[bench]]\nname = "whole_ic_gen"\n'
                    f'deck = "{deck}"\nminutes = 90\n')
        rc = subprocess.run(["signoff", "sim", config, "whole_ic_gen", "--corner", args.corner,
                             "--out", out_dir], cwd=ROOT).returncode
        raw = os.path.join(ROOT, out_dir, "spec", "whole_ic_gen", args.corner, "whole_state.raw")
        if not os.path.exists(raw):
            raise SystemExit(f"whole_ic: the generator run wrote no {raw} (signoff sim rc {rc})")
    names, pts = read_raw(raw)
    vals = list(pts[-1])
    t_end = vals[names.index("time")]
    have = {node_of(a) or a for a in names} | {a[2:-1] for a in names if a.startswith("v(")}
    missing = [n for n in SOURCE_NODES if n not in have]
    if missing:
        raise SystemExit(f"whole_ic: source nodes {missing} are not in {raw}: "
                         "SOURCE_NODES no longer matches benches/whole_body.sp")
    rows = sorted((n, v) for n, v in ((node_of(a), b) for a, b in zip(names, vals)) if n)
    if len(rows) < 50:
        raise SystemExit(f"whole_ic: only {len(rows)} nodes found in {raw}")
    with open(out, "w") as f:
        f.write(f"* {os.path.basename(out)}: GENERATED by tools/whole_ic.py; do not edit by hand.\n")
        f.write(f"* Initial state at a DC input of {args.xin:g} FS: every node voltage of the modulator at\n")
        f.write(f"* t = {t_end*1e6:.4f} us ({t_end/TCLK:.0f} clock cycles, CLK low, phase 2) of the run\n")
        if args.layout:
            f.write(f"* {GEN_DECK} (xin = {args.xin:g}) at {args.corner} from zero charge, every drawn\n"
                    "* block as its extracted layout (the [[cell]] entries of signoff/sahdsm.toml).\n")
        else:
            f.write(f"* {GEN_DECK} (xin = {args.xin:g}) at {args.corner} from zero charge, every block on its\n"
                    "* schematic (int1 too, not its extracted layout).\n")
        f.write("* Regenerate after a circuit change that moves the stored bias.\n")
        f.write("* The source-driven nodes first, at their sources' values (tools/whole_ic.py says why).\n")
        for n, expr in SOURCE_NODES.items():
            f.write(f".ic v({n})={expr}\n")
        if args.layout and args.names == "extracted":
            f.write("* Nets inside the integrators' halves as the extracted layouts name them (xhp_gp):\n"
                    "* a run on the schematics (--schematic) misses them.\n")
        elif args.names == "both":
            f.write("* Nets inside the integrators' halves twice: as on the schematics and as on the\n"
                    "* extracted layouts (tools/whole_ic.py, aliases).\n")
        else:
            f.write("* Nets inside the integrators' halves as the extracted layouts name them (xhp_gp):\n"
                    "* a run on the schematics (--schematic) misses them (tools/whole_ic.py, aliases).\n")
        for n, v in rows:
            for a in aliases(n, args.names, args.layout):
                f.write(f".ic v({a})={v:.6g}\n")
    print(f"whole_ic: {len(rows)} nodes written to {os.path.relpath(out, ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
