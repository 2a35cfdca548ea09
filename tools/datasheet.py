#!/usr/bin/env python3
"""Generate doc/datasheet.md from a sign-off run, and the datasheet's plots.

    python3 tools/datasheet.py md --run "CI run of <commit>, <date>"
        [--out-dir build/signoff] [--budget FILE] [--power-blocks DIR]
        [--template doc/datasheet.in.md] [--output doc/datasheet.md] [--pending FILE]
    python3 tools/datasheet.py plots --run "CI run of <commit>, <date>"
        [--out-dir build/signoff] [--params FILE --corner NAME [--params-note TEXT]]

`md` fills the template (hand-written text with @@NAME@@ marks) from:
  OUT/sahdsm/spec/values.csv, OUT/BLOCK/spec/values.csv every row's figure at each
      corner or sample (the sign-off's own table for datasheets), BLOCK each drawn block
  OUT/sahdsm/report.json, OUT/BLOCK/report.json         the sign-off's verdict on each
      row, its stretch notes, its planted faults and each block's area
  OUT/*/spec/BENCH/CORNER/cells.spice                    what each run simulated: which
      blocks were extracted by Magic, the others on their schematics
  OUT/sahdsm/spec/model/CORNER/*.log, .../flow/tt/*.log  the model's parameter figures
      and the decimator flow's figures beside the rows (`name = number` lines)
  signoff/sahdsm.limits.toml, signoff/BLOCK.toml        the rows (limits, units, stretch)
  signoff/pending (or --pending FILE)                    why a row is open
  --budget FILE      the table that tools/error_budget.py wrote (--out)
  --power-blocks DIR the `power_blocks` run with int1 extracted (signoff sim's out folder),
      --power-blocks-schematic DIR the same bench on the schematics
  --dc-gain DIR      the `dc_gain` run (signoff sim's out folder)
  doc/plots/datasheet_plots.txt                         the plots' captions (`plots`)
A figure that is not in the run is printed as "not in this run"; none is made up. A
file that is given but cannot be read, or holds a line that cannot be parsed, stops the
program with status 2 and writes nothing.

`plots` writes doc/plots/ds_spectrum.png (the model's output spectrum at -6 dBFS at
the corner of the lowest sndr figure in the run, from that corner's parameter file),
ds_sndr_level.png (the model's SNDR against level with that file, -100 to 0 dBFS),
ds_int1_step.png (int1's full-scale step from int1_step's record at each corner), and
doc/plots/datasheet_plots.txt, the captions naming the run. The layout plots,
doc/plots/BLOCK_layout.png, are `make layout-plot`'s.
"""

import argparse
import csv
import glob
import json
import math
import os
import re
import sys
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

CORNERS = ("tt", "ss_cold", "ff_hot")
NOT_IN_RUN = "not in this run"
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
PLOTS = ("ds_spectrum", "ds_sndr_level", "ds_int1_step")
# the drawn blocks, each with its own configuration signoff/BLOCK.toml
BLOCKS = ("int1", "int2", "comp", "clkgen", "dacsel", "bias")
FIVE_AREA_BUDGET_UM2 = 0.1e6   # the five blocks beside int1 (architecture, section 9.1)
CAPTIONS = os.path.join("doc", "plots", "datasheet_plots.txt")
STEP_TEMP = 85          # the hot end, where int1 settles slowest


class DatasheetError(Exception):
    """A datasheet that cannot be made from what was given."""


# ---------------------------------------------------------------- reading

def read_rows(config_paths):
    """Every [[spec]] row of the given configurations, with its configuration's name."""
    rows = []
    for path in config_paths:
        try:
            with open(path, "rb") as f:
                data = tomllib.load(f)
        except (OSError, tomllib.TOMLDecodeError) as exc:
            raise DatasheetError(f"cannot read {path}: {exc}") from exc
        config = os.path.basename(path).split(".")[0]
        for s in data.get("spec", []):
            if "name" not in s or "figure" not in s:
                raise DatasheetError(f"{path}: a [[spec]] without name or figure")
            rows.append({"config": config, "name": s["name"], "figure": s["figure"],
                         "min": s.get("min"), "max": s.get("max"), "unit": s.get("unit", ""),
                         "stretch": bool(s.get("stretch", False)),
                         "corners": s.get("corners"), "samples": s.get("samples"),
                         "about": s.get("about", "")})
    return rows


def read_values(path):
    """values.csv: row -> list of (where, value, unit, netlist). Missing file: None."""
    if not os.path.exists(path):
        return None
    out = {}
    with open(path, newline="") as f:
        lines = list(csv.reader(f))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: not the sign-off's values table (header {lines[:1]})")
    for i, rec in enumerate(lines[1:], 2):
        if not rec:
            continue
        if len(rec) != 5:
            raise DatasheetError(f"{path} line {i}: {len(rec)} fields, not 5")
        try:
            v = float(rec[2])
        except ValueError:
            raise DatasheetError(f"{path} line {i}: value {rec[2]!r} is not a number") from None
        out.setdefault(rec[0], []).append((rec[1], v, rec[3], rec[4]))
    return out


