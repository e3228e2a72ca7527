# Liberty reader

import re
from pathlib import Path

import pytest

from ulring import liberty

from cases import synthetic

CASES = Path(__file__).resolve().parent / "cases"
ROOT = CASES.parent.parent


@pytest.fixture(scope="module")
def text():
    return synthetic.library("tt", ("ul12_inv_1", "ul12_nand2_1"))


def timing(library, cell, pin, related):
    cell_group = next(group for group in library.find("cell") if group.arguments == [cell])
    pin_group = next(group for group in cell_group.find("pin") if group.arguments == [pin])
    return next(group for group in pin_group.find("timing") if group.attributes["related_pin"] == related)


def test_table_round_trip(text):
    library = liberty.read(text)
    table = timing(library, "ul12_nand2_1", "Y", "B").find("cell_fall")[0]
    values = table.value("values")
    print(f"  cell_fall of B to Y: {len(values)} rows, middle row {values[2]}")
    expected = [[value * 1e9 for value in row] for row in synthetic.grid(2500)]
    assert values == [pytest.approx(row, rel=1e-6) for row in expected]
    assert table.arguments == ["ul12_nand2_1_delay"]
    assert table.axes == [synthetic.SLEWS_NS, synthetic.LOADS_FF]
    assert table.variables == ["input_net_transition", "total_output_net_capacitance"]


def test_attributes(text):
    library = liberty.read(text)
    arc = timing(library, "ul12_nand2_1", "Y", "A")
    print(f"  {library.arguments[0]}: {sorted(group.arguments[0] for group in library.find('cell'))}")
    assert library.arguments == ["ul12__tt_025C_0v50"]
    assert library.attributes["time_unit"] == "1ns"
    assert library.complex["capacitive_load_unit"] == [["1", "ff"]]
    assert len(library.complex["voltage_map"]) == 4
    assert arc.attributes["timing_sense"] == "negative_unate"
    assert "when" not in arc.attributes


def test_garbled_file_fails():
    with pytest.raises(liberty.LibertyError, match="line 11") as error:
        liberty.read(CASES / "garbled.lib")
    print(f"  {error.value}")


def test_truncated_file_fails(text):
    cut = text[:text.index("cell (ul12_nand2_1)") + 300]
    with pytest.raises(liberty.LibertyError, match="ends inside") as error:
        liberty.read(cut)
    print(f"  {error.value}")


def test_extra_brace_fails(text):
    with pytest.raises(liberty.LibertyError, match="closing brace") as error:
        liberty.read(text + "}\n")
    print(f"  {error.value}")


def test_short_table_fails(text):
    with pytest.raises(liberty.LibertyError, match=r"rows of \[2, 3, 3, 3, 3\]") as error:
        liberty.read(text.replace('"1100, 1101, 1102"', '"1100, 1101"', 1))
    print(f"  {error.value}")


def test_missing_file_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="no such Liberty file") as error:
        liberty.read(tmp_path / "absent.lib")
    print(f"  {error.value}")


# Cell areas from the LEF

def test_areas_of_two_macros():
    found = liberty.areas(CASES / "two_macros.lef")
    print(f"  {found}")
    assert found == {"wide_case": pytest.approx(2.3 * 4.08, rel=1e-9, abs=0),
                     "narrow_case": pytest.approx(0.46 * 2.72, rel=1e-9, abs=0)}


def test_areas_agree_with_the_readme():
    """The committed LEF gives the areas of the README's cell table, to its two decimals."""
    found = liberty.areas()
    rows = re.findall(r"^\| (ul12_[^|]*?) \|[^|]*\|[^|]*\|[^|]*\| ([\d., ]+) \|$", (ROOT / "README.md").read_text(), re.M)
    table = {}
    for names, values in rows:
        table.update(zip(names.split(", "), (float(value) for value in values.split(", ")), strict=True))
    print(f"  README: {table}")
    print(f"  LEF: {found}")
    assert table["ul12_inv_1"] == 5.63 and round(found["ul12_inv_1"], 2) == 5.63
    assert sorted(table) == sorted(found)
    for name, area in table.items():
        assert round(found[name], 2) == area, name


def test_macro_without_size_fails(tmp_path):
    text = (CASES / "two_macros.lef").read_text()
    assert "  SIZE 0.460 BY 2.720 ;\n" in text
    path = tmp_path / "no_size.lef"
    path.write_text(text.replace("  SIZE 0.460 BY 2.720 ;\n", ""))
    with pytest.raises(liberty.LibertyError, match="macro narrow_case has no SIZE") as error:
        liberty.areas(path)
    print(f"  {error.value}")
