#!/usr/bin/env python3
"""Settling time of each input step of the settle testbench, and the lowest folding-node voltage.

Reads settle.dat (wrdata with one time column and a header: vod, vid, ph2, foldp, foldn).
Each step inside ph2 is timed from its input edge until the output stays within the band
of its value just before the next edge, which is the next input step or the fall of ph2.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from check_log import LogError, check, run_log  # noqa: E402

BAND = 100e-6
EDGE = 0.1
BEFORE_EDGE = 1e-9
COLUMNS = ("vod", "vid", "ph2", "foldp", "foldn")


class SettleError(Exception):
    pass


def read_data(text):
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise SettleError("settle.dat is empty")
    header = [name.lower() for name in lines[0]]
    if len(header) != len(COLUMNS) + 1:
        raise SettleError(f"settle.dat has {len(header)} columns, expected {len(COLUMNS) + 1}")
    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(header):
            raise SettleError(f"settle.dat line {number} has {len(words)} fields")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise SettleError(f"settle.dat line {number} is not numeric") from None
    if len(rows) < 10:
        raise SettleError("settle.dat holds fewer than 10 points")
    times = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise SettleError("settle.dat time is not increasing")
    return {name: [row[index] for row in rows] for index, name in enumerate(("time",) + COLUMNS)}


def value_at(times, values, when):
    if when <= times[0]:
        return values[0]
    for index in range(1, len(times)):
        if times[index] >= when:
            share = (when - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def input_edges(times, vid):
    """Start times of the input steps larger than EDGE volts."""
    edges, level, quiet, index = [], vid[0], 0, 0
    while index < len(vid):
        if abs(vid[index] - level) < 1e-3:
            quiet = index
        elif abs(vid[index] - level) > EDGE:
            edges.append(times[quiet])
            while index + 1 < len(vid) and not (abs(vid[index + 1] - vid[index]) < 1e-6 and times[index + 1] - times[index] > 1e-12):
                index += 1
            level, quiet = vid[index], index
        index += 1
    return edges


def phase_windows(times, phase):
    high = max(phase) / 2
    windows, begin = [], None
    for index, value in enumerate(phase):
        if value > high and begin is None:
            begin = times[index]
        elif value <= high and begin is not None:
            windows.append((begin, times[index]))
            begin = None
    if begin is not None:
        windows.append((begin, times[-1]))
    return windows


def settle_times(data):
    times, vod = data["time"], data["vod"]
    windows = phase_windows(times, data["ph2"])
    edges = input_edges(times, data["vid"])
    results = []
    for number, edge in enumerate(edges):
        window = next((w for w in windows if w[0] <= edge < w[1]), None)
        if window is None:
            continue
        end = window[1]
        if number + 1 < len(edges) and edges[number + 1] < end:
            end = edges[number + 1]
        final = value_at(times, vod, end - BEFORE_EDGE)
        last_out = edge
        for index, when in enumerate(times):
            if edge <= when <= end - BEFORE_EDGE and abs(vod[index] - final) > BAND:
                last_out = when
        results.append((edge, last_out - edge, final - value_at(times, vod, edge)))
    if not results:
        raise SettleError("no input step falls inside ph2")
    return results


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    try:
        check(run_log(folder))
        path = folder / "settle.dat"
        if not path.is_file():
            raise SettleError(f"{path} is missing")
        data = read_data(path.read_text())
        steps = settle_times(data)
    except (LogError, SettleError) as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    for edge, duration, size in steps:
        print(f"step at {edge * 1e9:.1f} ns of {size:+.3f} V: {duration * 1e9:.2f} ns")
    print(f"t_settle_ns = {max(duration for _, duration, _ in steps) * 1e9:.3f}")
    print(f"fold_min_v = {min(min(data['foldp']), min(data['foldn'])):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
