#!/usr/bin/env python3
"""Draw the datasheet's plots from the signoff sim runs of make plots, the model's runs and the leaf schematics."""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import tempfile
import textwrap
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_fit  # noqa: E402
import settle  # noqa: E402
from check_log import LogError, check  # noqa: E402

GENERATOR = "make plots (tools/datasheet_plots.py)"
CORNERS = ("tt_1v80_27", "ss_1v62_m40", "ss_1v62_125", "ff_1v98_m40", "ff_1v98_125")
SWING_CASES = tuple(
    f"{corner}_temp_{temp}_vdd_1.62" for corner in ("tt_1v80_27", "ss_1v62_m40", "ff_1v98_125") for temp in (-40, 125)
)
CELLS = ("boota_amp", "boota_booster_n", "boota_booster_p", "boota_cmfb", "boota_bias")
EXTRACTED = "extracted layout (boota_core from its extracted netlist, boota_bias and boota_sequencer schematics)"
WIDTH, HEIGHT, DPI = 7.0, 4.5, 100


class PlotError(Exception):
    pass


# readers

def read_columns(path, names, least_rows, increasing=True):
    """Columns of a wrdata file with wr_vecnames set, the scale first, by name."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    try:
        table = model_fit.read_columns(path.read_text(errors="replace"), names[1:], str(path), least_rows, increasing)
    except model_fit.FitError as error:
        raise PlotError(str(error)) from None
    table[names[0]] = table.pop("scale")
    return {name: np.array(table[name]) for name in names}


def read_ac(path):
    return read_columns(path, ("frequency", "gdb", "gph"), 20)


def read_swing(path):
    data = read_columns(path, ("levels", "gains"), 7, increasing=False)
    if len(data["levels"]) != 7 or len(set(data["levels"])) != 7:
        raise PlotError(f"{path} holds {len(data['levels'])} levels, expected 7 distinct ones")
    order = np.argsort(data["levels"])
    return {name: values[order] for name, values in data.items()}


def read_noise(path):
    data = read_columns(path, ("frequency", "vn_nv"), 20)
    if np.any(data["vn_nv"] <= 0):
        raise PlotError(f"{path} holds a noise density that is not positive")
    return data


def read_settle(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    try:
        return settle.read_data(path.read_text(errors="replace"))
    except settle.SettleError as error:
        raise PlotError(f"{path}: {error}") from None


def read_records(path):
    """doc/records.csv: comment lines, then quantity, first_code, last_code and one column a corner; the
    error_lsb rows hold the worst signed error of each code bin, at least 4 bins."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    text = path.read_text(errors="replace")
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if not lines:
        raise PlotError(f"{path} is empty")
    reader = csv.DictReader(lines)
    fields = reader.fieldnames or []
    if fields[:3] != ["quantity", "first_code", "last_code"] or len(fields) < 4:
        raise PlotError(f"{path} has no columns quantity, first_code, last_code and a corner")
    corners = {corner: [] for corner in fields[3:]}
    for number, row in enumerate(reader, 2):
        if None in row or None in row.values():
            raise PlotError(f"{path} data line {number} has the wrong number of fields")
        if row["quantity"] != "error_lsb":
            continue
        try:
            first, last = int(row["first_code"]), int(row["last_code"])
            errors = [float(row[corner]) for corner in corners]
        except ValueError:
            raise PlotError(f"{path} data line {number} is not numeric") from None
        if not 0 <= first <= last < 8192 or not all(math.isfinite(error) for error in errors):
            raise PlotError(f"{path} data line {number} is out of range")
        for corner, error in zip(corners, errors):
            corners[corner].append((0.5 * (first + last), error))
    result = {}
    for corner, points in corners.items():
        if len(points) < 4:
            raise PlotError(f"{path} holds {len(points)} code bins at {corner}, fewer than 4")
        points.sort()
        result[corner] = (np.array([p[0] for p in points]), np.array([p[1] for p in points]))
    return result


