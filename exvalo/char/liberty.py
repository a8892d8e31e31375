"""Liberty writer and reader"""

import re
from pathlib import Path

from .. import logic
from .plan import SLEWS

# Liberty units: ns, pF, pJ for internal energy, pW for leakage
NS, PF, PJ, PW = 1e9, 1e12, 1e12, 1e12

# function syntax
SYNTAX = {"not": "!", "and": "&", "or": "|", "xor": "^", "1": "1", "0": "0"}

# Liberty tokens: strings, words and numbers, punctuation
TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[A-Za-z0-9_.+\-!&|^\[\]]+|[(){}:;,]')


class LibertyError(ValueError):
    """Liberty text that the reader cannot follow, with the place where it stopped."""


def number(value):
    """Write a figure with six significant digits."""
    return f"{value:.6g}"


def index(values):
    """Write a table index."""
    return ", ".join(number(value) for value in values)


def expression(tree):
    """Write a parsed function in Liberty's syntax."""
    return logic.written(tree, SYNTAX)


def library_name(corner, cell=None):
    """Return a library's name: one cell's, or the merged library's."""
    return f"{cell}_{corner.name}" if cell else f"exvalo_{corner.name}"


def header(name, corner):
    """Return a library's opening lines, units, thresholds and operating conditions."""
    lines = [f"library ({name}) {{",
             "  delay_model : table_lookup;",
             "  capacitive_load_unit (1,pf);",
             '  current_unit : "1uA";',
             '  leakage_power_unit : "1pW";',
             '  pulling_resistance_unit : "1kohm";',
             '  time_unit : "1ns";',
             '  voltage_unit : "1V";',
             "  default_cell_leakage_power : 0;",
             "  default_fanout_load : 1;",
             "  default_inout_pin_cap : 0.002;",
             "  default_input_pin_cap : 0.002;",
             "  default_output_pin_cap : 0;",
             f"  default_max_transition : {number(SLEWS[-1])};",
             "  input_threshold_pct_fall : 50;",
             "  input_threshold_pct_rise : 50;",
             "  output_threshold_pct_fall : 50;",
             "  output_threshold_pct_rise : 50;",
             "  slew_derate_from_library : 1;",
             "  slew_lower_threshold_pct_fall : 20;",
             "  slew_lower_threshold_pct_rise : 20;",
             "  slew_upper_threshold_pct_fall : 80;",
             "  slew_upper_threshold_pct_rise : 80;",
             "  nom_process : 1;",
             f"  nom_temperature : {number(corner.temp)};",
             f"  nom_voltage : {number(corner.vdd)};",
             f"  operating_conditions ({name}) {{",
             "    process : 1;",
             f"    temperature : {number(corner.temp)};",
             f"    voltage : {number(corner.vdd)};",
             "  }",
             f"  default_operating_conditions : {name};"]
    return lines


def table(group, template, slews, loads, grid, scale):
    """Write one two-dimensional table group."""
    lines = [f"        {group} ({template}) {{",
             f'          index_1 ("{index(slews)}");',
             f'          index_2 ("{index(loads)}");',
             "          values ( \\"]
    rows = []
    for s in range(len(slews)):
        rows.append('            "' + ", ".join(number(grid[s, l] * scale) for l in range(len(loads))) + '"')
    lines.append(", \\\n".join(rows) + " \\")
    lines += ["          );", "        }"]
    return lines


def templates(slews, loads, drive=1):
    """Return the table templates of one grid, named by its size and drive.

    The drive is in the name because the load index scales with it, and the
    merged library keeps one template of each name.
    """
    size = f"{len(slews)}x{len(loads)}" + (f"_x{drive}" if drive != 1 else "")
    delay, power = f"delay_{size}", f"power_{size}"
    lines = [f"  lu_table_template ({delay}) {{",
             "    variable_1 : input_net_transition;",
             "    variable_2 : total_output_net_capacitance;",
             f'    index_1 ("{index(slews)}");',
             f'    index_2 ("{index(loads)}");',
             "  }",
             f"  power_lut_template ({power}) {{",
             "    variable_1 : input_transition_time;",
             "    variable_2 : total_output_net_capacitance;",
             f'    index_1 ("{index(slews)}");',
             f'    index_2 ("{index(loads)}");',
             "  }"]
    return delay, power, lines


def state_when(state):
    """Write an input state as a Liberty condition."""
    return "&".join(pin if value else f"!{pin}" for pin, value in state)


