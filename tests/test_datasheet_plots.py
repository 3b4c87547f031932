import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import datasheet_plots as plots  # noqa: E402
import settle  # noqa: E402

STEP = 0.1e-9


def test_ac_single_pole():
    data = plots.read_ac(CASES / "plots_ac.dat")
    assert len(data["frequency"]) == 21
    corner = np.flatnonzero(data["frequency"] == 1e3)[0]
    assert data["gdb"][0] == pytest.approx(100, abs=1e-5)
    assert data["gdb"][corner] == pytest.approx(100 - 10 * math.log10(2), abs=1e-6)
    assert data["gph"][corner] == pytest.approx(-45, abs=1e-6)
    assert data["gdb"][-1] == pytest.approx(-40, abs=1e-3)


def test_swing_sorted_by_level():
    data = plots.read_swing(CASES / "plots_swing.dat")
    assert list(data["levels"]) == [-0.7, -0.5, -0.35, 0, 0.35, 0.5, 0.7]
    assert list(data["gains"]) == [90.1, 95.7, 96.3, 96.6, 96.4, 95.8, 90.5]


def test_noise_known():
    data = plots.read_noise(CASES / "plots_noise.dat")
    at_1mhz = np.flatnonzero(np.isclose(data["frequency"], 1e6))[0]
    assert data["vn_nv"][at_1mhz] == pytest.approx(14 * math.sqrt(1.1), rel=1e-9)
    assert data["vn_nv"][0] > data["vn_nv"][-1]


def test_records_by_corner_and_code():
    records = plots.read_records(CASES / "plots_records.csv")
    assert sorted(records) == ["ss_1v62_m40", "tt_1v80_27"]
    codes, errors = records["tt_1v80_27"]
    assert list(codes) == [63.5, 2111.5, 4159.5, 8127.5]
    assert list(errors) == [-0.10, -0.04, 0.02, 0.12]
    assert records["ss_1v62_m40"][1][-1] == 0.35


@pytest.mark.parametrize("reader, name", [
    (plots.read_ac, "plots_ac_garbled.dat"),
    (plots.read_ac, "plots_ac_short.dat"),
    (plots.read_swing, "plots_swing_garbled.dat"),
    (plots.read_records, "plots_records_garbled.csv"),
    (plots.read_records, "plots_records_short.csv"),
    (plots.read_noise, "plots_ac.dat"),
    (plots.read_swing, "plots_ac.dat"),
])
def test_bad_file_fails_naming_it(reader, name):
    with pytest.raises(plots.PlotError, match=name):
        reader(CASES / name)


@pytest.mark.parametrize("reader", [plots.read_ac, plots.read_swing, plots.read_noise, plots.read_settle,
                                    plots.read_records])
def test_missing_and_empty_files_fail(reader, tmp_path):
    with pytest.raises(plots.PlotError, match="none.dat is missing"):
        reader(tmp_path / "none.dat")
    empty = tmp_path / "empty.dat"
    empty.write_text("\n")
    with pytest.raises(plots.PlotError, match="empty.dat"):
        reader(empty)


def test_waveform_time_must_increase(tmp_path):
    path = tmp_path / "settle_model.dat"
    rows = [" time vod"] + [f" {index * 1e-9:.6e} {0.01 * index:.6e}" for index in range(30)]
    rows[12], rows[13] = rows[13], rows[12]
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(plots.PlotError, match="scale column is not increasing"):
        plots.read_columns(path, ("time", "vod"), 20)


def stage(first_tau, second_tau):
    """Two steps in one ph2: to -0.5 V at 100 ns, to +0.5 V at 500 ns, each an exponential."""
    times = np.arange(0, 1000e-9 + STEP / 2, STEP)
    vid = np.where(times < 100e-9, 0.0, np.where(times < 500e-9, 0.25, -0.25))
    vod = np.zeros_like(times)
    first = (times >= 100e-9) & (times < 500e-9)
    vod[first] = -0.5 * (1 - np.exp(-(times[first] - 100e-9) / first_tau))
    second = times >= 500e-9
    start = vod[first][-1]
    vod[second] = 0.5 + (start - 0.5) * np.exp(-(times[second] - 500e-9) / second_tau)
    ph2 = np.where((times >= 50e-9) & (times < 900e-9), 1.8, 0.0)
    return {"time": list(times), "vod": list(vod), "vid": list(vid), "ph2": list(ph2),
            "foldp": [1.3] * len(times), "foldn": [1.3] * len(times)}


@pytest.mark.parametrize("first_tau, second_tau", [(16e-9, 8e-9), (8e-9, 16e-9)])
def test_worst_step_in_either_order(first_tau, second_tau):
    step = plots.worst_step(stage(first_tau, second_tau))
    if first_tau > second_tau:
        size, tau = -0.5, first_tau
    else:
        size, tau = 1.0, second_tau
    assert step["size"] == pytest.approx(size, abs=1e-3)
    assert step["duration"] == pytest.approx(tau * math.log(abs(size) / settle.BAND), abs=0.3e-9)
    assert step["since"][0] == pytest.approx(0, abs=STEP)
    assert step["error"][0] == pytest.approx(abs(size), rel=1e-3)
    crossing = step["since"][np.flatnonzero(step["error"] > settle.BAND)[-1]]
    assert crossing == pytest.approx(step["duration"], abs=STEP)


