# Magic view tests

import re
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
from ulring.tech import Template, layers, pdk_root

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
TEMPLATE = Template()
LAYERS = layers()
RCFILE = pdk_root() / "sky130A/libs.tech/magic/sky130A.magicrc"
DRAWN = {name: layer.gds for name, layer in LAYERS.items()}
PINS = {f"{name}.pin": layer.pin for name, layer in LAYERS.items() if layer.pin}
PAINTED = {name: LAYERS[name].gds for name in ("diff", "tap", "poly", "licon1", "li1", "mcon", "met1", "nwell")}
PROBE = "ul12_inv_1"
CASES = {name: (lambda name=name: build(name, TEMPLATE)) for name in CELLS}
CASES["sample"] = lambda: sample_cell.build(TEMPLATE)


def built(name, folder=BUILD):
    """The .mag and GDS that `make views` wrote for a cell."""
    paths = []
    for kind in ("mag", "gds"):
        path = folder / kind / f"{name}.{kind}"
        if not path.is_file():
            pytest.fail(f"{path} is missing, so run `make views` before the tests")
        paths.append(path)
    return paths


def through_magic(view, folder, cwd=None):
    """Have Magic load a .mag and stream it out, and return Magic's GDS and log."""
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    if not RCFILE.is_file():
        pytest.fail(f"no Magic startup file at {RCFILE}")
    cwd = (cwd or folder).resolve()
    name, stem = view.stem, view.resolve().with_suffix("")
    out = folder.resolve() / "magic.gds"
    load = stem.relative_to(cwd) if stem.is_relative_to(cwd) else stem
    script = folder / "stream.tcl"
    script.write_text(f"load {load}\ngds write {out}\nquit -noprompt\n")
    try:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(RCFILE), str(script.resolve())],
                                cwd=cwd, capture_output=True, text=True, timeout=300)
    except subprocess.TimeoutExpired:
        pytest.fail(f"Magic did not finish {view} within 300 s")
    log = result.stdout + result.stderr
    errors = [line for line in log.splitlines() if "error" in line.lower()]
    if result.returncode or errors or f"Cell {name} read" not in log or not out.is_file():
        pytest.fail(f"Magic failed on {view} (exit {result.returncode}): {errors}\n{log[-3000:]}")
    return out, log


def read(path, name, cells=None):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        pytest.fail(f"KLayout cannot read {path}: {error}")
    if layout.dbu != pytest.approx(0.001):
        pytest.fail(f"{path} has a database unit of {layout.dbu} um")
    names = sorted(cell.name for cell in layout.each_cell())
    if names != sorted(cells or [name]):
        pytest.fail(f"{path} holds the cells {names}, not {sorted(cells or [name])}")
    return layout, layout.cell(name)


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


def shape_pairs(layout, top):
    pairs = [(info.layer, info.datatype) for info in map(layout.get_info, layout.layer_indexes())]
    return {pair for pair in pairs if not region(layout, top, pair).is_empty()}


def compare(ours, theirs, name, pairs=None, cells=None):
    """Misses between our GDS and Magic's, on the given layers (every layer if none) and on labels."""
    ours_layout, ours_top = read(ours, name, cells)
    magic_layout, magic_top = read(theirs, name, cells)

    # Add any layer that either file holds
    if pairs is None:
        pairs = DRAWN | PINS
        for pair in sorted(shape_pairs(ours_layout, ours_top) | shape_pairs(magic_layout, magic_top)):
            if pair not in pairs.values():
                pairs[f"{pair[0]}/{pair[1]}"] = pair

    # Compare merged shapes layer by layer
    misses = []
    for layer, pair in pairs.items():
        expected, actual = region(ours_layout, ours_top, pair), region(magic_layout, magic_top, pair)
        difference = expected ^ actual
        print(f"  {layer:16} {str(pair):9} ours {expected.area() / 1e6:8.4f} um2, "
              f"Magic {actual.area() / 1e6:8.4f} um2, xor {difference.area()} nm2")
        if not difference.is_empty():
            misses.append(f"{layer} {pair}: xor area {difference.area()} nm2 at {list(difference.each())[:3]}")

    # Compare labels
    expected, actual = texts(ours_layout, ours_top), texts(magic_layout, magic_top)
    print(f"  labels: ours {sum(expected.values())}, Magic {sum(actual.values())}")
    if expected != actual:
        misses.append(f"labels: ours alone {sorted(expected - actual)}, Magic alone {sorted(actual - expected)}")
    return misses


