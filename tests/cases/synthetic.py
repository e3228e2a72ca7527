# Synthetic characterisation tables

from itertools import product

from ulring import liberty
from ulring.char import CELLS, Corner

# Five slews against three loads, so that a swapped index lands on another value
SLEWS_NS = [1, 2, 4, 8, 16]
LOADS_FF = [1, 3, 9]
CORNERS = {
    "tt": Corner("tt", "tt", 0.5, 25.0, "lib/ul12__tt_025C_0v50.lib"),
    "ss": Corner("ss", "ss", 0.5, -40.0, "lib/ul12__ss_n40C_0v50.lib"),
}
# Delays and slews of ss against those of tt
SLOWER = 100
SLOWER_SLEWS = 10


def grid(base, scale=1):
    """A table in seconds holding base + 10 * slew index + load index, in ns times scale."""
    return [[(base + 10 * row + column) * scale * 1e-9 for column in range(len(LOADS_FF))]
            for row in range(len(SLEWS_NS))]


def arcs(cell, scale):
    """Arcs as ulring.char.tables gives them; the n-th arc's rise delays start at 1000 n + 100
    and its fall delays at 1000 n + 500."""
    found = []
    for output in cell.outputs:
        for pin in cell.inputs:
            others = [name for name in cell.inputs if name != pin]
            senses = {}
            for levels in product((0, 1), repeat=len(others)):
                side = dict(zip(others, levels))
                low = cell.evaluate({**side, pin: 0})[output]
                high = cell.evaluate({**side, pin: 1})[output]
                if low != high:
                    senses.setdefault("positive_unate" if high else "negative_unate", []).append(side)
            switching = sum(len(sides) for sides in senses.values())
            for sense, sides in senses.items():
                base = 1000 * (len(found) + 1)
                arc = {"pin": pin, "output": output, "sense": sense, "sides": sides, "whole": len(sides) == switching}
                for edge, offset in (("rise", 100), ("fall", 500)):
                    arc[edge] = {"delay": grid(base + offset, scale), "slew": grid(base + offset + 50, scale),
                                 "energy": [[1e-15] * len(LOADS_FF) for _ in SLEWS_NS]}
                found.append(arc)
    return found


def tables(names, scale=1, slew_scale=1):
    cells = {}
    for name in names:
        cell = CELLS[name]
        cells[name] = {
            "inputs": list(cell.inputs), "outputs": dict(cell.outputs),
            "slews": [value * slew_scale * 1e-9 for value in SLEWS_NS], "loads": [value * 1e-15 for value in LOADS_FF],
            "leakage": [{"state": state, "power": 1e-12} for state in cell.states()],
            "capacitance": {pin: {"rise": 1e-15, "fall": 1.2e-15} for pin in cell.inputs},
            "arcs": arcs(cell, scale), "hidden": []}
    return cells


def library(corner, names=tuple(CELLS)):
    """Liberty text of the given cells at tt or ss."""
    cells = tables(names, SLOWER, SLOWER_SLEWS) if corner == "ss" else tables(names)
    return liberty.library_text(CORNERS[corner], cells, {name: 1.0 for name in CELLS})
