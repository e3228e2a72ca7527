# Liberty figures against a deck of their own

import json
from pathlib import Path

import pytest

from ulring import arc, liberty

ROOT = Path(__file__).resolve().parent.parent
LIB = ROOT / "lib" / "ul12__tt_025C_0v50.lib"
LIBS = {"tt": "ul12__tt_025C_0v50.lib", "ss": "ul12__ss_n40C_0v50.lib"}
NETLIST = ROOT / "build" / "extracted" / "ul12_inv_1.spice"

# Middle of the tt grid of ul12_inv_1
SLEW_INDEX = 2
LOAD_INDEX = 2


def _timing(library, cell_name, pin_name, related):
    cell = next(group for group in library.find("cell") if group.arguments[0] == cell_name)
    pin = next(group for group in cell.find("pin") if group.arguments[0] == pin_name)
    timing = [group for group in pin.find("timing") if group.attributes.get("related_pin") == related]
    power = [group for group in pin.find("internal_power") if group.attributes.get("related_pin") == related]
    assert len(timing) == 1 and len(power) == 1
    return timing[0], power[0]


def _entry(group, name):
    table = group.find(name)[0]
    return (table.value("values")[SLEW_INDEX][LOAD_INDEX],
            table.axes[0][SLEW_INDEX] * 1e-9, table.axes[1][LOAD_INDEX] * 1e-15)


@pytest.fixture(scope="module")
def inverter():
    if not LIB.is_file() or not NETLIST.is_file():
        pytest.fail(f"{LIB} and {NETLIST} must exist; run make char first")
    return _timing(liberty.read(LIB), "ul12_inv_1", "Y", "A")


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_inverter_against_own_deck(inverter, edge):
    timing, power = inverter
    delay, slew, load = _entry(timing, f"cell_{edge}")
    transition, _, _ = _entry(timing, f"{edge}_transition")
    energy, _, _ = _entry(power, f"{edge}_power")

    # Drive the opposite input edge into one inverter alone
    print(f"check: ul12_inv_1 Y {edge} at {slew * 1e9:g} ns and {load * 1e15:g} fF against a deck of its own")
    result = arc.measure("ul12_inv_1", "A", {}, "fall" if edge == "rise" else "rise", slew, load, "tt",
                         window=16e-6, max_step=0.2e-6)
    assert result["edge"] == edge and result["settled"]
    print(f"check: delay {delay:.4g} ns in Liberty, {result['delay'] * 1e9:.4g} ns alone; "
          f"transition {transition:.4g} against {result['slew'] * 1e9:.4g} ns; "
          f"energy {energy:.4g} against {result['energy'] * 1e15:.4g} fJ")
    assert result["delay"] * 1e9 == pytest.approx(delay, rel=0.03)
    assert result["slew"] * 1e9 == pytest.approx(transition, rel=0.03)
    assert result["energy"] * 1e15 == pytest.approx(energy, rel=0.15)


# Top rows of every table, which the sign-off's arcs check never samples

TOP_CASES = [(corner, cell, output) for corner in ("tt", "ss")
             for cell, output in (("ul12_inv_1", "Y"), ("ul12_buf_2", "X"), ("ul12_nand2_1", "Y"),
                                  ("ul12_muxfa_1", "SUM"), ("ul12_muxfa_1", "COUT"))]

# Entries whose re-simulation by the arcs check is too coarse (signoff/pending): corner, cell, pin, output edge, load index
TOOL_CASES = [("ss", "ul12_buf_2", "A", "rise", 0), ("ss", "ul12_buf_2", "A", "fall", 0),
              ("ss", "ul12_nand2_1", "B", "fall", 1)]


def _tables(corner):
    path = ROOT / "build" / "char" / corner / "tables.json"
    if not path.is_file():
        pytest.fail(f"{path} must exist; run make char first")
    return json.loads(path.read_text())


def _against_own_deck(corner, cell, item, edge, column):
    """One entry of the top slew row in Liberty against ulring.arc, within 5 %."""
    entry = _tables(corner)[cell]
    slew, load = entry["slews"][-1], entry["loads"][column]
    side = item[edge]["side"][-1][column]
    window = item[edge]["window"][-1][column]
    in_edge = edge if item["sense"] == "positive_unate" else ("fall" if edge == "rise" else "rise")
    output = item["output"]

    # Read the same entry of the committed Liberty file
    library = liberty.read(ROOT / "lib" / LIBS[corner])
    cell_group = next(group for group in library.find("cell") if group.arguments[0] == cell)
    pin = next(group for group in cell_group.find("pin") if group.arguments[0] == output)
    timing = [group for group in pin.find("timing") if group.attributes.get("related_pin") == item["pin"]
              and group.attributes.get("timing_sense") == item["sense"]]
    assert len(timing) == 1
    delay = timing[0].find(f"cell_{edge}")[0].value("values")[-1][column] * 1e-9
    transition = timing[0].find(f"{edge}_transition")[0].value("values")[-1][column] * 1e-9

    print(f"check: {cell} {item['pin']} {in_edge} -> {output} {edge} at {corner}, {slew * 1e9:g} ns and "
          f"{load * 1e15:g} fF, side {side}, window {window * 1e9:g} ns")
    result = arc.measure(cell, item["pin"], side, in_edge, slew, load, corner, window, output=output)
    print(f"check: delay {delay * 1e9:.5g} ns in Liberty, {result['delay'] * 1e9:.5g} ns alone; "
          f"transition {transition * 1e9:.5g} against {result['slew'] * 1e9:.5g} ns")
    assert result["edge"] == edge and result["settled"]
    assert result["delay"] == pytest.approx(delay, rel=0.05, abs=0)
    assert result["slew"] == pytest.approx(transition, rel=0.05, abs=0)


@pytest.mark.parametrize("corner,cell,output", TOP_CASES, ids=lambda value: str(value))
def test_top_entry_against_own_deck(corner, cell, output):
    # Take the arc and edge with the slowest transition at the top slew and load
    found = [(item[edge]["slew"][-1][-1], item, edge) for item in _tables(corner)[cell]["arcs"]
             if item["output"] == output for edge in ("rise", "fall")]
    if not found:
        pytest.fail(f"{cell} has no arc to {output}")
    _, item, edge = max(found, key=lambda entry: entry[0])
    _against_own_deck(corner, cell, item, edge, -1)


@pytest.mark.parametrize("corner,cell,pin,edge,column", TOOL_CASES, ids=lambda value: str(value))
def test_entry_the_arcs_check_steps_over(corner, cell, pin, edge, column):
    item = next(item for item in _tables(corner)[cell]["arcs"] if item["pin"] == pin and edge in item)
    _against_own_deck(corner, cell, item, edge, column)
