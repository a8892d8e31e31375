"""Full-width pSD band"""

import klayout.db as db

# kit layer of pSD
PSD_LAYER = (14, 0)


def add_band(gds, template, width):
    """Add the template's pSD band across the whole cell to a GDS file.

    Magic grows pSD only around pMOS diffusion, so abutted cells whose
    diffusion stops short of the edge leave a pSD gap under pSD.b. The band
    runs from edge to edge and joins across every abutment.
    """
    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{gds} holds {len(tops)} top cells, expected one")
    band = template["psd_band"]
    unit = layout.dbu
    layer = layout.layer(*PSD_LAYER)
    tops[0].shapes(layer).insert(db.Box(0, round(band["bottom"] / unit), round(width / unit),
                                        round(band["top"] / unit)))
    layout.write(str(gds))
