#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist into one instance each.

    python3 tools/merge_fingers.py IN.spice OUT.spice

IN is the flat netlist that `signoff extract` writes for a drawn cell (Magic's
extraction, capacitance only, every finger of a multi-finger transistor its own
device). OUT holds the same circuit with each group of parallel fingers written as
one instance: same model, gate, bulk, w and l, the same two diffusion nets in either
order. The group becomes `m = N mult = N`: m multiplies the current and every charge
of the device N times; mult is the kit's own parameter that scales each mismatch
draw by 1/sqrt(N), so that one draw stands for N fingers' independent draws (their
sum's spread is the same). ad, as, pd and ps become the group's mean a finger, taken
on the group's own drain and source side, so that the junction areas and perimeters
add up to the fingers' total. Capacitors, MIM units and every other line pass
unchanged. A device line that cannot be read fails; so does an input with no
transistor.

The cost of a transient grows with the number of transistor instances, and this
netlist is what every bench simulates (signoff/sahdsm.toml, key `extracted`), which
matches it against the schematic as it matches Magic's own.
"""

import re
import sys

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$", re.I)
AREA = ("ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def join_continuations(lines):
    out = []
    for ln in lines:
        if ln.startswith("+") and out:
            out[-1] += " " + ln[1:].strip()
        else:
            out.append(ln)
    return out


def parse_mos(line):
    """(name, d, g, s, b, model, params) of a transistor line, None for any other."""
    t = line.split()
    if len(t) < 6 or t[0][0] not in "Xx" or not MOS.match(t[5]):
        return None
    params = {}
    for kv in t[6:]:
        if "=" not in kv:
            raise MergeError(f"unreadable parameter {kv!r} in: {line}")
        k, v = kv.split("=", 1)
        try:
            params[k.lower()] = float(v)
        except ValueError:
            raise MergeError(f"unreadable value {kv!r} in: {line}") from None
    for k in ("w", "l"):
        if k not in params:
            raise MergeError(f"no {k} in: {line}")
    return t[0], t[1], t[2], t[3], t[4], t[5], params


def fmt(v):
    return f"{v:.6g}"


def merge_body(lines):
    """Merge the transistors among lines (one subcircuit's body); returns
    (lines out, fingers in, instances out)."""
    groups, order, other = {}, [], []
    n_in = 0
    for ln in lines:
        dev = parse_mos(ln)
        if dev is None:
            other.append(ln)
            continue
        name, d, g, s, b, model, p = dev
        n_in += 1
        m = p.get("m", 1.0)
        if m != int(m) or m < 1:
            raise MergeError(f"{name}: m = {m:g} is no whole count")
        extra = tuple(sorted((k, v) for k, v in p.items()
                             if k not in AREA and k not in ("m", "mult")))
        key = (model.lower(), g, b, frozenset((d, s)), extra)
        if key not in groups:
            groups[key] = {"name": name, "d": d, "s": s, "g": g, "b": b, "model": model,
                           "p": dict(extra), "n": 0,
                           "sum": dict.fromkeys(AREA, 0.0)}
            order.append(key)
        grp = groups[key]
        same = d == grp["d"]
        # the finger's drain is the group's drain, or its source when written the other way
        ad, as_ = (p.get("ad", 0.0), p.get("as", 0.0)) if same else (p.get("as", 0.0), p.get("ad", 0.0))
        pd, ps = (p.get("pd", 0.0), p.get("ps", 0.0)) if same else (p.get("ps", 0.0), p.get("pd", 0.0))
        for k, v in zip(AREA, (ad, as_, pd, ps)):
            grp["sum"][k] += v * m
        grp["n"] += int(m)
    out = list(other)
    ends = next((i for i, ln in enumerate(out) if ln.lower().startswith(".ends")), len(out))
    merged = []
    for key in order:
        grp = groups[key]
        n = grp["n"]
        sizes = " ".join(f"{k}={fmt(grp['sum'][k] / n)}" for k in AREA)
        rest = " ".join(f"{k}={fmt(v)}" for k, v in grp["p"].items())
        mult = f" m={n} mult={n}" if n > 1 else ""
        merged.append(f"{grp['name']} {grp['d']} {grp['g']} {grp['s']} {grp['b']} "
                      f"{grp['model']} {sizes} {rest}{mult}")
    return out[:ends] + merged + out[ends:], n_in, len(order)


def merge(text):
    lines = join_continuations(text.splitlines())
    out, body, n_in, n_out, inside = [], [], 0, 0, False
    for ln in lines:
        low = ln.strip().lower()
        if low.startswith(".subckt"):
            inside, body = True, [ln]
        elif inside:
            body.append(ln)
            if low.startswith(".ends"):
                b, i, o = merge_body(body)
                out.extend(b)
                n_in, n_out, inside = n_in + i, n_out + o, False
        else:
            if parse_mos(ln):
                raise MergeError(f"a transistor outside any subcircuit: {ln}")
            out.append(ln)
    if inside:
        raise MergeError("a .subckt has no .ends")
    if n_in == 0:
        raise MergeError("no transistor in the netlist")
    return "\n".join(out) + "\n", n_in, n_out


def main(argv):
    if len(argv) != 3:
        print(__doc__.splitlines()[2].strip(), file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as f:
            text, n_in, n_out = merge(f.read())
    except (MergeError, OSError) as e:
        print(f"merge_fingers: {e}", file=sys.stderr)
        return 2
    head = (f"* GENERATED by tools/merge_fingers.py from {argv[1]}: {n_in} transistor fingers "
            f"written as {n_out} instances (m = mult = fingers)\n")
    with open(argv[2], "w") as f:
        f.write(head + text)
    print(f"merge_fingers: {n_in} fingers -> {n_out} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
