# Magic writer tests

import os
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from cases import sample_cell
from ulring import gds, mag
from ulring.cells import CELLS, build
from ulring.geometry import Cell
from ulring.tech import Template, layers

TEMPLATE = Template()
LAYERS = layers()
COMPARED = ("diff", "tap", "poly", "licon1", "li1", "mcon", "met1", "nwell")
RCFILE = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/magic/sky130A.magicrc"
CASES = {name: (lambda name=name: build(name, TEMPLATE)) for name in CELLS}
CASES["sample"] = lambda: sample_cell.build(TEMPLATE)


def through_magic(cell, folder):
    """Write the .mag, have Magic load it and stream it out, and return Magic's GDS."""
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    if not RCFILE.is_file():
        pytest.fail(f"no Magic startup file at {RCFILE}")
    mag.write(cell, folder / f"{cell.name}.mag", LAYERS, TEMPLATE)
    (folder / "stream.tcl").write_text(f"load {cell.name}\ngds write magic.gds\nquit -noprompt\n")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(RCFILE), "stream.tcl"],
                            cwd=folder, capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    if result.returncode or not (folder / "magic.gds").is_file() or f"Cell {cell.name} read" not in log:
        pytest.fail(f"Magic failed on {cell.name} (exit {result.returncode}):\n{log[-3000:]}")
    return folder / "magic.gds"


def read(path, name):
    layout = db.Layout()
    layout.read(str(path))
    assert layout.dbu == pytest.approx(0.001), f"{path} has a database unit of {layout.dbu} um"
    top = layout.cell(name)
    assert top is not None, f"{path} holds no cell {name}"
    return layout, top


def region(layout, top, pair):
    return db.Region(top.begin_shapes_rec(layout.layer(*pair))).merged()


def texts(layout, top):
    found = Counter()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                point = shapes.trans() * shape.text.trans.disp
                found[(shape.text.string, info.layer, info.datatype, point.x, point.y)] += 1
            shapes.next()
    return found


@pytest.mark.parametrize("case", sorted(CASES))
def test_magic_round_trip(case, tmp_path):
    cell = CASES[case]()
    print(f"\n{cell.name}: {len(cell.rects)} rectangles, {len(cell.labels)} labels")
    ours = gds.write(cell, tmp_path / "ours.gds", LAYERS)
    theirs = through_magic(cell, tmp_path)
    ours_layout, ours_top = read(ours, cell.name)
    magic_layout, magic_top = read(theirs, cell.name)

    # Compare merged shapes and pin squares layer by layer
    pairs = [(name, LAYERS[name].gds) for name in COMPARED]
    pairs += [(f"{name}.pin", layer.pin) for name, layer in LAYERS.items() if layer.pin]
    for name, pair in pairs:
        expected, actual = region(ours_layout, ours_top, pair), region(magic_layout, magic_top, pair)
        difference = expected ^ actual
        print(f"  {name:9} {pair}: ours {expected.count()} polygons, Magic {actual.count()}, xor area {difference.area()}")
        assert difference.is_empty(), f"{cell.name} {name}: Magic differs at {list(difference.each())[:5]}"

    # Compare labels
    expected, actual = texts(ours_layout, ours_top), texts(magic_layout, magic_top)
    print(f"  labels: ours {sorted(expected)}, Magic {sorted(actual)}")
    assert actual == expected


@pytest.mark.parametrize("case", sorted(CASES))
def test_text_is_repeatable(case):
    cell = CASES[case]()
    first = mag.text(cell, LAYERS, TEMPLATE)
    print(f"\n{cell.name}: {len(first.splitlines())} lines")
    assert mag.text(CASES[case](), LAYERS, TEMPLATE) == first
    assert first.startswith("magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n")
    assert f"string FIXED_BBOX 0 0 {cell.width // 5} {cell.height // 5}\n" in first
    assert f"string LEFsite {TEMPLATE.site_name}\n" in first


def test_sample_types():
    text = mag.text(sample_cell.build(TEMPLATE), LAYERS, TEMPLATE)
    kinds = [line[3:-3] for line in text.splitlines() if line.startswith("<< ")]
    print(f"\nsample types: {kinds}")
    for kind in ("nmoslvt", "pmos", "ndiffc", "pdiffc", "nsubdiffcont", "psubdiffcont", "polycont", "viali"):
        assert kind in kinds
    assert "flabel locali s 75 357 109 391 0 FreeSans 200 0 0 0 A\nport 1 nsew signal input\n" in text
    assert "port 2 nsew signal output\n" in text


def garbled(*rects):
    cell = Cell("garbled", 920, 4080)
    for rect in rects:
        cell.add(*rect)
    return cell


@pytest.mark.parametrize("rects, message", [
    ([("diff", 100, 300, 500, 700)], r"garbled: diff or tap lies under no implant at \(100, 300\) nm"),
    ([("nsdm", 0, 0, 920, 2040), ("licon1", 100, 100, 270, 270)], r"licon1 lies over nothing at \(100, 100\) nm"),
    ([("nsdm", 0, 0, 920, 2040), ("diff", 100, 300, 500, 700), ("licon1", 200, 400, 370, 570)],
     r"licon1 is not covered by li1"),
    ([("met9", 0, 0, 100, 100)], r"layer 'met9' is not in the layer table"),
])
def test_garbled(rects, message):
    with pytest.raises(mag.MagError, match=message) as error:
        mag.text(garbled(*rects), LAYERS, TEMPLATE)
    print(f"\nrefused: {error.value}")
