# Pin access from met1

from dataclasses import replace

import pytest

from cases import met1_over_pin
from ulring import access, build, cells, rules
from ulring.geometry import Cell
from ulring.tech import Template

TEMPLATE = Template()
TABLE = rules.load()
LIMITS = access.Limits.from_rules(TABLE)


def two_crossing_cell():
    """Pin A on li1 over track column 0, tracks 5 and 6, in a two-site cell."""
    cell = Cell("access_case", 920, TEMPLATE.height)
    x, y5, y6 = TEMPLATE.track_x(0), TEMPLATE.track_y(5), TEMPLATE.track_y(6)
    half = LIMITS.via // 2
    cell.add("li1", x - half, y5 - half, x + half, y6 + half, "A")
    cell.pin("A", "INPUT")
    return cell


def fence(cell, gap, right=True, above=True):
    """met1 of net Z gap away from the pads of the crossing on track 6, beside and above it."""
    x, y = TEMPLATE.track_x(0), TEMPLATE.track_y(6)
    half, wide = LIMITS.via // 2, LIMITS.via // 2 + LIMITS.enclosure_end
    if right:
        cell.add("met1", x + wide + gap, y - 50, x + wide + gap + 200, y + 50, "Z")
    if above:
        cell.add("met1", x - 50, y + wide + gap, x + 50, y + wide + gap + 200, "Z")
    return cell


def places(cell, net="A"):
    return [(crossing.column, crossing.track) for crossing in access.usable(cell, TEMPLATE, net, LIMITS)]


# Library

@pytest.mark.parametrize("name", list(cells.CELLS))
def test_every_pin_offers_two_crossings(name):
    cell = cells.build(name, TEMPLATE)
    for pin in cell.pins:
        if pin.use == "SIGNAL":
            found = places(cell, pin.name)
            print(f"  {name} {pin.name}: {found}")
            assert len(found) >= access.LEAST
    assert access.check(cell, TEMPLATE, TABLE)


# Limits of m1.2 and ct.2

def test_neighbour_at_the_metal_spacing_is_accepted():
    cell = fence(two_crossing_cell(), LIMITS.metal_space)
    print(f"  met1 {LIMITS.metal_space} nm from both pads: {places(cell)}")
    assert places(cell) == [(0, 5), (0, 6)]
    assert access.check(cell, TEMPLATE, TABLE)


def test_neighbour_just_inside_the_metal_spacing_is_refused():
    cell = fence(two_crossing_cell(), LIMITS.metal_space - 5)
    print(f"  met1 {LIMITS.metal_space - 5} nm from both pads: {places(cell)}")
    assert places(cell) == [(0, 5)]
    with pytest.raises(access.AccessError, match=r"access_case: pin A offers 1 track crossings .*\(0, 5\)\), fewer than 2"):
        access.check(cell, TEMPLATE, TABLE)


@pytest.mark.parametrize("right, above", [(True, False), (False, True)])
def test_one_pad_blocked_leaves_the_other(right, above):
    cell = fence(two_crossing_cell(), LIMITS.metal_space - 5, right, above)
    print(f"  blocked {'beside' if right else 'above'} only: {places(cell)}")
    assert places(cell) == [(0, 5), (0, 6)]


def test_own_met1_does_not_block():
    cell = two_crossing_cell()
    x, y = TEMPLATE.track_x(0), TEMPLATE.track_y(6)
    cell.add("met1", x - 100, y - 100, x + 100, y + 100, "A")
    assert places(cell) == [(0, 5), (0, 6)]


@pytest.mark.parametrize("gap, expected", [(190, [(0, 5), (0, 6)]), (185, [(0, 5)])])
def test_mcon_spacing(gap, expected):
    cell = two_crossing_cell()
    x, y = TEMPLATE.track_x(0), TEMPLATE.track_y(6)
    half = LIMITS.via // 2
    cell.add("mcon", x + half + gap, y - half, x + half + gap + LIMITS.via, y + half, "Z")
    print(f"  mcon of Z {gap} nm away: {places(cell)}")
    assert places(cell) == expected


def test_one_covered_crossing_is_refused():
    cell = two_crossing_cell()
    li = cell.rects[0]
    cell.rects[0] = replace(li, y1=li.y1 - 5)
    print(f"  li1 5 nm short of track 6: {places(cell)}")
    with pytest.raises(access.AccessError, match="pin A offers 1 track crossings"):
        access.check(cell, TEMPLATE, TABLE)


# Design review fault 1

def test_met1_over_pin_is_refused(tmp_path, monkeypatch):
    cell = met1_over_pin.build(TEMPLATE)
    print(f"  {cell.name}: A reachable at {places(cell)}")
    assert places(cell) == []
    monkeypatch.setitem(cells.CELLS, cell.name, met1_over_pin.build)
    with pytest.raises(access.AccessError, match=f"{cell.name}: pin A offers 0 track crossings"):
        build.views(tmp_path, [cell.name])
    assert not list(tmp_path.rglob("*.gds"))


# Garbled rule table

def test_pad_rule_without_end_fails():
    table = [replace(rule, end=None) if rule.name == "m1.4" else rule for rule in TABLE]
    with pytest.raises(access.AccessError, match="m1.4 has no end value"):
        access.Limits.from_rules(table)


def test_missing_rule_fails():
    table = [rule for rule in TABLE if rule.name != "ct.2"]
    with pytest.raises(rules.RuleError, match="no rule ct.2"):
        access.Limits.from_rules(table)
