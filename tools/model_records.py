#!/usr/bin/env python3
"""Residue gain error and transfer error of the model over the whole code range, at each corner's parameters.

The error is given in LSB of 13 bits over the 1.4 Vpp differential output swing (170.9 uV), against the
ideal stage output of twice the sampled input, worst in each of 64 code bins, and as INL against the best
straight line. Each corner runs with no input offset and at plus and minus three sigma of the offset.
"""

import argparse
import subprocess
import sys
import tempfile
from pathlib import Path

TOOLS = Path(__file__).resolve().parent
ROOT = TOOLS.parent
sys.path.insert(0, str(TOOLS))
from model_fit import FitError, compile_model, read_columns, read_parameters  # noqa: E402

CORNERS = ("tt_1v80_27", "ss_1v62_m40", "ss_1v62_125", "ff_1v98_m40", "ff_1v98_125")
LEVELS = 8192
BINS = 64
FULL_SCALE = 1.4
LSB = FULL_SCALE / 2 ** 13
STAGE_GAIN = 2.0
OFFSET_SIGMAS = (0, 3, -3)
SUMMARY = (("gain_error_pct", 6), ("offset_lsb", 4), ("worst_error_lsb", 4), ("worst_inl_lsb", 5))


class RecordError(Exception):
    pass


def analyse(vin, vout, bins=BINS):
    """Best-line gain and offset, the error against the ideal stage and the INL, worst per bin (signed)."""
    count = len(vin)
    if count < 2 * bins or len(vout) != count:
        raise RecordError(f"{count} levels are too few for {bins} bins")
    mean_in = sum(vin) / count
    mean_out = sum(vout) / count
    spread = sum((v - mean_in) ** 2 for v in vin)
    if spread < 1e-12:
        raise RecordError("the input levels do not vary")
    gain = sum((v - mean_in) * (o - mean_out) for v, o in zip(vin, vout)) / spread
    offset = mean_out - gain * mean_in
    error = [(o - STAGE_GAIN * v) / LSB for v, o in zip(vin, vout)]
    inl = [(o - gain * v - offset) / LSB for v, o in zip(vin, vout)]

    def worst(values):
        return max(values, key=abs)

    size = count // bins
    rows = []
    for number in range(bins):
        first = number * size
        last = count - 1 if number == bins - 1 else first + size - 1
        rows.append((number, first, last, worst(error[first:last + 1]), worst(inl[first:last + 1])))
    summary = {
        "gain_error_pct": 100 * (gain / STAGE_GAIN - 1),
        "offset_lsb": offset / LSB,
        "worst_error_lsb": worst(error),
        "worst_inl_lsb": worst(inl),
    }
    return summary, rows


def run_corner(build, parameters, folder, levels, offset_mv=0.0):
    output = folder / f"{parameters.stem}_{offset_mv:+.4f}.txt"
    run = subprocess.run(["vvp", "-n", str(build), f"+boota_model_params={parameters}", f"+out={output}",
                          f"+levels={levels}", f"+boota_model_offset_mv={offset_mv:.6f}"],
                         capture_output=True, text=True)
    log = run.stdout + run.stderr
    if run.returncode != 0 or "error" in log.lower() or "fatal" in log.lower():
        raise RecordError(f"the model run at {parameters} failed: {log.strip()}")
    if not output.is_file():
        raise RecordError(f"the model run at {parameters} wrote no {output.name}")
    try:
        table = read_columns(output.read_text(), ("vin", "vout"), output.name, min_rows=levels)
    except FitError as error:
        raise RecordError(str(error)) from None
    if table["scale"] != list(range(levels)):
        raise RecordError(f"{output.name} does not hold codes 0 to {levels - 1}")
    return table["vin"], table["vout"]


def offset_label(sigmas):
    return "0" if sigmas == 0 else f"{sigmas:+d}sigma"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--params", default=str(ROOT / "model" / "params"), help="folder of CORNER.txt files")
    parser.add_argument("--out", default=str(ROOT / "doc" / "records.csv"))
    parser.add_argument("--offset-out", default=str(ROOT / "doc" / "records_offset.csv"))
    parser.add_argument("--levels", type=int, default=LEVELS)
    arguments = parser.parse_args(argv)

    results = {}
    try:
        files = {}
        for corner in CORNERS:
            path = Path(arguments.params) / f"{corner}.txt"
            if not path.is_file():
                raise RecordError(f"{path} is missing; make model-check CORNER={corner} writes it")
            files[corner] = (path, read_parameters(path)["offset_sigma_mv"])
        with tempfile.TemporaryDirectory() as work:
            folder = Path(work)
            build = folder / "records.vvp"
            compile_model("boota_records_tb.sv", build)
            for corner, (path, sigma) in files.items():
                for sigmas in OFFSET_SIGMAS:
                    offset = sigmas * sigma
                    vin, vout = run_corner(build, path, folder, arguments.levels, offset)
                    summary, rows = analyse(vin, vout)
                    results[corner, sigmas] = (summary, rows, offset)
                    print(f"{corner} offset {offset:+.2f} mV ({offset_label(sigmas)}): "
                          f"gain error {summary['gain_error_pct']:+.5f} %, offset {summary['offset_lsb']:+.3f} LSB, "
                          f"worst error {summary['worst_error_lsb']:+.3f} LSB, worst INL {summary['worst_inl_lsb']:+.4f} LSB")
    except (RecordError, FitError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1

    last = arguments.levels - 1
    lines = ["# generated by make records: tools/model_records.py, the model over 8192 input levels at each corner "
             "with no input offset; errors in LSB of 13 bits over the 1.4 Vpp output swing",
             "quantity,first_code,last_code," + ",".join(CORNERS)]
    for name, digits in SUMMARY:
        lines.append(f"{name},0,{last}," + ",".join(f"{results[c, 0][0][name]:.{digits}f}" for c in CORNERS))
    for index, (number, first, end, _, _) in enumerate(results[CORNERS[0], 0][1]):
        lines.append(f"error_lsb,{first},{end}," + ",".join(f"{results[c, 0][1][index][3]:.3f}" for c in CORNERS))
    Path(arguments.out).write_text("\n".join(lines) + "\n")

    lines = ["# generated by make records: tools/model_records.py, the model over 8192 input levels at each corner "
             "with no input offset and at plus and minus 3 sigma of the corner's offset_sigma_mv; errors in LSB of "
             "13 bits over the 1.4 Vpp output swing",
             "quantity,offset," + ",".join(CORNERS)]
    for sigmas in OFFSET_SIGMAS:
        label = offset_label(sigmas)
        lines.append(f"offset_mv,{label}," + ",".join(f"{results[c, sigmas][2]:.4f}" for c in CORNERS))
        for name, digits in SUMMARY:
            lines.append(f"{name},{label}," + ",".join(f"{results[c, sigmas][0][name]:.{digits}f}" for c in CORNERS))
    Path(arguments.offset_out).write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
