#!/usr/bin/env python3
"""Fit the real-number model of boota at one corner and compare its settling with the transistors'."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

TOOLS = Path(__file__).resolve().parent
ROOT = TOOLS.parent
sys.path.insert(0, str(TOOLS))
from check_log import LogError, check  # noqa: E402
import model_fit  # noqa: E402
from model_fit import FitError  # noqa: E402
import settle  # noqa: E402
from settle import SettleError  # noqa: E402

DECKS = ROOT / "bench" / "model"
SETTLE_DECK = ROOT / "bench" / "settle.sp"
CELLS = ("boota_core", "boota_bias", "boota_sequencer")
SETTLE_STOP = 3.05e-6
PARAMS = ROOT / "model" / "params"
# the two waveforms find their input edges on different time grids
EDGE_TOLERANCE = 1e-9

# the lines that signoff puts in the .spiceinit of its own runs
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


def check_netlist(path):
    text = Path(path).read_text(errors="replace")
    defined = set(re.findall(r"^\s*\.subckt\s+(\S+)", text, re.I | re.M))
    missing = [cell for cell in CELLS if cell not in defined]
    if missing:
        raise BenchError(f"{path} defines no {', '.join(missing)}; the bench's cell key must list {', '.join(CELLS)}")


def run_deck(source, folder, header, netlist):
    """Write the deck with the corner's header and netlist, run ngspice on it, and check its log.

    boota_open.spice is taken from bench/model, whose copy leaves the cells to signoff's netlist.
    """
    name = source.stem
    lines = source.read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match:
            included = match.group(1).strip('"')
            if Path(included).name == "boota_open.spice":
                included = DECKS / "boota_open.spice"
            else:
                included = (source.parent / included).resolve()
            line = f".include {included}"
        body.append(line)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([lines[0], f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}"] + body) + "\n")

    log = folder / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode} on {deck}")
    try:
        check(text)
    except LogError as error:
        raise BenchError(f"{log}: {error}") from None
    return text


def data_file(folder, name):
    path = folder / name
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path.read_text()


def source_steps(deck_text):
    """Time (ns) and value of each point of the pwl on the deck's vsrc line."""
    joined = re.sub(r"\n\+", " ", deck_text)
    match = re.search(r"^vsrc\s+\S+\s+\S+\s+pwl\s*\(([^)]*)\)", joined, re.I | re.M)
    if not match:
        raise BenchError("the settle deck has no vsrc pwl source")
    words = match.group(1).split()
    if len(words) < 4 or len(words) % 2:
        raise BenchError("the settle deck's pwl does not hold pairs of time and value")
    points = []
    for when, value in zip(words[::2], words[1::2]):
        try:
            seconds = float(when[:-1]) * 1e-9 if when.lower().endswith("n") else float(when)
            points.append((seconds * 1e9, float(value)))
        except ValueError:
            raise BenchError(f"the settle deck's pwl holds {when} {value}") from None
    if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise BenchError("the settle deck's pwl times do not increase")
    return points