def read_report(path):
    """report.json: verdict, spec items by row, stretch notes by row, faults. None if absent."""
    if not os.path.exists(path):
        return None
    try:
        with open(path) as f:
            d = json.load(f)
        spec = d["checks"]["spec"]
        items = {it["name"]: it for it in spec.get("items", [])}
        stretch = {}
        for note in spec.get("notes", []):
            m = re.match(r"stretch row (\S+), ([^:]+):", note)
            if m:
                stretch[m.group(1)] = m.group(2)
        faults = d["checks"].get("faults", {}).get("items", [])
        return {"verdict": d["verdict"], "items": items, "stretch": stretch, "faults": faults,
                "figures": d.get("figures", {})}
    except (OSError, ValueError, KeyError, TypeError) as exc:
        raise DatasheetError(f"cannot read the sign-off report {path}: {exc}") from exc


def read_pending(path):
    """signoff/pending: key -> reason."""
    out = {}
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as exc:
        raise DatasheetError(f"cannot read {path}: {exc}") from exc
    for i, line in enumerate(lines, 1):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        parts = s.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{path} line {i}: a key with no reason")
        out[parts[0]] = parts[1]
    return out


def pending_for(pending, config, row):
    for key, reason in pending.items():
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and parts[0] in (config, "*") \
                and re.fullmatch(parts[2].replace("*", ".*"), row):
            return reason
    return None


def read_figures(paths):
    """`name = number` lines of the given logs, in order; a later one wins."""
    out = {}
    for p in paths:
        with open(p) as f:
            for line in f:
                m = FIGURE_LINE.match(line)
                if m:
                    out[m.group(1)] = float(m.group(2))
    return out


def bench_logs(folder):
    return sorted(glob.glob(os.path.join(folder, "*.log")))


# ---------------------------------------------------------------- judging nothing: words

def fmt(v):
    if v is None:
        return NOT_IN_RUN
    if v == 0 or 1e-3 <= abs(v) < 1e5:
        return f"{v:.4g}"
    return f"{v:.3g}"


def limit_text(r):
    parts = []
    if r["min"] is not None:
        parts.append(f"≥ {r['min']:g}")
    if r["max"] is not None:
        parts.append(f"≤ {r['max']:g}")
    return " and ".join(parts) if parts else "reported (no limit)"


def worst_of(values, r):
    """The sample worst against the row's limit: the least for a lower limit, else the
    greatest (a row with no limit reports its greatest). values: [(where, value)]."""
    if not values:
        raise DatasheetError(f"row {r['name']}: no sample to pick from")
    if r["min"] is not None and r["max"] is None:
        return min(values, key=lambda wv: wv[1])
    return max(values, key=lambda wv: wv[1])


def source_of(out_dir, config, bench, where, netlist):
    """What a run simulated, read from its run folder."""
    if bench == "model":
        return "model"
    if bench == "logic":
        return "RTL (Icarus)"
    if bench == "flow":
        return "routed netlist (OpenROAD)"
    if netlist == "layout":
        return f"extracted {config}" if config in BLOCKS else "extracted layout"
    folder = os.path.join(out_dir, config, "spec", bench,
                          where.replace(" ", "_").replace("=", "_"))
    cells = os.path.join(folder, "cells.spice")
    if not os.path.exists(cells):
        return "schematic (run folder not kept)"
    return extracted_text(drawn_blocks(cells))


def drawn_blocks(cells):
    """The blocks that a run's cells.spice holds as extracted layouts."""
    with open(cells) as f:
        return set(re.findall(r"^\*\s*sahdsm_(\w+), extracted", f.read(), re.M))


def extracted_text(drawn):
    """Words for the blocks that a run simulated from their extracted layouts."""
    if not drawn:
        return "schematic"
    if set(BLOCKS) <= drawn:
        return "extracted (every block)"
    return "extracted " + ", ".join(b for b in BLOCKS if b in drawn)


def short(text, n=120):
    text = text.split(";")[0]
    return text if len(text) <= n else text[:n].rsplit(" ", 1)[0] + " …"


def status_text(report, r, has_values):
    if report is None:
        return NOT_IN_RUN
    it = report["items"].get(r["name"])
    if it is not None:
        if it["status"] == "pass":
            return "met"
        if it["status"] == "fail" and has_values:
            return "not met"
        return f"no figure ({short(it['text'])})"
    note = report["stretch"].get(r["name"])
    if note is not None:
        return note.replace(" on the schematic", "") + " (stretch)"
    return NOT_IN_RUN


