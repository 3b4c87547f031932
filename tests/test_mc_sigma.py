import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import mc_sigma  # noqa: E402

CASE = "ff_1v98_125 temp=125.0 vdd=1.62"


def make_run(root, values, bench="swing", row="gain_swing_mismatch", vocm=None, case=CASE):
    spec = root / "spec"
    spec.mkdir(parents=True, exist_ok=True)
    lines = ["row,where,value,unit,netlist", f"gain_swing,{case},85.0,dB,schematic"]
    for index, value in enumerate(values, start=1):
        lines.append(f"{row},{case} sample {index},{value},dB,schematic")
        folder = spec / bench / mc_sigma.run_folder(case, index)
        folder.mkdir(parents=True, exist_ok=True)
        level = vocm[index - 1] if vocm else 0.8
        (folder / "run.log").write_text(f"vocm_v = {level}\ngain_min_db = {value}\n")
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    return root


def test_known_statistics(tmp_path):
    run = make_run(tmp_path, ["84", "80", "82"], vocm=[0.80, 0.823, 0.79])
    [(case, count, mean, sigma, edge, worst, index, vocm)] = mc_sigma.summarise(run, "gain_swing_mismatch",
                                                                                "swing", 3, "min", "vocm_v")
    assert case == "ff, 1.62 V, 125 C"
    assert count == 3
    assert mean == pytest.approx(82.0)
    assert sigma == pytest.approx(2.0)
    assert edge == pytest.approx(76.0)
    assert (worst, index, vocm) == (80.0, 2, pytest.approx(0.823))


@pytest.mark.parametrize("values, index", [(["79.5", "86", "85"], 1), (["86", "85", "79.5"], 3)])
def test_worst_in_either_order(tmp_path, values, index):
    run = make_run(tmp_path, values, vocm=[0.81, 0.82, 0.83])
    line = mc_sigma.summarise(run, "gain_swing_mismatch", "swing", 3, "min", "vocm_v")[0]
    assert line[5] == 79.5
    assert line[6] == index
    assert line[7] == pytest.approx([0.81, 0.82, 0.83][index - 1])


def test_largest_for_an_upper_limit(tmp_path):
    run = make_run(tmp_path, ["1.0", "3.0", "2.0"])
    line = mc_sigma.summarise(run, "gain_swing_mismatch", "swing", 3, "max", "vocm_v")[0]
    assert line[4] == pytest.approx(2.0 + 3 * 1.0)
    assert (line[5], line[6]) == (3.0, 2)


def test_cases_kept_apart(tmp_path):
    make_run(tmp_path, ["84", "86"])
    cold = "ff_1v98_125 temp=-40.0 vdd=1.62"
    text = (tmp_path / "spec" / "values.csv").read_text()
    text += f"gain_swing_mismatch,{cold} sample 1,90,dB,schematic\ngain_swing_mismatch,{cold} sample 2,92,dB,schematic\n"
    (tmp_path / "spec" / "values.csv").write_text(text)
    for index in (1, 2):
        folder = tmp_path / "spec" / "swing" / mc_sigma.run_folder(cold, index)
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("vocm_v = 0.79\n")
    lines = mc_sigma.summarise(tmp_path, "gain_swing_mismatch", "swing", 2, "min", "vocm_v")
    assert [(line[0], line[2]) for line in lines] == [("ff, 1.62 V, -40 C", 91.0), ("ff, 1.62 V, 125 C", 85.0)]


def test_missing_values(tmp_path):
    with pytest.raises(mc_sigma.SigmaError, match="missing"):
        mc_sigma.summarise(tmp_path, "gain_swing_mismatch", "swing", 3, "min", "vocm_v")


def test_decimal_comma_fails(tmp_path):
    run = make_run(tmp_path, ["84", "80", "82"])
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text().replace(",80,dB", ',"80,5",dB'))
    with pytest.raises(mc_sigma.SigmaError, match="not a number"):
        mc_sigma.summarise(run, "gain_swing_mismatch", "swing", 3, "min", "vocm_v")


def test_short_run_fails(tmp_path):
    run = make_run(tmp_path, ["84", "80"])
    with pytest.raises(mc_sigma.SigmaError, match="2 samples"):
        mc_sigma.summarise(run, "gain_swing_mismatch", "swing", 3, "min", "vocm_v")


def test_row_absent_fails(tmp_path):
    run = make_run(tmp_path, ["84", "80"])
    with pytest.raises(mc_sigma.SigmaError, match="no sample"):
        mc_sigma.summarise(run, "dc_gain_mismatch", "ac", 2, "min", "vocm_v")


def test_log_without_figure_fails(tmp_path):
    run = make_run(tmp_path, ["84", "80"])
    (run / "spec" / "swing" / mc_sigma.run_folder(CASE, 2) / "run.log").write_text("gain_min_db = 80\n")
    with pytest.raises(mc_sigma.SigmaError, match="prints no vocm_v"):
        mc_sigma.summarise(run, "gain_swing_mismatch", "swing", 2, "min", "vocm_v")


def test_command_line_exit_codes(tmp_path, capsys):
    run = make_run(tmp_path, ["84", "80", "82"])
    assert mc_sigma.main([str(run), "--row", "gain_swing_mismatch", "--bench", "swing", "--samples", "3"]) == 0
    assert "mean-3sigma 76.000 dB" in capsys.readouterr().out
    assert mc_sigma.main([str(run), "--row", "gain_swing_mismatch", "--bench", "swing", "--samples", "4"]) == 1
