"""Tests of the finger merge of an extracted netlist (tools/merge_fingers.py).

Known answers: three parallel fingers, one written with drain and source swapped, become
one instance with m = mult = 3 and the fingers' mean junction sizes on the group's own
drain and source; devices that differ in gate, bulk, width or length stay apart; other
lines pass unchanged. In ngspice with the kit, the merged netlist draws the same current
as the fingers. A garbled parameter, a netlist with no transistor and a subcircuit with
no .ends fail.
"""

import os
import re
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "tools"))
import merge_fingers as mf  # noqa: E402

FINGERS = """* three fingers of one device, a different device, a capacitor
.subckt cell A B G S VSS
X0 A G S VSS sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=4 l=0.5
X1 S G A VSS sky130_fd_pr__nfet_01v8 ad=5 pd=6 as=7 ps=8 w=4 l=0.5
X2 A G S VSS sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=4 l=0.5
X3 B G S VSS sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=4 l=0.5
X4 A G S VSS sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=4 l=1
X5 A B S VSS sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=2 l=0.5
C0 A VSS 1.5f
X6 A VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
.ends
"""


def params(line):
    return dict(kv.split("=") for kv in line.split()[6:])


def mos_lines(text):
    return [ln for ln in text.splitlines() if re.search(r"sky130_fd_pr__nfet", ln)]


def test_parallel_fingers_merge_with_mult():
    text, n_in, n_out = mf.merge(FINGERS)
    assert (n_in, n_out) == (6, 4)
    x0 = next(ln for ln in mos_lines(text) if ln.startswith("X0 "))
    p = params(x0)
    assert p["m"] == "3" and p["mult"] == "3"
    # X1 is written S..A: its as (7) is the group's drain side, its ad (5) the source side
    assert float(p["ad"]) == pytest.approx((1 + 7 + 1) / 3)
    assert float(p["as"]) == pytest.approx((3 + 5 + 3) / 3)
    assert float(p["pd"]) == pytest.approx((2 + 8 + 2) / 3)
    assert float(p["ps"]) == pytest.approx((4 + 6 + 4) / 3)
    assert p["w"] == "4" and p["l"] == "0.5"


def test_different_devices_stay_apart():
    text, _, _ = mf.merge(FINGERS)
    names = [ln.split()[0] for ln in mos_lines(text)]
    assert names == ["X0", "X3", "X4", "X5"]
    for ln in mos_lines(text)[1:]:
        assert "m=" not in ln and "mult=" not in ln


def test_other_lines_pass_unchanged_and_before_ends():
    text, _, _ = mf.merge(FINGERS)
    lines = text.splitlines()
    assert "C0 A VSS 1.5f" in lines
    assert "X6 A VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10" in lines
    assert lines[-1] == ".ends"
    assert lines.index(".subckt cell A B G S VSS") < lines.index("C0 A VSS 1.5f")


@pytest.mark.parametrize("bad, what", [
    (FINGERS.replace("w=4 l=0.5\nX1", "w=4 l=zero\nX1"), "unreadable value"),
    (FINGERS.replace("ad=5 pd=6", "ad=5 pd6"), "unreadable parameter"),
    (".subckt empty A\nC0 A 0 1f\n.ends\n", "no transistor"),
    (FINGERS.replace(".ends\n", ""), "no .ends"),
])
def test_garbled_input_fails(bad, what):
    with pytest.raises(mf.MergeError, match=what):
        mf.merge(bad)


def test_command_fails_on_missing_file(tmp_path):
    r = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "merge_fingers.py"),
                        str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                       capture_output=True, text=True)
    assert r.returncode != 0 and not (tmp_path / "out.spice").exists()


KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")


# the kit's typical models, in the order of the sign-off's header
HEADER = "\n".join(f".include {KIT}/{f}" for f in (
    "continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
    "continuous/models_fet.spice", "continuous/models_bjt.spice",
    "continuous/models_diodes.spice", "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice", "corners/tt.spice",
    "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice"))


def drain_current(tmp_path, tag, cell):
    deck = tmp_path / f"{tag}.sp"
    deck.write_text(f"""* merged against fingers, {tag}
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
{HEADER}
{cell}
vd a 0 0.6
vg g 0 0.7
vb b 0 0
x1 a b g 0 0 cell
.control
op
print -i(vd)
.endc
.end
""")
    r = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                       cwd=tmp_path)
    m = re.search(r"i\(vd\)\s*=\s*(\S+)", r.stdout)
    assert r.returncode == 0 and m, r.stdout[-2000:] + r.stderr[-2000:]
    return float(m.group(1))


def test_merged_netlist_draws_the_fingers_current(tmp_path):
    cell = "\n".join(ln for ln in FINGERS.splitlines() if not ln.startswith("X6"))
    merged, _, _ = mf.merge(cell)
    i_f = drain_current(tmp_path, "fingers", cell)
    i_m = drain_current(tmp_path, "merged", merged)
    assert i_f > 1e-6, i_f
    assert i_m == pytest.approx(i_f, rel=1e-6)
