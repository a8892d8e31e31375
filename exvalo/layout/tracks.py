"""Free Metal1 tracks over a cell"""

from .geometry import Rules, Shape, nm


def block_tracks(template):
    """Return the y of every Metal1 track of the block inside one row, rails excluded."""
    pitch = template["row"]["track_pitch"]
    return [round(index * pitch, 6) for index in range(1, template["row"]["tracks"])]


def free_tracks(layout, template):
    """Count, for each site column of a cell, the block's Metal1 tracks left free.

    A track is free over a column when a minimum-width Metal1 wire along it,
    across the whole column, keeps the kit's spacing (M1.b, and M1.e beside
    the wide rails) from every Metal1 shape of the cell.
    """
    rules = template["rules"]
    checker = Rules(rules)
    site = template["site"]["width"]
    half = rules["M1_a"] / 2
    columns = round(layout.width / site)
    metal = [s for s in layout.shapes if s.layer == "metal1"]
    counts = []
    for column in range(columns):
        free = 0
        for y in block_tracks(template):
            wire = Shape("metal1", nm(column * site), nm(y - half), nm((column + 1) * site), nm(y + half), "track")

            # a wire through the column stands for a long one, so rails get M1.e
            long_wire = Shape("metal1", wire.x1 - nm(10), wire.y1, wire.x2 + nm(10), wire.y2, "track")
            if not any(checker.conflict(long_wire if s.width >= nm(layout.width) else wire, s) for s in metal):
                free += 1
        counts.append(free)
    return counts