def rows_section(rows, values, reports, pending, out_dir):
    lines = ["Every locked row and each drawn block's own row, with its figure at each locked",
             "corner as the sign-off run read it. Source: \"extracted\" names the blocks that the",
             "run simulated from their extracted layouts (Magic, capacitance only), the others on",
             "their schematics; \"model\", the real-number model with the parameters that the",
             "model bench takes from the blocks' runs at that corner. Status is the sign-off's",
             "verdict on the row (`signoff run`).",
             "",
             "| row | figure | limit | unit | tt | ss_cold | ff_hot | source | status |",
             "|---|---|---|---|---|---|---|---|---|"]
    notes = []
    for r in rows:
        vals = (values.get(r["config"]) or {}).get(r["name"], [])
        bench = r["figure"].split(".")[0]
        cells = {}
        sources = set()
        if r["samples"]:
            if vals:
                where, v = worst_of([(w, x) for w, x, _, _ in vals], r)
                corner = where.split()[0]
                cells[corner] = f"{fmt(v)} (worst of {len(vals)} samples, {where})"
                sources.add(source_of(out_dir, r["config"], bench, where, vals[0][3]))
        else:
            # a row held at several temperatures gives one value a temperature per corner
            by_corner = {}
            for where, v, _, netlist in vals:
                by_corner.setdefault(where.split()[0], []).append((where, v))
                sources.add(source_of(out_dir, r["config"], bench, where, netlist))
            for corner, got in by_corner.items():
                cells[corner] = " / ".join(fmt(v) for _, v in got)
                if len(got) > 1:
                    temps = [w.split("temp=")[1] if "temp=" in w else w for w, _ in got]
                    notes_at = ", ".join(temps)
                    cells[corner] += f" ({notes_at} C)"
        if r["figure"].split(".")[1].startswith("model_") and bench != "model":
            sources = {"model against " + x for x in sources}
        for c in CORNERS:
            if c not in cells:
                limited = r["corners"] is not None and c not in r["corners"]
                sampled = r["samples"] and c != "tt"
                cells[c] = "—" if (limited or sampled) else NOT_IN_RUN
        name = r["name"] + (" (stretch)" if r["stretch"] else "")
        if r["config"] != "sahdsm":
            name += f" ({r['config']} alone)"
        src = ", ".join(sorted(sources)) if sources else NOT_IN_RUN
        status = status_text(reports.get(r["config"]), r, bool(vals))
        why = pending_for(pending, r["config"], r["name"])
        if why:
            status += " — open: see below"
            notes.append(f"- {r['name']}: {why}")
        lines.append(f"| {name} | {r['figure']} | {limit_text(r)} | {r['unit']} | "
                     f"{cells['tt']} | {cells['ss_cold']} | {cells['ff_hot']} | {src} | {status} |")
    lines.append("")
    lines.append("A dash marks a corner that the row does not hold (the specification names fewer,"
                 " or mismatch samples run at tt only).")
    if notes:
        lines += ["", "Rows open in `signoff/pending`, with its reason:", ""] + notes
    faults = []
    for cfg, rep in reports.items():
        if rep:
            for f in rep["faults"]:
                faults.append(f"- {f['name']} ({cfg}): {f['status']}: {short(f['text'], 200)}")
    if faults:
        lines += ["", "Planted faults of the run (each must be caught):", ""] + faults
    verdicts = [f"{cfg}: {rep['verdict'] if rep else NOT_IN_RUN}" for cfg, rep in reports.items()]
    lines += ["", "Verdicts of the run: " + "; ".join(verdicts) + "."]
    return "\n".join(lines)


def model_params_section(out_dir):
    """The model bench's param_* figures at each corner, if the run kept them."""
    got = {}
    for c in CORNERS:
        folder = os.path.join(out_dir, "sahdsm", "spec", "model", c)
        logs = bench_logs(folder)
        if logs:
            got[c] = {k: v for k, v in read_figures(logs).items() if k.startswith("param_")}
    names = sorted({k for d in got.values() for k in d})
    if not names:
        return ("The model's parameters at each corner (param_* figures of the model bench): "
                f"{NOT_IN_RUN}.")
    lines = ["The model's parameters at each corner, as the model bench printed them "
             "(from the blocks' runs at that corner, every block extracted; noise an estimate from .noise):",
             "", "| parameter | tt | ss_cold | ff_hot |", "|---|---|---|---|"]
    for n in names:
        lines.append(f"| {n} | " + " | ".join(fmt(got.get(c, {}).get(n)) for c in CORNERS) + " |")
    return "\n".join(lines)


def budget_section(path):
    if not path:
        return (f"Error budget: {NOT_IN_RUN} (`make error-budget PARAMS=FILE` writes it from "
                "a model parameter file; `make datasheet BUDGET=FILE` takes it in).")
    try:
        with open(path) as f:
            text = f.read().strip().splitlines()
    except OSError as exc:
        raise DatasheetError(f"cannot read the error budget {path}: {exc}") from exc
    head = [ln for ln in text if ln.startswith("# error budget of")]
    table = [ln for ln in text if ln.startswith("|")]
    if not head or len(table) < 3:
        raise DatasheetError(f"{path}: not a table of tools/error_budget.py")
    src = head[0][len("# error budget of "):]
    return "\n".join([f"Error budget of {src}; a 1 kHz tone, SNDR as the model bench reads it, "
                      "noise terms estimates from .noise:", ""] + table)


