"""ngspice runs of the characterisation"""

import math
import re
import shutil
import subprocess
from pathlib import Path

from ..spice import spice_folder
from .plan import PlanError

# a measure or print line: name, equals sign, value
VALUE_LINE = re.compile(r"^\s*(r\d+_\w+)\s*=\s*(\S+)")

# progress lines that the decks echo
MARK = "@exvalo "


class RunError(PlanError):
    """A simulation that did not give its figures."""


def line_buffered():
    """Return the command prefix that makes ngspice flush each line.

    ngspice writes errors to stderr at once but buffers stdout in a pipe, so
    an error could land among an earlier cell's lines; stdbuf keeps the two
    in order where it is installed.
    """
    return ["stdbuf", "-oL", "-eL"] if shutil.which("stdbuf") else []


def run_corner(folder, script_name, corner_name, echo=print):
    """Run one corner's script in its folder and return what ngspice printed.

    Progress lines of the decks are passed to echo as they come. A non-zero
    exit or a missing end line fails with the last cell and event reached.
    """
    folder = Path(folder)
    environment = spice_folder(folder)
    log = folder / "ngspice.out"
    last = "before the first cell"
    finished = False
    with log.open("w") as handle:
        process = subprocess.Popen(line_buffered() + ["ngspice", "-b", script_name], cwd=folder, env=environment,
                                   stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        lines = []
        for line in process.stdout:
            handle.write(line)
            lines.append(line)
            if line.startswith(MARK):
                text = line[len(MARK):].strip()
                if text == f"corner {corner_name} finished":
                    finished = True
                else:
                    last = text
                    echo(text)
        status = process.wait()
    if status != 0 or not finished:
        raise RunError(f"corner {corner_name}: ngspice stopped (exit {status}) at {last}; see {log}")
    return "".join(lines)


def parse_values(text, where):
    """Return every named value that ngspice printed, by lower-case name.

    A value line that does not read as a finite number, or a name printed
    twice, fails with where.
    """
    found = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if not match:
            continue
        name, value = match.group(1).lower(), match.group(2)
        try:
            number = float(value)
        except ValueError:
            raise RunError(f"{where}: unparsed value line: {line.strip()}") from None
        if not math.isfinite(number):
            raise RunError(f"{where}: {name} is {value}")
        if name in found:
            raise RunError(f"{where}: {name} printed twice")
        found[name] = number
    return found


def errors_of(text):
    """Return the lines in which ngspice reports an error or a failed measure."""
    flagged = []
    for line in text.splitlines():
        lowered = line.lower()
        if line.startswith(MARK):
            continue
        if "error" in lowered or "failed" in lowered or "fatal" in lowered:
            flagged.append(line.strip())
    return flagged


def say(text):
    """Print one progress line at once."""
    print(text, flush=True)