def case_folder(run, bench, case):
    """A run folder of signoff sim whose ngspice log is clean."""
    folder = Path(run) / "spec" / bench / case
    log = folder / "run.log"
    if not log.is_file():
        raise PlotError(f"{log} is missing")
    try:
        check(log.read_text(errors="replace"))
    except LogError as error:
        raise PlotError(f"{log}: {error}") from None
    return folder


def view_of(folders):
    """The view of boota_core in the runs, which must agree."""
    views = set()
    for folder in folders:
        cells = Path(folder) / "cells.spice"
        if not cells.is_file():
            raise PlotError(f"{cells} is missing")
        with cells.open(errors="replace") as handle:
            head = "".join(handle.readline() for _ in range(5))
        views.add(EXTRACTED if "boota_core, extracted" in head else "schematic")
    if len(views) != 1:
        raise PlotError(f"the runs in {Path(folders[0]).parents[1]} mix views: {', '.join(sorted(views))}")
    return views.pop()


def worst_step(data):
    """The slowest step's time since its edge and its distance from the final value."""
    steps = settle.settle_times(data)
    edge, duration, size = max(steps, key=lambda step: step[1])
    times, vod = data["time"], data["vod"]
    end = next(stop for start, stop in settle.phase_windows(times, data["ph2"]) if start <= edge < stop)
    later = [other for other in settle.input_edges(times, data["vid"]) if other > edge]
    if later and later[0] < end:
        end = later[0]
    final = settle.value_at(times, vod, edge) + size
    times, vod = np.array(times), np.array(vod)
    inside = (times >= edge) & (times <= end - settle.BEFORE_EDGE)
    return {"duration": duration, "size": size, "since": times[inside] - edge, "error": np.abs(vod[inside] - final)}


def label(case):
    if "_temp_" not in case:
        return case
    corner, rest = case.split("_temp_")
    temp, supply = rest.split("_vdd_")
    return f"{corner.split('_')[0]}, {supply} V, {temp} C"


# drawing

def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7, "axes.grid": True,
                         "grid.alpha": 0.3})
    return plt


def figure(title, footnote, rows=1, sharex=True):
    plt = pyplot()
    fig, axes = plt.subplots(rows, 1, figsize=(WIDTH, HEIGHT), dpi=DPI, sharex=sharex, squeeze=False)
    fig.suptitle(title, fontsize=10)
    note = textwrap.fill(footnote, 150)
    fig.text(0.01, 0.01, note, fontsize=6, color="0.3", va="bottom")
    lines = note.count("\n") + 1
    fig.subplots_adjust(left=0.1, right=0.97, top=0.9, bottom=0.11 + 0.025 * lines, hspace=0.12 if sharex else 0.4)
    return fig, [row[0] for row in axes]


def save(fig, path):
    path = Path(path)
    fig.savefig(path, dpi=DPI, metadata={"Software": GENERATOR})
    pyplot().close(fig)
    print(f"{path}: {path.stat().st_size // 1024} kB")


def settle_error_axes(axes, xlabel, band_style):
    """Log axes of the distance from the final value, with the 0.01% band."""
    axes.axhline(settle.BAND, color="0.2", linestyle=band_style, linewidth=0.8, label="0.01% band (100 uV)")
    axes.set_ylim(1e-6, 2)
    axes.set_xlim(-5, 200)
    axes.set_xlabel(xlabel)
    axes.set_ylabel("|vod - final value| (V)")
    axes.legend(loc="upper right")


def sim_note(command, bench, cases, view):
    return f"{command}, bench {bench} at {', '.join(cases)}. View: {view}."


