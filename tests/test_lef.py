# LEF writer tests

import re
from collections import Counter
from dataclasses import replace
from pathlib import Path

import pytest

from cases import met1_over_pin, sample_cell
from ulring import access, lef, rules
from ulring.cells import CELLS
from ulring.geometry import Cell, Rect
from ulring.tech import Template, layers, pdk_root

TEMPLATE = Template()
LAYERS = layers()
NUMBER = re.compile(r"-?\d+\.\d{3}")
CASES = Path(__file__).resolve().parent / "cases"

# Hand figures for the sample inverter, in um^2
SAMPLE_GATE_AREA = 1.22 * 0.15 + 1.55 * 0.15
SAMPLE_DIFF_AREA = 0.285 * 1.22 + 0.285 * 1.55


def sample():
    return sample_cell.build(TEMPLATE)


def all_cells():
    return [(name, lambda name=name: CELLS[name](TEMPLATE)) for name in CELLS] + [("sample_inv_tap", sample)]


# Parse LEF text

def statement(tokens, index):
    end = tokens.index(";", index)
    return tokens[index:end], end + 1


def to_nm(text):
    assert NUMBER.fullmatch(text), f"{text} is not written with 3 decimals"
    return round(float(text) * 1000)


def geometry(tokens, index):
    shapes, layer = [], None
    while tokens[index] != "END":
        words, index = statement(tokens, index)
        if words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT":
            assert layer is not None, "RECT before any LAYER"
            assert len(words) == 5, f"RECT with {len(words) - 1} numbers"
            shapes.append((layer, *(to_nm(word) for word in words[1:])))
        else:
            raise AssertionError(f"unexpected {words[0]} in a PORT or OBS")
    return shapes, index + 1


def parse_pin(tokens, index):
    pin = {"name": tokens[index + 1], "ports": [], "fields": {}}
    index += 2
    while tokens[index] != "END":
        if tokens[index] == "PORT":
            shapes, index = geometry(tokens, index + 1)
            pin["ports"] += shapes
        else:
            words, index = statement(tokens, index)
            pin["fields"][words[0]] = " ".join(words[1:])
    assert tokens[index + 1] == pin["name"], f"PIN {pin['name']} closed by END {tokens[index + 1]}"
    return pin, index + 2


def parse_macro(tokens, index):
    macro = {"name": tokens[index + 1], "pins": [], "obs": [], "fields": {}}
    index += 2
    while tokens[index] != "END":
        if tokens[index] == "PIN":
            pin, index = parse_pin(tokens, index)
            macro["pins"].append(pin)
        elif tokens[index] == "OBS":
            shapes, index = geometry(tokens, index + 1)
            macro["obs"] += shapes
        else:
            words, index = statement(tokens, index)
            macro["fields"][words[0]] = " ".join(words[1:])
    assert tokens[index + 1] == macro["name"], f"MACRO {macro['name']} closed by END {tokens[index + 1]}"
    return macro, index + 2


def parse_site(tokens, index):
    site = {"name": tokens[index + 1], "fields": {}}
    index += 2
    while tokens[index] != "END":
        words, index = statement(tokens, index)
        site["fields"][words[0]] = " ".join(words[1:])
    assert tokens[index + 1] == site["name"]
    return site, index + 2


def parse(text):
    tokens = text.split()
    found = {"header": {}, "sites": [], "macros": [], "ended": False}
    index = 0
    while index < len(tokens):
        word = tokens[index]
        if word == "MACRO":
            macro, index = parse_macro(tokens, index)
            found["macros"].append(macro)
        elif word == "SITE":
            site, index = parse_site(tokens, index)
            found["sites"].append(site)
        elif word == "UNITS":
            words, index = statement(tokens, index + 1)
            found["header"]["UNITS"] = " ".join(words)
            assert tokens[index:index + 2] == ["END", "UNITS"]
            index += 2
        elif word == "END":
            assert tokens[index + 1:] == ["LIBRARY"], "text after END LIBRARY"
            found["ended"] = True
            break
        else:
            words, index = statement(tokens, index)
            found["header"][words[0]] = " ".join(words[1:])
    assert found["ended"], "no END LIBRARY"
    assert found["header"]["VERSION"] == "5.8"
    assert found["header"]["UNITS"] == "DATABASE MICRONS 1000"
    return found


