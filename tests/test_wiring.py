"""Tests of the extracted wiring sums (tools/wiring.py)."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
import wiring  # noqa: E402

NETLIST = """* sahdsm_demo, extracted
.subckt sahdsm_demo A B
X1 T BS sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
Cw0 A VSS 2e-15
Cw1 VSS a 1e-15
Cw2 A B 3e-15
Cw3 T BS 5e-15
Cw4 BS T 1e-15
Cw5 T VSS 4e-16
.ends
"""


def test_sums_both_sides_and_leaves_out_plate_overlap():
    caps, overlap = wiring.net_caps(NETLIST.splitlines())
    assert caps["a"] == pytest.approx(6e-15)      # ground on either side, and coupling
    assert caps["b"] == pytest.approx(3e-15)
    assert caps["t"] == pytest.approx(0.4e-15)    # its plate overlap is not wiring
    assert overlap == pytest.approx(6e-15)


def test_table_ratio_and_missing_net(tmp_path):
    (tmp_path / "sahdsm_demo.spice").write_text(NETLIST)
    est = tmp_path / "est.csv"
    est.write_text("# block,net,fF\ndemo,A,3\ndemo,B,6\n")
    text = wiring.table(wiring.read_estimates(str(est)), str(tmp_path))
    assert "| demo | A | 3 | 6.0 | 2.0 |" in text
    assert "| demo | B | 6 | 3.0 | 0.5 |" in text
    est.write_text("demo,Q,3\n")
    with pytest.raises(wiring.WiringError, match="net Q"):
        wiring.table(wiring.read_estimates(str(est)), str(tmp_path))


def test_garbled_inputs_fail(tmp_path):
    with pytest.raises(wiring.WiringError, match="unparsed"):
        wiring.net_caps(["Cw0 A VSS 2f"])
    est = tmp_path / "est.csv"
    est.write_text("demo,A\n")
    with pytest.raises(wiring.WiringError):
        wiring.read_estimates(str(est))
    est.write_text("# nothing\n")
    with pytest.raises(wiring.WiringError):
        wiring.read_estimates(str(est))
    assert wiring.main([str(tmp_path / "absent.csv"), str(tmp_path)]) == 1
