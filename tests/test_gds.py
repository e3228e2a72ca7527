# GDS writer tests

from collections import Counter

import gdstk
import klayout.db as db
import pytest

from cases import sample_cell
from ulring import gds
from ulring.cells import CELLS, build
from ulring.geometry import Cell
from ulring.tech import Template, layers

TEMPLATE = Template()
LAYERS = layers()
PIN_HALF = 85
CASES = {name: (lambda name=name: build(name, TEMPLATE)) for name in CELLS}
CASES["sample"] = lambda: sample_cell.build(TEMPLATE)


def expected(cell):
    """Boxes and texts that the file must hold, from the core's own records."""
    boxes = Counter((LAYERS[rect.layer].gds, (rect.x0, rect.y0, rect.x1, rect.y1)) for rect in cell.rects)
    texts = Counter()
    for label in cell.labels:
        layer = LAYERS[label.layer]
        texts[(label.text, layer.label, label.x, label.y)] += 1
        if layer.pin and label.text in cell.ports():
            boxes[(layer.pin, (label.x - PIN_HALF, label.y - PIN_HALF, label.x + PIN_HALF, label.y + PIN_HALF))] += 1
    return boxes, texts


def read_gdstk(path, name):
    assert gdstk.gds_units(str(path)) == pytest.approx((1e-6, 1e-9))
    library = gdstk.read_gds(str(path), unit=1e-9)
    assert [cell.name for cell in library.cells] == [name]
    top = library.cells[0]
    boxes, texts = Counter(), Counter()
    for polygon in top.polygons:
        points = {(round(x), round(y)) for x, y in polygon.points}
        (x0, y0), (x1, y1) = [[round(value) for value in corner] for corner in polygon.bounding_box()]
        assert len(polygon.points) == 4 and points == {(x0, y0), (x1, y0), (x1, y1), (x0, y1)}, polygon.points
        boxes[((polygon.layer, polygon.datatype), (x0, y0, x1, y1))] += 1
    for label in top.labels:
        texts[(label.text, (label.layer, label.texttype), round(label.origin[0]), round(label.origin[1]))] += 1
    return boxes, texts


def read_klayout(path, name):
    layout = db.Layout()
    layout.read(str(path))
    assert layout.dbu == pytest.approx(0.001)
    assert [cell.name for cell in layout.each_cell()] == [name]
    top = layout.cell(name)
    boxes, texts = Counter(), Counter()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        pair = (info.layer, info.datatype)
        for shape in top.shapes(index).each():
            if shape.is_text():
                texts[(shape.text.string, pair, shape.text.x, shape.text.y)] += 1
                continue
            polygon = shape.polygon
            assert polygon.is_box(), f"{pair}: {polygon} is not a rectangle"
            box = polygon.bbox()
            boxes[(pair, (box.left, box.bottom, box.right, box.top))] += 1
    return boxes, texts


@pytest.mark.parametrize("case", sorted(CASES))
def test_read_back(case, tmp_path):
    cell = CASES[case]()
    path = gds.write(cell, tmp_path / f"{cell.name}.gds", LAYERS)
    boxes, texts = expected(cell)
    print(f"\n{cell.name}: {sum(boxes.values())} boxes, {sum(texts.values())} texts, {path.stat().st_size} bytes")

    # Read back with both tools
    for reader in (read_gdstk, read_klayout):
        found_boxes, found_texts = reader(path, cell.name)
        for pair in sorted({pair for pair, _ in boxes} | {pair for pair, _ in found_boxes}):
            want = Counter({key: count for key, count in boxes.items() if key[0] == pair})
            have = Counter({key: count for key, count in found_boxes.items() if key[0] == pair})
            print(f"  {reader.__name__[5:]:7} {pair}: {sum(have.values())} of {sum(want.values())} boxes")
            assert have == want, f"{cell.name} {pair}: missing {want - have}, extra {have - want}"
        print(f"  {reader.__name__[5:]:7} texts: {sorted(found_texts)}")
        assert found_texts == texts

    # Write again
    assert gds.write(cell, tmp_path / "again.gds", LAYERS).read_bytes() == path.read_bytes()


def test_library_of_cells(tmp_path):
    cells = [case() for _, case in sorted(CASES.items())]
    path = gds.write(cells, tmp_path / "all.gds", LAYERS)
    names = [cell.name for cell in gdstk.read_gds(str(path)).cells]
    print(f"\nlibrary: {names}")
    assert sorted(names) == sorted(cell.name for cell in cells)


def test_real8():
    for value in (1e-3, 1e-9, 1.0, 0.5, 16.0, -2.5):
        data = gds.real8(value)
        exponent, mantissa = data[0] & 0x7F, int.from_bytes(data[1:], "big")
        decoded = (-1 if data[0] & 0x80 else 1) * mantissa / 2 ** 56 * 16.0 ** (exponent - 64)
        print(f"real8 {value}: {data.hex()}")
        assert decoded == pytest.approx(value, rel=1e-15, abs=0)


@pytest.mark.parametrize("layer, label, message", [
    ("met9", None, r"garbled: layer 'met9' is not in the layer table"),
    ("li1", "diff", r"garbled: layer 'diff' has no label datatype"),
    ("li1", "metal9", r"garbled: layer 'metal9' is not in the layer table"),
])
def test_garbled(layer, label, message, tmp_path):
    cell = Cell("garbled", 460, 4080)
    cell.add(layer, 0, 0, 100, 100)
    if label:
        cell.label(label, "X", 50, 50)
    with pytest.raises(gds.GdsError, match=message) as error:
        gds.write(cell, tmp_path / "garbled.gds", LAYERS)
    print(f"\nrefused: {error.value}")
    assert not (tmp_path / "garbled.gds").exists()


def test_inner_label_has_no_pin_square(tmp_path):
    cell = Cell("inner", 460, 4080)
    cell.add("li1", 0, 0, 400, 400, "Y")
    cell.add("li1", 0, 1000, 400, 1400, "n1")
    cell.label("li1", "Y", 200, 200)
    cell.label("li1", "n1", 200, 1200)
    cell.pin("Y", "OUTPUT")
    boxes, texts = read_klayout(gds.write(cell, tmp_path / "inner.gds", LAYERS), "inner")
    squares = sorted(box for (pair, box) in boxes if pair == LAYERS["li1"].pin)
    print(f"\ntexts {sorted(texts)}, pin squares {squares}")
    assert squares == [(200 - PIN_HALF, 200 - PIN_HALF, 200 + PIN_HALF, 200 + PIN_HALF)]
    assert {text for text, *_ in texts} == {"Y", "n1"}