def round_trip(view, ours, folder, cwd=None, pairs=None, cells=None):
    """Stream a .mag through Magic and fail on any miss against our GDS."""
    name = view.stem
    theirs, log = through_magic(view, folder, cwd)
    source = "copied from GDS" if f"Copying output for cell {name}" in log else "generated from paint"
    print(f"  Magic: {name} {source}")
    misses = compare(ours, theirs, name, pairs, cells)
    if misses:
        pytest.fail(f"{name} differs after Magic:\n" + "\n".join(misses))
    return log


def pointed(view, folder, **properties):
    """A copy of a .mag with some properties replaced, or removed where the value is None."""
    text = view.read_text()
    for key, value in properties.items():
        line = "" if value is None else f"string {key} {value}\n"
        text, count = re.subn(rf"^string {key} .*\n", line, text, flags=re.M)
        if count != 1:
            pytest.fail(f"{view} has {count} {key} properties")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / view.name
    path.write_text(text)
    return path


def properties(view):
    found = {}
    for line in view.read_text().splitlines():
        if line.startswith("string "):
            _, key, value = line.split(" ", 2)
            found[key] = value
    return found


# Views as built

@pytest.mark.parametrize("place", ["root", "elsewhere"])
@pytest.mark.parametrize("name", sorted(CELLS))
def test_gds_view(name, place, tmp_path):
    view, ours = built(name)
    cwd = ROOT if place == "root" else tmp_path
    print(f"\n{name}: loading {view} with Magic from {cwd}")
    log = round_trip(view, ours, tmp_path, cwd)
    assert f"Copying output for cell {name} from {ours.resolve()}" in log


@pytest.mark.parametrize("name", sorted(CELLS))
def test_view_points_at_its_structure(name):
    view, ours = built(name)
    found = properties(view)
    print(f"\n{name}: {found}")
    data, span = ours.read_bytes(), gds.span(ours, name)
    assert found["GDS_FILE"] == str(ours.resolve())
    assert (int(found["GDS_START"]), int(found["GDS_END"])) == (span.start, span.end)

    # Check the bytes that Magic checks
    strname = gds.record(gds.STRNAME, name)
    assert data[span.start - len(strname):span.start] == strname
    assert data[span.end - 4:span.end] == gds.record(gds.ENDSTR)
    assert data[span.end:] == gds.record(gds.ENDLIB)


@pytest.mark.parametrize("case", sorted(CELLS) + ["sample"])
def test_paint_view(case, tmp_path):
    if case == "sample":
        cell = sample_cell.build(TEMPLATE)
        view = mag.write(cell, tmp_path / "view" / f"{cell.name}.mag", LAYERS, TEMPLATE)
        ours = gds.write(cell, tmp_path / "ours.gds", LAYERS)
    else:
        view, ours = built(case)
        view = pointed(view, tmp_path / "view", GDS_FILE=None)
    print(f"\n{view.stem}: paint of {view}")
    log = round_trip(view, ours, tmp_path, pairs=PAINTED | PINS)
    assert f"Generating output for cell {view.stem}" in log


