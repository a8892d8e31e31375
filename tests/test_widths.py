"""Lower bounds and the cell width table"""

import pytest

from exvalo import widths
from exvalo.layout.fold import Finger
from exvalo.layout.place import BOUND_FINGERS, PlaceError, Pitches, row_bound

STEP = 0.005


def finger(name, gate, drain, source, width=0.24, kind="n"):
    return Finger(name, kind, gate, drain, source, width, 0)


def test_and2_keeps_the_one_break_that_its_nmos_row_forces(work_tree, template_values):
    print("bounding exvalo_and2_1", flush=True)
    length, rows = widths.bound(work_tree / "cells" / "exvalo_and2_1" / "exvalo_and2_1.spice", template_values)

    # Hand sum from the kit's rules, the architecture's Layout section,
    # "Targets": a narrow edge 0.105 + 0.435, three narrow contacts 0.57,
    # a break 0.435 + 0.405 + 0.21 (Act.b) and the wide output's edge 0.105 + 0.405.
    hand = (0.105 + 0.435) + 3 * 0.57 + (0.435 + 0.405 + 0.21) + (0.105 + 0.405)
    assert hand == pytest.approx(3.81)
    assert length == pytest.approx(hand, abs=1e-6)
    assert widths.sites(length, 0.48) == 8

    # VSS, not_A, the twin's VDD and X end the nMOS chains, so one break stays
    assert rows["n"].breaks() == 1
    assert rows["p"].breaks() == 0


def test_xor2_forms_one_unbroken_chain_in_each_row(work_tree, template_values):
    print("bounding exvalo_xor2_1", flush=True)
    length, rows = widths.bound(work_tree / "cells" / "exvalo_xor2_1" / "exvalo_xor2_1.spice", template_values)
    assert rows["n"].breaks() == 0
    assert rows["p"].breaks() == 0

    # the nMOS row: a narrow edge, four narrow contacts, a narrow-to-wide VSS contact, the wide edge
    hand = (0.105 + 0.435) + 4 * 0.57 + (0.285 + 0.255) + (0.105 + 0.405)
    assert length == pytest.approx(hand, abs=1e-6) == pytest.approx(3.87)
    assert widths.sites(length, 0.48) == 9


def test_staggered_pads_drop_the_crossing_room(template_values):
    # a signal contact between two narrow gates: 0.78 beside one gate contact line, 0.57 staggered
    line = Pitches(template_values)
    staggered = Pitches(template_values, staggered=True)
    assert line.junction("contact", 0.24, 0.24, "s", "s") == pytest.approx(0.78)
    assert staggered.junction("contact", 0.24, 0.24, "s", "s") == pytest.approx(0.57)

    # a supply contact needs no crossing room either way
    assert line.junction("contact", 0.24, 0.24, "VSS", "VSS") == pytest.approx(0.57)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_row_bound_finds_the_sharing_order_from_either_input_order(template_values, order):
    # a and b share net m only when a's drain meets b's source
    pitches = Pitches(template_values, staggered=True)
    fingers = [finger("a", "g", "m", "x"), finger("b", "h", "y", "m")]
    row = [fingers[i] for i in order]
    bound = row_bound(row, "n", pitches, {"x", "y", "m"}, STEP)
    assert bound.breaks() == 0
    assert bound.length == pytest.approx(0.54 + 0.57 + 0.54)

    # the same fingers with no shared net keep one break
    apart = [finger("a", "g", "p", "x"), finger("b", "h", "y", "q")]
    bound = row_bound([apart[i] for i in order], "n", pitches, {"x", "y", "p", "q"}, STEP)
    assert bound.breaks() == 1
    assert bound.length == pytest.approx(0.54 + (0.435 + 0.435 + 0.21) + 0.54)


def test_row_bound_refuses_an_empty_or_too_long_row(template_values):
    pitches = Pitches(template_values, staggered=True)
    with pytest.raises(PlaceError, match="no fingers"):
        row_bound([], "n", pitches, set(), STEP)
    row = [finger(f"f{i}", "g", f"a{i}", f"a{i + 1}") for i in range(BOUND_FINGERS + 1)]
    with pytest.raises(PlaceError, match=f"at most {BOUND_FINGERS}"):
        row_bound(row, "n", pitches, set(), STEP)


@pytest.mark.parametrize("width, count", [(3.84, 8), (3.845, 9), (0.48, 1), (0.485, 2)])
def test_sites_round_up_just_past_a_whole_site(width, count):
    assert widths.sites(width, 0.48) == count


def test_lef_sizes_read_macros_and_skip_sites(tmp_path):
    lef = tmp_path / "cells.lef"
    lef.write_text("SITE core\n  SIZE 0.48 BY 3.78 ;\nEND core\nMACRO one\n  SIZE 1.44 BY 3.78 ;\nEND one\n")
    assert widths.lef_sizes(lef) == {"one": (1.44, 3.78)}


