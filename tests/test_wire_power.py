import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import wire_power as wp  # noqa: E402

V, F = 1.8, wp.FCLK
C = 100e-15


def power(lines, ones=0.5):
    return wp.switching_power(wp.capacitors("\n".join(lines)), V, ones)


def test_one_capacitor_to_ground_is_cv2f():
    p, c = power(["C1 P1 VSS 100f"])
    assert p == {"clkgen": pytest.approx(C * V * V * F)}
    assert c == {"clkgen": pytest.approx(C)}
    p, _ = power(["C1 VSS SELB 1e-13"])
    assert p == {"dacsel": pytest.approx(C * V * V * F)}


def test_coupling_by_the_lines_own_swings():
    # complementary lines: each edge moves the capacitor by twice the swing
    p, _ = power(["C1 P1 P1B 100f"])
    assert p["clkgen"] == pytest.approx(4 * C * V * V * F)
    # lines that move together: no charge
    p, _ = power(["C1 P2 P2D 100f"])
    assert p["clkgen"] == pytest.approx(0.0)
    # phases that never overlap: each rise against a still line
    p, _ = power(["C1 P1 P2 100f"])
    assert p["clkgen"] == pytest.approx(2 * C * V * V * F)


def test_selects_follow_the_decision_in_either_weighting():
    # SELA against P1: together when D = 0, apart (2 C V^2 a cycle) when D = 1
    for ones, factor in ((0.0, 0.0), (1.0, 2.0), (0.25, 0.5), (0.75, 1.5)):
        p, _ = power(["C1 SELA P1 100f"], ones)
        assert p["clkgen"] + p.get("dacsel", 0.0) == pytest.approx(factor * C * V * V * F)


def test_bad_input_fails():
    with pytest.raises(wp.WireError, match="not a number"):
        power(["C1 P1 VSS abc"])
    with pytest.raises(wp.WireError, match="two nodes"):
        power(["C1 P1 100f"])
    with pytest.raises(wp.WireError, match="no capacitor"):
        power(["C1 A B 100f"])
    with pytest.raises(wp.WireError, match="outside"):
        power(["C1 P1 VSS 100f"], ones=1.5)
    assert wp.main([os.path.join(HERE, "no_such_netlist.spice")]) == 2


def test_only_the_named_subcircuit_counts(tmp_path, capsys):
    net = tmp_path / "cells.spice"
    net.write_text("* cells\n.subckt sahdsm_int1 P1 VSS\nC1 P1 VSS 100f\n.ends\n"
                   ".subckt sahdsm_int2 P1 VSS\nC1 P1 VSS 900f\n.ends\n")
    assert wp.main([str(net), "--ones", "0.625"]) == 0
    figs = dict(l.split(" = ") for l in capsys.readouterr().out.splitlines())
    assert float(figs["clkgen_wire_ff"]) == pytest.approx(100.0)
    assert float(figs["clkgen_wire_uw"]) == pytest.approx(C * V * V * F * 1e6)
    assert wp.main([str(net), "--subckt", "sahdsm_int3"]) == 2
    net.write_text(".subckt sahdsm_int1 P1 VSS\nC1 P1 VSS 100f\n")
    assert wp.main([str(net)]) == 2