def test_row_of_views(tmp_path):
    placed = [(PROBE, False), ("ul12_buf_2", True), ("ul12_tap_1", False)]
    lines = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
    expected = db.Layout()
    expected.dbu = 0.001
    row = expected.create_cell("row")

    # Abut the cells, the second one mirrored, in Magic and in KLayout
    x = 0
    for index, (name, mirrored) in enumerate(placed):
        view, ours = built(name)
        _, _, width, height = map(int, properties(view)["FIXED_BBOX"].split())
        transform = f"-1 0 {x + width} 0 1 0" if mirrored else f"1 0 {x} 0 1 0"
        lines += [f"use {name} {name}_{index} {view.parent.resolve()}", "timestamp 0",
                  f"transform {transform}", f"box 0 0 {width} {height}"]
        source = db.Layout()
        source.read(str(ours))
        cell = expected.create_cell(name)
        cell.copy_tree(source.cell(name))
        trans = db.Trans(db.Trans.M90, (x + width) * 5, 0) if mirrored else db.Trans(x * 5, 0)
        row.insert(db.CellInstArray(cell.cell_index(), trans))
        x += width
    view = tmp_path / "view" / "row.mag"
    view.parent.mkdir()
    view.write_text("\n".join(lines + ["<< end >>"]) + "\n")
    ours = tmp_path / "ours.gds"
    expected.write(str(ours))
    print(f"\nrow of {[name for name, _ in placed]}, {x * 5} nm wide")

    log = round_trip(view, ours, tmp_path, cells=["row"] + [name for name, _ in placed])
    for name, _ in placed:
        assert f"Copying output for cell {name} from" in log


# Missing and garbled views

def test_missing_build(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="is missing, so run `make views`") as failure:
        built(PROBE, tmp_path / "build")
    print(f"\nfailed: {failure.value}")


def test_missing_magic(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="magic is not on PATH") as failure:
        through_magic(tmp_path / f"{PROBE}.mag", tmp_path)
    print(f"\nfailed: {failure.value}")


def test_missing_gds_file(tmp_path):
    view, ours = built(PROBE)
    view = pointed(view, tmp_path / "view", GDS_FILE=tmp_path / "nowhere.gds")

    # Magic reports nothing here and writes a library without the cell
    with pytest.raises(pytest.fail.Exception, match=rf"holds the cells \[\], not \['{PROBE}'\]") as failure:
        round_trip(view, ours, tmp_path)
    print(f"\nfailed: {failure.value}")


@pytest.mark.parametrize("key, shift, message", [
    ("GDS_START", -1, "Structure name not found"),
    ("GDS_START", 1, "Structure name not found"),
    ("GDS_END", -1, "Structure end definition not found"),
    ("GDS_END", 1, "Structure end definition not found"),
])
def test_garbled_span(key, shift, message, tmp_path):
    view, ours = built(PROBE)
    value = int(properties(view)[key]) + shift
    view = pointed(view, tmp_path / "view", **{key: value})
    print(f"\n{PROBE}: {key} {value}")
    with pytest.raises(pytest.fail.Exception, match=message) as failure:
        round_trip(view, ours, tmp_path)
    print(f"failed: {str(failure.value).splitlines()[0]}")


# Cases just past a difference of zero

def with_element(ours, folder, element):
    """A copy of our GDS with one more element at the end of the structure."""
    span = gds.span(ours, PROBE)
    data = ours.read_bytes()
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / ours.name
    path.write_bytes(data[:span.end - 4] + element + data[span.end - 4:])
    return gds.span(path, PROBE)


@pytest.mark.parametrize("layer", sorted(DRAWN | PINS))
def test_one_square_nanometre(layer, tmp_path):
    view, ours = built(PROBE)
    pair = (DRAWN | PINS)[layer]
    span = with_element(ours, tmp_path / "gds", gds.boundary(pair, -20, -20, -19, -19))
    view = pointed(view, tmp_path / "view", GDS_FILE=span.file, GDS_START=span.start, GDS_END=span.end)
    print(f"\n{PROBE}: Magic copies {span.file} with a 1 nm square on {layer} {pair}")
    with pytest.raises(pytest.fail.Exception, match=rf"\n{re.escape(layer)} .*xor area 1 nm2") as failure:
        round_trip(view, ours, tmp_path)
    misses = str(failure.value).splitlines()[1:]
    print(f"failed: {misses}")
    assert len(misses) == 1


