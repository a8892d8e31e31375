"""Cell template and kit rules"""

import json
import os
import tomllib
from pathlib import Path

TEMPLATE_PATH = Path(__file__).with_name("template.toml")
RULE_TABLE = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

# The kit's rule table has no entry for the Metal2 endcap over Via1. The
# value is the kit's layout rules document, section Metal(n), rule Mn.c1.
RULES_NOT_IN_TABLE = {"Mn_c1": 0.05}

# rules that the generator and the consistency test use
RULES_USED = [
    "Act_b", "Act_c", "Gat_a", "Gat_b", "Gat_c", "Gat_d", "Cnt_a", "Cnt_b",
    "Cnt_c", "Cnt_d", "Cnt_e", "Cnt_f", "M1_a", "M1_b", "M1_c1", "M1_d",
    "M1_e", "M1_e_w", "M1_e_cr", "V1_a", "V1_b", "V1_c", "V1_c1", "Mn_a",
    "Mn_b", "Mn_c", "Mn_c1", "Mn_d", "NW_c", "NW_d", "NW_e", "NW_f", "pSD_a",
    "pSD_b", "pSD_c", "pSD_c1", "pSD_d", "pSD_d1", "pSD_i", "LU_a", "LU_b",
]


class TemplateError(Exception):
    """A template value breaks a rule or another template value."""


