"""Template tests"""

import copy

import pytest

from exvalo.layout import template
from exvalo.layout.geometry import nm

# limits, each from a kit rule and other template values


def rails_width_limit(values, rules):
    """Return the widest rails that keep the nMOS strap M1.b from VSS."""
    return 2 * (values["nmos"]["band_bottom"] + rules["Cnt_c"] - rules["M1_b"])


def nmos_bottom_limit(values, rules):
    """Return the lowest nMOS band that keeps its strap M1.b from VSS."""
    return values["rails"]["width"] / 2 + rules["M1_b"] - rules["Cnt_c"]


def nwell_low_limit(values, rules):
    """Return the lowest NWell edge that keeps NW.d from the nMOS band."""
    return values["nmos"]["band_top"] + rules["NW_d"]


def nwell_high_limit(values, rules):
    """Return the highest NWell edge that encloses the pMOS band by NW.c."""
    return values["pmos"]["band_bottom"] - rules["NW_c"]


def pmos_top_limit(values, rules):
    """Return the highest pMOS band that the pSD band covers by pSD.i."""
    return values["psd_band"]["top"] - rules["pSD_i"]


def ptie_inset_limit(values, rules):
    """Return the least p tie inset that keeps pSD.b across abutted taps."""
    return rules["pSD_c1"] + rules["pSD_b"] / 2


def tap_distance_limit(values, rules):
    """Return the largest tap distance that keeps LU.a and LU.b."""
    tap_width = values["tap"]["width_sites"] * values["site"]["width"]
    return min(rules["LU_a"], rules["LU_b"]) - tap_width


def lowest_lane_limit(values, rules):
    """Return the lowest first lane that keeps M1.b from VSS."""
    return values["rails"]["width"] / 2 + rules["M1_b"] + rules["M1_a"] / 2


def lowest_lane_pitch_limit(values, rules):
    """Return the highest first lane that keeps M1.a plus M1.b to the second."""
    return values["lanes"]["y"][1] - rules["M1_a"] - rules["M1_b"]


def highest_lane_limit(values, rules):
    """Return the highest last lane that keeps M1.b from VDD."""
    height = values["row"]["height"]
    return height - values["rails"]["width"] / 2 - rules["M1_a"] / 2 - rules["M1_b"]


def metal2_row_pitch_limit(values, rules):
    """Return the lowest second Metal2 row that keeps Mn.a plus Mn.b to the first."""
    return values["lanes"]["metal2_rows"][0] + rules["Mn_a"] + rules["Mn_b"]


def lowest_metal2_row_limit(values, rules):
    """Return the lowest first Metal2 row that keeps Mn.b/2 inside the cell."""
    return rules["Mn_a"] / 2 + rules["Mn_b"] / 2


# value, its limit, the side on which it breaks the rule (+1 above the
# limit, -1 below) and a piece of the expected problem
LIMITS = [
    pytest.param("rails", "width", None, rails_width_limit, +1,
                 "nMOS contact strap is closer than M1.b to the VSS rail", id="rails-width"),
    pytest.param("nmos", "band_bottom", None, nmos_bottom_limit, -1,
                 "nMOS contact strap is closer than M1.b to the VSS rail", id="nmos-band-bottom"),
    pytest.param("nwell", "bottom", None, nwell_low_limit, -1,
                 "NWell is closer than NW.d to the nMOS band", id="nwell-bottom-nw-d"),
    pytest.param("nwell", "bottom", None, nwell_high_limit, +1,
                 "NWell encloses the pMOS band by less than NW.c", id="nwell-bottom-nw-c"),
    pytest.param("pmos", "band_top", None, pmos_top_limit, +1,
                 "pSD band does not reach pSD.i above the pMOS gates", id="pmos-band-top"),
    pytest.param("tap", "ptie_inset", None, ptie_inset_limit, -1,
                 "p tie pSD of two abutted taps is closer than pSD.b", id="tap-ptie-inset"),
    pytest.param("tap", "distance", None, tap_distance_limit, +1,
                 "tap distance plus tap width exceeds LU.a or LU.b", id="tap-distance"),
    pytest.param("lanes", "y", 0, lowest_lane_limit, -1,
                 "lowest lane is closer than M1.b to VSS", id="lowest-lane-rail"),
    pytest.param("lanes", "y", 0, lowest_lane_pitch_limit, +1,
                 "are closer than M1.a plus M1.b", id="lowest-lane-pitch"),
    pytest.param("lanes", "y", -1, highest_lane_limit, +1,
                 "highest lane is closer than M1.b to VDD", id="highest-lane-rail"),
    pytest.param("lanes", "metal2_rows", 1, metal2_row_pitch_limit, -1,
                 "are closer than Mn.a plus Mn.b", id="metal2-row-pitch"),
    pytest.param("lanes", "metal2_rows", 0, lowest_metal2_row_limit, -1,
                 "a Metal2 row is closer than Mn.b/2", id="lowest-metal2-row"),
]


