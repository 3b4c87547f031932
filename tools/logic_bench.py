#!/usr/bin/env python3
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SEQUENCER = "rtl/boota_sequencer.sv"
MODEL = "rtl/boota_model.sv"
MODEL_PARAMETERS = "model/params/tt_1v80_27.txt"
NETLIST = "build/seq/boota_sequencer.v"
CELL_MODELS = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"

FAIL_LINE = re.compile(r"FAIL (?P<check>[^:]+): (?P<detail>.+)$")
ERROR_LINE = re.compile(r"ERROR: \S+:\d+: .+$")
ERROR_PLACE = re.compile(r"Time: \d+\s+Scope: \S+$")
RESIDUE_LINE = re.compile(r"RESIDUE vin_mv=\S+ vout_mv=\S+ error_uv=\S+$")
UNKNOWN_LINE = re.compile(r"UNKNOWN (?P<port>\w+) = [xXzZ] .+$")
BENCH_SUMMARY = re.compile(
    r"SUMMARY checks=(?P<checks>\d+) failures=(?P<failures>\d+) residues=(?P<residues>\d+)"
    r" worst_residue_error_uv=(?P<worst>[-+0-9.eE]+)$")
RESET_SUMMARY = re.compile(r"SUMMARY samples=(?P<samples>\d+) unknown_outputs=(?P<unknown>\d+)$")


class LogError(Exception):
    pass


def scan(text, final, summary_pattern, kinds, what):
    """Lines of a testbench's output sorted by kind, and its one summary; every line must be known."""
    found = {kind: [] for kind in kinds}
    summary = None
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if ended:
            raise LogError(f"line {number} after the final line: {line}")
        if line == final:
            ended = True
            continue
        match = summary_pattern.match(line)
        if match:
            if summary is not None:
                raise LogError(f"line {number}: a second summary")
            summary = match
            continue
        kind = next((kind for kind, pattern in kinds.items() if pattern.match(line)), None)
        if kind is None:
            raise LogError(f"line {number} unparsed: {line}")
        found[kind].append(line)
    if not ended:
        raise LogError(f"the {what} did not reach its final line")
    if summary is None:
        raise LogError(f"the {what} printed no summary")
    return found, summary


def parse_bench_log(text):
    """Failed checks and figures of the self-checking testbench's output; an $error of the model counts as a failure."""
    found, summary = scan(text, "END boota_sequencer_tb", BENCH_SUMMARY,
                          {"failed": FAIL_LINE, "error": ERROR_LINE, "place": ERROR_PLACE, "residue": RESIDUE_LINE},
                          "testbench")
    if found["place"] and not found["error"]:
        raise LogError(f"unparsed: {found['place'][0]}")
    failed, errors, residues = found["failed"], found["error"], len(found["residue"])
    failures = int(summary["failures"])
    if failures != len(failed):
        raise LogError(f"the summary counts {failures} failures, the log lists {len(failed)}")
    if int(summary["checks"]) == 0:
        raise LogError("the testbench made no check")
    if residues == 0 or int(summary["residues"]) != residues:
        raise LogError(f"{residues} residues printed, {summary['residues']} counted")
    return {"failed": failed + errors, "failures": failures + len(errors), "checks": int(summary["checks"]),
            "worst_residue_error_uv": float(summary["worst"])}


def parse_reset_log(text):
    """Unknown outputs found by the reset test."""
    found, summary = scan(text, "END boota_sequencer_reset_tb", RESET_SUMMARY, {"unknown": UNKNOWN_LINE},
                          "reset test")
    unknown = found["unknown"]
    count = int(summary["unknown"])
    if count != len(unknown):
        raise LogError(f"the summary counts {count} unknown outputs, the log lists {len(unknown)}")
    if int(summary["samples"]) == 0:
        raise LogError("the reset test took no sample")
    return {"unknown": unknown, "unknown_outputs": count, "samples": int(summary["samples"])}


def run(command, work, log_name):
    started = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (work / f"{log_name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        sys.exit(f"{log_name}: exit {result.returncode} from {' '.join(command)}")
    print(f"{log_name}: {time.monotonic() - started:.1f} s")
    return result.stdout + result.stderr


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic").resolve()
    work.mkdir(parents=True, exist_ok=True)
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / CELL_MODELS
    for path in (ROOT / SEQUENCER, ROOT / MODEL, ROOT / MODEL_PARAMETERS, ROOT / NETLIST,
                 cells / "primitives.v", cells / "sky130_fd_sc_hd.v"):
        if not path.is_file():
            sys.exit(f"missing {path}")

    # self-checking testbench with the amplifier's model
    bench = work / "boota_sequencer_tb.vvp"
    run(["iverilog", "-g2012", "-s", "boota_sequencer_tb", "-o", str(bench),
         SEQUENCER, MODEL, "tb/boota_sequencer_tb.sv"], work, "compile_bench")
    try:
        output = run(["vvp", "-n", str(bench), f"+boota_model_params={MODEL_PARAMETERS}"], work, "bench")
        result = parse_bench_log(output)
    except LogError as error:
        sys.exit(f"boota_sequencer_tb: {error}")

    # reset test on the RTL and on the gate netlist
    reset_results = {}
    views = {
        "rtl": ([], [SEQUENCER]),
        "gates": (["-DFUNCTIONAL", "-DUNIT_DELAY=#1"],
                  [str(cells / "primitives.v"), str(cells / "sky130_fd_sc_hd.v"), NETLIST]),
    }
    for view, (defines, sources) in views.items():
        program = work / f"boota_sequencer_reset_{view}.vvp"
        run(["iverilog", "-g2012", *defines, "-s", "boota_sequencer_reset_tb", "-o", str(program),
             *sources, "tb/boota_sequencer_reset_tb.sv"], work, f"compile_reset_{view}")
        try:
            reset_results[view] = parse_reset_log(run(["vvp", "-n", str(program)], work, f"reset_{view}"))
        except LogError as error:
            sys.exit(f"boota_sequencer_reset_tb ({view}): {error}")

    for line in result["failed"]:
        print(f"bench {line}")
    for view, reset in reset_results.items():
        for line in reset["unknown"]:
            print(f"reset {view} {line}")
    print(f"bench: {result['checks']} checks, worst residue error {result['worst_residue_error_uv']:.2f} uV")
    for view, reset in reset_results.items():
        print(f"reset {view}: {reset['samples']} samples, {reset['unknown_outputs']} unknown outputs")
    print(f"failures = {result['failures']}")
    print(f"unknown_outputs = {sum(reset['unknown_outputs'] for reset in reset_results.values())}")


if __name__ == "__main__":
    main()
