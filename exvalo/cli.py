"""exvalo command line"""

import argparse
import subprocess
import sys
from pathlib import Path


def layout_command(arguments):
    """Lay out one cell."""
    from .layout import lay_out
    from .layout.cell import LayoutError
    from .layout.magic import MagicError
    from .layout.route import RouteError
    from .layout.template import TemplateError
    from .netlist import NetlistError
    try:
        lay_out(arguments.name, folder=arguments.folder, build_dir=arguments.build, passes=arguments.passes)
    except (LayoutError, MagicError, RouteError, TemplateError, NetlistError) as error:
        print(f"exvalo layout: {arguments.name}: {error}", file=sys.stderr)
        return 1
    return 0


def check_command(arguments):
    """Run signoff on one cell and the tap, and return its status."""

    # refuse a cell without a netlist before signoff starts
    netlist = Path(arguments.folder) / arguments.name / f"{arguments.name}.spice"
    if not netlist.is_file():
        print(f"exvalo check: {arguments.name}: netlist missing: {netlist}", file=sys.stderr)
        return 1

    # run every check, or those that --only names
    command = ["signoff", "run", "signoff/cell.toml", "-D", f"cell={arguments.name}",
               "-D", f"folder={arguments.folder}", "-D", f"build={arguments.build}"] + arguments.signoff
    print("exvalo check: " + " ".join(command), flush=True)
    try:
        return subprocess.run(command).returncode
    except FileNotFoundError:
        print("exvalo check: signoff is not on PATH", file=sys.stderr)
        return 1


def widths_command(arguments):
    """Write the width table of every release cell with a netlist."""
    from . import widths
    from .layout.place import PlaceError
    from .layout.template import TemplateError
    try:
        table, site = widths.rows()
    except (widths.WidthError, PlaceError, TemplateError, OSError) as error:
        print(f"exvalo widths: {error}", file=sys.stderr)
        return 1
    for row in table:
        bound = "no devices" if row["bound"] is None else f"lower bound {row['bound']:.2f} um"
        drawn = "not drawn" if row["drawn"] is None else f"drawn {row['drawn']:.2f} um"
        print(f"exvalo widths: {row['cell']}: {bound}, {drawn}", flush=True)
    text = widths.write(table, site)
    if arguments.out:
        Path(arguments.out).write_text(text)
        print(f"exvalo widths: table written to {arguments.out}")
    else:
        print(text, end="")
    return 0


def need_z3(command):
    """Tell whether z3 can be imported, and say how to get it if not."""
    try:
        import z3  # noqa: F401
    except ImportError:
        print(f"exvalo {command}: the proof needs the z3-solver package; run make venv and use "
              f"build/venv/bin/python, or install z3-solver", file=sys.stderr)
        return False
    return True


def synth_command(arguments):
    """Synthesise a cell, prove it and write its netlist and cover report."""
    if not need_z3("synth"):
        return 1
    from . import library, logic
    from .dvl.sizing import SizingError
    from .synth import SynthesisError, synthesise, write

    # take the functions from the command line, else from the cell list
    texts, style, inputs, node_texts = arguments.func, arguments.style, arguments.inputs, arguments.node
    if not texts:
        try:
            entry = library.read().get(arguments.name)
        except library.LibraryError as error:
            print(f"exvalo synth: {error}", file=sys.stderr)
            return 1
        if entry is None or entry.get("style") not in ("dvl", "cmos"):
            print(f"exvalo synth: {arguments.name}: give --func, or name a dvl or cmos cell of "
                  f"{library.LIBRARY}", file=sys.stderr)
            return 1
        texts, style = entry["functions"], style or entry["style"]
        node_texts = node_texts or entry.get("nodes", [])
    inputs = [name.strip() for name in inputs.split(",")] if inputs else None

    # synthesise and prove; a failed proof writes nothing
    print(f"exvalo synth: {arguments.name}, style {style or 'dvl'}", flush=True)
    try:
        result = synthesise(arguments.name, texts, style or "dvl", inputs, node_texts=node_texts)
    except SynthesisError as error:
        print(f"exvalo synth: {error}", file=sys.stderr)
        if error.result is not None:
            for finding in error.result.failures():
                print(f"exvalo synth: {arguments.name}: {finding.text()}", file=sys.stderr)
        print(f"exvalo synth: {arguments.name}: no netlist written", file=sys.stderr)
        return 1
    except (logic.LogicError, SizingError) as error:
        print(f"exvalo synth: {error}", file=sys.stderr)
        return 1
    folder = write(result, arguments.folder)
    print(f"exvalo synth: {arguments.name}: {len(result.cell.devices)} devices, proof passed, "
          f"written to {folder}", flush=True)
    return 0


