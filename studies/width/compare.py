"""Before and after figures of redrawn cells"""

import argparse
import re
import sys
from pathlib import Path

# the nominal point of the Verilog delays: input slew in ns, load in pF per unit of drive
NOMINAL_SLEW = 0.174
NOMINAL_LOAD = 0.039

# tables read from the Liberty file
DELAYS = ("cell_rise", "cell_fall")
ENERGIES = ("rise_power", "fall_power")


class StudyError(Exception):
    """A Liberty or LEF file that the study cannot read."""


def numbers(text):
    """Return the numbers of one quoted Liberty list."""
    return [float(item) for item in re.findall(r"[-+0-9.eE]+", text)]


def tables(path):
    """Return every delay and energy table of a Liberty cell: (kind, pin, related pin, index_1, index_2, values)."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"Liberty file missing: {path}")
    lines = path.read_text().splitlines()
    found, pin, related = [], None, None
    number = 0
    while number < len(lines):
        line = lines[number].strip()

        # follow the pin and related pin
        match = re.match(r"pin \((\w+)\)", line)
        if match:
            pin = match.group(1)
        match = re.match(r'related_pin : "(\w+)"', line)
        if match:
            related = match.group(1)

        # read one table to its closing bracket
        kind = line.split(" ", 1)[0]
        if kind in DELAYS + ENERGIES and line.endswith("{"):
            body = []
            number += 1
            while number < len(lines) and lines[number].strip() != "}":
                body.append(lines[number].strip())
                number += 1
            text = " ".join(body)
            first = re.search(r'index_1 \("([^"]*)"\)', text)
            second = re.search(r'index_2 \("([^"]*)"\)', text)
            values = re.search(r"values \((.*)\);", text)
            if not (first and second and values):
                raise StudyError(f"{path}:{number}: {kind} of pin {pin} has no index_1, index_2 or values")
            rows = [numbers(row) for row in re.findall(r'"([^"]*)"', values.group(1))]
            found.append((kind, pin, related, numbers(first.group(1)), numbers(second.group(1)), rows))
        number += 1
    if not any(kind in DELAYS for kind, *_ in found):
        raise StudyError(f"{path}: no delay table")
    return found


def at_point(table, slew, load):
    """Return a table's entry at a slew and load that lie on its grid."""
    kind, pin, related, slews, loads, rows = table
    for value, grid, name in ((slew, slews, "index_1"), (load, loads, "index_2")):
        if not any(abs(value - point) < 1e-9 for point in grid):
            raise StudyError(f"{kind} of pin {pin} from {related}: {value} is not on its {name}")
    row = min(range(len(slews)), key=lambda index: abs(slews[index] - slew))
    column = min(range(len(loads)), key=lambda index: abs(loads[index] - load))
    if len(rows) != len(slews) or any(len(values) != len(loads) for values in rows):
        raise StudyError(f"{kind} of pin {pin} from {related}: values do not fill the grid")
    return rows[row][column]


def figures(path, drive=1):
    """Return the worst delay in ns and the mean and largest arc energy in pJ at the nominal point."""
    found = tables(path)
    load = round(NOMINAL_LOAD * drive, 6)
    delays = [at_point(table, NOMINAL_SLEW, load) for table in found if table[0] in DELAYS]
    energies = [at_point(table, NOMINAL_SLEW, load) for table in found if table[0] in ENERGIES]
    if not energies:
        raise StudyError(f"{path}: no internal power table")
    return max(delays), sum(energies) / len(energies), max(energies)


def lef_area(path, name):
    """Return a cell's area in um^2 from its LEF SIZE."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"LEF missing: {path}")
    text = path.read_text()
    match = re.search(rf"MACRO {name}\b.*?SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", text, re.S)
    if not match:
        raise StudyError(f"{path}: no SIZE for {name}")
    return float(match.group(1)) * float(match.group(2))


def main(argv=None):
    parser = argparse.ArgumentParser(description="before and after figures of redrawn cells")
    parser.add_argument("--before", required=True, help="folder with the earlier N.lib and N.lef")
    parser.add_argument("--after", required=True, help="folder with the later N.lib and N.lef")
    parser.add_argument("cells", nargs="+")
    arguments = parser.parse_args(argv)
    print("cell,area_before_um2,area_after_um2,delay_before_ns,delay_after_ns,"
          "energy_before_pj,energy_after_pj,largest_energy_before_pj,largest_energy_after_pj")
    try:
        for cell in arguments.cells:
            row = [cell]
            areas = [lef_area(Path(folder) / f"{cell}.lef", cell) for folder in (arguments.before, arguments.after)]
            before = figures(Path(arguments.before) / f"{cell}.lib")
            after = figures(Path(arguments.after) / f"{cell}.lib")
            row += [f"{areas[0]:.4f}", f"{areas[1]:.4f}", f"{before[0]:.4f}", f"{after[0]:.4f}",
                    f"{before[1]:.5f}", f"{after[1]:.5f}", f"{before[2]:.5f}", f"{after[2]:.5f}"]
            print(",".join(row), flush=True)
    except StudyError as error:
        print(f"compare.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
