#!/usr/bin/env python3
"""Fail a testbench run whose ngspice log shows a fallback or an error."""

import os
import re
import sys
from pathlib import Path

# an operating point that ngspice could not find directly leaves latches and the cmfb charge undefined;
# a failed gmin stepping is not a failure when the next method converges, but source stepping is the last
FAILURES = [
    (re.compile(r"transient op", re.I), "the operating point fell back to a transient one"),
    (re.compile(r"source stepping failed", re.I), "the operating point did not converge"),
    (re.compile(r"timestep too small", re.I), "the transient stopped: timestep too small"),
    (re.compile(r"^\s*error\b", re.I | re.M), "ngspice reported an error"),
    (re.compile(r"singular matrix", re.I), "the matrix is singular"),
]


class LogError(Exception):
    pass


def check(text):
    if not text.strip():
        raise LogError("the log is empty")
    for pattern, meaning in FAILURES:
        match = pattern.search(text)
        if match:
            line = text[: match.start()].count("\n") + 1
            raise LogError(f"{meaning} (log line {line})")


def run_log(folder=None):
    folder = Path(folder or os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder):
        raise LogError("SIGNOFF_DIR is not set")
    path = folder / "run.log"
    if not path.is_file():
        raise LogError(f"{path} is missing")
    return path.read_text(errors="replace")


def main():
    try:
        check(run_log())
    except LogError as error:
        print(f"check_log: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