def test_one_square_nanometre_in_ours(tmp_path):
    view, ours = built(PROBE)
    span = with_element(ours, tmp_path / "gds", gds.boundary(DRAWN["nsdm"], -20, -20, -19, -19))
    print(f"\n{PROBE}: our GDS {span.file} has a 1 nm square on nsdm that Magic's lacks")
    with pytest.raises(pytest.fail.Exception, match=r"\nnsdm .*xor area 1 nm2") as failure:
        round_trip(view, span.file, tmp_path)
    print(f"failed: {str(failure.value).splitlines()[1:]}")


@pytest.mark.parametrize("holder", ["Magic", "ours"])
def test_label_one_nanometre_away(holder, tmp_path):
    view, ours = built(PROBE)
    layout, top = read(ours, PROBE)
    text, layer, datatype, x, y = min(texts(layout, top))
    span = with_element(ours, tmp_path / "gds", gds.text((layer, datatype), text, x + 1, y))
    print(f"\n{PROBE}: {holder} alone has a second label {text} at ({x + 1}, {y})")
    if holder == "Magic":
        view = pointed(view, tmp_path / "view", GDS_FILE=span.file, GDS_START=span.start, GDS_END=span.end)
        message = r"\nlabels: ours alone \[\], Magic alone \[\('A'"
    else:
        ours = span.file
        message = r"\nlabels: ours alone \[\('A'.*\], Magic alone \[\]"
    with pytest.raises(pytest.fail.Exception, match=message) as failure:
        round_trip(view, ours, tmp_path)
    print(f"failed: {str(failure.value).splitlines()[1:]}")


def test_other_database_unit(tmp_path):
    view, ours = built(PROBE)
    data = ours.read_bytes()
    units = gds.record(gds.UNITS, gds.USER_UNIT, gds.METRE)
    assert data.count(units) == 1
    path = tmp_path / ours.name
    path.write_bytes(data.replace(units, gds.record(gds.UNITS, gds.USER_UNIT / 2, gds.METRE / 2)))
    with pytest.raises(pytest.fail.Exception, match=r"has a database unit of 0.0005 um") as failure:
        read(path, PROBE)
    print(f"\nfailed: {failure.value}")


def test_view_that_magic_cannot_read(tmp_path):
    with pytest.raises(pytest.fail.Exception, match=rf"Magic failed on .*/{PROBE}.mag") as failure:
        through_magic(tmp_path / "view" / f"{PROBE}.mag", tmp_path)
    print(f"\nfailed: {str(failure.value).splitlines()[0]}")
    assert f"Cell {PROBE} read" not in str(failure.value)


@pytest.mark.parametrize("kind, layer", [("metal1", "met1"), ("locali", "li1"), ("nwell", "nwell")])
def test_paint_one_unit_wider(kind, layer, tmp_path):
    view, ours = built(PROBE)
    lines = pointed(view, tmp_path / "view", GDS_FILE=None).read_text().splitlines(keepends=True)

    # Widen the rightmost rectangle of the type by one Magic unit of 5 nm
    first = lines.index(f"<< {kind} >>\n") + 1
    last = next(index for index in range(first, len(lines)) if not lines[index].startswith("rect "))
    index = max(range(first, last), key=lambda index: int(lines[index].split()[3]))
    _, x0, y0, x1, y1 = lines[index].split()
    lines[index] = f"rect {x0} {y0} {int(x1) + 1} {y1}\n"
    view = tmp_path / "view" / view.name
    view.write_text("".join(lines))
    print(f"\n{PROBE}: {kind} {lines[index].strip()}")

    height = (int(y1) - int(y0)) * 5
    with pytest.raises(pytest.fail.Exception, match=rf"\n{layer} .*xor area {5 * height} nm2") as failure:
        round_trip(view, ours, tmp_path, pairs=PAINTED | PINS)
    print(f"failed: {str(failure.value).splitlines()[1:]}")


# Writer alone

