import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import model_bench  # noqa: E402


def test_source_steps_of_the_settle_deck():
    deck = "title\nvsrc vid 0 pwl(0 0 670n 0 671n 0.25\n+ 1060n 0.25 1061n -0.25)\n.end\n"
    points = model_bench.source_steps(deck)
    assert [value for point in points for value in point] == pytest.approx([0, 0, 670, 0, 671, 0.25, 1060, 0.25, 1061, -0.25])


@pytest.mark.parametrize("deck", [
    "title\nvclk clk 0 0\n.end\n",
    "title\nvsrc vid 0 pwl(0 0 670n)\n.end\n",
    "title\nvsrc vid 0 pwl(0 0 670n x)\n.end\n",
    "title\nvsrc vid 0 pwl(0 0 670n 0 600n 0.25)\n.end\n",
])
def test_source_steps_reject_a_missing_or_garbled_pwl(deck):
    with pytest.raises(model_bench.BenchError):
        model_bench.source_steps(deck)


def test_netlist_must_hold_the_three_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt boota_core a b\n.ends\n.subckt boota_bias a\n.ends\n")
    with pytest.raises(model_bench.BenchError, match="boota_sequencer"):
        model_bench.check_netlist(netlist)
    netlist.write_text(netlist.read_text() + ".SUBCKT boota_sequencer a\n.ends\n")
    model_bench.check_netlist(netlist)


def test_bench_fails_without_its_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main() == 1
    assert "not set" in capsys.readouterr().err