def gain_phase(args):
    from matplotlib.ticker import MultipleLocator

    folders = [case_folder(args.run, "ac", corner) for corner in CORNERS]
    curves = [read_ac(folder / "ac.dat") for folder in folders]
    view = view_of(folders)

    fig, (gain, phase) = figure("Open-loop differential gain and phase",
                                sim_note(args.command, "ac", CORNERS, view), rows=2)
    for corner, curve in zip(CORNERS, curves):
        gain.semilogx(curve["frequency"], curve["gdb"], label=corner, linewidth=1)
        phase.semilogx(curve["frequency"], curve["gph"], linewidth=1)
    gain.axhline(0, color="0.4", linewidth=0.6)
    gain.set_ylabel("gain (dB)")
    gain.legend(loc="lower left")
    phase.set_ylabel("phase (deg)")
    phase.yaxis.set_major_locator(MultipleLocator(45))
    phase.set_xlabel("frequency (Hz)")
    save(fig, Path(args.out) / "gain_phase.png")


def gain_swing(args):
    folders = [case_folder(args.run, "swing", case) for case in SWING_CASES]
    curves = [read_swing(folder / "swing.dat") for folder in folders]
    view = view_of(folders)

    fig, (axes,) = figure("Small-signal gain against the differential output at 1.62 V",
                          sim_note(args.command, "swing", SWING_CASES, view))
    for case, curve in zip(SWING_CASES, curves):
        axes.plot(curve["levels"], curve["gains"], marker="o", markersize=3, linewidth=1, label=label(case))
    axes.axhline(80, color="0.3", linestyle="--", linewidth=0.8, label="80 dB limit")
    axes.set_xlabel("differential output (V)")
    axes.set_ylabel("gain (dB)")
    axes.legend(loc="lower center", ncol=3)
    save(fig, Path(args.out) / "gain_swing.png")


def settling(args):
    folders = [case_folder(args.run, "settle", corner) for corner in CORNERS]
    steps = []
    for folder in folders:
        data = read_settle(folder / "settle.dat")
        try:
            steps.append(worst_step(data))
        except settle.SettleError as error:
            raise PlotError(f"{folder / 'settle.dat'}: {error}") from None
    view = view_of(folders)

    fig, (axes,) = figure("Settling error of the slower step in the gain-of-2 stage",
                          sim_note(args.command, "settle", CORNERS, view))
    for corner, step in zip(CORNERS, steps):
        axes.semilogy(step["since"] * 1e9, np.maximum(step["error"], 1e-7), linewidth=0.9,
                      label=f"{corner}: {step['size']:+.2f} V, {step['duration'] * 1e9:.1f} ns")
    settle_error_axes(axes, "time after the input step (ns)", "--")
    save(fig, Path(args.out) / "settling.png")


def read_figure(path, name):
    """A figure printed as 'name = value' in a run's log."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    try:
        return model_fit.echoed(path.read_text(errors="replace"), name, str(path))
    except model_fit.FitError as error:
        raise PlotError(str(error)) from None


def feedback_factor(params_path):
    """cf over cf, cs and the summing node's own capacitance, from a model parameter file."""
    try:
        values = model_fit.read_parameters(params_path)
    except model_fit.FitError as error:
        raise PlotError(str(error)) from None
    unit, summing = values["c_unit_pf"], values["c_in_pf"]
    return model_fit.CF_UNITS * unit / ((model_fit.CS_UNITS + model_fit.CF_UNITS) * unit + summing)


def clocked_noise(curve, beta, ugb_hz):
    """Output noise (V rms) of the amplifier in the closed stage: the input-referred density times the
    noise gain 1/beta, through a single closed-loop pole at beta times the unity-gain frequency."""
    frequency = curve["frequency"]
    density = curve["vn_nv"] * 1e-9 / beta
    closed = beta * ugb_hz
    power = density ** 2 / (1 + (frequency / closed) ** 2)
    return math.sqrt(float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(frequency))))


