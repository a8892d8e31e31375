"""Cover report of a synthesised cell"""

from . import logic
from .dvl import kmap
from .dvl.sizing import OUTPUT_INVERTER

KIND_NAMES = {"n": "nMOS", "p": "pMOS"}
CLASS_NAMES = {"0": "0", "1": "1", "x": "pass (01)", "~x": "pass (10)"}


def table(header, rows):
    """Return a Markdown table."""
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(item) for item in row) + " |" for row in rows]
    return lines


def number(value):
    """Return a width in um without trailing zeros."""
    return f"{value:.3f}".rstrip("0").rstrip(".")


def map_section(network):
    """Return the pseudo Karnaugh map of an output's complement with its loops."""
    inputs = network.variables
    count = len(inputs)
    complement = network.table
    rows, columns, row_codes, column_codes = kmap.grid(count)
    labels = {id(loop): f"L{position}" for position, loop in enumerate(network.loops, start=1)}

    # one square: the value the covering loop gives, and the loops that cover it
    def square_text(minterm):
        covering = [loop for loop in network.loops if minterm in loop.squares]
        if complement[minterm] is None:
            return "-"
        if not covering:
            return f"{int(complement[minterm])} (none)"
        first = covering[0]
        shown = first.kind if first.kind in ("0", "1") else kmap.literal_name(inputs, (first.passed, first.kind == "x"))
        return f"{shown} ({', '.join(labels[id(loop)] for loop in covering)})"

    corner = ("".join(inputs[i] for i in rows) or "-") + " \\ " + "".join(inputs[i] for i in columns)
    header = [corner] + [format(code, f"0{len(columns)}b") for code in column_codes]
    body = []
    for row_code in row_codes:
        label = format(row_code, f"0{len(rows)}b") if rows else "-"
        body.append([label] + [square_text(kmap.square(row_code, code, len(columns))) for code in column_codes])
    return table(header, body)


def dvl_sections(network):
    """Return the choice of variables, map, loops, branches and merges of one DVL network."""
    name = network.function.name
    inputs = network.variables
    lines = []

    # variables: the inputs alone, or with the nodes
    if network.choices:
        lines += ["### Variables", "",
                  f"The network was covered over the inputs alone and over the inputs and the nodes, "
                  f"and the one that adds fewer devices, counting new internal inverters, is kept "
                  f"(variables {', '.join(inputs)}).", ""]
        lines += table(["variables", "devices added"], [[option, count] for option, count in network.choices.items()])
        lines.append("")

    # map
    lines += [f"### Pseudo Karnaugh map of ~{name}", "",
              f"Each square gives the value that its first covering loop assigns to ~{name} "
              f"and the loops that cover it."]
    if None in network.table:
        lines[-1] += " A dash marks a don't care, a square whose node bits disagree with its input bits."
    lines.append("")
    lines += map_section(network)

    # loops
    lines += ["", "### Loops", ""]
    rows = []
    for position, loop in enumerate(network.loops, start=1):
        rows.append([f"L{position}", f"`{loop.name(inputs)}`", CLASS_NAMES[loop.kind], loop.size,
                     len(loop.controls) if loop.kind == "0" else 2 * len(loop.controls)])
    lines += table(["loop", "cube and value", "class", "squares", "devices"], rows)

    # branches before merging
    if network.branches:
        lines += ["", "### Branches", ""]
        rows = [[f"`{device.branch}`", KIND_NAMES[device.kind], device.drain, device.gate, device.source,
                 device.series, device.ratio, number(device.width)] for device in network.branches]
        lines += table(["loop", "type", "drain", "gate", "source", "series", "ratio", "width (um)"], rows)
    else:
        lines += ["", f"The function is one literal, so ~{name} is the net {network.node} and needs no branch."]

    # merges
    lines += ["", "### Merges", ""]
    if network.merges:
        rows = [[KIND_NAMES[merge.kind], merge.gate, merge.drain, " + ".join(number(w) for w in merge.widths),
                 number(sum(merge.widths)), " = ".join(merge.joined)] for merge in network.merges]
        lines += table(["type", "gate", "drain", "widths (um)", "merged (um)", "joined nodes"], rows)
    else:
        lines.append("No two parallel devices share a gate and a drain.")
    return lines


