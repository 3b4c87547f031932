#!/usr/bin/env python3
"""Mean, sigma and mean minus three sigma of a mismatch row, case by case, from signoff sim runs."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from model_fit import NUMBER, FitError, echoed  # noqa: E402

SAMPLE = re.compile(r"^(?P<case>.+) sample (?P<index>\d+)$")


class SigmaError(Exception):
    pass


def number(text, where):
    text = text.strip()
    if not NUMBER.fullmatch(text):
        raise SigmaError(f"{where}: '{text}' is not a number")
    return float(text)


def read_samples(values_csv, row):
    """Return {case: [(sample index, value)]} for one row of a values.csv."""
    path = Path(values_csv)
    if not path.is_file():
        raise SigmaError(f"{path} is missing")
    cases = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise SigmaError(f"{path} has no row, where and value columns")
        for line, record in enumerate(reader, start=2):
            if record["row"] != row:
                continue
            match = SAMPLE.match(record["where"] or "")
            if not match:
                raise SigmaError(f"{path} line {line}: '{record['where']}' names no sample")
            value = number(record["value"] or "", f"{path} line {line}")
            cases.setdefault(match["case"], []).append((int(match["index"]), value))
    if not cases:
        raise SigmaError(f"{path} holds no sample of row {row}")
    return cases


def statistics(values):
    """Mean and sample sigma."""
    if len(values) < 2:
        raise SigmaError(f"{len(values)} samples give no sigma")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma


def run_folder(case, index):
    return re.sub(r"[ =]", "_", f"{case} sample {index}")


def logged(log, name):
    """The value printed as 'name = number' in an ngspice log."""
    if not log.is_file():
        raise SigmaError(f"{log} is missing")
    try:
        return echoed(log.read_text(errors="replace"), name, str(log))
    except FitError as error:
        raise SigmaError(str(error)) from None


def case_name(case):
    """ff_1v98_125 temp=125.0 vdd=1.62 becomes ff, 1.62 V, 125 C."""
    corner, *settings = case.split()
    values = dict(setting.split("=", 1) for setting in settings if "=" in setting)
    process = corner.split("_")[0]
    vdd = values.get("vdd")
    temp = values.get("temp")
    if vdd is None or temp is None:
        return case
    return f"{process}, {float(vdd):.2f} V, {float(temp):g} C"


def summarise(run, row, bench, samples, side, extra):
    """One line per case of a signoff sim output folder."""
    spec = Path(run) / "spec"
    cases = read_samples(spec / "values.csv", row)
    lines = []
    for case in sorted(cases):
        draws = sorted(cases[case])
        if len(draws) != samples:
            raise SigmaError(f"{case}: {len(draws)} samples of {row}, expected {samples}")
        values = [value for _, value in draws]
        mean, sigma = statistics(values)
        edge = mean - 3 * sigma if side == "min" else mean + 3 * sigma
        pick = min if side == "min" else max
        index, worst = pick(draws, key=lambda draw: draw[1])
        other = logged(spec / bench / run_folder(case, index) / "run.log", extra)
        lines.append((case_name(case), len(values), mean, sigma, edge, worst, index, other))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="output folder of signoff sim")
    parser.add_argument("--row", required=True)
    parser.add_argument("--bench", required=True)
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--worst", choices=["min", "max"], default="min")
    parser.add_argument("--extra", default="vocm_v", help="figure printed beside the worst sample")
    parser.add_argument("--unit", default="dB")
    arguments = parser.parse_args(argv)
    try:
        lines = summarise(arguments.run, arguments.row, arguments.bench, arguments.samples,
                          arguments.worst, arguments.extra)
    except SigmaError as error:
        print(f"mc_sigma: {error}", file=sys.stderr)
        return 1
    unit = arguments.unit
    for case, count, mean, sigma, edge, worst, index, other in lines:
        three = "mean-3sigma" if arguments.worst == "min" else "mean+3sigma"
        print(f"{arguments.row} {case}: {count} samples, mean {mean:.3f} {unit}, sigma {sigma:.3f} {unit}, "
              f"{three} {edge:.3f} {unit}, worst {worst:.3f} {unit} (sample {index}, "
              f"{arguments.extra} {other:.4f})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
