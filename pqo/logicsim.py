"""Icarus runs of the band-select logic"""

import re
import subprocess
from pathlib import Path

RESET_OUTPUTS = ("band", "busy", "done", "fault")


class LogicRunError(RuntimeError):
    """Raised when a tool fails or its output cannot be read."""


def run_tool(args, log_path, cwd=None):
    """Run one tool, keep its output in `log_path` and return its standard output.

    A missing tool, a non-zero exit or a crash raises LogicRunError.
    """
    try:
        result = subprocess.run(args, cwd=cwd, capture_output=True, text=True, check=False)
    except FileNotFoundError as error:
        raise LogicRunError(f"{args[0]} not found: {error}") from error
    Path(log_path).write_text(f"$ {' '.join(map(str, args))}\n{result.stdout}{result.stderr}")
    if result.returncode != 0:
        how = f"signal {-result.returncode}" if result.returncode < 0 else f"exit {result.returncode}"
        raise LogicRunError(f"{Path(args[0]).name} failed ({how}), see {log_path}")
    return result.stdout


def read_count(text, name):
    """The one count printed as 'name = N' in `text`."""
    values = []
    for line in text.splitlines():
        if not re.match(rf"\s*{re.escape(name)}\s*=", line):
            continue
        match = re.fullmatch(rf"\s*{re.escape(name)}\s*=\s*(\d+)\s*", line)
        if not match:
            raise LogicRunError(f"unreadable line: {line!r}")
        values.append(int(match.group(1)))
    if len(values) != 1:
        raise LogicRunError(f"{len(values)} lines give {name}, expected exactly one")
    return values[0]


def bench_summary(text):
    """(failures, checks) of the self-checking bench.

    Every failed check prints one line starting with FAIL, so their number must
    equal the failure count, and a run without checks proves nothing.
    """
    failures = read_count(text, "failures")
    checks = read_count(text, "checks")
    if checks == 0:
        raise LogicRunError("the bench made no checks")
    fail_lines = sum(1 for line in text.splitlines() if line.startswith("FAIL"))
    if fail_lines != failures:
        raise LogicRunError(f"{fail_lines} FAIL lines against failures = {failures}")
    return failures, checks


def reset_summary(text):
    """Outputs still unknown after reset in one run of the reset test.

    The outputs must have been unknown before reset, otherwise the run shows
    nothing about the reset.
    """
    unknown = read_count(text, "unknown_outputs")
    before = read_count(text, "unknown_before_reset")
    if before == 0:
        raise LogicRunError("no output was unknown before reset, so the run tests nothing")
    named = [line.split()[1] for line in text.splitlines()
             if re.fullmatch(r"unknown \w+", line.strip())]
    if any(name not in RESET_OUTPUTS for name in named) or len(named) != unknown:
        raise LogicRunError(f"outputs named unknown {named} against unknown_outputs = {unknown}")
    return unknown


def icarus_cell_models(text):
    """The kit's cell models without 'ifnone' on edge-sensitive paths.

    Icarus rejects that form. The paths carry zero delays and Icarus ignores
    specify delays by default, so the function is unchanged.
    """
    kept = [line for line in text.splitlines(keepends=True) if line.strip() != "ifnone"]
    if any("ifnone" in line for line in kept):
        raise LogicRunError("an ifnone that is not on a line of its own")
    return "".join(kept)