def noise(args):
    folders = [case_folder(args.run, "noise", corner) for corner in CORNERS]
    curves = [read_noise(folder / "noise.dat") for folder in folders]
    view = view_of(folders)

    # clocked estimate, from the ac run's unity-gain frequency and the model's capacitances at each corner
    estimates = []
    for corner, curve in zip(CORNERS, curves):
        ugb_hz = 1e6 * read_figure(case_folder(args.run, "ac", corner) / "run.log", "ugb_mhz")
        beta = feedback_factor(Path(args.params) / f"{corner}.txt")
        estimates.append(clocked_noise(curve, beta, ugb_hz))
        print(f"clocked noise estimate {corner}: beta {beta:.3f}, {estimates[-1] * 1e6:.0f} uV rms at the output")

    note = ("From .noise of the open-loop amplifier, because ngspice has no periodic noise analysis, so the "
            "noise of the clocked stage is an estimate: this density through the stage's noise gain and closed-loop "
            f"pole gives {min(estimates) * 1e6:.0f} to {max(estimates) * 1e6:.0f} uV rms at the output. "
            + sim_note(args.command, "noise", CORNERS, view))
    fig, (axes,) = figure("Input-referred noise density", note)
    for corner, curve in zip(CORNERS, curves):
        axes.loglog(curve["frequency"], curve["vn_nv"], linewidth=1, label=corner)
    axes.plot([1e6], [20], marker="v", color="0.2", linestyle="none", label="20 nV/rtHz limit at 1 MHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/rtHz)")
    axes.legend(loc="upper right")
    save(fig, Path(args.out) / "noise.png")


def read_model_run(folder):
    """The transistors' and the model's settle-stage waveforms of one corner of the model bench."""
    folder = Path(folder)
    log = folder / "command.log"
    if not log.is_file():
        raise PlotError(f"{log} is missing")
    if not re.search(r"^settle_error_pct = \S+", log.read_text(errors="replace"), re.M):
        raise PlotError(f"{log} prints no settle_error_pct, so the model bench did not finish")
    runs = []
    for path in (folder / "settle.dat", folder / "model_settle.dat"):
        if path.name == "settle.dat":
            data = read_settle(path)
        else:
            data = read_columns(path, ("time", "vod", "vid", "ph2"), 100)
        runs.append({"time": np.array(data["time"]), "vod": np.array(data["vod"]), "step": settle_step(data, path)})
    return tuple(runs)


def settle_step(data, path):
    try:
        return worst_step(data)
    except settle.SettleError as error:
        raise PlotError(f"{path}: {error}") from None


def model_settling(args):
    base = Path(args.model_run) / "spec" / "model"
    folders = sorted(folder for folder in base.glob("*") if folder.is_dir()) if base.is_dir() else []
    if not folders:
        raise PlotError(f"{base} holds no corner's run")
    runs = [(folder.name,) + read_model_run(folder) for folder in folders]
    view = view_of(folders)

    corners = ",".join(folder.name for folder in folders)
    note = (f"signoff sim signoff/boota.toml model --corner {corners} --samples 0 --out {args.model_run}, "
            f"the settle stage of bench settle. View: the model in Icarus against the transistors, {view}.")
    fig, (wave, error) = figure("Real-number model against the transistors in the settle stage", note, rows=2,
                                sharex=False)
    for corner, transistors, model in runs:
        line, = wave.plot(transistors["time"] * 1e6, transistors["vod"], linewidth=1, label=f"{corner} transistors")
        wave.plot(model["time"] * 1e6, model["vod"], linewidth=1, linestyle="--", color=line.get_color(),
                  label=f"{corner} model")
        for name, run, style in (("transistors", transistors, "-"), ("model", model, "--")):
            step = run["step"]
            error.semilogy(step["since"] * 1e9, np.maximum(step["error"], 1e-7), linewidth=0.9, linestyle=style,
                           color=line.get_color(), label=f"{corner} {name}: {step['duration'] * 1e9:.1f} ns")
    wave.set_xlabel("time (us)")
    wave.set_ylabel("vod (V)")
    wave.legend(loc="upper left", ncol=2)
    settle_error_axes(error, "time after the slower input step (ns)", ":")
    save(fig, Path(args.out) / "model_settling.png")


def residue_error(args):
    records = read_records(args.records)

    note = (f"make records: {args.records}, the real-number model over the code range with each corner's fitted "
            "parameters. View: model.")
    fig, (axes,) = figure("Residue stage transfer error against code", note)
    for corner, (codes, errors) in records.items():
        axes.plot(codes, errors, linewidth=1, marker=".", markersize=3, label=corner)
    axes.set_xlabel("code (13 bits)")
    axes.set_ylabel("worst error in each bin (LSB of 13 bits)")
    axes.legend(loc="best")
    save(fig, Path(args.out) / "residue_error.png")