def cmos_sections(network, inputs):
    """Return the products and the polarity choice of one CMOS output."""
    name = network.function.name
    products = " | ".join(" & ".join(kmap.literal_name(inputs, literal) for literal in product)
                          for product in network.products)
    if network.inverted:
        meaning = (f"the minimum sum of products of {name}, so node {network.node} is ~{name} "
                   f"and the output inverter restores {name}.")
    else:
        meaning = f"the minimum sum of products of ~{name}, so the gate drives {name} itself."
    lines = ["### Products", "", f"The pull-down network conducts for `{products}`, {meaning}", ""]
    lines += table(["polarity", "devices"], [[option, count] for option, count in network.options.items()])
    chosen = "output inverter" if network.inverted else "no output inverter"
    lines += ["", f"The polarity with fewer devices is kept ({chosen}). A tie keeps the output inverter."]
    return lines


def cover_report(result):
    """Return the cover report of a synthesised cell as Markdown."""
    cell = result.cell
    functions = ", ".join(f"`{function.name} = {function.text}`" for function in result.functions)
    lines = [f"<!-- generated by exvalo synth; run exvalo synth again rather than editing it -->",
             f"# {result.name} cover report", "",
             f"Style {result.style}, inputs {', '.join(result.inputs)}, functions {functions}."]
    if result.style == "dvl":
        lines += ["", "Each output's network drives the complement of the output, and an output inverter "
                  "restores it. Pass literals come from internal inverters: `not_V` is the input "
                  "inverter of input V and `true_V` the second inverter behind it."]

    # nodes
    if result.nodes:
        names = ", ".join(f"`{node.name} = {node.text}`" for node in result.nodes)
        lines += ["", f"Internal nodes {names} are synthesised first. Each node's network drives `node_N`, "
                  "the node's inverter restores N, and later networks use N as a control or as a pass "
                  "literal: the true literal is N itself and the complement `not_N` comes from an "
                  "inverter behind it."]
    for node in result.dropped:
        lines += ["", f"Node {node.name} is used by no later network, so it is left out of the netlist."]

    # one section per node and output
    for network in result.networks:
        role = "Node" if network.is_node else "Output"
        lines += ["", f"## {role} {network.function.name}", ""]
        lines += dvl_sections(network) if result.style == "dvl" else cmos_sections(network, result.inputs)

    # the netlist's devices
    lines += ["", "## Devices", "",
              "Widths are W0 times the sizing study's ratio for the branch's series count, summed where "
              "devices merge. Internal inverters are W0, and output inverters are "
              f"{number(OUTPUT_INVERTER['n'])} um nMOS and {number(OUTPUT_INVERTER['p'])} um pMOS. "
              "Fingers are those the layout generator folds the width into.", ""]
    rows = [[device.name, KIND_NAMES[device.kind], device.drain, device.gate, device.source,
             number(device.w), device.nf] for device in cell.devices]
    lines += table(["device", "type", "drain", "gate", "source", "width (um)", "fingers"], rows)

    # device counts
    inverters = [d for d in cell.devices if d.name.startswith(("XMN_not_", "XMP_not_", "XMN_true_", "XMP_true_"))]
    rows = [["internal inverters", len(inverters)]]
    for network in result.networks:
        name = network.function.name
        rows.append([f"network of {'node ' if network.is_node else ''}{name}", len(network.devices)])
        if network.is_node:
            rows.append([f"inverter of node {name}", 2])
        else:
            rows.append([f"output inverter of {name}", 2 if network.inverted else 0])
    rows.append(["total", len(cell.devices)])
    lines += ["", "## Device count", ""] + table(["part", "devices"], rows)
    if result.without_nodes is not None:
        lines += ["", f"Without the nodes, each network covered over the inputs alone, the cell takes "
                  f"{result.without_nodes} devices."]

    # proof
    lines += ["", "## Proof", "",
              "z3 proved each property for every input vector on the netlist as written, stage by stage. "
              + ("The function is proved at each node against the node's function and at the outputs "
                 "against the inputs." if result.nodes else "The function is proved at the outputs only.")
              if result.proof.passed
              else "The proof failed, so no netlist was written.", ""]
    order = []
    marks = {}
    for finding in result.proof.findings:
        key = (finding.stage, finding.node)
        if key not in marks:
            order.append(key)
            marks[key] = {}
        marks[key][finding.property] = "holds" if finding.holds else (
            "undecided" if finding.holds is None else f"fails ({finding.vector})")
    rows = [[stage, node] + [marks[(stage, node)].get(prop, "n/a") for prop in ("drive", "no fight", "function", "swing")]
            for stage, node in order]
    lines += table(["stage", "node", "drive", "no fight", "function", "swing"], rows)
    return "\n".join(lines) + "\n"