# each meter of the power_blocks bench (tools/power_split.py: instance and pin)
POWER_NAMES = {
    "xclk_vdd": "clock generator (VDD)",
    "xbias_vdd": "bias (VDD)",
    "xbias_vref": "bias: reference resistor (VREF)",
    "xint1_vdd": "int1 switches, common-mode feedback, replicas (VDD)",
    "xint1_vddp": "int1 P-half inverter (VDDP)",
    "xint1_vddn": "int1 N-half inverter (VDDN)",
    "xint1_vref": "int1 DAC charge (VREF)",
    "xint2_vdd": "int2 (VDD)",
    "xint2_vref": "int2 DAC charge (VREF)",
    "xcomp_vdd": "comparator (VDD)",
    "xdsel_vdd": "DAC selects and BS driver (VDD)",
}
# the plan's budgets by block at 1.8 V and 27 C (architecture, section 5), µW
POWER_BUDGETS = [
    ("int1", ("xint1_vdd", "xint1_vddp", "xint1_vddn"), 200),
    ("int2", ("xint2_vdd",), 60),
    ("bias, VSUM divider", ("xbias_vdd", "xbias_vref"), 150),
    ("clock generator, DAC selects, switch drive", ("xclk_vdd", "xdsel_vdd"), 150),
    ("comparator", ("xcomp_vdd",), 20),
    ("reference charge", ("xint1_vref", "xint2_vref"), 40),
]
POWER_INPUT_FS = 0.25            # the input of `whole`, which power_blocks runs


def review_run(folder, bench, want_extracted):
    """The figures of a review run at tt (signoff sim's --out folder) and its netlist.
    Fails when the run is missing, printed nothing, or simulated the other netlist."""
    run = os.path.join(folder, "spec", bench, "tt")
    log = os.path.join(run, "command.log")
    cells = os.path.join(run, "cells.spice")
    if not os.path.exists(log):
        raise DatasheetError(f"{run}: no command.log of the {bench} run")
    if not os.path.exists(cells):
        raise DatasheetError(f"{run}: no cells.spice: what the run simulated is unknown")
    drawn = drawn_blocks(cells)
    extracted = "int1" in drawn
    if extracted != want_extracted:
        raise DatasheetError(f"{run}: int1 is {'extracted' if extracted else 'its schematic'} "
                             f"there, not {'extracted' if want_extracted else 'its schematic'}")
    return read_figures([log]), cells, drawn


def power_figures(folder, want_extracted):
    fig, cells, drawn = review_run(folder, "power_blocks", want_extracted)
    blocks = {k[:-3]: v for k, v in fig.items() if k.endswith("_uw")
              and k not in ("sum_uw", "power_uw")}
    missing = [n for n in ("sum_uw", "power_uw") if n not in fig] + \
        [n for n in POWER_NAMES if n not in blocks]
    if missing:
        raise DatasheetError(f"{folder}: the power_blocks run printed no {', '.join(missing)}")
    if abs(sum(blocks.values()) - fig["sum_uw"]) > 1e-4 * fig["sum_uw"] + 0.01:
        raise DatasheetError(f"{folder}: the blocks add up to {sum(blocks.values()):.6g} µW, "
                             f"the run's sum_uw is {fig['sum_uw']:.6g}")
    return blocks, fig["sum_uw"], fig["power_uw"], cells, drawn