def prove_command(arguments):
    """Prove a cell's netlist again against the functions recorded with it."""
    if not need_z3("prove"):
        return 1
    from . import library, logic
    from .netlist import NetlistError
    from .prove import ProofError, prove_file

    # functions from the netlist, else from the cell list
    path = Path(arguments.folder) / arguments.name / f"{arguments.name}.spice"
    try:
        result = prove_file(path, root=".")
    except (ProofError, NetlistError, logic.LogicError, library.LibraryError) as error:
        print(f"exvalo prove: {arguments.name}: {error}", file=sys.stderr)
        return 1

    # one line per failed property
    for finding in result.failures():
        print(f"exvalo prove: {arguments.name}: {finding.text()}", file=sys.stderr)
    verdict = "passed" if result.passed else "failed"
    print(f"exvalo prove: {arguments.name}: {len(result.findings)} properties, proof {verdict}", flush=True)
    return 0 if result.passed else 1


def char_command(arguments):
    """Characterise cells at the corners and write their Liberty and Verilog views."""
    from . import library
    from .char import characterise
    from .spice import SpiceError
    corners = [name.strip() for name in arguments.corners.split(",") if name.strip()]
    try:
        characterise(arguments.names or None, corners, build=arguments.build, folder=arguments.folder,
                     schematic=arguments.schematic)
    except (SpiceError, library.LibraryError) as error:
        print(f"exvalo char: {error}", file=sys.stderr)
        return 1
    return 0


def midpoints_command(arguments):
    """Simulate every arc between index points and compare it with the Liberty tables."""
    from . import library
    from .char import midpoints
    from .spice import SpiceError
    corners = [name.strip() for name in arguments.corners.split(",") if name.strip()]
    try:
        points, problems = midpoints.check(arguments.names or None, corners, lib=arguments.lib,
                                           build=arguments.build, folder=arguments.folder,
                                           pending=arguments.pending)
    except (SpiceError, library.LibraryError) as error:
        print(f"exvalo midpoints: {error}", file=sys.stderr)
        return 1

    # report every point, then each cell's worst
    path = midpoints.write_points(points, Path(arguments.build) / "midpoints" / "points.csv")
    print(f"exvalo midpoints: wrote {path}")
    for line in midpoints.summary(points):
        print(f"exvalo midpoints: {line}")
    for problem in problems:
        print(f"exvalo midpoints: {problem}", file=sys.stderr)
    misses = sum(1 for point in points if not point.passed)
    print(f"exvalo midpoints: {len(points)} points, {misses} past the limit, "
          f"{'every miss listed' if not problems else f'{len(problems)} problems with signoff/pending'}",
          flush=True)
    return 1 if problems else 0


def tracks_command(arguments):
    """Print the free Metal1 tracks over each site column of a cell's placed devices."""
    from .layout import template
    from .layout.cell import LayoutError, placed
    from .layout.place import PlaceError
    from .layout.template import TemplateError
    from .layout.tracks import free_tracks
    from .netlist import NetlistError
    netlist = Path(arguments.folder) / arguments.name / f"{arguments.name}.spice"
    try:
        values = template.load()

        # check another rail width against the template's rules, as a template file's own
        if arguments.rails is not None:
            values["rails"]["width"] = arguments.rails
            problems = template.consistency(values)
            if problems:
                raise TemplateError(f"rails {arguments.rails} um break the template's rules: " + "; ".join(problems))
        layout = placed(netlist, values)
    except (LayoutError, PlaceError, TemplateError, NetlistError, OSError) as error:
        print(f"exvalo tracks: {arguments.name}: {error}", file=sys.stderr)
        return 1
    counts = free_tracks(layout, values)
    print(f"exvalo tracks: {arguments.name}: {len(counts)} site columns, rails {values['rails']['width']} um, "
          f"devices placed and drawn without routes", flush=True)
    print("free tracks per column: " + " ".join(str(count) for count in counts))
    return 0


def width_value(text):
    """Read a positive length in um."""
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text}") from None
    if value <= 0:
        raise argparse.ArgumentTypeError(f"must be above 0, not {value}")
    return value


def positive(text):
    """Read a whole number of one or more."""
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a whole number: {text}") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"must be 1 or more, not {value}")
    return value


