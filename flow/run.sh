#!/usr/bin/env bash
# The decimator (rtl/sahdsm_sinc3.sv) through the kit's stock OpenROAD flow (ORFS in
# $FLOW_HOME, platform sky130hd, settings in flow/config.mk, constraints in
# flow/sahdsm_sinc3.sdc), then its figures:
#   setup_slack_{slow,fast}_ns, hold_slack_{slow,fast}_ns  worst slack on the routed
#       layout at each corner's Liberty with the 5 % derate (flow/report.tcl, one
#       openroad session a corner)
#   route_violations  the detailed router's DRC violations plus antenna violations
#   gl_unknown_outputs  the logic bench's reset test (benches/logic.py) run again on the
#       routed netlist with the kit's functional cell models
# Everything goes under build/flow/. A failed step or a figure that cannot be read
# exits non-zero. FLOW_CORES sets the flow's threads (default 2).
set -euo pipefail
cd "$(dirname "$0")/.."
: "${FLOW_HOME:?FLOW_HOME is not set}"

work=build/flow
res=$work/results/sky130hd/sahdsm_sinc3/base
logs=$work/logs/sky130hd/sahdsm_sinc3/base
rm -rf "$work"
mkdir -p "$work"

fail() { echo "flow: $*" >&2; exit 1; }

if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PWD/flow/config.mk" \
       WORK_HOME="$PWD/$work" NUM_CORES="${FLOW_CORES:-2}" > "$work/flow.log" 2>&1; then
  tail -30 "$work/flow.log" >&2
  fail "the stock flow failed (log $work/flow.log)"
fi

# a variable of flow/config.mk, as the flow read it
config() {
  make -s --no-print-directory -f flow/config.mk -f <(printf 'print-%%:\n\t@echo $(%s)\n' "$1") \
    "print-$1"
}

for corner in slow fast; do
  lib=$(config "$(echo "$corner" | tr a-z A-Z)_LIB_FILES")
  [ -f "$lib" ] || fail "no Liberty for the $corner corner ($lib)"
  ant=0; [ "$corner" = slow ] && ant=1
  FLOW_RESULTS="$res" FLOW_CORNER="$corner" FLOW_LIB="$lib" FLOW_SDC=flow/sahdsm_sinc3.sdc \
    FLOW_ANTENNA=$ant openroad -no_init -exit flow/report.tcl > "$work/report_$corner.log" 2>&1 \
    || { tail -20 "$work/report_$corner.log" >&2; fail "report at $corner failed"; }
  grep -E '^(setup|hold)_slack_[a-z]+_ns = |^antenna_violations = ' "$work/report_$corner.log" \
    > "$work/figures_$corner.txt" || true
done

python3 benches/logic.py --part reset --gate-level --rtl "$res/6_final.v" \
  --work "$work/gate_level" > "$work/gate_level.txt" || fail "the gate-level reset test failed"
gl=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$work/gate_level.txt")
[ -n "$gl" ] || fail "no unknown_outputs from the gate-level reset test"

python3 - "$logs/5_2_route.json" "$work"/figures_slow.txt "$work"/figures_fast.txt <<'PY'
import json, re, sys
route, *reports = sys.argv[1:]
try:
    drc = json.load(open(route))["detailedroute__route__drc_errors"]
except (OSError, ValueError, KeyError) as exc:
    sys.exit(f"flow: no DRC count from the detailed router ({route}: {exc!r})")
if not isinstance(drc, int) or drc < 0:
    sys.exit(f"flow: the detailed router's DRC count reads {drc!r}")
fig = {}
for path in reports:
    for line in open(path):
        m = re.fullmatch(r"(\w+) = (-?\d+(?:\.\d+)?)\s*", line)
        if not m or m.group(1) in fig:
            sys.exit(f"flow: cannot read '{line.strip()}' in {path}")
        fig[m.group(1)] = float(m.group(2))
want = [f"{k}_slack_{c}_ns" for c in ("slow", "fast") for k in ("setup", "hold")]
missing = [k for k in want + ["antenna_violations"] if k not in fig]
if missing:
    sys.exit(f"flow: figures missing: {', '.join(missing)}")
for k in want:
    print(f"{k} = {fig[k]:.3f}")
print(f"drc_violations = {drc}")
print(f"antenna_violations = {int(fig['antenna_violations'])}")
print(f"route_violations = {drc + int(fig['antenna_violations'])}")
PY
echo "gl_unknown_outputs = $gl"
