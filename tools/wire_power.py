#!/usr/bin/env python3
import argparse
import re
import sys

FCLK = 5.12e6
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

# Level of each switched net in the four parts of a cycle (phase 1, gap, phase 2, gap),
# and the block that drives it. The selects follow the decision D of the cycle:
# SELA = P1D.!D + P2D.D, SELB = P1D.D + P2D.!D, so each rises once a cycle either way.
PHASE1 = (1, 0, 0, 0)
PHASE2 = (0, 0, 1, 0)


def complement(levels):
    return tuple(1 - v for v in levels)


def waveforms(decision):
    sela = PHASE2 if decision else PHASE1
    selb = PHASE1 if decision else PHASE2
    return {
        "P1": (PHASE1, "clkgen"), "P1D": (PHASE1, "clkgen"),
        "P1B": (complement(PHASE1), "clkgen"), "P1DB": (complement(PHASE1), "clkgen"),
        "P2": (PHASE2, "clkgen"), "P2D": (PHASE2, "clkgen"),
        "P2B": (complement(PHASE2), "clkgen"), "P2DB": (complement(PHASE2), "clkgen"),
        "SELA": (sela, "dacsel"), "SELAB": (complement(sela), "dacsel"),
        "SELB": (selb, "dacsel"), "SELBB": (complement(selb), "dacsel"),
    }


class WireError(Exception):
    pass


def value(text):
    m = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?\d+)?)([fpnum]?)[fF]?", text)
    if not m:
        raise WireError(f"capacitance {text!r} is not a number")
    return float(m.group(1)) * SUFFIX.get(m.group(2), 1.0)


def body(text, name):
    """The lines of .subckt NAME, without its .subckt and .ends lines."""
    lines = text.splitlines()
    for k, ln in enumerate(lines):
        f = ln.split()
        if len(f) >= 2 and f[0].lower() == ".subckt" and f[1].lower() == name.lower():
            for j in range(k + 1, len(lines)):
                if lines[j].split()[:1] and lines[j].split()[0].lower() == ".ends":
                    return "\n".join(lines[k + 1:j])
            raise WireError(f".subckt {name} has no .ends")
    raise WireError(f"no .subckt {name}")


def capacitors(text):
    """(node, node, farads) of every plain capacitor line (C...) of a netlist."""
    caps = []
    for k, ln in enumerate(text.splitlines(), start=1):
        f = ln.split()
        if f and f[0][0] in "cC":
            if len(f) < 4:
                raise WireError(f"line {k}: a capacitor without two nodes and a value")
            caps.append((f[1], f[2], value(f[3])))
    return caps


def switching_power(caps, vdd, decision_ones=0.5, fclk=FCLK):
    """Mean power (W) that each driving block draws from VDD to switch the given
    capacitors, and the capacitance (F) on its nets.

    A net that rises by vdd charges each capacitor on it by vdd less the other
    node's own step at the same instant, from the supply, and a net that falls
    returns its charge to ground. Every net not in the table is taken as still.
    The two decisions are weighted by decision_ones, the fraction of ones."""
    if not 0.0 <= decision_ones <= 1.0:
        raise WireError(f"fraction of ones {decision_ones} outside 0..1")
    power, cap = {}, {}
    for decision, weight in ((1, decision_ones), (0, 1.0 - decision_ones)):
        nets = waveforms(decision)
        for a, b, c in caps:
            for x, y in ((a, b), (b, a)):
                if x.upper() not in nets:
                    continue
                wx, block = nets[x.upper()]
                wy = nets[y.upper()][0] if y.upper() in nets else None
                if decision:
                    cap[block] = cap.get(block, 0.0) + c
                for k in range(4):
                    step = wx[(k + 1) % 4] - wx[k]
                    if step <= 0:
                        continue
                    other = wy[(k + 1) % 4] - wy[k] if wy else 0
                    energy = vdd * vdd * c * (step - other)
                    power[block] = power.get(block, 0.0) + weight * energy * fclk
    if not power:
        raise WireError("no capacitor on a phase or select line")
    return power, cap


def main(argv=None):
    ap = argparse.ArgumentParser(description="switching power of wiring capacitance")
    ap.add_argument("netlist")
    ap.add_argument("--vdd", type=float, default=1.8)
    ap.add_argument("--ones", type=float, default=0.5, help="fraction of decisions that are 1")
    ap.add_argument("--subckt", default="sahdsm_int1")
    a = ap.parse_args(argv)
    try:
        with open(a.netlist) as f:
            caps = capacitors(body(f.read(), a.subckt))
        power, cap = switching_power(caps, a.vdd, a.ones)
    except (WireError, OSError) as e:
        print(f"wire_power: {e}", file=sys.stderr)
        return 2
    for block in sorted(power):
        print(f"{block}_wire_ff = {cap[block] * 1e15:.6g}")
        print(f"{block}_wire_uw = {power[block] * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