def test_settle_file_garbled(tmp_path):
    path = tmp_path / "settle.dat"
    path.write_text(" time vod v(vid) v(ph2)\n 0 0 0 0\n")
    with pytest.raises(plots.PlotError, match="settle.dat"):
        plots.read_settle(path)


def run_folder(tmp_path, log, head="* boota_core, extracted by Magic\n"):
    folder = tmp_path / "spec" / "ac" / "tt_1v80_27"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(log)
    (folder / "cells.spice").write_text("* cells\n" + head + ".subckt boota_core vdd vss\n.ends\n")
    return folder


def test_case_folder_rejects_a_bad_log(tmp_path):
    run_folder(tmp_path, "Warning: Transient op started\nvocm_v = 0.8\n")
    with pytest.raises(plots.PlotError, match="run.log"):
        plots.case_folder(tmp_path, "ac", "tt_1v80_27")


def test_view_follows_the_netlist(tmp_path):
    folder = run_folder(tmp_path, "vocm_v = 0.8\n")
    assert plots.case_folder(tmp_path, "ac", "tt_1v80_27") == folder
    assert plots.view_of([folder]).startswith("extracted layout")
    other = run_folder(tmp_path / "schematic", "vocm_v = 0.8\n", head="")
    assert plots.view_of([other]) == "schematic"
    with pytest.raises(plots.PlotError, match="mix views"):
        plots.view_of([folder, other])


def test_missing_run_draws_nothing(tmp_path):
    out = tmp_path / "plots"
    command = [sys.executable, str(ROOT / "tools" / "datasheet_plots.py"), "--run", str(tmp_path / "none"),
               "--command", "signoff sim", "--out", str(out), "--only", "gain_phase", "settling"]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode != 0
    assert "run.log is missing" in result.stderr
    assert "2 of 2 not drawn" in result.stderr
    assert not list(out.glob("*.png"))


def write_table(path, header, columns):
    rows = [" ".join(header)] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(rows) + "\n")


def model_folder(tmp_path, log):
    folder = tmp_path / "spec" / "model" / "tt_1v80_27"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(log)
    transistors, model = stage(8e-9, 12e-9), stage(8e-9, 13e-9)
    write_table(folder / "settle.dat", ("time", "vod", "v(vid)", "v(ph2)", "foldp", "foldn"),
                [transistors[name] for name in ("time",) + settle.COLUMNS])
    write_table(folder / "model_settle.dat", ("time", "vod", "vid", "ph2"),
                [model[name] for name in ("time", "vod", "vid", "ph2")])
    return folder


def test_model_run_both_waveforms(tmp_path):
    folder = model_folder(tmp_path, "model_settle_ns = 119.7\nsettle_error_pct = 8.333\n")
    transistors, model = plots.read_model_run(folder)
    assert transistors["step"]["duration"] == pytest.approx(12e-9 * math.log(1 / settle.BAND), abs=0.3e-9)
    assert model["step"]["duration"] == pytest.approx(13e-9 * math.log(1 / settle.BAND), abs=0.3e-9)
    assert len(model["time"]) == len(transistors["time"])


def test_unfinished_model_run_fails(tmp_path):
    folder = model_folder(tmp_path, "model: the model run failed\n")
    with pytest.raises(plots.PlotError, match="command.log prints no settle_error_pct"):
        plots.read_model_run(folder)
    (folder / "command.log").write_text("settle_error_pct = 8.333\n")
    (folder / "model_settle.dat").write_text("time vod vid ph2\n0 0 0\n")
    with pytest.raises(plots.PlotError, match="model_settle.dat"):
        plots.read_model_run(folder)


def test_clocked_noise_of_a_flat_density():
    # 10 nV/rtHz flat, beta 0.25, 100 MHz: a 25 MHz closed-loop pole, so about 40 nV * sqrt(pi/2 * 25 MHz)
    frequency = np.logspace(0, 12, 20001)
    curve = {"frequency": frequency, "vn_nv": np.full_like(frequency, 10.0)}
    expected = 40e-9 * math.sqrt(math.pi / 2 * 25e6)
    assert plots.clocked_noise(curve, 0.25, 100e6) == pytest.approx(expected, rel=1e-3)


def test_feedback_factor(tmp_path):
    params = tmp_path / "corner.txt"
    text = (CASES / "model_single_pole.txt").read_text()
    params.write_text(text.replace("c_in_pf = 0.0", "c_in_pf = 1.0"))
    assert plots.feedback_factor(params) == pytest.approx(0.25)
    params.write_text(text.replace("c_in_pf = 0.0\n", ""))
    with pytest.raises(plots.PlotError, match="c_in_pf"):
        plots.feedback_factor(params)
    params.write_text(text.replace("c_in_pf = 0.0", "c_in_pf = one"))
    with pytest.raises(plots.PlotError, match="unreadable line"):
        plots.feedback_factor(params)
    with pytest.raises(plots.PlotError, match="unreadable line"):
        plots.feedback_factor(CASES / "model_decimal_comma.txt")