def cell_group(tables):
    """Return one cell's group."""
    cell, corner = tables.cell, tables.corner
    delay_template, power_template, _ = templates(cell.slews, cell.loads, cell.drive)
    leakages = [tables.leakage[state] * PW for state in sorted(tables.leakage)]
    lines = [f"  cell ({cell.name}) {{",
             f"    area : {number(cell.area)};",
             f"    cell_leakage_power : {number(sum(leakages) / len(leakages))};"]

    # leakage in every input state
    for state in sorted(tables.leakage):
        lines += ["    leakage_power () {",
                  f"      value : {number(tables.leakage[state] * PW)};",
                  f'      when : "{state_when(state)}";',
                  "    }"]

    # outputs with their arcs and internal energy
    for output in cell.outputs:
        lines += [f"    pin ({output}) {{",
                  '      direction : "output";',
                  f'      function : "{expression(cell.functions[output].tree)}";',
                  f"      max_capacitance : {number(cell.loads[-1])};"]
        for arc in (arc for arc in tables.arcs if arc.output == output):
            lines += ["      timing () {",
                      f'        related_pin : "{arc.pin}";',
                      f"        timing_sense : {arc.sense};",
                      "        timing_type : combinational;"]
            lines += table("cell_rise", delay_template, cell.slews, cell.loads, arc.delay["rise"], NS)
            lines += table("rise_transition", delay_template, cell.slews, cell.loads, arc.slew["rise"], NS)
            lines += table("cell_fall", delay_template, cell.slews, cell.loads, arc.delay["fall"], NS)
            lines += table("fall_transition", delay_template, cell.slews, cell.loads, arc.slew["fall"], NS)
            lines.append("      }")
        for arc in (arc for arc in tables.arcs if arc.output == output):
            lines += ["      internal_power () {",
                      f'        related_pin : "{arc.pin}";']
            lines += table("rise_power", power_template, cell.slews, cell.loads, arc.energy["rise"], PJ)
            lines += table("fall_power", power_template, cell.slews, cell.loads, arc.energy["fall"], PJ)
            lines.append("      }")
        lines.append("    }")

    # inputs with the largest capacitance over side states
    for pin in cell.inputs:
        rise, fall = tables.capacitance[pin]["rise"] * PF, tables.capacitance[pin]["fall"] * PF
        lines += [f"    pin ({pin}) {{",
                  '      direction : "input";',
                  f"      max_transition : {number(cell.slews[-1])};",
                  f"      capacitance : {number(max(rise, fall))};",
                  f"      rise_capacitance : {number(rise)};",
                  f"      fall_capacitance : {number(fall)};",
                  "    }"]
    lines.append("  }")
    return lines


def write_cell(tables, path, generator):
    """Write one cell's library with its own header."""
    cell, corner = tables.cell, tables.corner
    name = library_name(corner, cell.name)
    _, _, template_lines = templates(cell.slews, cell.loads, cell.drive)
    lines = [f"/* {name}: {generator} */"] + header(name, corner) + template_lines + cell_group(tables) + ["}", ""]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


def merge(paths, corner, path, generator):
    """Merge single-cell libraries into one, keeping one header and each template once."""
    name = library_name(corner)
    seen_templates, template_lines, cell_lines = set(), [], []
    for source in sorted(paths):
        text = Path(source).read_text().splitlines()
        inside, group = None, []
        for line in text:
            stripped = line.strip()
            if line.startswith("  lu_table_template (") or line.startswith("  power_lut_template ("):
                inside, group = "template", [line]
                key = stripped
            elif line.startswith("  cell ("):
                inside, group = "cell", [line]
            elif inside:
                group.append(line)
                if line == "  }":
                    if inside == "template" and key not in seen_templates:
                        seen_templates.add(key)
                        template_lines += group
                    elif inside == "cell":
                        cell_lines += group
                    inside = None
    lines = [f"/* {name}: {generator} */"] + header(name, corner) + template_lines + cell_lines + ["}", ""]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


# Reading

def tokens(text):
    """Split Liberty text into tokens, without comments and line continuations."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL).replace("\\\n", " ")
    leftover = TOKEN.sub(" ", text).split()
    if leftover:
        raise LibertyError(f"unreadable text {leftover[0]!r}")
    return TOKEN.findall(text)


def read(text):
    """Read Liberty text into nested groups.

    A group is a dict with its kind, its name, its simple attributes by
    name, its complex attributes by name (a list of value lists) and its
    groups in order. Text that breaks the group syntax, or that goes on
    after the library group, fails with the token where reading stopped.
    """
    found = tokens(text)
    position = 0

    def expect(token):
        nonlocal position
        if position >= len(found) or found[position] != token:
            seen = found[position] if position < len(found) else "the end"
            raise LibertyError(f"expected {token} at token {position}, found {seen}")
        position += 1

    def peek():
        if position >= len(found):
            raise LibertyError("text ends inside a group")
        return found[position]

    def unquote(token):
        return token[1:-1] if token.startswith('"') else token

    def arguments():
        nonlocal position
        expect("(")
        values = []
        while peek() != ")":
            if found[position] in ("(", "{", "}", ";", ":"):
                raise LibertyError(f"unexpected {found[position]} in a list at token {position}")
            if found[position] != ",":
                values.append(unquote(found[position]))
            position += 1
        position += 1
        return values

    def group(kind, name):
        nonlocal position
        read_group = {"kind": kind, "name": name, "simple": {}, "complex": {}, "groups": []}
        while peek() != "}":
            word = found[position]
            position += 1

            # simple attribute
            if peek() == ":":
                position += 1
                read_group["simple"][word] = unquote(peek())
                position += 1
                expect(";")
                continue

            # complex attribute or group
            values = arguments()
            if peek() == "{":
                position += 1
                read_group["groups"].append(group(word, values[0] if values else ""))
            else:
                read_group["complex"].setdefault(word, []).append(values)
                if peek() == ";":
                    position += 1
        position += 1
        return read_group

    # read the library group and nothing after it
    if not found:
        raise LibertyError("no library group")
    kind = found[position]
    position += 1
    name = arguments()
    expect("{")
    library = group(kind, name[0] if name else "")
    if position != len(found):
        raise LibertyError(f"text after the library group at token {position}")
    return library


def subgroups(group, kind, name=None):
    """Return a group's groups of one kind, and of one name where given."""
    return [child for child in group["groups"] if child["kind"] == kind and (name is None or child["name"] == name)]