# Site

def test_site():
    print("writing the site")
    site = parse(lef.site_text(TEMPLATE))["sites"]
    assert [entry["name"] for entry in site] == ["ul12site"]
    assert site[0]["fields"] == {"CLASS": "CORE", "SYMMETRY": "Y", "SIZE": "0.460 BY 4.080"}


# Golden abstract

def test_sample_matches_its_hand_written_abstract(tmp_path):
    golden = (CASES / "sample_cell.lef").read_text().splitlines()
    path = lef.write(tmp_path / "sample_cell.lef", lef.library_text([sample()], TEMPLATE, LAYERS))
    written = path.read_text().splitlines()
    print(f"comparing {len(written)} written lines with {len(golden)} in tests/cases/sample_cell.lef")
    for number, (expected, actual) in enumerate(zip(golden, written), 1):
        assert actual == expected, f"line {number}: wrote {actual!r}, expected {expected!r}"
    assert len(written) == len(golden)


def test_golden_comparison_sees_one_changed_figure(tmp_path):
    cell = sample()
    pad = next(rect for rect in cell.of_net("A", "li1"))
    cell.rects[cell.rects.index(pad)] = replace(pad, x1=pad.x1 + 5)
    written = lef.library_text([cell], TEMPLATE, LAYERS).splitlines()
    golden = (CASES / "sample_cell.lef").read_text().splitlines()
    changed = [number for number, (one, other) in enumerate(zip(golden, written), 1) if one != other]
    print(f"  A pad 5 nm wider changes lines {changed}")
    assert changed and all("RECT" in golden[number - 1] for number in changed)


# Design properties of the abstract

def rects_of(shapes, layer):
    return [shape[1:] for shape in shapes if shape[0] == layer]


def inside(box, rects):
    return access.covered(Rect("li1", *box), [Rect("li1", *rect) for rect in rects])


def test_sample_pins_lie_on_their_own_nets():
    cell = sample()
    macro = parse(lef.library_text([cell], TEMPLATE, LAYERS))["macros"][0]
    for pin in macro["pins"]:
        for layer in lef.ROUTING:
            own = [(rect.x0, rect.y0, rect.x1, rect.y1) for rect in cell.of_net(pin["name"], layer)]
            ports = rects_of(pin["ports"], layer)
            print(f"  {pin['name']} on {layer}: {len(ports)} port shapes over {len(own)} drawn")
            assert all(inside(port, own) for port in ports)
            assert all(inside(drawn, ports) for drawn in own)


def test_sample_obstructions_cover_every_other_shape():
    cell = sample()
    macro = parse(lef.library_text([cell], TEMPLATE, LAYERS))["macros"][0]
    names = {pin["name"] for pin in macro["pins"]}
    for layer in lef.ROUTING:
        blocked = rects_of(macro["obs"], layer)
        others = [rect for rect in cell.on(layer) if rect.net not in names]
        print(f"  {layer}: {len(others)} shapes on other nets, {len(blocked)} obstructions")
        assert others and all(inside((rect.x0, rect.y0, rect.x1, rect.y1), blocked) for rect in others)
        pins = [(rect.x0, rect.y0, rect.x1, rect.y1) for rect in cell.on(layer) if rect.net in names]
        assert not any(Rect(layer, *one).overlaps(Rect(layer, *two)) for one in blocked for two in pins)


# Pin access seen from the abstract alone

def from_abstract(macro):
    """A cell holding only what a router reads: pin shapes on their nets and obstructions on none."""
    width, height = (to_nm(word) for word in macro["fields"]["SIZE"].split(" BY "))
    cell = Cell(macro["name"], width, height)
    for pin in macro["pins"]:
        for layer, *box in pin["ports"]:
            if layer in lef.ROUTING:
                cell.add(layer, *box, pin["name"])
        cell.pin(pin["name"], pin["fields"]["DIRECTION"], pin["fields"]["USE"])
    for layer, *box in macro["obs"]:
        cell.add(layer, *box)
    return cell


def reachable(macro):
    cell, limits = from_abstract(macro), access.Limits.from_rules(rules.load())
    return {pin.name: access.usable(cell, TEMPLATE, pin.name, limits) for pin in cell.pins if pin.use == "SIGNAL"}