def power_section(folder, values, schematic=None, run_name=""):
    whole = [(w, v) for w, v, _, _ in (values.get("sahdsm") or {}).get("power", []) if w == "tt"]
    whole_text = (f"{fmt(whole[0][1])} µW" if whole else NOT_IN_RUN)
    if not folder:
        return f"Power by block: {NOT_IN_RUN}. whole.power_uw at tt: {whole_text}."
    blocks, total, sources, cells, drawn = power_figures(folder, True)
    base = power_figures(schematic, False)[0] if schematic else None
    lines = ["At tt, DC input +0.25 FS: the circuit, stored state and window of `whole` "
             "(200 cycles after 20) with a 0 V ammeter in each block's VDD, VDDP, VDDN and "
             "VREF pin, each block's mean power a trapezoid on the simulator's points "
             "(`make power-blocks`, bench power_blocks of benches/review_extracted.toml; "
             + extracted_text(drawn)
             + ("; beside it the same run on the schematics" if base else "") + ").",
             ""]
    head = "| block | µW, extracted | share |"
    rule = "|---|---|---|"
    if base:
        head += " µW, schematic | extracted less schematic |"
        rule += "---|---|"
    lines += [head, rule]
    for name in sorted(blocks, key=lambda n: list(POWER_NAMES).index(n)
                       if n in POWER_NAMES else len(POWER_NAMES)):
        row = f"| {POWER_NAMES.get(name, name)} | {fmt(blocks[name])} | " \
              f"{100 * blocks[name] / total:.1f} % |"
        if base:
            b = base.get(name)
            row += f" {fmt(b)} | {blocks[name] - b:+.2f} |" if b is not None \
                else f" {NOT_IN_RUN} | |"
        lines.append(row)
    tail = f"| sum of the blocks | {fmt(total)} | |"
    if base:
        tail += f" {fmt(sum(base.values()))} | {total - sum(base.values()):+.2f} |"
    lines += [tail, f"| VDD and VREF sources, as whole.power_uw takes them | {fmt(sources)} | |"
              + (" | |" if base else "")]
    lines += ["", f"The `whole` bench's power_uw at tt in the {run_name or 'sign-off run'}: "
              f"{whole_text} (the same window without the ammeters); the "
              "specification's limit is 800 µW."]

    # budgets
    lines += ["", "Against the plan's budgets by block (architecture, section 5), "
              f"{extracted_text(drawn)}:", "", "| block | µW | budget µW |", "|---|---|---|"]
    for what, names, budget in POWER_BUDGETS:
        lines.append(f"| {what} | {fmt(sum(blocks.get(n, 0.0) for n in names))} | ≤ {budget} |")

    if base:
        terms = sorted(((blocks[n] - base[n], n) for n in blocks if n in base),
                       key=lambda t: -abs(t[0]))
        named = [f"{POWER_NAMES.get(n, n)} {d:+.1f}" for d, n in terms if abs(d) >= 0.1]
        try:
            import wire_power
            with open(cells) as f:
                caps = wire_power.capacitors(wire_power.body(f.read(), "sahdsm_int1"))
            wp, wc = wire_power.switching_power(caps, 1.8, (1 + POWER_INPUT_FS) / 2)
        except (OSError, wire_power.WireError) as exc:
            raise DatasheetError(f"wiring power of {cells}: {exc}") from exc
        lines += ["", f"The extracted int1 adds {total - sum(base.values()):.1f} µW to the "
                  "schematic's sum. By block (µW, terms of 0.1 µW and more): "
                  + "; ".join(named) + ".",
                  "", "By arithmetic on the extracted int1 of the same run "
                  "(`tools/wire_power.py`, each capacitor charged from VDD by its line's "
                  "own swing and its neighbour's at the same edge, every other net still, "
                  f"{100 * (1 + POWER_INPUT_FS) / 2:.1f} % ones), the wiring capacitance "
                  f"of int1's phase lines ({wc.get('clkgen', 0.0) * 1e15:.0f} fF summed "
                  f"over the eight lines) takes {fmt(wp.get('clkgen', 0.0) * 1e6)} µW from "
                  "the clock generator, and that of its four DAC select lines "
                  f"({wc.get('dacsel', 0.0) * 1e15:.0f} fF) takes "
                  f"{fmt(wp.get('dacsel', 0.0) * 1e6)} µW from the DAC selects. The "
                  "schematic int1 "
                  "has no capacitor on those lines."]
    return "\n".join(lines)


DC_INPUTS = (("m050", -0.5), ("000", 0.0), ("p050", 0.5))


def dc_section(folder):
    if not folder:
        return (f"Gain error and offset: {NOT_IN_RUN} (`make dc-gain` runs them; "
                "`make datasheet` takes them in).")
    fig, _, drawn = review_run(folder, "dc_gain", True)
    names = [f"{k}_{t}" for k in ("density", "corrected", "model") for t, _ in DC_INPUTS]
    names = [n if n.startswith("density") else n + "_fs" for n in names]
    names += [f"{p}{n}" for p in ("", "model_") for n in ("gain_err_pct", "offset_pct",
                                                          "residual_pct")]
    missing = [n for n in names if n not in fig]
    if missing:
        raise DatasheetError(f"{folder}: the dc_gain run printed no {', '.join(missing)}")
    lines = ["At tt, `whole` at DC inputs of -0.5, 0 and +0.5 FS (`make dc-gain`, bench "
             f"dc_gain of benches/review_extracted.toml; transistors, {extracted_text(drawn)}): the "
             "state-corrected density mean(v) + (u1 at the window's end less u1 at its "
             "start) / (a1 N) over the same 200 cycles after 20, the input that the loop "
             "integrated, in FS. Beside it the model with its parameters from the same "
             "corner's runs, its mean feedback 2 d - 1 over 262 144 cycles.", "",
             "| input, FS | density of ones, transistors | state-corrected, transistors, FS "
             "| model, FS |", "|---|---|---|---|"]
    for tag, x in DC_INPUTS:
        level = f"{x:+.1f}" if x else "0"
        lines.append(f"| {level} | {fmt(fig['density_' + tag])} | "
                     f"{fig['corrected_' + tag + '_fs']:+.5f} | {fig['model_' + tag + '_fs']:+.5f} |")
    lines += ["", "The line through the three points:", "",
              "| figure | transistors | model |", "|---|---|---|"]
    for n, what in (("gain_err_pct", "gain error, % (slope less 1)"),
                    ("offset_pct", "offset, % of full scale"),
                    ("residual_pct", "largest distance from the line, % of full scale")):
        lines.append(f"| {what} | {fig[n]:+.3f} | {fig['model_' + n]:+.3f} |")
    return "\n".join(lines)