def kit_rules(pdk_root=None):
    """Read the rules that the layout uses from the kit's rule table."""

    # find the table
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise TemplateError("PDK_ROOT is not set; the kit's rule table cannot be read")
    path = Path(root) / RULE_TABLE
    if not path.is_file():
        raise TemplateError(f"the kit's rule table is missing: {path}")

    # read the table, refusing one that is not the kit's JSON form
    try:
        table = json.loads(path.read_text())["drc_rules"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise TemplateError(f"the kit's rule table cannot be read: {path}: {error}") from None
    if not isinstance(table, dict):
        raise TemplateError(f"the kit's rule table has no drc_rules table: {path}")

    # pick the rules used
    rules = {}
    for name in RULES_USED:
        if name in table:
            try:
                rules[name] = float(table[name])
            except (TypeError, ValueError):
                raise TemplateError(f"rule {name} in the kit's rule table {path} is not a number: "
                                    f"{table[name]!r}") from None
        elif name in RULES_NOT_IN_TABLE:
            rules[name] = RULES_NOT_IN_TABLE[name]
        else:
            raise TemplateError(f"rule {name} is not in the kit's rule table {path}")
    return rules


def load(path=None, pdk_root=None, check=True):
    """Load the template, attach the kit rules and check their consistency."""

    # read the values
    path = Path(path) if path else TEMPLATE_PATH
    if not path.is_file():
        raise TemplateError(f"template file missing: {path}")
    with path.open("rb") as handle:
        values = tomllib.load(handle)
    values["rules"] = kit_rules(pdk_root)

    # check them
    if check:
        problems = consistency(values)
        if problems:
            raise TemplateError("template breaks its rules:\n  " + "\n  ".join(problems))
    return values


def on_grid(value, step):
    """Tell whether a length lies on the manufacturing grid."""
    return abs(value / step - round(value / step)) < 1e-6


def consistency(t):
    """List every template value that breaks a kit rule or another value."""
    r = t["rules"]
    problems = []

    def need(condition, text):
        if not condition:
            problems.append(text)

    # grid
    step = t["grid"]["step"]
    height = t["row"]["height"]
    site = t["site"]["width"]
    for section, items in t.items():
        if section in ("rules", "grid") or not isinstance(items, dict):
            continue
        for key, value in items.items():
            values = value if isinstance(value, list) else [value]
            for item in values:
                if isinstance(item, float):
                    need(on_grid(item, step), f"{section}.{key} = {item} is off the {step} um grid")

    # row and tracks
    need(abs(t["row"]["tracks"] * t["row"]["track_pitch"] - height) < 1e-6,
         "row height is not the Metal1 track count times the track pitch")
    need(abs(t["metal2"]["x_pitch"] - site) < 1e-6, "Metal2 x pitch differs from the site width")

    # rails and contacts of the nMOS band (M1.b from the strap to the VSS rail)
    rail_half = t["rails"]["width"] / 2
    nmos, pmos = t["nmos"], t["pmos"]
    need(nmos["band_bottom"] + r["Cnt_c"] - rail_half >= r["M1_b"] - 1e-9,
         "nMOS contact strap is closer than M1.b to the VSS rail")
    need(height - rail_half - (pmos["band_top"] - r["Cnt_c"]) >= r["M1_b"] - 1e-9,
         "pMOS contact strap is closer than M1.b to the VDD rail")

    # bands hold one contact
    for name, band in (("nMOS", nmos), ("pMOS", pmos)):
        need(band["band_top"] - band["band_bottom"] >= r["Cnt_a"] + 2 * r["Cnt_c"] - 1e-9,
             f"{name} band is too narrow for one contact (Cnt.a, Cnt.c)")

    # gate endcaps clear the neighbouring rows (Gat.b across the shared rail)
    need(2 * (nmos["band_bottom"] - r["Gat_c"]) >= r["Gat_b"] - 1e-9,
         "nMOS gate endcaps of two rows sharing VSS are closer than Gat.b")

    # gap holds a gate contact (Cnt.e) and the NWell edge (NW.c, NW.d)
    gate_y = t["gate_contact"]["y"]
    half_contact = r["Cnt_a"] / 2
    need(gate_y - half_contact - nmos["band_top"] >= r["Cnt_e"] - 1e-9,
         "gate contact is closer than Cnt.e to the nMOS band")
    need(pmos["band_bottom"] - gate_y - half_contact >= r["Cnt_e"] - 1e-9,
         "gate contact is closer than Cnt.e to the pMOS band")
    well = t["nwell"]
    need(well["bottom"] - nmos["band_top"] >= r["NW_d"] - 1e-9,
         "NWell is closer than NW.d to the nMOS band")
    need(pmos["band_bottom"] - well["bottom"] >= r["NW_c"] - 1e-9,
         "NWell encloses the pMOS band by less than NW.c")
    need(well["side"] + t["edge"]["diffusion"] >= r["NW_c"] - 1e-9,
         "NWell side overhang encloses the pMOS diffusion by less than NW.c")

    # pSD band covers Magic's own pSD and clears the nMOS band
    band = t["psd_band"]
    need(band["bottom"] <= pmos["band_bottom"] - r["pSD_i"] + 1e-9,
         "pSD band does not reach pSD.i below the pMOS gates")
    need(band["top"] >= pmos["band_top"] + r["pSD_i"] - 1e-9,
         "pSD band does not reach pSD.i above the pMOS gates")
    need(band["bottom"] - nmos["band_top"] >= r["pSD_d"] - 1e-9,
         "pSD band is closer than pSD.d to the nMOS band")
    need(band["top"] - band["bottom"] >= r["pSD_a"] - 1e-9, "pSD band is narrower than pSD.a")

    # edges keep abutted cells apart
    edge = t["edge"]
    need(2 * edge["diffusion"] >= r["Act_b"] - 1e-9, "diffusion edge margin is under half of Act.b")
    need(2 * edge["poly"] >= r["Gat_b"] - 1e-9, "poly edge margin is under half of Gat.b")
    need(2 * edge["metal1"] >= r["M1_b"] - 1e-9, "Metal1 edge margin is under half of M1.b")

    # router lanes keep Metal1 width and space; the router itself keeps long
    # horizontal runs M1.e away from the rails
    lanes = t["lanes"]["y"]
    pitch = r["M1_a"] + r["M1_b"]
    for low, high in zip(lanes, lanes[1:]):
        need(high - low >= pitch - 1e-9, f"lanes {low} and {high} are closer than M1.a plus M1.b")
    need(lanes[0] - r["M1_a"] / 2 - rail_half >= r["M1_b"] - 1e-9, "lowest lane is closer than M1.b to VSS")
    need(height - rail_half - lanes[-1] - r["M1_a"] / 2 >= r["M1_b"] - 1e-9,
         "highest lane is closer than M1.b to VDD")

    # horizontal Metal2 rows keep Metal2 width and space, inside the cell
    rows = t["lanes"]["metal2_rows"]
    metal2_pitch = r["Mn_a"] + r["Mn_b"]
    for low, high in zip(rows, rows[1:]):
        need(high - low >= metal2_pitch - 1e-9, f"Metal2 rows {low} and {high} are closer than Mn.a plus Mn.b")
    need(bool(rows) and rows[0] - r["Mn_a"] / 2 >= r["Mn_b"] / 2 - 1e-9 and
         height - rows[-1] - r["Mn_a"] / 2 >= r["Mn_b"] / 2 - 1e-9,
         "a Metal2 row is closer than Mn.b/2 to the cell's top or bottom edge")

    # tap ties
    tap = t["tap"]
    need(tap["ntie_top"] + r["NW_e"] <= well["top"] + 1e-9, "NWell encloses the n tie by less than NW.e")
    need(tap["ntie_bottom"] - pmos["band_top"] >= r["Act_b"] - 1e-9, "n tie is closer than Act.b to the pMOS band")
    need(tap["ntie_bottom"] - band["top"] >= r["pSD_d1"] - 1e-9, "n tie is closer than pSD.d1 to the pSD band")
    need(tap["ntie_top"] - tap["ntie_bottom"] >= r["Cnt_a"] + 2 * r["Cnt_c"] - 1e-9, "n tie cannot hold a contact")
    need(pmos["band_top"] + r["Gat_c"] + r["Gat_d"] <= tap["ntie_bottom"] + 1e-9,
         "pMOS gate endcap is closer than Gat.d to the n tie")
    need(tap["ptie_top"] - tap["ptie_bottom"] >= r["Cnt_a"] + 2 * r["Cnt_c"] - 1e-9, "p tie cannot hold a contact")
    need(well["bottom"] - tap["ptie_top"] >= r["NW_f"] - 1e-9, "p tie is closer than NW.f to the NWell")
    tap_width = tap["width_sites"] * site
    inset = tap["ptie_inset"]
    need(tap_width - 2 * inset >= r["Cnt_a"] + 2 * r["Cnt_c"] - 1e-9,
         "p tie inside the tap's inset cannot hold a contact")
    need(inset + edge["diffusion"] - r["pSD_c1"] >= r["pSD_d"] - 1e-9,
         "p tie's pSD is closer than pSD.d to a neighbour's nMOS diffusion")
    need(2 * (inset - r["pSD_c1"]) >= r["pSD_b"] - 1e-9,
         "p tie pSD of two abutted taps is closer than pSD.b")

    # tap distance: the worst device sits about one distance plus the tap width from a tie
    need(tap["distance"] + tap_width <= min(r["LU_a"], r["LU_b"]) + 1e-9,
         "tap distance plus tap width exceeds LU.a or LU.b")
    return problems


def widest_finger(t, kind):
    """Return the widest finger that a diffusion band holds."""
    band = t["nmos" if kind == "n" else "pmos"]
    return round(band["band_top"] - band["band_bottom"], 6)
