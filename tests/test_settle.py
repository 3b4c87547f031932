import math
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import settle  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
STEP = 0.1e-9


def exponential(steps, ph2=(50e-9, 900e-9), stop=1000e-9):
    """Piecewise output: after each step it moves from where it was toward its target with its own tau."""
    count = int(round(stop / STEP)) + 1
    data = {name: [] for name in ("time",) + settle.COLUMNS}
    vod, vid = 0.0, 0.0
    active = None
    start_value = 0.0
    for index in range(count):
        now = index * STEP
        for step in steps:
            if abs(now - step[0]) < STEP / 2:
                active, start_value = step, vod
        if active:
            when, level, target, tau = active
            vid = level if now >= when + 1e-9 else vid + (level - vid) * min(1.0, STEP / 1e-9)
            vod = target + (start_value - target) * math.exp(-(now - when) / tau)
        data["time"].append(now)
        data["vid"].append(vid)
        data["vod"].append(vod)
        data["ph2"].append(1.8 if ph2[0] <= now < ph2[1] else 0.0)
        data["foldp"].append(1.3)
        data["foldn"].append(1.35)
    return data


def expected(size, tau):
    return tau * math.log(abs(size) / settle.BAND)


def test_known_exponential():
    data = exponential([(100e-9, 0.25, -0.5, 10e-9), (500e-9, -0.25, 0.5, 12e-9)])
    steps = settle.settle_times(data)
    assert len(steps) == 2
    assert steps[0][1] == pytest.approx(expected(0.5, 10e-9), abs=0.3e-9)
    assert steps[1][1] == pytest.approx(expected(1.0, 12e-9), abs=0.3e-9)
    assert steps[0][2] == pytest.approx(-0.5, abs=1e-3)
    assert steps[1][2] == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("first, second", [(8e-9, 16e-9), (16e-9, 8e-9)])
def test_worst_step_in_either_order(first, second):
    data = exponential([(100e-9, 0.25, -0.5, first), (500e-9, -0.25, 0.5, second)])
    worst = max(duration for _, duration, _ in settle.settle_times(data))
    slow = expected(0.5, first) if first > second else expected(1.0, second)
    other = expected(1.0, second) if first > second else expected(0.5, first)
    assert worst == pytest.approx(max(slow, other), abs=0.3e-9)


def test_reference_is_value_before_next_edge():
    # the first step is cut short by the second, so it settles toward -0.5 V, not toward the end of ph2
    data = exponential([(100e-9, 0.25, -0.5, 10e-9), (300e-9, -0.25, 0.5, 10e-9)])
    steps = settle.settle_times(data)
    assert steps[0][1] == pytest.approx(expected(0.5, 10e-9), abs=0.3e-9)


def test_negative_step_and_edge_outside_ph2():
    data = exponential([(20e-9, 0.25, -0.5, 5e-9), (500e-9, -0.25, 0.5, 9e-9)])
    steps = settle.settle_times(data)
    assert len(steps) == 1
    assert steps[0][0] == pytest.approx(500e-9, abs=0.2e-9)


def test_no_step_in_ph2_fails():
    data = exponential([(20e-9, 0.25, -0.5, 5e-9)], ph2=(600e-9, 900e-9))
    with pytest.raises(settle.SettleError):
        settle.settle_times(data)


def write_dat(path, data):
    names = ("time",) + settle.COLUMNS
    lines = [" ".join(names)]
    for index in range(len(data["time"])):
        lines.append(" ".join(f"{data[name][index]:.12e}" for name in names))
    path.write_text("\n".join(lines) + "\n")


def run_post(folder):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "settle.py")], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)


def test_post_prints_figures(tmp_path):
    write_dat(tmp_path / "settle.dat", exponential([(100e-9, 0.25, -0.5, 10e-9), (500e-9, -0.25, 0.5, 12e-9)]))
    (tmp_path / "run.log").write_text("Note: Simulation executed from .control section\n")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["t_settle_ns"]) == pytest.approx(expected(1.0, 12e-9) * 1e9, abs=0.3)
    assert float(figures["fold_min_v"]) == pytest.approx(1.3)


def test_garbled_data_fails(tmp_path):
    (tmp_path / "settle.dat").write_text("time vod vid ph2 foldp foldn\n0 1 2 3 4 x\n")
    (tmp_path / "run.log").write_text("ok\n")
    result = run_post(tmp_path)
    assert result.returncode == 1
    assert "not numeric" in result.stderr


def test_missing_data_fails(tmp_path):
    (tmp_path / "run.log").write_text("ok\n")
    result = run_post(tmp_path)
    assert result.returncode == 1
    assert "missing" in result.stderr


def test_transient_op_fails(tmp_path):
    write_dat(tmp_path / "settle.dat", exponential([(100e-9, 0.25, -0.5, 10e-9)]))
    (tmp_path / "run.log").write_text("Transient op started\nTransient op finished successfully\n")
    result = run_post(tmp_path)
    assert result.returncode == 1
    assert "transient one" in result.stderr
