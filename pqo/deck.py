"""ngspice decks written from templates and run in batch mode"""

import os
import re
import resource
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

# Lines that void a run, as signoff reads them
FAILED = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|"
                    r"interrupted due to error|Timestep too small|no such command|"
                    r"Unable to open input file|^Undefined parameter", re.M)


class DeckError(RuntimeError):
    """A deck could not be written or its simulation failed."""


@dataclass(frozen=True)
class SignoffRun:
    """What signoff hands a command bench: its run folder, model header, netlist and corner."""

    folder: Path
    header: Path
    netlist: Path
    corner: str
    vdd: float


def signoff_run(environ=None):
    """The run that signoff set up for this command bench, read from its environment."""
    environ = os.environ if environ is None else environ
    try:
        return SignoffRun(Path(environ["SIGNOFF_DIR"]), Path(environ["SIGNOFF_HEADER"]),
                          Path(environ["SIGNOFF_NETLIST"]), environ["SIGNOFF_CORNER"],
                          float(environ["SIGNOFF_VDD"]))
    except KeyError as missing:
        raise DeckError(f"{missing} is not set") from None
    except ValueError:
        raise DeckError(f"SIGNOFF_VDD is '{environ['SIGNOFF_VDD']}', not a number") from None


def run_time(started):
    """Wall and CPU seconds since `started` (time.monotonic), this process and its children."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.monotonic() - started, children.ru_utime + children.ru_stime + time.process_time()


def fill(text, fields):
    """Replace every @NAME@ of a template, and refuse one left unfilled."""
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_0-9]+@", text)
    if left:
        raise DeckError(f"the deck holds unfilled fields {' '.join(sorted(set(left)))}")
    return text


def run(folder, name, text):
    """Write NAME.sp in folder, run it and return what it printed; a failed run raises DeckError.

    Standard output goes to NAME.log and standard error to NAME.err, apart, because ngspice's
    notes on stderr can land inside a line that the deck echoes.
    """
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    err = folder / f"{name}.err"
    deck.write_text(text)
    with open(log, "w") as handle, open(err, "w") as errors:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=errors)
    output = log.read_text(errors="replace")
    problem = FAILED.search(output) or FAILED.search(err.read_text(errors="replace"))
    if done.returncode != 0 or problem:
        reason = problem[0].strip() if problem else f"exit status {done.returncode}"
        raise DeckError(f"simulation {name} failed ({reason}); see {log}")
    return output


def records(output, tag, count):
    """Rows of numbers that a deck echoed after 'tag', each with count fields."""
    rows = []
    for line in output.splitlines():
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        if len(fields) != count + 1:
            raise DeckError(f"'{line.strip()}' has {len(fields) - 1} fields, not {count}")
        try:
            rows.append([float(value) for value in fields[1:]])
        except ValueError:
            raise DeckError(f"'{line.strip()}' holds a field that is not a number") from None
    if not rows:
        raise DeckError(f"the log holds no '{tag}' line")
    return rows
