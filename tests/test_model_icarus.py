import cmath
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
HELD = 0.3


def simulate(tmp_path, params, settings=(), plusargs=()):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    build = tmp_path / "tb.vvp"
    sources = [CASES / "model_single_pole_tb.sv", ROOT / "rtl" / "boota_model.sv"]
    overrides = [f"-Pmodel_single_pole_tb.{setting}" for setting in settings]
    subprocess.run(["iverilog", "-g2012", "-o", str(build)] + overrides + [str(s) for s in sources], check=True)
    return subprocess.run(["vvp", "-n", str(build), f"+boota_model_params={CASES / params}"] + list(plusargs),
                          capture_output=True, text=True)


def run(tmp_path, params, settings=(), plusargs=()):
    result = simulate(tmp_path, params, settings, plusargs)
    assert result.returncode == 0, result.stdout + result.stderr
    samples = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("sample")]
    assert len(samples) == 16
    return [(float(when), float(value)) for when, value in samples]


def expected(when, slew=None, alpha=ALPHA, beta=BETA, c_eff=C_EFF):
    """Closed-form stage output: the jump through cs and cf, then a single pole, slewing first if asked."""
    tau = c_eff / (1.0 * (beta + 1e-9))
    jump = 1.0 * alpha / c_eff
    steps = [(50.0, -0.2, -0.2 - HELD), (150.0, 0.55, 0.75)]
    level = 0.0
    for index, (start, vin, change) in enumerate(steps):
        end = steps[index + 1][0] if index + 1 < len(steps) else math.inf
        final = -alpha * (vin - HELD) / (beta + 1e-9)
        begin = level + jump * change
        if slew is not None and abs(final - begin) > slew * tau:
            ramp_end = start + (abs(final - begin) - slew * tau) / slew
            sign = 1 if final > begin else -1

            def value(t, final=final, begin=begin, ramp_end=ramp_end, sign=sign, start=start):
                if t <= ramp_end:
                    return begin + sign * slew * (t - start)
                return final - sign * slew * tau * math.exp(-(t - ramp_end) / tau)
        else:
            def value(t, final=final, begin=begin, start=start):
                return final + (begin - final) * math.exp(-(t - start) / tau)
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


# the testbench's stimulus: vin held at 0.3 V, then steps at 50 ns and 150 ns
STEPS = ((50.0, -0.2), (150.0, 0.55))


def exponential(matrix, time):
    """exp(matrix time) of a 2 by 2 matrix with distinct eigenvalues (Sylvester's formula)."""
    (a, b), (c, d) = matrix
    half = (a + d) / 2
    root = cmath.sqrt(half * half - (a * d - b * c))
    first, second = half + root, half - root
    grow_first, grow_second = cmath.exp(first * time), cmath.exp(second * time)
    result = []
    for i in range(2):
        row = []
        for j in range(2):
            identity = 1.0 if i == j else 0.0
            value = (grow_first * (matrix[i][j] - second * identity)
                     - grow_second * (matrix[i][j] - first * identity)) / (first - second)
            row.append(value.real)
        result.append(row)
    return result


def two_state(system, when, jump=(0.0, 0.0), start=(0.0, 0.0)):
    """Output at when of a stage with two states (vo first) from start: system(vin) gives the matrix and the
    forcing of x' = A x + b while vin is held, and jump the instant change of the states per volt of a vin step."""
    state = list(start)
    vin = HELD
    for index, (start, level) in enumerate(STEPS):
        state = [state[k] + jump[k] * (level - vin) for k in range(2)]
        vin = level
        matrix, forcing = system(vin)
        (a, b), (c, d) = matrix
        determinant = a * d - b * c
        final = [-(d * forcing[0] - b * forcing[1]) / determinant, -(a * forcing[1] - c * forcing[0]) / determinant]
        end = STEPS[index + 1][0] if index + 1 < len(STEPS) else math.inf
        span = min(when, end) - start
        grow = exponential(matrix, span)
        state = [final[k] + sum(grow[k][j] * (state[j] - final[j]) for j in range(2)) for k in range(2)]
        if when < end:
            return state[0]
    return state[0]


# tests/cases/model_doublet.txt: the drive is gm (1 + s/wz) / (1 + s/wp), that is gm k at once (k = wp/wz)
# and gm (1 - k) through the low pass wp
def doublet_system(vin, zero_mhz=4.0, pole_mhz=6.0):
    wp = 2 * math.pi * pole_mhz * 1e-3
    k = pole_mhz / zero_mhz
    delta = vin - HELD
    matrix = ((-k * BETA / C_EFF, (1 - k) / C_EFF), (-wp * BETA, -wp))
    forcing = (-k * ALPHA * delta / C_EFF, -wp * ALPHA * delta)
    return matrix, forcing


