import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import check_log  # noqa: E402


def test_clean_log_passes():
    check_log.check("Doing analysis at TEMP = 27.000000\nNote: Simulation executed from .control section\n")


@pytest.mark.parametrize("text, meaning", [
    ("Transient op started\n", "transient one"),
    ("Warning: True gmin stepping failed\nNote: Starting source stepping\nWarning: source stepping failed\n", "did not converge"),
    ("Error: no such vector as v(x)\n", "error"),
    ("doAnalyses: TRAN:  Timestep too small\n", "timestep"),
    ("", "empty"),
])
def test_failures(text, meaning):
    with pytest.raises(check_log.LogError, match=meaning):
        check_log.check(text)


def test_gmin_fallback_that_converges_passes():
    check_log.check("Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
                    "Note: True gmin stepping completed\nNo. of Data Rows : 1\n")


def test_missing_log(tmp_path):
    with pytest.raises(check_log.LogError, match="missing"):
        check_log.run_log(tmp_path)
