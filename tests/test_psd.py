"""pSD band tests"""

import klayout.db as db
import pytest

from exvalo.layout import psd


def band_boxes(path):
    """Return the pSD boxes of a GDS file in um."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    layer = layout.layer(*psd.PSD_LAYER)
    return [shape.bbox().to_dtype(layout.dbu) for shape in top.shapes(layer).each()]


def write_cell(path, cells=1):
    """Write a GDS file with the given number of top cells."""
    layout = db.Layout()
    layout.dbu = 0.001
    for index in range(cells):
        layout.create_cell(f"cell{index}")
    layout.write(str(path))


def test_band_spans_the_cell(tmp_path, template_values):
    # add the band to an empty cell
    gds = tmp_path / "one.gds"
    write_cell(gds)
    psd.add_band(gds, template_values, 1.44)
    boxes = band_boxes(gds)
    band = template_values["psd_band"]
    assert len(boxes) == 1
    assert (boxes[0].left, boxes[0].right) == (0, 1.44)
    assert (round(boxes[0].bottom, 3), round(boxes[0].top, 3)) == (band["bottom"], band["top"])


def test_two_top_cells_fail(tmp_path, template_values):
    # refuse a file that is not one cell
    gds = tmp_path / "two.gds"
    write_cell(gds, cells=2)
    with pytest.raises(ValueError, match="2 top cells"):
        psd.add_band(gds, template_values, 1.44)


def test_missing_file_fails(tmp_path, template_values):
    # refuse a missing file
    with pytest.raises(RuntimeError):
        psd.add_band(tmp_path / "none.gds", template_values, 1.44)
