import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import logic_bench  # noqa: E402

RESIDUES = """\
RESIDUE vin_mv=-350.0000 vout_mv=-699.9440 error_uv=56.00
RESIDUE vin_mv=200.0000 vout_mv=399.9680 error_uv=-32.00
"""

CLEAN = RESIDUES + """\
SUMMARY checks=1812 failures=0 residues=2 worst_residue_error_uv=56.00
END boota_sequencer_tb
"""

FAILING = RESIDUES + """\
FAIL gap before ph2: ph2 rose 0.000 ns after ph1 fell at 612.500 ns
FAIL ph2 edge: went to 1 in slot 6, expected 0 at 612.500 ns
SUMMARY checks=1821 failures=2 residues=2 worst_residue_error_uv=56.00
END boota_sequencer_tb
"""

RESET_CLEAN = """\
SUMMARY samples=94 unknown_outputs=0
END boota_sequencer_reset_tb
"""

RESET_UNKNOWN = """\
UNKNOWN ph2 = x mid-clock at 2275.000 ns
UNKNOWN ph2_b = z mid-clock at 2275.000 ns
SUMMARY samples=94 unknown_outputs=2
END boota_sequencer_reset_tb
"""


def test_clean_log():
    result = logic_bench.parse_bench_log(CLEAN)
    assert result["failures"] == 0
    assert result["failed"] == []
    assert result["checks"] == 1812
    assert result["worst_residue_error_uv"] == pytest.approx(56.0)


def test_failures_are_listed_and_counted():
    result = logic_bench.parse_bench_log(FAILING)
    assert result["failures"] == 2
    assert result["failed"][0].startswith("FAIL gap before ph2")
    assert result["failed"][1].startswith("FAIL ph2 edge")


@pytest.mark.parametrize("text", [
    CLEAN.replace("END boota_sequencer_tb\n", ""),
    CLEAN[: CLEAN.index("SUMMARY")],
    "",
], ids=["no final line", "cut before the summary", "empty"])
def test_cut_log_fails(text):
    with pytest.raises(logic_bench.LogError):
        logic_bench.parse_bench_log(text)


@pytest.mark.parametrize("text", [
    CLEAN.replace("RESIDUE vin_mv=200", "RESIDUE vin_mv 200"),
    CLEAN.replace("checks=1812", "checks=18x2"),
    CLEAN + "FAIL residue: vout 0.1 V against 0.2 V at 900.000 ns\n",
    "VCD warning: stray line\n" + CLEAN,
], ids=["residue", "summary", "after the end", "stray"])
def test_garbled_log_fails(text):
    with pytest.raises(logic_bench.LogError):
        logic_bench.parse_bench_log(text)


def test_model_error_counts_as_a_failure():
    text = CLEAN.replace("SUMMARY", "ERROR: rtl/boota_model.sv:411: boota_model: ph1 and ph2 overlap at 612500\n"
                                    "       Time: 612500  Scope: boota_sequencer_tb.amplifier\nSUMMARY")
    result = logic_bench.parse_bench_log(text)
    assert result["failures"] == 1
    assert "overlap" in result["failed"][0]


def test_summary_must_match_the_listed_failures():
    with pytest.raises(logic_bench.LogError):
        logic_bench.parse_bench_log(FAILING.replace("failures=2", "failures=1"))


def test_a_run_without_residues_fails():
    text = CLEAN.replace(RESIDUES, "").replace("residues=2", "residues=0")
    with pytest.raises(logic_bench.LogError):
        logic_bench.parse_bench_log(text)


def test_reset_logs():
    assert logic_bench.parse_reset_log(RESET_CLEAN)["unknown_outputs"] == 0
    result = logic_bench.parse_reset_log(RESET_UNKNOWN)
    assert result["unknown_outputs"] == 2
    assert len(result["unknown"]) == 2


@pytest.mark.parametrize("text", [
    RESET_UNKNOWN.replace("END boota_sequencer_reset_tb\n", ""),
    RESET_UNKNOWN.replace("unknown_outputs=2", "unknown_outputs=1"),
    RESET_UNKNOWN.replace("ph2 = x", "ph2 = 1"),
    RESET_CLEAN.replace("samples=94", "samples=0"),
    "FAIL watchdog: the stimulus did not finish at 40000.000 ns\n",
], ids=["no final line", "count", "known value", "no sample", "watchdog"])
def test_bad_reset_log_fails(text):
    with pytest.raises(logic_bench.LogError):
        logic_bench.parse_reset_log(text)


def test_failed_tool_stops_the_bench(tmp_path):
    with pytest.raises(SystemExit) as stop:
        logic_bench.run([sys.executable, "-c", "raise SystemExit(3)"], tmp_path, "tool")
    assert stop.value.code != 0
