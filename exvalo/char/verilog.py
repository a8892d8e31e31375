"""Verilog model writer"""

from pathlib import Path

from .. import logic
from .liberty import NS, number

# function syntax
SYNTAX = {"not": "~", "and": " & ", "or": " | ", "xor": " ^ ", "1": "1'b1", "0": "1'b0"}

# Verilog path operator by timing sense
PATHS = {"positive_unate": "+=>", "negative_unate": "-=>", "non_unate": "=>"}


def expression(tree):
    """Write a parsed function as a Verilog expression."""
    return logic.written(tree, SYNTAX)


def model(tables, generator):
    """Return a cell's Verilog model with a specify block from one corner's tables.

    Each path's rise and fall delays are the cell_rise and cell_fall
    entries at the nominal slew and load, written as the Liberty file
    writes them, and a comment names the entry.
    """
    cell, corner = tables.cell, tables.corner
    slew_index, load_index = cell.nominal
    slew, load = cell.slews[slew_index], cell.loads[load_index]
    pins = cell.inputs + cell.outputs
    lines = [f"// {cell.name} Verilog model: {generator}",
             "`timescale 1ns/1ps",
             "`celldefine",
             f"module {cell.name} ({', '.join(pins)});"]
    lines += [f"    input {pin};" for pin in cell.inputs]
    lines += [f"    output {pin};" for pin in cell.outputs]
    lines += ["", "    // function"]
    for output in cell.outputs:
        lines.append(f"    assign {output} = {expression(cell.functions[output].tree)};")
    lines += ["", "    // delays from the Liberty tables", "    specify"]
    for arc in tables.arcs:
        rise = number(arc.delay["rise"][cell.nominal] * NS)
        fall = number(arc.delay["fall"][cell.nominal] * NS)
        lines += [f"        // {corner.name} Liberty, pin {arc.output} related_pin {arc.pin}: cell_rise and "
                  f"cell_fall at index_1 {number(slew)} ns, index_2 {number(load)} pF",
                  f"        ({arc.pin} {PATHS[arc.sense]} {arc.output}) = ({rise}, {fall});"]
    lines += ["    endspecify", "endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def write(tables, path, generator):
    """Write a cell's Verilog model."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(model(tables, generator))
    return path
