# Geometry core

import pytest

from ulring.geometry import GeometryError, Rect

POLY = Rect("poly", 300, 0, 450, 800, "A")
DIFF = Rect("diff", 0, 200, 800, 620, "Y")


def test_intersection_keeps_its_own_layer():
    piece = POLY.intersection(DIFF)
    print(f"  poly x diff: {piece}")
    assert piece == Rect("poly", 300, 200, 450, 620, "A")
    assert DIFF.intersection(POLY) == Rect("diff", 300, 200, 450, 620, "Y")


def test_intersection_on_a_named_layer():
    piece = POLY.intersection(DIFF, "gate")
    print(f"  poly x diff on gate: {piece}")
    assert piece == Rect("gate", 300, 200, 450, 620, "A")
    assert DIFF.intersection(POLY, "gate") == Rect("gate", 300, 200, 450, 620, "Y")


def test_intersection_of_shapes_that_only_touch():
    edge = Rect("diff", 450, 0, 800, 800)
    corner = Rect("diff", 450, 800, 800, 1000)
    inside = Rect("diff", 445, 795, 800, 1000)
    for other in (edge, corner):
        assert POLY.intersection(other) is None and other.intersection(POLY) is None
    assert POLY.intersection(inside) == Rect("poly", 445, 795, 450, 800, "A")


def test_rect_refuses_bad_boxes():
    for box in ((0, 0, 0, 100), (0, 100, 100, 0), (0, 0, 102, 100)):
        with pytest.raises(GeometryError) as error:
            Rect("li1", *box)
        print(f"  refused: {error.value}")
    with pytest.raises(GeometryError, match="not whole nanometres"):
        Rect("li1", 0, 0, 100.0, 100)
