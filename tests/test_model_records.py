import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import model_records  # noqa: E402

LSB = 1.4 / 8192


def levels(count=8192):
    return [-0.35 + 0.7 * code / (count - 1) for code in range(count)]


def test_gain_error_and_offset():
    vin = levels()
    vout = [2 * 0.999 * v + 3 * LSB for v in vin]
    summary, rows = model_records.analyse(vin, vout)
    assert summary["gain_error_pct"] == pytest.approx(-0.1, abs=1e-9)
    assert summary["offset_lsb"] == pytest.approx(3, abs=1e-6)
    assert summary["worst_inl_lsb"] == pytest.approx(0, abs=1e-6)
    # the error against 2 vin is largest at the bottom of the range, where the gain error adds to the offset
    assert summary["worst_error_lsb"] == pytest.approx(3 + 0.002 * 0.35 / LSB, rel=1e-6)
    assert len(rows) == 64
    assert rows[0][1:3] == (0, 127) and rows[-1][1:3] == (8064, 8191)


@pytest.mark.parametrize("first, second", [(0.5, -1.5), (-1.5, 0.5)])
def test_worst_bump_in_either_order(first, second):
    vin = levels()
    vout = [2 * v for v in vin]
    vout[1000] += first * LSB
    vout[5000] += second * LSB
    summary, rows = model_records.analyse(vin, vout)
    assert summary["worst_error_lsb"] == pytest.approx(-1.5, abs=1e-3)
    assert rows[1000 // 128][3] == pytest.approx(first, abs=1e-3)
    assert rows[5000 // 128][3] == pytest.approx(second, abs=1e-3)


def test_too_few_levels_fail():
    with pytest.raises(model_records.RecordError):
        model_records.analyse(levels(100), [2 * v for v in levels(100)])
    with pytest.raises(model_records.RecordError):
        model_records.analyse([0.1] * 200, [0.2] * 200)


CASES = Path(__file__).resolve().parent / "cases"


def test_garbled_parameter_file_stops_the_records(tmp_path, capsys):
    for corner in model_records.CORNERS:
        (tmp_path / f"{corner}.txt").write_text((CASES / "model_single_pole.txt").read_text())
    (tmp_path / "ss_1v62_125.txt").write_text((CASES / "model_decimal_comma.txt").read_text())
    out = tmp_path / "records.csv"
    code = model_records.main(["--params", str(tmp_path), "--out", str(out), "--offset-out", str(tmp_path / "o.csv")])
    assert code == 1
    assert f"{tmp_path / 'ss_1v62_125.txt'} line 13: unreadable line" in capsys.readouterr().err
    assert not out.exists()


def test_missing_parameter_file_stops_the_records(tmp_path, capsys):
    assert model_records.main(["--params", str(tmp_path), "--out", str(tmp_path / "r.csv")]) == 1
    assert "tt_1v80_27.txt is missing" in capsys.readouterr().err
