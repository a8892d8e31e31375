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
        lay_out(arguments.name, folder=arguments.folder, build_dir=arguments.build)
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


def main(argv=None):
    """Parse the command line and run one subcommand."""
    parser = argparse.ArgumentParser(prog="exvalo", description="DVL cells for IHP SG13G2")
    commands = parser.add_subparsers(dest="command", required=True)

    # exvalo layout N
    layout = commands.add_parser("layout", help="lay out a cell into build/")
    layout.add_argument("name")
    layout.add_argument("--folder", default="cells", help="folder that holds NAME/NAME.spice")
    layout.add_argument("--build", default="build", help="folder for the outputs")
    layout.set_defaults(run=layout_command)

    # exvalo check N
    check = commands.add_parser("check", help="run signoff on one cell and the tap")
    check.add_argument("name")
    check.add_argument("--folder", default="cells", help="folder that holds NAME/NAME.spice")
    check.add_argument("--build", default="build", help="folder that holds the cell's GDS and LEF")
    check.set_defaults(run=check_command)

    # pass what exvalo does not know to signoff, such as --only drc
    arguments, rest = parser.parse_known_args(argv)
    if rest and arguments.command != "check":
        parser.error(f"unrecognized arguments: {' '.join(rest)}")
    arguments.signoff = rest
    return arguments.run(arguments)


if __name__ == "__main__":
    sys.exit(main())
