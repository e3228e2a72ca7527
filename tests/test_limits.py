# max_transition and max_capacitance against the library's own pins

from pathlib import Path

import pytest

from ulring import liberty, limits

from cases import synthetic

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = sorted((ROOT / "lib").glob("ul12__*.lib"))

# Largest input capacitance and slowest transition at the top load, in fF and ns
LARGEST = 30.0
SLOWEST = 5000.0
NAMES = ("ul12_inv_1", "ul12_nand2_1")


def library(top_load=LARGEST + 10, top_slew=SLOWEST, caps=(LARGEST, 2.0), slowest=(SLOWEST, 100.0),
            drop_transition=False):
    """Two cells whose grids end at TOP_LOAD and TOP_SLEW; the first input of each
    cell has the capacitance given for it, and each cell's first rise
    transition at the top load reaches the figure given for it."""
    cells = synthetic.tables(NAMES)
    for number, name in enumerate(NAMES):
        entry = cells[name]
        entry["loads"] = [1e-15, 5e-15, top_load * 1e-15]
        entry["slews"] = [1e-9, 10e-9, 100e-9, 1000e-9, top_slew * 1e-9]
        first = entry["inputs"][0]
        entry["capacitance"][first] = {"rise": 1e-15, "fall": caps[number] * 1e-15}
        for item in entry["arcs"]:
            for edge in ("rise", "fall"):
                item[edge]["slew"] = [[10e-9] * 3 for _ in range(5)]
        entry["arcs"][0]["rise"]["slew"][4][2] = slowest[number] * 1e-9
    text = liberty.library_text(synthetic.CORNERS["tt"], cells, {name: 1.0 for name in synthetic.CELLS})
    if drop_transition:
        text = text.replace(f"max_transition : {top_slew:g};", "", 1)
    return text


def test_limits_at_their_edges_pass():
    problems, largest, slowest = limits.check(library())
    print(f"limits: largest input {largest * 1e15:g} fF, slowest transition {slowest * 1e9:g} ns, problems {problems}")
    assert problems == []
    assert largest == pytest.approx(LARGEST * 1e-15, rel=1e-9, abs=0)
    assert slowest == pytest.approx(SLOWEST * 1e-9, rel=1e-9, abs=0)


def test_load_just_short_of_the_largest_input_fails():
    problems, _, _ = limits.check(library(top_load=LARGEST + 10 - 0.01))
    print(f"limits: {len(problems)} problems, such as {problems[0]}")
    assert problems and all("max_capacitance" in line and "below the largest input" in line for line in problems)
    assert len(problems) == 2


def test_slew_just_short_of_the_slowest_transition_fails():
    problems, _, _ = limits.check(library(top_slew=SLOWEST - 0.01, slowest=(SLOWEST - 0.01, SLOWEST)))
    print(f"limits: {len(problems)} problems, such as {problems[0]}")
    assert problems and all("max_transition" in line and "below the slowest" in line for line in problems)
    assert len(problems) == 3


@pytest.mark.parametrize("caps", [(LARGEST, 2.0), (2.0, LARGEST)])
def test_largest_input_in_either_cell(caps):
    _, largest, _ = limits.check(library(caps=caps))
    print(f"limits: capacitances {caps} fF give {largest * 1e15:g} fF")
    assert largest == pytest.approx(LARGEST * 1e-15, rel=1e-9, abs=0)


@pytest.mark.parametrize("slowest", [(SLOWEST, 100.0), (100.0, SLOWEST)])
def test_slowest_transition_in_either_cell(slowest):
    _, _, found = limits.check(library(slowest=slowest))
    print(f"limits: transitions {slowest} ns give {found * 1e9:g} ns")
    assert found == pytest.approx(SLOWEST * 1e-9, rel=1e-9, abs=0)


def test_missing_max_transition_fails():
    problems, _, _ = limits.check(library(drop_transition=True))
    print(f"limits: {problems}")
    assert problems == ["ul12_inv_1/A has no max_transition"]


def test_limit_off_the_grid_fails():
    text = library().replace(f"max_capacitance : {LARGEST + 10:g};", f"max_capacitance : {LARGEST + 20:g};", 1)
    problems, _, _ = limits.check(text)
    print(f"limits: {problems}")
    assert problems == [f"ul12_inv_1/Y max_capacitance {LARGEST + 20:g} fF is not the top of its load grid ({LARGEST + 10:g} fF)"]


def test_garbled_or_missing_file_fails(tmp_path):
    with pytest.raises(liberty.LibertyError):
        limits.check(library().replace("max_transition : ", "max_transition ", 1))
    with pytest.raises(liberty.LibertyError, match="no such Liberty file"):
        limits.check(tmp_path / "absent.lib")
    text = library().replace("max_capacitance", "max_fanout")
    with pytest.raises(liberty.LibertyError, match="no output transition table reaches"):
        limits.check(text)


def test_library_before_the_repair_fails():
    # Issue 14 fault 2: no max_transition and load grids below the library's own inputs
    text = synthetic.library("tt", NAMES)
    problems, _, _ = limits.check(text)
    print(f"limits: {len(problems)} problems on the synthetic library without limits")
    assert any("max_capacitance 9 fF is below" in line for line in problems)
    assert any("max_transition" in line for line in problems)


@pytest.mark.parametrize("path", COMMITTED, ids=lambda path: path.stem)
def test_committed_libraries(path):
    assert len(COMMITTED) == 2
    problems, largest, slowest = limits.check(path)
    print(f"limits: {path.name}: largest input {largest * 1e15:.4g} fF, "
          f"slowest transition at max_capacitance {slowest * 1e9:.4g} ns")
    for line in problems:
        print(f"  {line}")
    assert problems == []