@pytest.mark.parametrize("text, message", [
    ("MACRO one\n  SIZE 1.44 3.78 ;\nEND one\n", "cannot read the SIZE line"),
    ("MACRO one\nEND one\n", "no MACRO with a SIZE"),
])
def test_lef_sizes_refuse_a_garbled_or_empty_lef(tmp_path, text, message):
    lef = tmp_path / "cells.lef"
    lef.write_text(text)
    with pytest.raises(widths.WidthError, match=message):
        widths.lef_sizes(lef)


def test_lef_sizes_refuse_a_missing_file(tmp_path):
    with pytest.raises(widths.WidthError, match="LEF missing"):
        widths.lef_sizes(tmp_path / "none.lef")


def test_kit_sizes_need_the_kit(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(widths.WidthError, match="PDK_ROOT is not set"):
        widths.kit_sizes()
    with pytest.raises(widths.WidthError, match="LEF missing"):
        widths.kit_sizes(tmp_path / "nokit")


def test_kit_widths_match_the_architecture(template_values):
    # the architecture's table: sg13g2_and2_1 5 sites, sg13g2_xor2_1 8, sg13g2_inv_1 3, at 3.78 um
    sizes = widths.kit_sizes()
    assert {name: widths.sites(sizes[name][0], 0.48) for name in ("sg13g2_and2_1", "sg13g2_xor2_1", "sg13g2_inv_1")} \
        == {"sg13g2_and2_1": 5, "sg13g2_xor2_1": 8, "sg13g2_inv_1": 3}
    assert sizes["sg13g2_and2_1"][1] == pytest.approx(3.78)


def test_table_names_its_generator_first():
    table = [{"cell": "exvalo_and2_1", "bound": 3.81, "breaks": (0, 1), "drawn": 5.28, "target": 8,
              "kit": "sg13g2_and2_1", "kit_sites": 5, "ratio": 1.96}]
    text = widths.write(table, 0.48)
    assert text.splitlines()[0].startswith(".. Generated by exvalo widths")
    assert "     - 3.81, 8" in text and "     - 11" in text and "     - 1.96" in text


def test_table_rows_give_the_area_against_the_kit(work_tree, template_values):
    print("reading the width table's rows of exvalo_and2_1 and exvalo_tap", flush=True)
    table, site = widths.rows(work_tree, template_values, names={"exvalo_and2_1", "exvalo_tap"})
    found = {row["cell"]: row for row in table}

    # hand: the committed LEF's width by 3.36 um against the kit's 2.40 um by 3.78 um
    drawn = widths.lef_sizes(work_tree / "lef" / "exvalo_and2_1.lef")["exvalo_and2_1"][0]
    assert found["exvalo_and2_1"]["drawn"] == drawn
    assert found["exvalo_and2_1"]["ratio"] == pytest.approx(round(drawn * 3.36 / (2.40 * 3.78), 2))
    assert found["exvalo_and2_1"]["target"] == 8
    assert found["exvalo_tap"]["bound"] is None and found["exvalo_tap"]["kit"] is None


# kit sizes in um as the kit's LEF gives them
KIT = {"sg13g2_xor2_1": (3.84, 3.78), "sg13g2_mux2_1": (4.8, 3.78), "sg13g2_inv_1": (1.44, 3.78),
       "short_cell": (1.0, 3.0)}


@pytest.mark.parametrize("reference", ["2 sg13g2_xor2_1 + sg13g2_mux2_1", "sg13g2_mux2_1 + 2 sg13g2_xor2_1"])
def test_full_adder_composition_adds_its_kit_cells_in_either_order(reference):
    # two 8-site XORs and a 10-site mux, 12.48 um as the architecture's Targets give
    assert widths.composition(reference, KIT) == (pytest.approx(12.48), 3.78)
    assert widths.sites(widths.composition(reference, KIT)[0], 0.48) == 26


def test_one_kit_cell_is_its_own_composition():
    assert widths.composition("sg13g2_inv_1", KIT) == (1.44, 3.78)


@pytest.mark.parametrize("reference", ["", "composition of kit cells with the fewest devices",
                                       "sg13g2_tiehi, sg13g2_tielo", "0 sg13g2_xor2_1 + sg13g2_mux2_1"])
def test_prose_or_garbled_reference_names_no_width(reference):
    assert widths.composition(reference, KIT) is None


def test_composition_with_a_cell_the_kit_lacks_fails():
    with pytest.raises(widths.WidthError, match="no cell nokit_xor2_1"):
        widths.composition("2 nokit_xor2_1 + sg13g2_mux2_1", KIT)


def test_composition_of_cells_of_two_heights_fails():
    with pytest.raises(widths.WidthError, match="differ in height"):
        widths.composition("sg13g2_inv_1 + short_cell", KIT)