# tests/cases/model_second_pole.txt: the drive follows the summing node through a pole at 0.25 rad/ns, twice
# the loop's 0.125 rad/ns, which gives a damping of 1/sqrt(2)
SECOND_POLE = 0.25


def second_pole_system(vin):
    delta = vin - HELD
    matrix = ((0.0, 1.0 / C_EFF), (-SECOND_POLE * BETA, -SECOND_POLE))
    forcing = (0.0, -SECOND_POLE * ALPHA * delta)
    return matrix, forcing


# tests/cases/model_single_pole.txt behind 1 kOhm: states vo and the charge q on cs; the summing node is at
# (cs vheld - q - cf vo) / cf from charge conservation, the plate at q/cs less it, and the resistor feeds q
CS, CF, C_OUT, SOURCE_KOHM = 2.0, 1.0, 2.0, 1.0


def source_system(vin):
    def rates(vo, charge):
        node = (CS * HELD - charge - CF * vo) / CF
        plate = charge / CS - node
        flow = (vin - plate) / SOURCE_KOHM
        return ((1.0 * node + flow) / C_OUT, flow)
    base = rates(0.0, 0.0)
    columns = [rates(1.0, 0.0), rates(0.0, 1.0)]
    matrix = tuple(tuple(columns[j][i] - base[i] for j in range(2)) for i in range(2))
    return matrix, base


def test_offset_moves_the_output_by_vos_over_beta(tmp_path):
    plain = run(tmp_path, "model_single_pole.txt")
    raised = run(tmp_path, "model_single_pole.txt", settings=["OFFSET_MV=1.0"])
    lowered = run(tmp_path, "model_single_pole.txt", settings=["OFFSET_MV=1.0"], plusargs=["+boota_model_offset_mv=-1"])
    for (when, base), (_, high), (_, low) in zip(plain, raised, lowered):
        if when > 100.0:
            assert high - base == pytest.approx(1e-3 / BETA, abs=1e-6), f"at {when} ns"
            assert low - base == pytest.approx(-1e-3 / BETA, abs=1e-6), f"at {when} ns"


def test_offset_plusarg_must_be_a_number(tmp_path):
    result = simulate(tmp_path, "model_single_pole.txt", plusargs=["+boota_model_offset_mv=1,5"])
    assert result.returncode != 0
    assert "is not a number" in result.stdout + result.stderr


def test_doublet_closed_form(tmp_path):
    samples = run(tmp_path, "model_doublet.txt")
    jump = (ALPHA / C_EFF, 0.0)
    for when, value in samples:
        assert value == pytest.approx(two_state(doublet_system, when, jump), abs=1e-3), f"at {when} ns"
    # the slow tail of the doublet stands well clear of the single pole at 40 ns
    at = dict(samples)[90.001]
    assert abs(at - expected(90.001)) > 0.01
    assert abs(at - two_state(lambda vin: doublet_system(vin, 6.0, 4.0), 90.001, jump)) > 0.01


def test_second_pole_closed_form(tmp_path):
    samples = run(tmp_path, "model_second_pole.txt")
    for when, value in samples:
        assert value == pytest.approx(two_state(second_pole_system, when, (ALPHA / C_EFF, 0.0)), abs=1e-3), f"at {when} ns"
    # at a damping of 1/sqrt(2) the output overshoots the settled -2 vin step
    assert min(value for when, value in samples if 50 < when < 150) < 1.0 - 0.03
    assert max(abs(value - expected(when)) for when, value in samples) > 0.01


def test_input_capacitance_closed_form(tmp_path):
    # 1 pF on the summing node: alpha 1/2, beta 1/4 and cf (1 - beta) on the output
    samples = run(tmp_path, "model_input_cap.txt")
    for when, value in samples:
        assert value == pytest.approx(expected(when, alpha=0.5, beta=0.25, c_eff=2.75), abs=1e-3), f"at {when} ns"
    assert max(abs(value - expected(when)) for when, value in samples) > 0.01


def test_source_resistance_closed_form(tmp_path):
    samples = run(tmp_path, "model_single_pole.txt", settings=["SOURCE_KOHM=1.0"])
    for when, value in samples:
        assert value == pytest.approx(two_state(source_system, when, start=(0.0, CS * HELD)), abs=1e-3), f"at {when} ns"
    # behind the resistor the output cannot jump, so 2 ns after the step it is far from the direct drive's
    first = dict(samples)
    assert abs(first[52.001] - expected(52.001)) > 0.05


def test_decimal_comma_is_an_unreadable_line(tmp_path):
    result = simulate(tmp_path, "model_decimal_comma.txt")
    text = result.stdout + result.stderr
    assert result.returncode != 0
    assert "model_decimal_comma.txt line 13: unreadable line 'inv_gain_3 = 1,0e-09'" in text