def decimator_section(values, out_dir):
    v = values.get("sahdsm") or {}
    names = [("logic_bench", "self-checking bench around the model: failed checks"),
             ("logic_reset", "reset test in Icarus: output bits unknown after reset"),
             ("flow_setup_slow", "setup slack, slow corner, 5 % derate (ns)"),
             ("flow_hold_slow", "hold slack, slow corner, 5 % derate (ns)"),
             ("flow_setup_fast", "setup slack, fast corner, 5 % derate (ns)"),
             ("flow_hold_fast", "hold slack, fast corner, 5 % derate (ns)"),
             ("flow_route", "routing and antenna violations")]
    lines = ["From the sign-off run (logic: Icarus; flow: the kit's stock OpenROAD flow, "
             "sky130hd, slow and fast Liberty):", "", "| figure | value |", "|---|---|"]
    for row, what in names:
        got = v.get(row, [])
        lines.append(f"| {what} | {fmt(got[0][1]) if got else NOT_IN_RUN} |")
    def printed(bench):
        log = os.path.join(out_dir, "sahdsm", "spec", bench, "tt", "command.log")
        return read_figures([log]) if os.path.exists(log) else {}
    extra = printed("flow")
    logic = printed("logic")
    gl = extra.get("gl_unknown_outputs")
    lines.append(f"| reset test on the routed netlist: output bits unknown after reset | {fmt(gl)} |")
    shown = {"setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns",
             "hold_slack_fast_ns", "route_violations", "gl_unknown_outputs"}
    rest = [f"{k} = {fmt(v)}" for k, v in extra.items() if k not in shown]
    if rest:
        lines += ["", "Every other figure that the flow bench printed in the run: " +
                  ", ".join(rest) + "."]
    rest = [f"{k} = {fmt(v)}" for k, v in logic.items() if k not in ("failures", "unknown_outputs")]
    if rest:
        lines += ["", "Every other figure that the logic bench printed in the run: " +
                  ", ".join(rest) + "."]
    return "\n".join(lines)


def read_captions(path):
    out = {}
    if not os.path.exists(path):
        return out
    with open(path) as f:
        for i, line in enumerate(f, 1):
            s = line.strip()
            if not s or s.startswith("#"):
                continue
            if ":" not in s:
                raise DatasheetError(f"{path} line {i}: not `name: caption`")
            k, c = s.split(":", 1)
            out[k.strip()] = c.strip()
    return out


def plots_section(captions):
    lines = []
    for name in PLOTS:
        png = os.path.join("doc", "plots", f"{name}.png")
        cap = captions.get(name)
        if not os.path.exists(os.path.join(ROOT, png)) or cap is None:
            lines.append(f"- {name}: {NOT_IN_RUN} (`make datasheet-plots`)")
            continue
        lines += [f"![{name}](plots/{name}.png)", "", f"*{cap}*", ""]
    return "\n".join(lines)


def layout_section(reports, run):
    """Each drawn block's area from its own configuration's run, the sum, and its plot."""
    lines = [f"Each block's layout area as its own sign-off run read it (`signoff run "
             f"signoff/BLOCK.toml`, {run}); the plots are `make layout-plot`'s (KLayout).", "",
             "| block | area µm² |", "|---|---|"]
    areas = {}
    for b in BLOCKS:
        rep = reports.get(b)
        if rep is None:
            lines.append(f"| {b} | {NOT_IN_RUN} |")
            continue
        key = f"sahdsm_{b}.area_um2"
        if key not in rep["figures"]:
            raise DatasheetError(f"the {b} report has no figure {key}")
        areas[b] = float(rep["figures"][key])
        lines.append(f"| {b} | {areas[b]:,.0f} |")
    five = [b for b in BLOCKS if b != "int1"]
    if all(b in areas for b in five):
        s5 = sum(areas[b] for b in five)
        lines.append(f"| the five beside int1 | {s5:,.0f} |")
        if "int1" in areas:
            lines.append(f"| all six | {s5 + areas['int1']:,.0f} |")
        lines += ["", f"The plan's budget for the five beside int1 is about "
                  f"{FIVE_AREA_BUDGET_UM2:,.0f} µm²; they take {s5 / FIVE_AREA_BUDGET_UM2:.0%} of it."]
    for b in BLOCKS:
        png = os.path.join("doc", "plots", f"{b}_layout.png")
        if os.path.exists(os.path.join(ROOT, png)):
            lines += ["", f"![{b} layout](plots/{b}_layout.png)", "",
                      f"*{b}, drawn by layout/sahdsm_{b}.tcl.*"]
        else:
            lines += ["", f"- {b} layout plot: {NOT_IN_RUN} (`make layout-plot`)"]
    return "\n".join(lines)


def pending_section(pending):
    lines = ["Every item of the run's `signoff/pending` (rows not met and parts not built), "
             "its reason cut at 300 characters:", ""]
    for k, why in pending.items():
        short = why if len(why) <= 300 else why[:300].rsplit(" ", 1)[0] + " …"
        lines.append(f"- `{k}`: {short}")
    return "\n".join(lines)


