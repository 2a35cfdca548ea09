#!/usr/bin/env python3
"""The logic bench: the sinc3 decimator in Icarus, two runs.

1. benches/logic/tb_sinc3.sv, the self-checking bench around the model (ideal loop's
   parameters): every word against a reference sum over the last 382 bits, review R7's
   full-scale and step cases, a random-input run, DC and a 1 kHz tone from the model.
2. benches/logic/tb_reset.sv, the reset test: output bits X or Z after a reset from an
   unknown start.

Prints the figures `failures = N` and `unknown_outputs = N` (rows logic_bench and
logic_reset), with `words_checked` and `clocks_checked` beside them. A missing file, a
compile error, a simulator error, a time-out or a result line that is missing or not
parsed exits non-zero and prints no figure: it never reads as 0.

    python3 benches/logic.py [--rtl F] [--model F] [--params F] [--work DIR] [--part P]
                             [--gate-level]

--gate-level takes --rtl as a netlist of the kit's sky130_fd_sc_hd cells (the flow's
routed netlist, flow/run.sh) and simulates it with the kit's functional cell models.
"""

import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TB_DIR = os.path.join(ROOT, "benches", "logic")
TIMEOUT_S = 600          # a safety net only: each run is a fixed number of clocks
SEED = 1                 # the model's noise seed (the ideal loop has no noise)

# a line the simulator prints on an error that does not change its exit code
SIM_ERROR = re.compile(r"^(VVP ERROR|ERROR|FATAL|Error)\b|: error:|\$fatal", re.M)


class BenchError(Exception):
    pass


def parse_figures(text, names, marker):
    """Reads `name = integer` once for each name, after checking that the bench printed
    its closing marker line. Raises BenchError on anything missing, repeated or garbled."""
    if not re.search(r"^" + re.escape(marker) + r"\s*$", text, re.M):
        raise BenchError(f"the run did not finish: no line '{marker}'")
    values = {}
    for name in names:
        found = re.findall(r"^" + re.escape(name) + r"\s*=\s*(.*?)\s*$", text, re.M)
        if len(found) != 1:
            raise BenchError(f"'{name} = N' printed {len(found)} times, not once")
        if not re.fullmatch(r"\d+", found[0]):
            raise BenchError(f"'{name} = {found[0]}' is not a count")
        values[name] = int(found[0])
    return values


def run(cmd, log_path):
    """Runs one command; its output goes to log_path and is returned."""
    try:
        proc = subprocess.run(cmd, cwd=ROOT, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError as exc:
        raise BenchError(f"cannot run {cmd[0]}: {exc}") from exc
    except subprocess.TimeoutExpired as exc:
        raise BenchError(f"{cmd[0]} timed out after {TIMEOUT_S} s") from exc
    with open(log_path, "w") as f:
        f.write(proc.stdout)
    if proc.returncode != 0:
        tail = "\n".join(proc.stdout.splitlines()[-15:])
        raise BenchError(f"{' '.join(cmd[:2])} ... exited {proc.returncode} (log {log_path}):\n{tail}")
    if SIM_ERROR.search(proc.stdout):
        line = SIM_ERROR.search(proc.stdout).group(0)
        raise BenchError(f"{cmd[0]} reported an error ('{line}', log {log_path})")
    return proc.stdout


def need(path, what):
    if not os.path.isfile(path):
        raise BenchError(f"{what} missing: {path}")


def cell_models():
    """The kit's functional Verilog models of sky130_fd_sc_hd, for a gate-level run."""
    base = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A", "libs.ref",
                        "sky130_fd_sc_hd", "verilog")
    files = [os.path.join(base, f) for f in ("primitives.v", "sky130_fd_sc_hd.v")]
    for f in files:
        need(f, "cell model")
    return ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"] + files


def simulate(top, sources, plusargs, work, gate_level=False):
    vvp = os.path.join(work, top + ".vvp")
    extra = cell_models() if gate_level else []
    run(["iverilog", "-g2012", "-o", vvp, "-s", top] + sources + extra,
        os.path.join(work, top + ".compile.log"))
    return run(["vvp", "-n", vvp] + plusargs, os.path.join(work, top + ".log"))


def bench(args, work):
    tb = os.path.join(TB_DIR, "tb_sinc3.sv")
    for path, what in ((tb, "bench"), (args.rtl, "RTL"), (args.model, "model"),
                       (args.params, "model parameters")):
        need(path, what)
    text = simulate("tb_sinc3", [tb, args.rtl, args.model],
                    [f"+params={os.path.abspath(args.params)}", f"+seed={SEED}"], work,
                    args.gate_level)
    fig = parse_figures(text, ["failures", "words_checked", "words_expected"],
                        "logic_bench: done")
    # a word missed or extra is a failure that the bench counts; a bench that planned
    # no word at all cannot have checked anything
    if fig["words_expected"] == 0:
        raise BenchError("the bench expected no word")
    for line in text.splitlines():         # the first misses and the model's summaries
        if line.startswith(("FAIL", "model,")):
            print("  " + line)
    return {k: fig[k] for k in ("failures", "words_checked")}


def reset_test(args, work):
    tb = os.path.join(TB_DIR, "tb_reset.sv")
    need(tb, "reset test")
    need(args.rtl, "RTL")
    text = simulate("tb_reset", [tb, args.rtl], [], work, args.gate_level)
    fig = parse_figures(text, ["unknown_outputs", "clocks_checked"], "reset_test: done")
    if fig["clocks_checked"] == 0:
        raise BenchError("the reset test read no clock")
    return fig


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--rtl", default=os.path.join(ROOT, "rtl", "sahdsm_sinc3.sv"))
    ap.add_argument("--model", default=os.path.join(ROOT, "model", "sahdsm_model.sv"))
    ap.add_argument("--params", default=os.path.join(ROOT, "tests", "cases", "model_ideal.params"))
    ap.add_argument("--work", default=os.environ.get("SIGNOFF_DIR")
                    or os.path.join(ROOT, "build", "logic"))
    ap.add_argument("--part", choices=["all", "bench", "reset"], default="all")
    ap.add_argument("--gate-level", action="store_true",
                    help="--rtl is a sky130_fd_sc_hd netlist: add the kit's cell models")
    args = ap.parse_args(argv)
    os.makedirs(args.work, exist_ok=True)
    figures = {}
    try:
        if args.part in ("all", "bench"):
            figures.update(bench(args, args.work))
        if args.part in ("all", "reset"):
            figures.update(reset_test(args, args.work))
    except BenchError as exc:
        print(f"logic: ERROR: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
