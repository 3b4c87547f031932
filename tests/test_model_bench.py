import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import model_bench  # noqa: E402

CASES = ROOT / "tests" / "cases"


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


def steps(*durations, sizes=None):
    sizes = sizes or [0.5 * (-1) ** i for i in range(len(durations))]
    return [(670e-9 + 400e-9 * i, duration * 1e-9, size) for i, (duration, size) in enumerate(zip(durations, sizes))]


def test_step_difference_known_answer():
    transistors = steps(65.0, 74.0, 65.0, 74.0)
    model = steps(66.3, 74.3, 65.0, 72.52)
    assert model_bench.step_difference(transistors, model) == pytest.approx(2.0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(60.0, 84.0), (84.0, 60.0)])
def test_step_difference_takes_the_worst_step_in_either_order(first, second):
    # 60 ns against 50 ns is 20%, 84 ns against 80 ns 5%; the slowest step alone would give 5%
    transistors = steps(50.0, 80.0) if first == 60.0 else steps(80.0, 50.0)
    model = steps(first, second)
    assert model_bench.step_difference(transistors, model) == pytest.approx(20.0, abs=1e-9)
    assert model_bench.step_difference(model, transistors) == pytest.approx(100 * 10 / 60, abs=1e-9)


@pytest.mark.parametrize("transistors, model", [
    ([], []),
    (steps(65.0), []),
    ([], steps(65.0)),
    (steps(65.0, 74.0), steps(65.0)),
    (steps(65.0), [(700e-9, 65e-9, -0.5)]),
    (steps(65.0), steps(65.0, sizes=[-0.5])),
    (steps(0.0), steps(65.0)),
])
def test_step_difference_rejects_empty_or_mismatched_steps(transistors, model):
    with pytest.raises(model_bench.BenchError):
        model_bench.step_difference(transistors, model)


def test_committed_difference(tmp_path):
    fitted = model_bench.model_fit.read_parameters(CASES / "model_single_pole.txt")
    (tmp_path / "tt_1v80_27.txt").write_text((CASES / "model_single_pole.txt").read_text().replace(
        "c_out_pf = 2.0", "c_out_pf = 2.004").replace("offset_sigma_mv = 1.0", "offset_sigma_mv = 3.0"))
    # the sigma is not fitted, so only c_out_pf counts: 0.004 of 2.004
    assert model_bench.committed_difference(fitted, "tt_1v80_27", tmp_path) == pytest.approx(100 * 0.004 / 2.004)
    with pytest.raises(model_bench.model_fit.FitError, match="missing"):
        model_bench.committed_difference(fitted, "ss_1v62_m40", tmp_path)
    (tmp_path / "ss_1v62_m40.txt").write_text((CASES / "model_decimal_comma.txt").read_text())
    with pytest.raises(model_bench.model_fit.FitError, match="line 13: unreadable line"):
        model_bench.committed_difference(fitted, "ss_1v62_m40", tmp_path)