@pytest.mark.parametrize("case", sorted(CASES))
def test_text_is_repeatable(case):
    cell = CASES[case]()
    source = gds.Span(Path("/build/gds") / f"{cell.name}.gds", 106, 3418)
    first = mag.text(cell, LAYERS, TEMPLATE, source)
    print(f"\n{cell.name}: {len(first.splitlines())} lines")
    assert mag.text(CASES[case](), LAYERS, TEMPLATE, source) == first
    assert first.startswith("magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n")
    assert first.endswith(f"<< properties >>\nstring FIXED_BBOX 0 0 {cell.width // 5} {cell.height // 5}\n"
                          f"string GDS_END 3418\nstring GDS_FILE {source.file}\nstring GDS_START 106\n"
                          f"string LEFclass {cell.kind}\nstring LEFsite {TEMPLATE.site_name}\n"
                          "string LEFsymmetry X Y\n<< end >>\n")


def test_sample_types():
    text = mag.text(sample_cell.build(TEMPLATE), LAYERS, TEMPLATE)
    kinds = [line[3:-3] for line in text.splitlines() if line.startswith("<< ")]
    print(f"\nsample types: {kinds}")
    for kind in ("nmoslvt", "pmos", "ndiffc", "pdiffc", "nsubdiffcont", "psubdiffcont", "polycont", "viali"):
        assert kind in kinds
    assert "flabel locali s 75 357 109 391 0 FreeSans 200 0 0 0 A\nport 1 nsew signal input\n" in text
    assert "port 2 nsew signal output\n" in text
    assert "GDS_" not in text


def test_text_reads_its_own_layer_table():
    cell = build(PROBE, TEMPLATE)
    given = mag.text(cell, LAYERS, TEMPLATE)
    own = mag.text(cell)
    print(f"\n{PROBE}: {len(own.splitlines())} lines without a layer table or template, {len(given.splitlines())} with them")
    assert own == given
    assert mag.text(cell, template=TEMPLATE) == given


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


@pytest.mark.parametrize("source, message", [
    (gds.Span(Path("build/gds/garbled.gds"), 106, 3418), r"GDS_FILE build/gds/garbled.gds is not an absolute path"),
    (gds.Span(Path("/build/gds/garbled.gds"), 106, 106), r"GDS_START 106 and GDS_END 106 span nothing"),
])
def test_garbled_source(source, message):
    with pytest.raises(mag.MagError, match=message) as error:
        mag.text(garbled(("met1", 0, 0, 920, 240)), LAYERS, TEMPLATE, source)
    print(f"\nrefused: {error.value}")


# Structure spans

def test_span_of_each_structure(tmp_path):
    cells = [CASES[case]() for case in ("sample", PROBE)]
    path = gds.write(cells, tmp_path / "two.gds", LAYERS)
    data, previous = path.read_bytes(), 0
    for cell in cells:
        span = gds.span(path, cell.name)
        print(f"\n{cell.name}: bytes {span.start} to {span.end} of {len(data)}")
        strname = gds.record(gds.STRNAME, cell.name)
        assert span.file == path.resolve() and span.start > previous
        assert data[span.start - len(strname):span.start] == strname
        assert data[span.end - 4:span.end] == gds.record(gds.ENDSTR)
        previous = span.end


@pytest.mark.parametrize("cut, name, message", [
    (2, PROBE, r"the stream ends inside a record header at byte \d+$"),
    (10, PROBE, r"record of \d+ bytes at byte \d+ runs past the end$"),
    (0, "ul12_inv", r"no complete structure ul12_inv$"),
    (0, "ul12_inv_10", r"no complete structure ul12_inv_10$"),
])
def test_garbled_stream(cut, name, message, tmp_path):
    cell = CASES[PROBE]()
    path = gds.write(cell, tmp_path / "whole.gds", LAYERS)
    data = path.read_bytes()
    span = gds.span(path, PROBE)
    path.write_bytes(data[:span.end - cut] if cut else data)
    with pytest.raises(gds.GdsError, match=message) as error:
        gds.span(path, name)
    print(f"\nrefused: {error.value}")


def test_record_of_no_length(tmp_path):
    path = tmp_path / "zero.gds"
    path.write_bytes(gds.record(gds.HEADER, 600) + bytes(4))
    with pytest.raises(gds.GdsError, match=r"record of 0 bytes at byte 6") as error:
        gds.span(path, PROBE)
    print(f"\nrefused: {error.value}")
