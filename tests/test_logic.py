# Cell functions and input walks

from itertools import product

import pytest

from ulring.logic import Cell, Expression, LogicError, bits, condition, walk


@pytest.mark.parametrize("text, values, expected", [
    ("!A&B|C", {"A": 0, "B": 1, "C": 0}, 1),
    ("A|B&C", {"A": 0, "B": 1, "C": 0}, 0),
    ("A^B&C", {"A": 1, "B": 1, "C": 0}, 1),
    ("!(A&B)", {"A": 1, "B": 1}, 0),
    ("(A^B)^CIN", {"A": 1, "B": 1, "CIN": 1}, 1),
])
def test_precedence(text, values, expected):
    print(f"logic: {text} at {values}")
    assert Expression(text)(values) == expected


@pytest.mark.parametrize("text", ["A&", "(A|B", "A B", "A+B", "&A", ""])
def test_garbled_function_fails(text):
    print(f"logic: {text!r} must not read")
    with pytest.raises(LogicError):
        Expression(text)


def test_unknown_pin_fails():
    with pytest.raises(LogicError):
        Cell("broken", ("A",), {"Y": "A&B"})


def test_full_adder_function():
    cell = Cell("adder", ("A", "B", "CIN"), {"COUT": "(A&B)|(A&CIN)|(B&CIN)", "SUM": "(A^B)^CIN"})
    for a, b, carry in product((0, 1), repeat=3):
        levels = cell.evaluate({"A": a, "B": b, "CIN": carry})
        assert levels == {"COUT": int(a + b + carry >= 2), "SUM": (a + b + carry) % 2}


@pytest.mark.parametrize("count", [1, 2, 3])
def test_walk_switches_every_input_from_every_state(count):
    path = walk(count)
    edges = list(zip(path, path[1:]))
    print(f"logic: {count} inputs walk {len(edges)} steps")
    assert path[0] == path[-1] == 0
    assert all(bin(old ^ new).count("1") == 1 for old, new in edges)
    assert len(edges) == len(set(edges)) == count * 2 ** count


def test_bits_put_the_first_input_highest():
    assert bits(4, ("A", "B", "CIN")) == {"A": 1, "B": 0, "CIN": 0}
    assert bits(1, ("A", "B", "CIN")) == {"A": 0, "B": 0, "CIN": 1}


def test_condition_of_states():
    assert condition(["B", "CIN"], [{"B": 1, "CIN": 0}]) == "B&!CIN"
    text = condition(["B", "CIN"], [{"B": 0, "CIN": 1}, {"B": 1, "CIN": 0}])
    expression = Expression(text)
    for b, carry in product((0, 1), repeat=2):
        assert expression({"B": b, "CIN": carry}) == (b ^ carry)