def make_md(a):
    out_dir = a.out_dir
    configs = ("sahdsm",) + tuple(b for b in BLOCKS
                                  if os.path.exists(os.path.join(ROOT, "signoff", f"{b}.toml")))
    rows = read_rows([os.path.join(ROOT, "signoff", "sahdsm.limits.toml")] +
                     [os.path.join(ROOT, "signoff", f"{c}.toml") for c in configs[1:]])
    values = {c: read_values(os.path.join(out_dir, c, "spec", "values.csv")) for c in configs}
    if all(v is None for v in values.values()):
        raise DatasheetError(f"no values.csv under {out_dir}: no sign-off run to read")
    reports = {c: read_report(os.path.join(out_dir, c, "report.json")) for c in configs}
    pending = read_pending(a.pending)
    with open(a.template) as f:
        text = f.read()
    header = (f"GENERATED by `python3 tools/datasheet.py md` (`make datasheet`) from the sign-off "
              f"output in `{out_dir}` of the {a.run}, and from the hand-written text of "
              "doc/datasheet.in.md; do not edit by hand. Every figure names its source: the "
              "model, a schematic or the extracted layouts.")
    fills = {
        "HEADER": header,
        "ROWS": rows_section(rows, values, reports, pending, out_dir) + "\n\n" +
        model_params_section(out_dir),
        "BUDGET": budget_section(a.budget),
        "POWER": power_section(a.power_blocks, values, a.power_blocks_schematic, a.run),
        "DCGAIN": dc_section(a.dc_gain),
        "DECIMATOR": decimator_section(values, out_dir),
        "PLOTS": plots_section(read_captions(os.path.join(ROOT, CAPTIONS))),
        "LAYOUT": layout_section(reports, a.run),
        "PENDING": pending_section(pending),
    }
    for k, v in fills.items():
        mark = f"@@{k}@@"
        if text.count(mark) != 1:
            raise DatasheetError(f"{a.template}: {mark} is not there exactly once")
        text = text.replace(mark, v)
    left = re.findall(r"@@[A-Z]+@@", text)
    if left:
        raise DatasheetError(f"{a.template}: unknown marks {left}")
    with open(a.output, "w") as f:
        f.write(text)
    print(f"datasheet: wrote {os.path.relpath(a.output, ROOT)}")


# ---------------------------------------------------------------- plots

def worst_sndr_corner(values):
    got = [(w, v) for w, v, _, _ in (values or {}).get("sndr", []) if w in CORNERS]
    if not got:
        raise DatasheetError("the run holds no sndr figure: no worst corner to plot")
    return min(got, key=lambda wv: wv[1])


def corner_params(out_dir, corner):
    folder = os.path.join(out_dir, "sahdsm", "spec", "model", corner)
    if os.path.exists(os.path.join(folder, "model.params")):
        return os.path.join(folder, "model.params")
    found = sorted(glob.glob(os.path.join(folder, "**", "*.params"), recursive=True))
    if not found:
        raise DatasheetError(f"the run kept no model parameter file at {corner}")
    return found[0]


def step_plot(out_dir, png):
    """int1's differential output over the record (left) and, over the stretched phase 2
    of the full-scale step, its distance from its own final value in % of the step
    (right), with the nominal end of phase 2 where int1_step reads settle_err_pct."""
    import numpy as np
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import meas
    fig, ax = plt.subplots(1, 2, figsize=(8.0, 3.2))
    for c in CORNERS:
        path = os.path.join(out_dir, "sahdsm", "spec", "int1_step", f"{c}_temp_{STEP_TEMP}",
                            "held", "int1_step.txt")
        tab = meas.read_wrdata(path)
        t, vd, p2 = tab["time"], meas.column(tab, "vd"), meas.column(tab, "p2")
        keep = np.linspace(0, t.size - 1, min(t.size, 1500)).astype(int)
        line, = ax[0].plot(t[keep] * 1e6, vd[keep], lw=0.8, label=f"{c}, {STEP_TEMP} C")
        pulses = meas.clock_pulses(t, p2)
        widths = np.array([f - r for r, f in pulses])
        k = int(np.argmax(widths))
        rise, fall = pulses[k]
        w_nom = float(np.median(np.delete(widths, k)))
        v0 = meas.value_at(t, vd, rise)
        v_final = meas.value_at(t, vd, fall - 0.5e-9)
        sel = (t >= rise) & (t <= fall - 0.5e-9)
        err = np.abs(vd[sel] - v_final) / abs(v_final - v0) * 100.0
        ax[1].semilogy((t[sel] - rise) * 1e9, np.maximum(err, 1e-5), lw=0.8,
                       color=line.get_color(), label=f"{c}, {STEP_TEMP} C")
    ax[1].axvline(w_nom * 1e9, color="k", ls="--", lw=0.8)
    ax[1].text(w_nom * 1e9 * 1.03, 30, "end of\nphase 2", fontsize=7)
    ax[1].axhline(0.1, color="r", ls=":", lw=0.8)
    ax[1].text(2, 0.13, "row: 0.1 %", fontsize=7, color="r")
    ax[1].set_xlim(0, 2.5 * w_nom * 1e9)
    ax[1].set_ylim(1e-4, 200)
    ax[1].set_xlabel("time from the start of phase 2 (ns)")
    ax[1].set_ylabel("distance from final value (% of step)")
    ax[0].set_xlabel("time (µs)")
    ax[0].set_ylabel("int1 output, differential (V)")
    ax[0].legend(fontsize=7)
    for a_ in ax:
        a_.grid(True, alpha=0.3)
    fig.suptitle("int1 full-scale step, bench int1_step (every block extracted)", fontsize=9)
    fig.tight_layout()
    fig.savefig(png, dpi=100)
    plt.close(fig)


