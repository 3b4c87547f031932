import math
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# tests/cases/model_single_pole*.txt: gm 1 mS, 2 pF on the output, cs 2 pF, cf 1 pF and no input capacitance
BETA = 1 / 3
ALPHA = 2 / 3
C_EFF = 2.0 + 1.0 * (1 - BETA)
TAU = C_EFF / (1.0 * (BETA + 1e-9))
JUMP = 1.0 * ALPHA / C_EFF
HELD = 0.3


def run(tmp_path, params):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    build = tmp_path / "tb.vvp"
    sources = [CASES / "model_single_pole_tb.sv", ROOT / "rtl" / "boota_model.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(build)] + [str(s) for s in sources], check=True)
    result = subprocess.run(["vvp", "-n", str(build), f"+boota_model_params={CASES / params}"],
                            capture_output=True, text=True, check=True)
    samples = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("sample")]
    assert len(samples) == 16
    return [(float(when), float(value)) for when, value in samples]


def expected(when, slew=None):
    """Closed-form stage output: the jump through cs and cf, then a single pole, slewing first if asked."""
    steps = [(50.0, -0.2, -0.2 - HELD), (150.0, 0.55, 0.75)]
    level = 0.0
    for index, (start, vin, change) in enumerate(steps):
        end = steps[index + 1][0] if index + 1 < len(steps) else math.inf
        final = -ALPHA * (vin - HELD) / (BETA + 1e-9)
        begin = level + JUMP * change
        if slew is not None and abs(final - begin) > slew * TAU:
            ramp_end = start + (abs(final - begin) - slew * TAU) / slew
            sign = 1 if final > begin else -1

            def value(t, final=final, begin=begin, ramp_end=ramp_end, sign=sign, start=start):
                if t <= ramp_end:
                    return begin + sign * slew * (t - start)
                return final - sign * slew * TAU * math.exp(-(t - ramp_end) / TAU)
        else:
            def value(t, final=final, begin=begin, start=start):
                return final + (begin - final) * math.exp(-(t - start) / TAU)
        if when < end:
            return value(when)
        level = value(end)


@pytest.mark.parametrize("params, slew", [("model_single_pole.txt", None), ("model_single_pole_slew.txt", 0.02)])
def test_single_pole_closed_form(tmp_path, params, slew):
    for when, value in run(tmp_path, params):
        assert value == pytest.approx(expected(when, slew), abs=1e-3), f"at {when} ns"


LEVELS = (-0.7, -0.5, -0.25, 0.0, 0.25, 0.5, 0.7)
LOW_GAIN = (3e-3, 2e-3, 1.2e-3, 1e-3, 1.4e-3, 2.5e-3, 4e-3)


def hold_input(v):
    """Integral from zero of 1/A, linear between the levels of tests/cases/model_low_gain.txt."""
    def inverse(u):
        if u <= LEVELS[0]:
            return LOW_GAIN[0]
        for i in range(1, len(LEVELS)):
            if u <= LEVELS[i]:
                return LOW_GAIN[i - 1] + (LOW_GAIN[i] - LOW_GAIN[i - 1]) * (u - LEVELS[i - 1]) / (LEVELS[i] - LEVELS[i - 1])
        return LOW_GAIN[-1]
    points = 20000
    return sum(inverse(v * (k + 0.5) / points) for k in range(points)) * v / points


def settled(vin):
    low, high = -2.0, 2.0
    for _ in range(60):
        mid = 0.5 * (low + high)
        if -ALPHA * (vin - HELD) - BETA * mid - hold_input(mid) > 0:
            low = mid
        else:
            high = mid
    return mid


def test_static_gain_over_the_swing(tmp_path):
    samples = dict(run(tmp_path, "model_low_gain.txt"))
    # 80 ns after each step, ten time constants, the output sits at its settled value
    assert samples[130.001] == pytest.approx(settled(-0.2), abs=2e-4)
    assert samples[230.001] == pytest.approx(settled(0.55), abs=2e-4)
    assert abs(samples[130.001] - 1.0) > 2e-3
