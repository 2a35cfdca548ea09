#!/usr/bin/env python3
"""Extracted wiring capacitance of chosen nets against the schematic's estimates.

    python3 tools/wiring.py layout/wire_estimates.csv build/extracted [--block int2]

For each net of the estimates file (block, net, estimate in fF), the wiring capacitance
that Magic extracted on that net in build/extracted/sahdsm_BLOCK.spice: every `Cw` line
with the net on either side (to ground and coupling alike), less the plate overlap that
Magic adds between the two plates of a MIM capacitor. Prints a Markdown table with the
ratio of drawn to estimated, and exits 1 when a net is found in no wiring line.
"""

import argparse
import csv
import os
import re
import sys

WIRE = re.compile(r"^(C\S*)\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)\s*$")
MIM = re.compile(r"^X\S*\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\b", re.I)


class WiringError(Exception):
    pass


def net_caps(lines):
    """{net: farads} over the wiring capacitors, plate overlap of MIM pairs left out,
    and the overlap's total."""
    plates = set()
    for ln in lines:
        m = MIM.match(ln)
        if m and m.group(1) != m.group(2):
            plates.add(frozenset((m.group(1).lower(), m.group(2).lower())))
    caps, overlap = {}, 0.0
    for ln in lines:
        m = WIRE.match(ln)
        if not m:
            if ln.startswith("C"):
                raise WiringError(f"unparsed capacitor line: {ln.strip()}")
            continue
        a, b, c = m.group(2).lower(), m.group(3).lower(), float(m.group(4))
        if frozenset((a, b)) in plates:
            overlap += c
            continue
        for n in {a, b}:
            caps[n] = caps.get(n, 0.0) + c
    return caps, overlap


def read_estimates(path):
    rows = []
    with open(path) as f:
        for row in csv.reader(ln for ln in f if not ln.startswith("#")):
            if not row:
                continue
            if len(row) != 3:
                raise WiringError(f"{path}: a row is not block,net,fF: {row}")
            rows.append((row[0].strip(), row[1].strip(), float(row[2])))
    if not rows:
        raise WiringError(f"{path}: no estimates")
    return rows


def table(rows, folder):
    out = ["| block | net | estimate fF | extracted fF | ratio |", "|---|---|---|---|---|"]
    cache = {}
    for block, net, est in rows:
        if block not in cache:
            path = os.path.join(folder, f"sahdsm_{block}.spice")
            with open(path) as f:
                cache[block] = net_caps(f.read().splitlines())[0]
        caps = cache[block]
        if net.lower() not in caps:
            raise WiringError(f"{block}: net {net} is in no wiring line of the extraction")
        fF = caps[net.lower()] * 1e15
        out.append(f"| {block} | {net} | {est:g} | {fF:.1f} | {fF / est:.1f} |")
    return "\n".join(out)


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("estimates")
    ap.add_argument("folder", help="the folder of the extracted netlists (build/extracted)")
    ap.add_argument("--block", help="one block only")
    a = ap.parse_args(argv)
    try:
        rows = [r for r in read_estimates(a.estimates) if a.block in (None, r[0])]
        print(table(rows, a.folder))
    except (WiringError, OSError, ValueError) as e:
        print(f"wiring: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