def run_model(folder, parameters):
    stimulus = folder / "model_stimulus.txt"
    steps = source_steps(SETTLE_DECK.read_text())
    stimulus.write_text("".join(f"{when:.6f} {value:.9g}\n" for when, value in steps))
    build = folder / "model_settle.vvp"
    model_fit.compile_model("boota_model_settle_tb.sv", build)
    output = folder / "model_settle.dat"
    run = subprocess.run(["vvp", "-n", str(build), f"+boota_model_params={parameters}", f"+stimulus={stimulus}",
                          f"+out={output}"],
                         cwd=folder, capture_output=True, text=True)
    (folder / "model_settle.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"error|fatal", run.stdout + run.stderr, re.I):
        raise BenchError(f"the model run failed, see {folder / 'model_settle.log'}")
    data = model_fit.read_columns(data_file(folder, "model_settle.dat"), ("vod", "vid", "ph2"), "model_settle.dat", min_rows=1000)
    data["time"] = data.pop("scale")
    return data


def step_difference(transistor, model):
    """Largest relative difference (%) between the model's and the transistors' settling times, step by step.

    Each list holds (edge, duration, size) per step, as settle.settle_times gives them.
    """
    if not transistor or not model:
        raise BenchError("no settled steps to compare")
    if len(model) != len(transistor):
        raise BenchError(f"the model settled {len(model)} steps, the transistors {len(transistor)}")
    worst = 0.0
    for (edge, duration, size), (model_edge, model_duration, model_size) in zip(transistor, model):
        if abs(model_edge - edge) > EDGE_TOLERANCE:
            raise BenchError(f"the model's step at {model_edge * 1e9:.1f} ns meets the transistors' at {edge * 1e9:.1f} ns")
        if size * model_size <= 0:
            raise BenchError(f"the step at {edge * 1e9:.1f} ns moves the model and the transistors in opposite directions")
        if duration <= 0:
            raise BenchError(f"the transistors' step at {edge * 1e9:.1f} ns settles in no time")
        worst = max(worst, 100 * abs(model_duration - duration) / duration)
    return worst


def committed_difference(parameters, corner, folder=PARAMS):
    """Largest relative difference (%) between the fit and the corner's committed parameter file."""
    return model_fit.largest_difference(parameters, model_fit.read_parameters(Path(folder) / f"{corner}.txt"))


def main():
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"])
        check_netlist(env["SIGNOFF_NETLIST"])
        (folder / ".spiceinit").write_text(SPICEINIT)
        for source in (DECKS / "ac.sp", DECKS / "swing.sp", DECKS / "step.sp", SETTLE_DECK):
            run_deck(source, folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])

        parameters = model_fit.fit_all(folder)
        path = folder / f"boota_model_{env['SIGNOFF_CORNER']}.txt"
        path.write_text(model_fit.format_parameters(parameters, env["SIGNOFF_CORNER"]))

        transistor_data = settle.read_data(data_file(folder, "settle.dat"))
        model_data = run_model(folder, path)
        for label, data in (("settle.dat", transistor_data), ("model_settle.dat", model_data)):
            if data["time"][-1] < SETTLE_STOP:
                raise BenchError(f"{label} stops at {data['time'][-1] * 1e9:.1f} ns, short of {SETTLE_STOP * 1e9:.0f} ns")
        transistor = settle.settle_times(transistor_data)
        model = settle.settle_times(model_data)
        step_error = step_difference(transistor, model)
    except (BenchError, FitError, SettleError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # a missing or unreadable committed file leaves its row without a figure, so that row fails while the
    # fitted file above stays for make model-check to install
    try:
        stale = committed_difference(parameters, env["SIGNOFF_CORNER"])
    except FitError as error:
        print(f"model: the committed parameters: {error}", file=sys.stderr)
        stale = None

    t_transistor = max(duration for _, duration, _ in transistor)
    t_model = max(duration for _, duration, _ in model)
    for (edge, duration, size), (_, model_duration, _) in zip(transistor, model):
        print(f"step at {edge * 1e9:.1f} ns of {size:+.3f} V: transistors {duration * 1e9:.2f} ns, "
              f"model {model_duration * 1e9:.2f} ns ({100 * (model_duration - duration) / duration:+.2f}%)")
    for name in model_fit.FITTED + ("fit_rms",):
        print(f"{name} = {parameters[name]:.6g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"simulation_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"transistor_settle_ns = {t_transistor * 1e9:.3f}")
    print(f"model_settle_ns = {t_model * 1e9:.3f}")
    print(f"settle_error_pct = {100 * abs(t_model - t_transistor) / t_transistor:.3f}")
    print(f"step_error_pct = {step_error:.3f}")
    if stale is not None:
        print(f"params_difference_pct = {stale:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
