"""Tests of the logic bench (benches/logic.py): its parsing of the simulator's output,
and that a missing file, a compile error or an unreset register cannot read as a pass.
The runs in Icarus take about a second each."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import logic  # noqa: E402

RTL = os.path.join(ROOT, "rtl", "sahdsm_sinc3.sv")
BENCH = os.path.join(ROOT, "benches", "logic.py")


def bench(*args):
    return subprocess.run([sys.executable, BENCH, *args], cwd=ROOT, capture_output=True,
                          text=True, timeout=300)


# ---------------------------------------------------------------- parsing

def test_parse_reads_counts():
    text = "x\nfailures = 3\nwords_checked = 176\nlogic_bench: done\n"
    assert logic.parse_figures(text, ["failures", "words_checked"], "logic_bench: done") == \
        {"failures": 3, "words_checked": 176}


def test_parse_needs_the_closing_line():
    with pytest.raises(logic.BenchError):
        logic.parse_figures("failures = 0\n", ["failures"], "logic_bench: done")


@pytest.mark.parametrize("text", [
    "logic_bench: done\n",                                   # figure missing
    "failures = 0\nfailures = 0\nlogic_bench: done\n",       # printed twice
    "failures = x\nlogic_bench: done\n",                     # garbled
    "failures = -1\nlogic_bench: done\n",                    # not a count
    "failures = 2.5\nlogic_bench: done\n",
])
def test_parse_rejects(text):
    with pytest.raises(logic.BenchError):
        logic.parse_figures(text, ["failures"], "logic_bench: done")


# ---------------------------------------------------------------- whole runs

def test_missing_model_fails(tmp_path):
    r = bench("--model", str(tmp_path / "none.sv"), "--work", str(tmp_path))
    assert r.returncode != 0
    assert "failures =" not in r.stdout


def test_compile_error_fails(tmp_path):
    bad = tmp_path / "bad.sv"
    bad.write_text(open(RTL).read().replace("endmodule", "endmodul"))
    r = bench("--part", "reset", "--rtl", str(bad), "--work", str(tmp_path))
    assert r.returncode != 0
    assert "unknown_outputs =" not in r.stdout


def test_reset_test_passes_the_rtl(tmp_path):
    r = bench("--part", "reset", "--work", str(tmp_path))
    assert r.returncode == 0, r.stderr
    assert "unknown_outputs = 0" in r.stdout.splitlines()


def test_reset_test_counts_an_unreset_register(tmp_path):
    # DOUT left out of the reset: its 22 bits stay X until the first word
    src = open(RTL).read()
    assert src.count("dout   <= '0;") == 1
    bad = tmp_path / "noreset.sv"
    bad.write_text(src.replace("dout   <= '0;", ""))
    r = bench("--part", "reset", "--rtl", str(bad), "--work", str(tmp_path))
    assert r.returncode == 0, r.stderr
    counts = [int(l.split("=")[1]) for l in r.stdout.splitlines()
              if l.startswith("unknown_outputs =")]
    # 22 bits X for the 127 clocks from the first release to the first word; after the
    # second reset DOUT keeps its last word, which is known
    assert counts == [22 * 127]
