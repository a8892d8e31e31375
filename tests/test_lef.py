"""LEF writer tests"""

import pytest

from exvalo.layout import lef

# Magic layers that the LEF names, by LEF layer
MAGIC_LAYERS = {"Metal1": "metal1", "Metal2": "metal2"}


def rectangle(shape):
    """Return a shape as a layer and corners in um, 3 decimals."""
    corners = (shape.x1, shape.y1, shape.x2, shape.y2)
    return (shape.layer,) + tuple(round(value / 1000, 3) for value in corners)


def parse(text):
    """Read SIZE, the PIN rectangles and the OBS rectangles from one MACRO."""
    size = None
    pins = {}
    obstructions = set()
    section = None
    layer = None
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        keyword = words[0]

        # follow the sections
        if keyword == "SIZE":
            size = (float(words[1]), float(words[3]))
        elif keyword == "PIN":
            section = pins.setdefault(words[1], set())
        elif keyword == "OBS":
            section = obstructions
        elif keyword == "END" and len(words) > 1 and words[1] in pins:
            section = None
        elif keyword == "LAYER":
            layer = MAGIC_LAYERS[words[1]]

        # collect rectangles
        elif keyword == "RECT":
            assert section is not None, f"RECT outside a PIN or OBS: {line.strip()}"
            section.add((layer,) + tuple(round(float(word), 3) for word in words[1:5]))
    return size, pins, obstructions


@pytest.fixture(scope="module", params=["exvalo_inv_1", "nand2"])
def written(request, layouts, template_values, tmp_path_factory):
    """Write one cell's LEF and return its layout and text."""
    layout = layouts[request.param]
    path = tmp_path_factory.mktemp("lef") / f"{layout.name}.lef"
    lef.write_macro(layout, path, template_values["site"]["name"])
    return layout, path.read_text()


def test_first_line_names_the_writer(written):
    _, text = written
    assert "written by exvalo layout" in text.splitlines()[0]


def test_size_is_the_cell_outline(written):
    layout, text = written
    size, _, _ = parse(text)
    assert size == (layout.width, layout.height)


def test_pins_are_the_port_shapes(written):
    layout, text = written
    _, pins, _ = parse(text)

    # compare every port, in um
    assert sorted(pins) == sorted(port.name for port in layout.ports)
    for port in layout.ports:
        assert pins[port.name] == {rectangle(shape) for shape in port.shapes}, f"pin {port.name}"


def test_other_metal1_is_obstruction(written):
    layout, text = written
    _, pins, obstructions = parse(text)

    # take every Metal1 rectangle that no pin holds
    pinned = set().union(*pins.values())
    metal1 = {rectangle(shape) for shape in layout.shapes if shape.layer == "metal1"}
    expected = metal1 - pinned

    # check OBS holds all of them and no pin rectangle
    assert expected
    assert {item for item in obstructions if item[0] == "metal1"} == expected