def test_committed_abstracts_offer_two_crossings_per_pin():
    library = parse((Path(__file__).resolve().parent.parent / "lef" / "ul12.lef").read_text())
    for macro in library["macros"]:
        for name, found in reachable(macro).items():
            print(f"  {macro['name']} {name}: {len(found)} crossings from the abstract")
            assert len(found) >= access.LEAST, f"{macro['name']} {name}"


def test_abstract_of_met1_over_pin_is_refused():
    cell = met1_over_pin.build(TEMPLATE)
    macro = parse(lef.library_text([cell], TEMPLATE, LAYERS))["macros"][0]
    found = reachable(macro)
    print(f"  {cell.name}: A reachable at {len(found['A'])} crossings, X at {len(found['X'])}")
    assert found["A"] == [] and len(found["X"]) >= access.LEAST


def test_library_holds_every_macro():
    print("writing the library")
    cells = [build() for _, build in all_cells()]
    text = lef.library_text(cells, TEMPLATE, LAYERS)
    assert text == lef.library_text([build() for _, build in all_cells()], TEMPLATE, LAYERS)
    assert text.startswith("VERSION 5.8 ;\n") and text.endswith("END LIBRARY\n")
    library = parse(text)
    assert [macro["name"] for macro in library["macros"]] == [cell.name for cell in cells]
    assert library["header"]["BUSBITCHARS"] == '"[]"'
    assert library["header"]["DIVIDERCHAR"] == '"/"'
    for cell in cells:
        assert lef.macro_text(cell, TEMPLATE, LAYERS) in text


# Antenna figures

def antenna(cell):
    macro = parse(lef.library_text([cell], TEMPLATE, LAYERS))["macros"][0]
    return {pin["name"]: pin["fields"] for pin in macro["pins"]}


def test_antenna_by_hand():
    print(f"checking antenna areas: gate {SAMPLE_GATE_AREA:.6f} um^2, diffusion {SAMPLE_DIFF_AREA:.6f} um^2")
    pins = antenna(sample())
    assert float(pins["A"]["ANTENNAGATEAREA"]) == pytest.approx(0.4155, abs=1e-9)
    assert float(pins["A"]["ANTENNAGATEAREA"]) == pytest.approx(SAMPLE_GATE_AREA, abs=1e-9)
    assert float(pins["Y"]["ANTENNADIFFAREA"]) == pytest.approx(0.78945, abs=1e-9)
    assert float(pins["Y"]["ANTENNADIFFAREA"]) == pytest.approx(SAMPLE_DIFF_AREA, abs=1e-9)
    assert "ANTENNADIFFAREA" not in pins["A"] and "ANTENNAGATEAREA" not in pins["Y"]
    for name in ("VGND", "VNB", "VPB", "VPWR"):
        assert not any(field.startswith("ANTENNA") for field in pins[name]), name


def test_antenna_skips_channel_and_overlap():
    print("checking that a channel on the output net and a repeated piece are not counted")
    cell = sample()
    channel = next(rect for rect in cell.on("diff") if rect.net is None)
    cell.rects[cell.rects.index(channel)] = replace(channel, net="Y")
    cell.add("diff", 535, 340, 805, 760, "Y")
    cell.add("diff", 600, 400, 805, 700, "Y")
    pins = antenna(cell)
    assert float(pins["Y"]["ANTENNADIFFAREA"]) == pytest.approx(SAMPLE_DIFF_AREA, abs=1e-9)


def test_zero_antenna_is_left_out():
    print("checking that pins without devices get no antenna keyword")
    cell = sample()
    cell.devices.clear()
    cell.rects = [rect for rect in cell.rects if rect.layer != "diff"]
    pins = antenna(cell)
    assert not any(field.startswith("ANTENNA") for fields in pins.values() for field in fields)


# Body pins

def test_drawn_pwell_is_used():
    print("checking that a drawn pwell takes the place of the derived one")
    cell = sample()
    cell.add("pwell", 0, 0, 1380, 1700, "VNB")
    pin = next(pin for pin in parse(lef.library_text([cell], TEMPLATE, LAYERS))["macros"][0]["pins"] if pin["name"] == "VNB")
    assert pin["ports"] == [("pwell", 0, 0, 1380, 1700)]


# Garbled cells