def moved(values, section, key, index, value):
    """Return a copy of the template with one value replaced."""
    result = copy.deepcopy(values)
    if index is None:
        result[section][key] = value
    else:
        result[section][key][index] = value
    return result


@pytest.mark.parametrize("name", ["exvalo_inv_1", "exvalo_tap", "nand2"])
def test_cell_width_is_whole_sites(name, layouts, template_values):
    width = nm(layouts[name].width)
    site = nm(template_values["site"]["width"])

    # compare in whole nanometres
    assert width > 0
    assert width % site == 0, f"{name} is {layouts[name].width} um wide, not a whole number of sites"


def test_shipped_template_is_consistent(template_values):
    assert template.consistency(template_values) == []


def test_value_off_grid_is_reported(template_values):
    problems = template.consistency(moved(template_values, "rails", "width", None, 0.443))
    assert "rails.width = 0.443 is off the 0.005 um grid" in problems


@pytest.mark.parametrize("section, key, index, limit, side, problem", LIMITS)
def test_value_past_its_rule_is_reported(template_values, section, key, index, limit, side, problem):
    step = template_values["grid"]["step"]

    # snap the limit; every kit rule used here lies on the grid
    exact = limit(template_values, template_values["rules"])
    inside = round(round(exact / step) * step, 6)
    assert abs(inside - exact) < 1e-9, f"limit {exact} um of {section}.{key} is off the grid"
    past = round(inside + side * step, 6)

    # check the value on the limit
    problems = template.consistency(moved(template_values, section, key, index, inside))
    assert problems == [], f"{section}.{key} = {inside} sits on its limit but gives {problems}"

    # check one grid step past it
    problems = template.consistency(moved(template_values, section, key, index, past))
    assert any(problem in text for text in problems), \
        f"{section}.{key} = {past} gives {problems}, expected a problem with {problem!r}"


def kit_copy(tmp_path, text):
    """Make a kit folder whose rule table holds text."""
    path = tmp_path / "nokit" / template.RULE_TABLE
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return tmp_path / "nokit"


@pytest.mark.parametrize("text, message", [
    ("{not json", "cannot be read"),
    ('{"rules": {}}', "cannot be read"),
    ('{"drc_rules": [1, 2]}', "no drc_rules table"),
    ('{"drc_rules": {"Act_b": "wide"}}', "Act_b in the kit's rule table .* is not a number"),
    ('{"drc_rules": {"Act_b": 0.21}}', "rule Act_c is not in the kit's rule table"),
])
def test_garbled_rule_table_is_refused(tmp_path, text, message):
    with pytest.raises(template.TemplateError, match=message):
        template.kit_rules(kit_copy(tmp_path, text))


def test_missing_rule_table_is_refused(tmp_path):
    with pytest.raises(template.TemplateError, match="rule table is missing"):
        template.kit_rules(tmp_path / "nokit")
