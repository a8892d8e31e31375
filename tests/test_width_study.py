"""Width study tests"""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("width_compare", ROOT / "studies" / "width" / "compare.py")
compare = importlib.util.module_from_spec(spec)
sys.modules[spec.name] = compare
spec.loader.exec_module(compare)

SLEWS = "0.0966, 0.174, 0.3294"
LOADS = "0.0234, 0.039, 0.0648"


def table(kind, rows):
    """Write one 3 by 3 Liberty table."""
    values = ", \\\n".join(f'"{", ".join(str(v) for v in row)}"' for row in rows)
    return (f"        {kind} (t_3x3) {{\n          index_1 (\"{SLEWS}\");\n          index_2 (\"{LOADS}\");\n"
            f"          values ({values});\n        }}\n")


def liberty(tmp_path, first, second, energy=True):
    """Write a cell of two arcs whose nominal entries are first and second, every other entry 9."""
    def grid(value):
        return [[9, 9, 9], [9, value, 9], [9, 9, 9]]
    text = "library (l) {\n  cell (c) {\n    pin (X) {\n"
    for related, value in (("A", first), ("B", second)):
        text += f"      timing () {{\n        related_pin : \"{related}\";\n"
        text += table("cell_rise", grid(value)) + table("cell_fall", grid(value / 2)) + "      }\n"
        if energy:
            text += f"      internal_power () {{\n        related_pin : \"{related}\";\n"
            text += table("rise_power", grid(value / 100)) + table("fall_power", grid(value / 50)) + "      }\n"
    text += "    }\n  }\n}\n"
    path = tmp_path / "c.lib"
    path.write_text(text)
    return path


@pytest.mark.parametrize("first, second", [(0.3, 0.2), (0.2, 0.3)])
def test_worst_delay_is_the_larger_nominal_entry_in_either_order(tmp_path, first, second):
    delay, mean, largest = compare.figures(liberty(tmp_path, first, second))
    assert delay == pytest.approx(0.3)

    # hand: energies 0.003, 0.006, 0.002 and 0.004 pJ at the nominal point
    assert mean == pytest.approx((0.003 + 0.006 + 0.002 + 0.004) / 4)
    assert largest == pytest.approx(0.006)


def test_a_point_off_the_grid_is_refused(tmp_path):
    path = liberty(tmp_path, 0.3, 0.2)
    with pytest.raises(compare.StudyError, match="not on its index_2"):
        compare.at_point(compare.tables(path)[0], 0.174, 0.05)


def test_a_table_without_values_is_refused(tmp_path):
    path = liberty(tmp_path, 0.3, 0.2)
    path.write_text(path.read_text().replace("values (", "numbers (", 1))
    with pytest.raises(compare.StudyError, match="no index_1, index_2 or values"):
        compare.tables(path)


def test_missing_files_and_tables_are_refused(tmp_path):
    with pytest.raises(compare.StudyError, match="Liberty file missing"):
        compare.tables(tmp_path / "none.lib")
    with pytest.raises(compare.StudyError, match="no internal power table"):
        compare.figures(liberty(tmp_path, 0.3, 0.2, energy=False))
    with pytest.raises(compare.StudyError, match="LEF missing"):
        compare.lef_area(tmp_path / "none.lef", "c")


def test_lef_area_is_width_by_height(tmp_path):
    lef = tmp_path / "c.lef"
    lef.write_text("MACRO c\n  CLASS CORE ;\n  SIZE 3.84 BY 3.36 ;\nEND c\n")
    assert compare.lef_area(lef, "c") == pytest.approx(3.84 * 3.36)
