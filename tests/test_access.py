"""Pin access from Metal2 tracks"""

import glob

import pytest

from exvalo.layout import access

from conftest import ROOT

# one pin of 0.29 um by 0.21 um on the track at x = 0.72, as a Via1 landing needs
LEF = """MACRO probe
  SIZE 1.44 BY 3.36 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT {x1} 1.275 {x2} 1.485 ;
    END
  END A
  OBS
    LAYER Metal2 ;
      RECT {obs} ;
  END
END probe
"""

# obstructions far from the track
FAR = "0 0 0.1 0.1"


def macro_text(x1=0.575, x2=0.865, obs=FAR):
    return LEF.format(x1=x1, x2=x2, obs=obs)


def test_pin_that_holds_a_landing_is_reachable(template_values):
    found = access.pin_access(access.read_macro(macro_text()), template_values)
    assert found["A"] == (0.72, 1.38)


@pytest.mark.parametrize("x1, x2", [(0.58, 0.865), (0.575, 0.86)])
def test_pin_one_step_too_narrow_is_not_reachable(x1, x2, template_values):
    found = access.pin_access(access.read_macro(macro_text(x1, x2)), template_values)
    assert found["A"] is None


@pytest.mark.parametrize("gap, reachable", [(0.21, True), (0.205, False)])
def test_metal2_beside_the_track_blocks_just_under_spacing(gap, reachable, template_values):
    """Run a Metal2 obstruction along the track's right side, at Mn.b and one step closer."""
    edge = round(0.72 + template_values["rules"]["Mn_a"] / 2 + gap, 3)
    text = macro_text(obs=f"{edge} 0 {round(edge + 0.2, 3)} 3.36")
    found = access.pin_access(access.read_macro(text), template_values)
    assert (found["A"] is not None) is reachable


def test_metal2_across_the_track_on_one_side_leaves_the_other_way(template_values):
    text = macro_text(obs="0 2.0 1.44 2.2")
    found = access.pin_access(access.read_macro(text), template_values)
    assert found["A"] == (0.72, 1.38)


def test_metal2_across_the_track_on_both_sides_blocks(template_values):
    text = macro_text(obs="0 2.0 1.44 2.2").replace(
        "  END\nEND probe", "      RECT 0 0.4 1.44 0.6 ;\n  END\nEND probe")
    found = access.pin_access(access.read_macro(text), template_values)
    assert found["A"] is None


def test_garbled_rectangle_fails():
    with pytest.raises(access.AccessError, match="cannot read"):
        access.read_macro(macro_text().replace("RECT 0.575 1.275 0.865 1.485 ;", "RECT 0.575 1.275 0.865 ;"))


def test_missing_size_fails():
    with pytest.raises(access.AccessError, match="no SIZE"):
        access.read_macro(macro_text().replace("  SIZE 1.44 BY 3.36 ;\n", ""))


def test_pin_without_metal1_fails():
    with pytest.raises(access.AccessError, match="no Metal1"):
        access.read_macro(macro_text().replace("LAYER Metal1", "LAYER Metal3"))


def test_empty_text_fails():
    with pytest.raises(access.AccessError, match="0 macros"):
        access.read_macro("")


# committed cell abstracts, the site file aside
MACROS = sorted(path for path in glob.glob(str(ROOT / "lef" / "exvalo_*.lef")) if not path.endswith("exvalo_site.lef"))


def listed_misses():
    """Return the (cell, pin) pairs that signoff/pending lists as unreachable."""
    misses = set()
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        key = line.split(maxsplit=1)[0] if line.strip() else ""
        parts = key.split(":")
        if len(parts) == 4 and parts[:2] == ["release1", "pin_access"]:
            misses.add((parts[2], parts[3]))
    return misses


@pytest.mark.parametrize("path", MACROS)
def test_every_committed_pin_is_reachable(path, template_values):
    """Every pin is reachable, except those listed as misses, which must still miss."""
    print(f"checking pin access of {path}", flush=True)
    macro = access.read_macro(open(path).read(), path)
    found = access.pin_access(macro, template_values)
    listed = {pin for cell, pin in listed_misses() if cell == macro["name"]}
    missing = sorted(name for name, via in found.items() if via is None)
    assert set(missing) - listed == set(), f"{path}: no Metal2 track reaches {', '.join(missing)}"
    assert listed - set(missing) == set(), f"{path}: pins now reachable, remove their rows: {sorted(listed)}"
