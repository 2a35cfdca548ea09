#!/usr/bin/env python3
"""Split int1's extracted settling penalty by net group (review run, outside CI)."""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import model_params as mp  # noqa: E402

TRIM_SOURCES = "vt0 t0 0 0\nvt1 t1 0 0\nvt2 t2 0 0\nvt3 t3 0 {vdd}\n"

# net groups, in the order they are added
GROUPS = ("mim", "x", "out", "gates", "top", "rest")
LABELS = {
    "mim": "MIM plate overlap",
    "x": "summing nodes X",
    "out": "outputs",
    "gates": "stored gates and bias plates",
    "top": "top plates T",
    "rest": "the rest",
}
GATE_NETS = {"gp", "gn", "pga", "pgb", "nga", "ngb", "pxa", "pxb", "nxa", "nxb"}
CORNERS = {
    "ss_cold": '[[corner]]\nname = "ss_cold"\nprocess = "ss"\nvdd = 1.7\ntemp = -40\n'
               'res = "high"\ncap = "high"\nparams = {vref = 0.9}\n',
    "tt": '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\nparams = {vref = 0.9}\n',
}
WIRE = re.compile(r"^(C\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
MIM = re.compile(r"^X\S*\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\b")


def half_net(net):
    m = re.match(r"^xh[pn]_(\w+)$", net)
    return m.group(1) if m else None


def classify(a, b, plates):
    """Group of a wiring capacitor between nets a and b."""
    if frozenset((a, b)) in plates:
        return "mim"
    nets = (a, b)
    if any(n in ("xp", "xn") for n in nets):
        return "x"
    if any(n in ("OUTP", "OUTN") for n in nets):
        return "out"
    if any(half_net(n) in GATE_NETS for n in nets):
        return "gates"
    if any(half_net(n) == "t" for n in nets):
        return "top"
    return "rest"


def split(lines):
    """(device lines, {group: [wiring lines]}, {group: total F}) of an extracted netlist."""
    plates = set()
    for ln in lines:
        m = MIM.match(ln)
        if m and m.group(1) != m.group(2):
            plates.add(frozenset((m.group(1), m.group(2))))
    devices, wires, totals = [], {g: [] for g in GROUPS}, {g: 0.0 for g in GROUPS}
    for ln in lines:
        m = WIRE.match(ln)
        if m:
            g = classify(m.group(2), m.group(3), plates)
            wires[g].append(ln)
            totals[g] += float(m.group(4))
        else:
            devices.append(ln)
    if not plates:
        raise SystemExit("settle_split: no MIM capacitor in the netlist")
    return devices, wires, totals


def variants(devices, wires):
    """Netlists with the groups added one by one: none, then each in GROUPS order."""
    body = [ln for ln in devices if not ln.lower().startswith(".ends")]
    ends = [ln for ln in devices if ln.lower().startswith(".ends")]
    if len(ends) != 1:
        raise SystemExit("settle_split: the netlist is not one subcircuit")
    added = []
    yield "devices", body + ends
    for g in GROUPS:
        added += wires[g]
        yield g, body + added + ends


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--netlist", default="build/extracted/sahdsm_int1_merged.spice")
    ap.add_argument("--corner", default="ss_cold", choices=sorted(CORNERS))
    ap.add_argument("--temp", default="85")
    ap.add_argument("--code", type=int, required=True)
    ap.add_argument("--out", default="build/settle_split")
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args()

    with open(os.path.join(ROOT, a.netlist)) as f:
        devices, wires, totals = split(f.read().splitlines())
    out = os.path.join(ROOT, a.out)
    os.makedirs(out, exist_ok=True)

    bits = [(a.code >> k) & 1 for k in range(4)]
    sources = "".join(f"vt{k} t{k} 0 {{{bits[k]}*vdd}}\n" for k in range(4))
    for flat in (False, True):
        body = mp.deck_body("benches/int1_step.sp", subs=((TRIM_SOURCES, sources),), layout=flat)
        with open(os.path.join(out, f"step_{'flat' if flat else 'schematic'}.sp"), "w") as f:
            f.write(f"* int1_step at code {a.code}\n{body}.end\n")

    rows = [("schematic", None)] + list(variants(devices, wires))

    cells = ("sahdsm_clkgen", "sahdsm_bias", "sahdsm_int1", "sahdsm_int2", "sahdsm_comp",
             "sahdsm_dacsel")

    def run(row):
        # each variant is int1's schematic in a folder of its own beside the other blocks'
        name, lines = row
        folder = os.path.join(out, name)
        os.makedirs(folder, exist_ok=True)
        for cell in cells:
            with open(os.path.join(ROOT, "spice", f"{cell}.spice")) as f:
                text = f.read()
            if cell == "sahdsm_int1" and lines is not None:
                text = "\n".join(lines) + "\n"
            with open(os.path.join(folder, f"{cell}.spice"), "w") as f:
                f.write(text)
        step = "step_schematic.sp" if lines is None else "step_flat.sp"
        config = os.path.join(out, f"{name}.toml")
        with open(config, "w") as f:
            f.write(f'kind = "models"\nkit = "sky130"\n\n[models]\nno_liberty = "review run"\n\n'
                    f'[library]\ncells = {list(cells)!r}\n'.replace("'", '"')
                    + f'schematic = "{os.path.relpath(folder, ROOT)}/{{cell}}.spice"\n\n'
                    + CORNERS[a.corner] + '\n[[bench]]\nname = "split_step"\n'
                    f'deck = "{os.path.relpath(os.path.join(out, step), ROOT)}"\n'
                    'post = "python3 tools/meas.py settle $SIGNOFF_DIR/int1_step.txt '
                    '--signal vd --clock p2"\n')
        r = subprocess.run(["signoff", "sim", os.path.relpath(config, ROOT), "split_step",
                            "--corner", a.corner, "--at", f"temp={a.temp}",
                            "--out", os.path.relpath(os.path.join(out, f"run_{name}"), ROOT)],
                           cwd=ROOT, capture_output=True, text=True)
        m = re.search(r"settle_err_pct=([-+0-9.eE]+)", r.stdout)
        if r.returncode != 0 or not m:
            raise SystemExit(f"settle_split: run {name} failed:\n{r.stdout[-2000:]}{r.stderr[-2000:]}")
        return float(m.group(1))

    with concurrent.futures.ThreadPoolExecutor(max_workers=a.jobs) as pool:
        errors = list(pool.map(run, rows))

    print(f"| netlist | added (fF) | settle_err_pct at {a.corner}, {a.temp} C, code {a.code} |")
    print("|---|---|---|")
    for (name, _), err in zip(rows, errors):
        added = "" if name in ("schematic", "devices") else f"{totals[name] * 1e15:.0f}"
        label = {"schematic": "schematic", "devices": "extracted devices, no wiring"}.get(
            name, f"+ {LABELS.get(name, name)}")
        print(f"| {label} | {added} | {err:.4g} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
