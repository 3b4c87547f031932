import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import model_fit  # noqa: E402

AC_COLUMNS = ("real(vo)", "imag(vo)", "real(vx)", "imag(vx)", "real(vb)", "imag(vb)", "real(iunit)", "imag(iunit)")


def table_text(columns, rows, scale="frequency"):
    lines = [" ".join((scale,) + tuple(columns))]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in rows]
    return "\n".join(lines) + "\n"


def stage_rows(gain_hz=90e6, share=0.3, zero_hz=40e6, pole_hz=46e6, second_hz=220e6, c_unit=1e-12,
               c_in=0.9e-12, dc_gain=9e4):
    rows = []
    cs, cf = 2 * c_unit, c_unit
    for index in range(241):
        frequency = 10 ** (3 + index * 6 / 240)
        gain = model_fit.stage_gain(frequency, gain_hz, share, zero_hz, pole_hz, second_hz, dc_gain)
        vx = 1e-3 + 0j
        vo = gain * vx
        vb = -((cs + cf + c_in) * vx + cf * vo) / cs
        iunit = 2j * math.pi * frequency * c_unit
        rows.append((frequency, vo.real, vo.imag, vx.real, vx.imag, vb.real, vb.imag, iunit.real, iunit.imag))
    return rows


def parsed(rows):
    return model_fit.read_columns(table_text(AC_COLUMNS, rows), AC_COLUMNS, "ac.dat", min_rows=100)


def test_stage_fit_recovers_known_amplifier():
    table = parsed(stage_rows())
    stage = model_fit.fit_stage(table, model_fit.unit_capacitance(table), 9e4)
    c_node = 1e-12 / 0.3
    assert stage["gm"] == pytest.approx(2 * math.pi * 90e6 * c_node, rel=1e-3)
    assert stage["c_out"] == pytest.approx(c_node - 1e-12, rel=1e-3)
    assert stage["zero_hz"] == pytest.approx(40e6, rel=1e-3)
    assert stage["pole_hz"] == pytest.approx(46e6, rel=1e-3)
    assert stage["second_hz"] == pytest.approx(220e6, rel=1e-3)
    assert stage["c_in"] == pytest.approx(0.9e-12, rel=1e-3)


@pytest.mark.parametrize("pole, second", [(46e6, 220e6), (220e6, 46e6)])
def test_doublet_pole_is_the_one_near_its_zero(pole, second):
    table = parsed(stage_rows(pole_hz=pole, second_hz=second))
    stage = model_fit.fit_stage(table, 1e-12, 9e4)
    assert stage["pole_hz"] == pytest.approx(46e6, rel=1e-3)
    assert stage["second_hz"] == pytest.approx(220e6, rel=1e-3)


def test_stage_fit_rejects_a_curve_it_cannot_follow():
    rows = stage_rows()
    # a resonance that no pole, doublet and second pole can follow
    bent = []
    for row in rows:
        frequency = row[0]
        factor = 1 / (1 - (frequency / 30e6) ** 2 + 0.05j * frequency / 30e6)
        vo = complex(row[1], row[2]) * factor
        bent.append((frequency, vo.real, vo.imag) + row[3:])
    with pytest.raises(model_fit.FitError):
        model_fit.fit_stage(parsed(bent), 1e-12, 9e4)


def test_unit_capacitor_spread_fails():
    rows = stage_rows()
    rows = [row[:8] + (row[8] * (1.1 if index % 2 else 1.0),) for index, row in enumerate(rows)]
    with pytest.raises(model_fit.FitError):
        model_fit.unit_capacitance(parsed(rows))


def test_swing_table_holds_inverse_gains():
    levels = [-0.7, -0.5, -0.25, 0.0, 0.25, 0.5, 0.7]
    gains = [5.5e4, 9.5e4, 1.02e5, 1.04e5, 1.03e5, 9.4e4, 5.6e4]
    assert model_fit.swing_table({"scale": levels, "gain": gains}) == (levels, pytest.approx([1 / g for g in gains]))


@pytest.mark.parametrize("levels, gains", [
    ([-0.5, -0.4, -0.25, 0, 0.25, 0.4, 0.5], [9e4] * 7),
    ([-0.7, -0.5, -0.25, 0.1, 0.25, 0.5, 0.7], [9e4] * 7),
    ([-0.7, -0.5, -0.25, 0, 0.25, 0.5, 0.7], [9e4, 9e4, 9e4, 0.5, 9e4, 9e4, 9e4]),
    ([-0.7, -0.25, 0, 0.25, 0.7], [9e4] * 5),
])
def test_swing_table_needs_the_whole_swing_and_real_gains(levels, gains):
    with pytest.raises(model_fit.FitError):
        model_fit.swing_table({"scale": levels, "gain": gains})


def ramp(rate, start=0.7, end=-0.7, edge=100e-9):
    """The output slews at rate from start toward end after the last input edge, then holds."""
    times, vod, vid = [], [], []
    direction = 1 if end > start else -1
    for index in range(2001):
        now = index * 0.1e-9
        times.append(now)
        vid.append(-0.35 * direction if now < edge else 0.35 * direction)
        moved = max(0.0, now - edge - 1e-9) * rate
        vod.append(start + direction * min(moved, abs(end - start)))
    return {"scale": times, "vod": vod, "v(vid)": vid}


@pytest.mark.parametrize("start, end", [(0.7, -0.7), (-0.7, 0.7)])
def test_slew_in_both_directions(start, end):
    assert model_fit.fit_slew(ramp(60e6, start, end)) == pytest.approx(60e6, rel=1e-3)


