"""LEF abstracts of cells and the site"""

import os
from pathlib import Path

from .geometry import um

# Magic layer names and their LEF routing layers
LEF_LAYERS = {"metal1": "Metal1", "metal2": "Metal2"}


def number(value):
    """Format a length in um for LEF."""
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def rect(shape):
    """Format one shape as a LEF RECT in um."""
    return (f"RECT {number(um(shape.x1))} {number(um(shape.y1))} "
            f"{number(um(shape.x2))} {number(um(shape.y2))} ;")


def unique(shapes):
    """Drop repeated rectangles, keeping a fixed order."""
    return sorted(set((s.layer, s.x1, s.y1, s.x2, s.y2) for s in shapes))


def macro_text(layout, site):
    """Return the MACRO block of one cell."""
    lines = [f"MACRO {layout.name}",
             "  CLASS CORE ;",
             "  ORIGIN 0 0 ;",
             f"  FOREIGN {layout.name} 0 0 ;",
             f"  SIZE {number(layout.width)} BY {number(layout.height)} ;",
             "  SYMMETRY X Y ;",
             f"  SITE {site} ;"]

    # pins, from the port shapes
    pinned = set()
    for port in layout.ports:
        lines += [f"  PIN {port.name}",
                  f"    DIRECTION {port.direction.upper()} ;",
                  f"    USE {port.use.upper()} ;"]
        if port.use in ("power", "ground"):
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT", "      LAYER Metal1 ;"]
        for layer, x1, y1, x2, y2 in unique(port.shapes):
            pinned.add((layer, x1, y1, x2, y2))
            lines.append(f"        RECT {number(um(x1))} {number(um(y1))} {number(um(x2))} {number(um(y2))} ;")
        lines += ["    END", f"  END {port.name}"]

    # everything else on a routing layer is an obstruction
    rest = [s for s in layout.shapes if s.layer in LEF_LAYERS]
    obstructions = [item for item in unique(rest) if item not in pinned]
    if obstructions:
        lines.append("  OBS")
        for layer in LEF_LAYERS:
            items = [item for item in obstructions if item[0] == layer]
            if not items:
                continue
            lines.append(f"    LAYER {LEF_LAYERS[layer]} ;")
            for _, x1, y1, x2, y2 in items:
                lines.append(f"      RECT {number(um(x1))} {number(um(y1))} {number(um(x2))} {number(um(y2))} ;")
        lines.append("  END")
    lines.append(f"END {layout.name}")
    return lines


def write_macro(layout, path, site):
    """Write one cell's LEF file."""
    lines = [f"# {layout.name} abstract, written by exvalo layout from the cell's shapes",
             "VERSION 5.8 ;",
             'BUSBITCHARS "[]" ;',
             'DIVIDERCHAR "/" ;',
             ""]
    lines += macro_text(layout, site)
    lines += ["", "END LIBRARY", ""]
    Path(path).write_text("\n".join(lines))


def write_site(template, path):
    """Write the site LEF from the template."""
    site = template["site"]
    lines = [f"# {site['name']} site, written by exvalo layout from the template",
             "VERSION 5.8 ;",
             "",
             f"SITE {site['name']}",
             "  CLASS CORE ;",
             f"  SYMMETRY {site['symmetry']} ;",
             f"  SIZE {number(site['width'])} BY {number(template['row']['height'])} ;",
             f"END {site['name']}",
             "",
             "END LIBRARY",
             ""]

    # Write beside the file and rename, because every layout writes the
    # site and two run at the same time.
    path = Path(path)
    temporary = path.with_name(f".{path.name}.{os.getpid()}")
    temporary.write_text("\n".join(lines))
    os.replace(temporary, path)