def make_plots(a):
    import model_run
    import plot_model
    out_dir = a.out_dir
    dest = os.path.join(ROOT, "doc", "plots")
    build = os.path.join(ROOT, "build", "datasheet_plots")
    os.makedirs(build, exist_ok=True)
    if a.params:
        if not a.corner:
            raise DatasheetError("--params needs --corner")
        params, corner = a.params, a.corner
        how = f"the parameter file {a.params_note or a.params} at {corner}"
    else:
        values = read_values(os.path.join(out_dir, "sahdsm", "spec", "values.csv"))
        corner, s = worst_sndr_corner(values)
        params = corner_params(out_dir, corner)
        how = f"{corner}'s parameter file of the {a.run} (its sndr {s:.2f} dB, the least)"
    caps = {}
    try:
        model = model_run.Model(params, 1, build)
        bits = os.path.join(build, "spectrum.bits.txt")
        s = model_run.tone_sndr(model, -6.0, keep=bits)
        plot_model.plot_spectrum(bits, os.path.join(dest, "ds_spectrum.png"), corner)
        caps["ds_spectrum"] = (f"Output spectrum at -6 dBFS, 1 kHz: real-number model with {how}, "
                               f"seed 1, SNDR {s:.2f} dB.")
        csv_path = os.path.join(build, f"{corner}.level.csv")
        rows = []
        for lv in range(-100, 1, 5):
            rows.append((lv, model_run.tone_sndr(model, float(lv))))
        with open(csv_path, "w") as f:
            f.write(f"# SNDR against level, model, params {params}, seed 1\nlevel_dbfs,sndr_db\n")
            for lv, v in rows:
                f.write(f"{lv:g},{v:.3f}\n")
        plot_model.plot_level([csv_path], os.path.join(dest, "ds_sndr_level.png"))
        caps["ds_sndr_level"] = (f"SNDR against input level, -100 to 0 dBFS in 5 dB steps: "
                                 f"real-number model with {how}, seed 1.")
    except (model_run.RunError, Exception) as exc:
        raise DatasheetError(f"model plots: {exc}") from exc
    import meas
    try:
        step_plot(out_dir, os.path.join(dest, "ds_int1_step.png"))
    except (meas.MeasError, ValueError, IndexError) as exc:
        raise DatasheetError(f"int1 step plot: {exc}") from exc
    caps["ds_int1_step"] = (f"int1's full-scale step at each corner's supply and passives at "
                            f"{STEP_TEMP} C, at the trim code held there: the int1_step bench's "
                            f"record (every block extracted) of the {a.run}.")
    with open(os.path.join(ROOT, CAPTIONS), "w") as f:
        f.write("# GENERATED by `python3 tools/datasheet.py plots` (`make datasheet-plots`): "
                "the datasheet's plot captions, each naming its run.\n")
        for k in PLOTS:
            f.write(f"{k}: {caps[k]}\n")
    print("datasheet: wrote the plots and " + CAPTIONS)


def main(argv=None):
    ap = argparse.ArgumentParser(description="The sahdsm datasheet and its plots.")
    ap.add_argument("what", choices=["md", "plots"])
    ap.add_argument("--run", required=True, help='e.g. "CI run of <commit>, <date>"')
    ap.add_argument("--out-dir", default=os.path.join("build", "signoff"))
    ap.add_argument("--budget", default=None)
    ap.add_argument("--power-blocks", dest="power_blocks", default=None)
    ap.add_argument("--power-blocks-schematic", dest="power_blocks_schematic", default=None)
    ap.add_argument("--dc-gain", dest="dc_gain", default=None)
    ap.add_argument("--template", default=os.path.join(ROOT, "doc", "datasheet.in.md"))
    ap.add_argument("--output", default=os.path.join(ROOT, "doc", "datasheet.md"))
    ap.add_argument("--pending", default=os.path.join(ROOT, "signoff", "pending"),
                    help="the pending list of the run's commit (default signoff/pending)")
    ap.add_argument("--params", default=None)
    ap.add_argument("--corner", default=None)
    ap.add_argument("--params-note", dest="params_note", default=None,
                    help="with --params: what the file is, for the captions")
    a = ap.parse_args(argv)
    if not a.run.strip():
        print("datasheet: --run must name the run", file=sys.stderr)
        return 2
    try:
        if a.what == "md":
            make_md(a)
        else:
            make_plots(a)
    except (DatasheetError, OSError) as exc:
        print(f"datasheet: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