def test_slew_needs_a_step():
    data = ramp(60e6)
    data["v(vid)"] = [0.0] * len(data["v(vid)"])
    with pytest.raises(model_fit.FitError):
        model_fit.fit_slew(data)
    small = ramp(60e6, 0.1, -0.1)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_slew(small)


def test_read_columns_rejects_garbled_and_short_tables():
    good = table_text(("gain",), [(0.1 * i, 9e4) for i in range(8)], scale="level")
    assert len(model_fit.read_columns(good, ("gain",), "swing.dat", min_rows=7)["gain"]) == 8
    with pytest.raises(model_fit.FitError):
        model_fit.read_columns(good.replace("9.000000000000e+04", "nan", 1), ("gain",), "swing.dat")
    with pytest.raises(model_fit.FitError):
        model_fit.read_columns(good.replace("9.000000000000e+04", "x", 1), ("gain",), "swing.dat")
    with pytest.raises(model_fit.FitError):
        model_fit.read_columns(good, ("gains",), "swing.dat")
    with pytest.raises(model_fit.FitError):
        model_fit.read_columns(good, ("gain",), "swing.dat", min_rows=20)
    with pytest.raises(model_fit.FitError):
        model_fit.read_columns("", ("gain",), "swing.dat")
    reversed_rows = table_text(("gain",), [(0.1 * (8 - i), 9e4) for i in range(8)], scale="level")
    with pytest.raises(model_fit.FitError):
        model_fit.read_columns(reversed_rows, ("gain",), "swing.dat")


def test_echoed_value():
    log = "vsum_v = 1.19882\nvx_dc_v = -4.8E-12\n"
    assert model_fit.echoed(log, "vx_dc_v", "ac.log") == pytest.approx(-4.8e-12)
    with pytest.raises(model_fit.FitError):
        model_fit.echoed(log, "vo_dc_v", "ac.log")
    with pytest.raises(model_fit.FitError):
        model_fit.echoed("vo_dc_v = junk\n", "vo_dc_v", "ac.log")


def test_fit_all_fails_on_a_missing_file(tmp_path):
    with pytest.raises(model_fit.FitError):
        model_fit.fit_all(tmp_path)


CASES = Path(__file__).resolve().parent / "cases"


def test_read_parameters_known_file():
    values = model_fit.read_parameters(CASES / "model_single_pole.txt")
    assert set(values) == set(model_fit.PARAMETERS)
    assert values["gm_ms"] == 1.0 and values["second_pole_mhz"] == 1e5 and values["offset_sigma_mv"] == 1.0


def test_read_parameters_decimal_comma():
    with pytest.raises(model_fit.FitError, match=r"model_decimal_comma.txt line 13: unreadable line 'inv_gain_3 = 1,0e-09'"):
        model_fit.read_parameters(CASES / "model_decimal_comma.txt")


@pytest.mark.parametrize("change, message", [
    (("gm_ms = 1.0", "gm_ms = 1.0 mS"), "unreadable line"),
    (("gm_ms = 1.0", "gm_ms = 1_0"), "unreadable line"),
    (("gm_ms = 1.0", "gm_ms = nan"), "unreadable line"),
    (("gm_ms = 1.0", "gm_ms 1.0"), "unreadable line"),
    (("gm_ms = 1.0", "gm_ms = 1.0\ngm_ms = 1.0"), "given twice"),
    (("gm_ms = 1.0", "gm_ms = 1.0\noffset_mv = 0"), "unknown parameter"),
    (("gm_ms = 1.0\n", ""), "holds no gm_ms"),
])
def test_read_parameters_rejects_garbled_lines(tmp_path, change, message):
    path = tmp_path / "params.txt"
    path.write_text((CASES / "model_single_pole.txt").read_text().replace(*change))
    with pytest.raises(model_fit.FitError, match=message):
        model_fit.read_parameters(path)


def test_format_parameters_round_trip(tmp_path):
    sigma = tmp_path / "sigma.txt"
    sigma.write_text("# bench offset, 100 samples\noffset_sigma_mv = 1.15\n")
    fitted = model_fit.read_parameters(CASES / "model_single_pole.txt")
    fitted["c_out_pf"] = 2.123456789123
    path = tmp_path / "params.txt"
    path.write_text(model_fit.format_parameters(fitted, "tt_1v80_27", sigma))
    assert "# bench offset, 100 samples" in path.read_text()
    back = model_fit.read_parameters(path)
    assert back["offset_sigma_mv"] == 1.15
    assert model_fit.largest_difference(fitted, back) < 1e-6


@pytest.mark.parametrize("text", ["offset_sigma_mv = 0\n", "offset_sigma_mv = 1,15\n", "# no figure\n"])
def test_offset_sigma_must_be_a_positive_figure(tmp_path, text):
    path = tmp_path / "sigma.txt"
    path.write_text(text)
    with pytest.raises(model_fit.FitError):
        model_fit.offset_sigma(path)
    with pytest.raises(model_fit.FitError, match="missing"):
        model_fit.offset_sigma(tmp_path / "none.txt")


@pytest.mark.parametrize("name", ["gm_ms", "inv_gain_6"])
def test_largest_difference_in_either_order(name):
    base = model_fit.read_parameters(CASES / "model_single_pole.txt")
    moved = dict(base, **{name: base[name] * 1.002, "c_in_pf": 0.0, "offset_sigma_mv": 5.0})
    moved["slew_v_per_us"] = base["slew_v_per_us"] * 0.9995
    assert model_fit.largest_difference(base, moved) == pytest.approx(100 * 0.002 / 1.002)
    assert model_fit.largest_difference(moved, base) == pytest.approx(100 * 0.002 / 1.002)