def test_pin_without_shape_fails():
    print("checking a pin with no shape")
    cell = sample()
    cell.pin("Z", "OUTPUT")
    with pytest.raises(lef.LefError, match="sample_inv_tap: pin Z has no li1 or met1 rectangle of net Z"):
        lef.macro_text(cell, TEMPLATE, LAYERS)


def test_unknown_class_fails():
    print("checking an unknown class")
    cell = sample()
    cell.kind = "CORE TIEHIGH"
    with pytest.raises(lef.LefError, match="class 'CORE TIEHIGH' is not one of CORE, CORE WELLTAP, CORE SPACER, CORE ANTENNACELL"):
        lef.macro_text(cell, TEMPLATE, LAYERS)


@pytest.mark.parametrize("change, message", [
    (lambda cell: cell.pin("A", "INPUT"), "pin A is listed more than once"),
    (lambda cell: setattr(cell.pins[0], "direction", "IN"), "pin A has direction 'IN'"),
    (lambda cell: setattr(cell.pins[0], "use", "DATA"), "pin A has use 'DATA'"),
    (lambda cell: setattr(cell.pins[0], "layer", "met2"), "pin A is on layer 'met2'"),
    (lambda cell: setattr(cell, "rects", [rect for rect in cell.rects if rect.layer != "nwell"]), "pin VPB has no nwell rectangle of net VPB"),
    (lambda cell: (setattr(cell, "rects", [rect for rect in cell.rects if rect.layer != "nwell"]),
                   setattr(cell, "pins", [pin for pin in cell.pins if pin.name != "VPB"])), "pin VNB on pwell needs an nwell"),
])
def test_garbled_pins_fail(change, message):
    print(f"checking the message: {message}")
    cell = sample()
    change(cell)
    with pytest.raises(lef.LefError, match=message):
        lef.macro_text(cell, TEMPLATE, LAYERS)


# KLayout

def box(rect):
    return (rect.x0, rect.y0, rect.x1, rect.y1)


def boxes(cell, indexes, name):
    found = Counter()
    if name in indexes:
        for shape in cell.shapes(indexes[name]).each():
            found[(shape.box.left, shape.box.bottom, shape.box.right, shape.box.top)] += 1
    return found


def test_klayout_reads_library(tmp_path):
    import klayout.db as db
    tech_lef = pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
    assert tech_lef.is_file(), f"no technology LEF at {tech_lef}"
    cells = [build() for _, build in all_cells()]
    site = lef.write(tmp_path / "ul12_site.lef", lef.site_text(TEMPLATE))
    library = lef.write(tmp_path / "ul12.lef", lef.library_text(cells, TEMPLATE, LAYERS))

    print(f"reading {library.name} with KLayout")
    options = db.LoadLayoutOptions()
    options.lefdef_config.lef_files = [str(tech_lef), str(site)]
    layout = db.Layout()
    layout.read(str(library), options)
    assert sorted(cell.name for cell in layout.each_cell()) == sorted(cell.name for cell in cells)

    indexes = {layout.get_info(index).name: index for index in layout.layer_indexes()}
    for cell in cells:
        print(f"checking {cell.name} in KLayout")
        read = layout.cell(cell.name)
        outline = read.shapes(indexes["OUTLINE"])
        assert [shape.box for shape in outline.each()] == [db.Box(0, 0, cell.width, cell.height)]
        names = set(cell.ports())
        for layer in lef.ROUTING:
            pins = Counter(box(rect) for rect in cell.on(layer) if rect.net in names)
            blocked = Counter(box(rect) for rect in cell.on(layer) if rect.net not in names)
            assert boxes(read, indexes, f"{layer}.PIN") == pins, f"{cell.name} {layer} pin shapes"
            assert boxes(read, indexes, f"{layer}.OBS") == blocked, f"{cell.name} {layer} obstructions"
        for pin in cell.pins:
            if pin.layer in lef.BODIES:
                assert boxes(read, indexes, f"{pin.layer}.PIN"), f"{cell.name} {pin.name} has no {pin.layer} shape"

        labels = set()
        for name, index in indexes.items():
            if name.endswith(".LABEL"):
                labels |= {shape.text_string for shape in read.shapes(index).each() if shape.is_text()}
        assert labels == names, f"{cell.name} pin labels"