def main(argv=None):
    """Parse the command line and run one subcommand."""
    parser = argparse.ArgumentParser(prog="exvalo", description="DVL cells for IHP SG13G2")
    commands = parser.add_subparsers(dest="command", required=True)

    # exvalo layout N
    layout = commands.add_parser("layout", help="lay out a cell into build/")
    layout.add_argument("name")
    layout.add_argument("--folder", default="cells", help="folder that holds NAME/NAME.spice")
    layout.add_argument("--build", default="build", help="folder for the outputs")
    layout.add_argument("--passes", type=positive, metavar="N",
                        help="cap the router's passes (default: the router's own count)")
    layout.set_defaults(run=layout_command)

    # exvalo check N
    check = commands.add_parser("check", help="run signoff on one cell and the tap")
    check.add_argument("name")
    check.add_argument("--folder", default="cells", help="folder that holds NAME/NAME.spice")
    check.add_argument("--build", default="build", help="folder that holds the cell's GDS and LEF")
    check.set_defaults(run=check_command)

    # exvalo synth [--node X=E] --func F [--func G] --name N
    synth = commands.add_parser("synth", help="synthesise a cell and prove it")
    synth.add_argument("--func", action="append", default=[], help="an output's function, NAME = expression")
    synth.add_argument("--node", action="append", default=[],
                       help="an internal node, NAME = expression, that later functions may use")
    synth.add_argument("--name", required=True, help="cell name, also its folder and subcircuit")
    synth.add_argument("--style", choices=("dvl", "cmos"), help="DVL network or static CMOS twin (default dvl)")
    synth.add_argument("--inputs", help="input pins in order, comma-separated (default: the variables, sorted)")
    synth.add_argument("--folder", default="cells", help="folder that gets NAME/NAME.spice and NAME.cover.md")
    synth.set_defaults(run=synth_command)

    # exvalo prove N
    proof = commands.add_parser("prove", help="prove a cell's netlist against its functions")
    proof.add_argument("name")
    proof.add_argument("--folder", default="cells", help="folder that holds NAME/NAME.spice")
    proof.set_defaults(run=prove_command)

    # exvalo char [N ...] --corners typ,slow
    char = commands.add_parser("char", help="characterise cells into Liberty and Verilog views under build/")
    char.add_argument("names", nargs="*", help="cells (default: every built cell with a function)")
    char.add_argument("--corners", default="typ,slow", help="corners of the specification, comma-separated")
    char.add_argument("--folder", default="cells", help="folder that holds NAME/NAME.spice")
    char.add_argument("--build", default="build", help="folder for the outputs")
    char.add_argument("--schematic", action="store_true",
                      help="simulate the schematic netlists, views under build/char/schematic only")
    char.set_defaults(run=char_command)

    # exvalo midpoints [N ...] --corners typ,slow
    between = commands.add_parser("midpoints", help="simulate every arc between index points against its tables")
    between.add_argument("names", nargs="*", help="cells (default: every built cell with a function)")
    between.add_argument("--corners", default="typ,slow", help="corners of the specification, comma-separated")
    between.add_argument("--lib", default="lib", help="folder that holds CORNER/NAME.lib")
    between.add_argument("--folder", default="cells", help="folder that holds NAME/NAME.spice")
    between.add_argument("--build", default="build", help="folder of the extracted netlists and the run")
    between.add_argument("--pending", default="signoff/pending", help="pending list that names the misses")
    between.set_defaults(run=midpoints_command)

    # exvalo widths --out FILE
    widths = commands.add_parser("widths", help="write the cell width table: lower bound, drawn and kit width")
    widths.add_argument("--out", help="file for the table (default: print it)")
    widths.set_defaults(run=widths_command)

    # exvalo tracks N [--rails W]
    track_count = commands.add_parser("tracks", help="count free Metal1 tracks over a cell's placed devices")
    track_count.add_argument("name")
    track_count.add_argument("--folder", default="cells", help="folder that holds NAME/NAME.spice")
    track_count.add_argument("--rails", type=width_value, metavar="W", help="rail width in um (default: the template's)")
    track_count.set_defaults(run=tracks_command)

    # pass what exvalo does not know to signoff, such as --only drc
    arguments, rest = parser.parse_known_args(argv)
    if rest and arguments.command != "check":
        parser.error(f"unrecognized arguments: {' '.join(rest)}")
    arguments.signoff = rest
    return arguments.run(arguments)


if __name__ == "__main__":
    sys.exit(main())