def schematics(args):
    root = Path(__file__).resolve().parents[1]
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/xschem/xschemrc"
    if not rc.is_file():
        raise PlotError(f"{rc} is missing")
    # xschem exits 1 with no output where HOME has no .xschem folder
    (Path.home() / ".xschem").mkdir(exist_ok=True)

    with tempfile.TemporaryDirectory() as work:
        for cell in CELLS:
            source = root / "xschem" / f"{cell}.sch"
            if not source.is_file():
                raise PlotError(f"{source} is missing")
            svg = Path(work) / f"{cell}.svg"
            png = Path(args.out) / f"schematic_{cell}.png"
            png.unlink(missing_ok=True)
            settings = "set undo_type memory; set dark_colorscheme 0; set svg_font_name {DejaVu Sans}"
            run(["xschem", "-q", "-x", "--tcl", settings, "--svg", "--plotfile", str(svg), "--rcfile", str(rc),
                 str(source)], svg)

            # imagemagick's own svg renderer finds no font for a bare family name and then drops every element
            # after the first text, and it stops on a drawing of many styled elements ("nested too deeply"),
            # so the font is named here and the style classes become attributes
            inline_styles(svg)
            note = f"xschem/{cell}.sch, exported by make plots with xschem --svg. View: schematic."
            run(["convert", "-font", "DejaVu-Sans", "-density", "288", str(svg),
                 "-background", "white", "-flatten", "-trim", "+repage", "-resize", "2600x1600>",
                 "-density", "96", "-bordercolor", "white", "-border", "16", "-gravity", "South", "-splice", "0x30",
                 "-pointsize", "15", "-fill", "#505050", "-annotate", "+0+8", note,
                 "-set", "comment", GENERATOR, "-define", "png:exclude-chunks=date,time",
                 "-colors", "32", f"PNG8:{png}"], png)
            print(f"{png}: {png.stat().st_size // 1024} kB")


def inline_styles(svg):
    text = Path(svg).read_text()
    styles = {}
    for match in re.finditer(r"\.(l\d+)\{([^}]*)\}", text):
        pairs = [item.split(":", 1) for item in match.group(2).split(";") if ":" in item]
        styles[match.group(1)] = " ".join(f'{name.strip()}="{value.strip()}"' for name, value in pairs)
    Path(svg).write_text(re.sub(r'class="(l\d+)"', lambda found: styles.get(found.group(1), ""), text))


def run(command, output):
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not Path(output).is_file() or Path(output).stat().st_size == 0:
        said = (result.stderr or result.stdout).strip()[-300:]
        raise PlotError(f"{command[0]} wrote no {output} (exit {result.returncode}): {said}")


PLOTS = {
    "gain_phase": gain_phase,
    "gain_swing": gain_swing,
    "settling": settling,
    "noise": noise,
    "model_settling": model_settling,
    "residue_error": residue_error,
    "schematics": schematics,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/plots", help="run folder of the signoff sim of make plots")
    parser.add_argument("--command", required=True, help="the signoff sim command that made --run, for the footnotes")
    parser.add_argument("--model-run", default="build/signoff/model_check", help="run folder of the model bench")
    parser.add_argument("--records", default="doc/records.csv")
    parser.add_argument("--params", default="model/params", help="the model's parameter files, for the noise estimate")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--only", nargs="+", choices=sorted(PLOTS), help="these plots alone")
    args = parser.parse_args(argv)

    Path(args.out).mkdir(parents=True, exist_ok=True)
    names = args.only or list(PLOTS)
    failed = []
    for name in names:
        try:
            PLOTS[name](args)
        except PlotError as error:
            print(f"datasheet_plots: {name} not drawn: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"datasheet_plots: {len(failed)} of {len(names)} not drawn: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
