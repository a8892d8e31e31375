"""Magic Tcl writer and runner"""

import os
import shutil
import subprocess
import time
from pathlib import Path

from .geometry import um

RCFILE = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
MARKER = "exvalo: layout script finished"
TECHNOLOGY_LINE = "exvalo: technology ihp-sg13g2"

# paint order: wells and diffusion first, contacts last so that Metal1
# painted over them keeps the contact type
PAINT_ORDER = ["nwell", "ndiff", "pdiff", "nsd", "psd", "poly", "metal1", "metal2",
               "ndiffc", "pdiffc", "nsc", "psc", "polycont", "via1"]

# Magic lines that mean the script did not do what it says
ERROR_LINES = ("Unrecognized layer", "invalid command name", "Error parsing", "Error while reading",
               "Exactly one label may be present", "couldn't", "can't read")


class MagicError(Exception):
    """A Magic run that cannot be accepted, with the reason."""


def coordinate(value):
    """Format a nanometre value as a Magic length in um."""
    return f"{um(value):.3f}um"


def write_tcl(layout, path):
    """Write the Magic script that paints, labels and saves one cell."""
    lines = [f"# {layout.name} layout, written by exvalo layout",
             "",
             "# name the loaded technology in the log",
             'puts "exvalo: technology [tech name]"',
             "",
             "# check every layer name before painting",
             f"foreach layer {{{' '.join(PAINT_ORDER)}}} {{",
             "    if {[tech layers $layer] eq {}} {",
             '        error "exvalo: layer $layer is not in this technology"',
             "    }",
             "}",
             "",
             "# start an empty cell",
             f"load {layout.name} -silent",
             "snap internal",
             ""]

    # shapes, layer by layer
    layers = sorted({s.layer for s in layout.shapes}, key=lambda name: (
        PAINT_ORDER.index(name) if name in PAINT_ORDER else len(PAINT_ORDER), name))
    for layer in layers:
        lines.append(f"# paint {layer}")
        for shape in sorted((s for s in layout.shapes if s.layer == layer),
                            key=lambda s: (s.x1, s.y1, s.x2, s.y2, s.net)):
            lines.append(f"box values {coordinate(shape.x1)} {coordinate(shape.y1)} "
                         f"{coordinate(shape.x2)} {coordinate(shape.y2)}")
            lines.append(f"paint {layer}")
        lines.append("")

    # pins
    lines.append("# label the pins")
    for index, port in enumerate(layout.ports, start=1):
        label = port.label
        lines.append(f"box values {coordinate(label.x1)} {coordinate(label.y1)} "
                     f"{coordinate(label.x2)} {coordinate(label.y2)}")
        lines.append(f"label {port.name} c {label.layer}")
        lines.append(f"port {port.name} make {index}")
        lines.append(f"port {port.name} class {port.direction}")
        lines.append(f"port {port.name} use {port.use}")
    lines.append("")

    # abutment box and outputs
    width = round(layout.width * 1000)
    height = round(layout.height * 1000)
    lines += ["# fix the abutment box to the cell outline",
              f"box values 0um 0um {coordinate(width)} {coordinate(height)}",
              "property FIXED_BBOX [box values]",
              "",
              "# save and write GDS into the run folder",
              f"save {layout.name}",
              f"gds write {layout.name}.gds",
              f'puts "{MARKER}"',
              "quit -noprompt",
              ""]
    Path(path).write_text("\n".join(lines))


def rcfile():
    """Return the kit's Magic start-up file, or fail."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MagicError("PDK_ROOT is not set; Magic would fall back to its minimum technology")
    path = Path(root) / RCFILE
    if not path.is_file():
        raise MagicError(f"the kit's Magic rcfile is missing: {path}")
    return path


def run(name, build, timeout=300):
    """Run Magic on build/NAME.tcl and accept only a complete run.

    Magic works in build/run/NAME/, a folder of the cell's own, so that two
    cells laid out at the same time share no working folder. Old outputs
    are deleted first. The run counts only when the log names the
    ihp-sg13g2 technology, prints the script's final marker, shows no error
    line and leaves a new, non-empty GDS. Only then are the .mag and the
    GDS moved to build/mag/NAME.mag and build/gds/NAME.gds.
    """
    build = Path(build)
    script = build / f"{name}.tcl"
    folder = build / "run" / name
    mag = build / "mag" / f"{name}.mag"
    gds = build / "gds" / f"{name}.gds"
    log = build / "mag" / f"{name}.magic.log"

    # clear old outputs before anything can fail
    for outputs in (mag.parent, gds.parent):
        outputs.mkdir(parents=True, exist_ok=True)
    for old in (mag, gds, log):
        old.unlink(missing_ok=True)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    try:
        judged_run(script, folder, name, log, timeout)

        # move the accepted outputs to their places
        try:
            os.replace(folder / f"{name}.mag", mag)
            os.replace(folder / f"{name}.gds", gds)
        except OSError as error:
            raise MagicError(f"cannot move Magic's outputs out of {folder}: {error}") from None
    except MagicError:
        # drop what a rejected run wrote, so that no check reads it
        for output in (mag, gds, folder / f"{name}.mag", folder / f"{name}.gds"):
            output.unlink(missing_ok=True)
        raise
    return gds


def judged_run(script, folder, name, log, timeout):
    """Run Magic once in folder and raise MagicError unless the run is complete."""
    mag = folder / f"{name}.mag"
    gds = folder / f"{name}.gds"

    # check the tools
    magic = shutil.which("magic")
    if magic is None:
        raise MagicError("magic is not on PATH")
    start_file = rcfile()
    if not script.is_file():
        raise MagicError(f"Magic script missing: {script}")

    # Run inside the cell's own folder, because save with a path renames the
    # cell. The script saves NAME.mag and writes NAME.gds there.
    started = time.time()
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(start_file), str(script.resolve())]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout,
                                stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise MagicError(f"Magic did not finish {script} within {timeout} s") from None
    text = result.stdout + result.stderr
    log.write_text(text)

    # judge the run
    if TECHNOLOGY_LINE not in text:
        raise MagicError(f"Magic did not load the ihp-sg13g2 technology (log {log})")
    for line in text.splitlines():
        if any(marker in line for marker in ERROR_LINES):
            raise MagicError(f"Magic reported: {line.strip()} (log {log})")
    if MARKER not in text:
        raise MagicError(f"Magic stopped before the end of {script} (log {log})")
    if not gds.is_file() or gds.stat().st_size == 0 or gds.stat().st_mtime < started - 1:
        raise MagicError(f"Magic left no new GDS at {gds} (log {log})")
    if not mag.is_file():
        raise MagicError(f"Magic left no {mag} (log {log})")
