"""Pin access from the block's Metal2 tracks"""

import re

import klayout.db as db

# database units per um in the regions below
UNITS = 1000


class AccessError(Exception):
    """A LEF macro that cannot be read for the access check."""


def read_macro(text, source="LEF"):
    """Read the size, signal pins and Metal2 obstructions of the one macro in a LEF text.

    Returns a dictionary with width, height, pins (name to a list of Metal1
    rectangles) and metal2 (a list of obstruction rectangles), in um.
    """
    macros = re.findall(r"^MACRO (\S+)$", text, re.MULTILINE)
    if len(macros) != 1:
        raise AccessError(f"{source}: holds {len(macros)} macros, expected one")
    size = re.search(r"^\s*SIZE (\S+) BY (\S+) ;$", text, re.MULTILINE)
    if not size:
        raise AccessError(f"{source}: macro {macros[0]} has no SIZE")
    macro = {"name": macros[0], "width": number(size.group(1), source), "height": number(size.group(2), source),
             "pins": {}, "metal2": []}

    # walk the pins and the obstructions
    section, pin, layer, use = None, None, None, None
    for count, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        where = f"{source}:{count}"
        if words[0] == "PIN":
            section, pin, layer, use = "pin", words[1], None, None
        elif words[0] == "OBS":
            section, pin, layer = "obs", None, None
        elif words[0] == "USE" and section == "pin":
            use = words[1]
            if use == "SIGNAL":
                macro["pins"].setdefault(pin, [])
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT":
            if len(words) != 6 or words[5] != ";":
                raise AccessError(f"{where}: cannot read the rectangle '{line.strip()}'")
            rect = tuple(number(word, where) for word in words[1:5])
            if section == "pin" and use == "SIGNAL" and layer == "Metal1":
                macro["pins"][pin].append(rect)
            elif section == "obs" and layer == "Metal2":
                macro["metal2"].append(rect)
        elif words[0] == "END" and len(words) == 1 and section == "obs":
            section = None
    for name, rects in macro["pins"].items():
        if not rects:
            raise AccessError(f"{source}: signal pin {name} has no Metal1 rectangle")
    return macro


def number(word, where):
    """Read one LEF number in um."""
    try:
        return float(word)
    except ValueError:
        raise AccessError(f"{where}: '{word}' is not a number") from None


def region(rects):
    """Merge um rectangles into a region in nanometres."""
    result = db.Region()
    for x1, y1, x2, y2 in rects:
        result.insert(db.Box(round(x1 * UNITS), round(y1 * UNITS), round(x2 * UNITS), round(y2 * UNITS)))
    result.merge()
    return result


def landings(template):
    """Return the Metal1 landing sizes (width, height) of a Via1, in both orientations."""
    r = template["rules"]
    long_side = r["V1_a"] + 2 * r["V1_c1"]
    short_side = r["V1_a"] + 2 * r["V1_c"]
    return [(long_side, short_side), (short_side, long_side)]


def pin_access(macro, template):
    """Find, for each signal pin, a Via1 on a Metal2 track and a free Metal2 way out of the cell.

    A pin is reachable when a Via1's Metal1 landing, in either orientation,
    lies inside the pin's Metal1 on some track, and a minimum Metal2 wire
    from the via along the track to the top or bottom edge keeps Mn.b from
    every Metal2 obstruction. Returns the pin names mapped to (x, y) of the
    via in um, or None where there is none.
    """
    r = template["rules"]
    step = template["grid"]["step"]
    tracks = []
    x = template["metal2"]["x_offset"]
    while x < macro["width"] - 1e-9:
        tracks.append(round(x, 6))
        x += template["metal2"]["x_pitch"]
    # grow the obstructions by just under Mn.b, so that a wire at Mn.b passes
    blocked = region(macro["metal2"]).sized(round(r["Mn_b"] * UNITS) - 1)
    half_wire = r["Mn_a"] / 2
    half_pad = r["V1_a"] / 2 + r["Mn_c1"]
    result = {}
    for name in sorted(macro["pins"]):
        metal = region(macro["pins"][name])
        result[name] = None
        for x in tracks:
            for y in candidate_ys(macro["pins"][name], step):
                if via_fits(x, y, metal, blocked, macro["height"], half_wire, half_pad, landings(template)):
                    result[name] = (x, round(y, 6))
                    break
            if result[name]:
                break
    return result


def via_fits(x, y, metal, blocked, height, half_wire, half_pad, sizes):
    """Tell whether a Via1 at one point lands inside the pin and has a free Metal2 way up or down."""
    for width, landing_height in sizes:
        landing = region([(x - width / 2, y - landing_height / 2, x + width / 2, y + landing_height / 2)])
        if not (landing - metal).is_empty():
            continue
        up = region([(x - half_wire, y - half_pad, x + half_wire, height)])
        down = region([(x - half_wire, 0, x + half_wire, y + half_pad)])
        if (up & blocked).is_empty() or (down & blocked).is_empty():
            return True
    return False


def candidate_ys(rects, step):
    """List the grid points across the pin's rectangles at which a via may sit."""
    ys = set()
    for _, y1, _, y2 in rects:
        count = round((y2 - y1) / step)
        ys.update(round(y1 + index * step, 6) for index in range(count + 1))
    return sorted(ys)
