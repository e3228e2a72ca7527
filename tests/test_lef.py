# LEF writer tests

import os
import re
from collections import Counter
from dataclasses import replace
from pathlib import Path

import pytest

from ulring import lef
from ulring.cells import CELLS
from ulring.geometry import Cell, Device, Rect
from ulring.tech import Template, layers

TEMPLATE = Template()
LAYERS = layers()
NUMBER = re.compile(r"-?\d+\.\d{3}")
TECH_LEF = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"

# Hand figures for the sample inverter, in um^2
SAMPLE_GATE_AREA = 0.42 * 0.15 + 1.26 * 0.15
SAMPLE_DIFF_AREA = 0.27 * 0.42 + 0.27 * 1.26


def sample_cell():
    """A two-site inverter drawn by hand, with pins in schematic order."""
    cell = Cell("lef_sample_inv", 920, 4080, "CORE")

    # Draw rails with their contacts
    cell.add("met1", 0, -240, 920, 240, "VGND")
    cell.add("li1", 0, -85, 920, 85, "VGND")
    cell.add("mcon", 145, -85, 315, 85, "VGND")
    cell.add("met1", 0, 3840, 920, 4320, "VPWR")
    cell.add("li1", 0, 3995, 920, 4165, "VPWR")
    cell.add("mcon", 145, 3995, 315, 4165, "VPWR")
    cell.add("nwell", -190, 1900, 1110, 4270, "VPB")

    # Draw diffusion pieces and the gate
    cell.add("diff", 115, 340, 385, 760, "VGND")
    cell.add("diff", 385, 340, 535, 760)
    cell.add("diff", 535, 340, 805, 760, "Y")
    cell.add("diff", 115, 2190, 385, 3450, "VPWR")
    cell.add("diff", 385, 2190, 535, 3450, "A")
    cell.add("diff", 535, 2190, 805, 3450, "Y")
    cell.add("poly", 385, 210, 535, 3580, "A")

    # Draw li1 and met1 wiring
    cell.add("li1", 145, 85, 315, 760, "VGND")
    cell.add("li1", 145, 2190, 315, 3995, "VPWR")
    cell.add("li1", 145, 1700, 315, 2040, "A")
    cell.add("li1", 605, 300, 775, 3500, "Y")
    cell.add("mcon", 605, 1785, 775, 1955, "Y")
    cell.add("met1", 560, 1000, 820, 3000, "Y")
    cell.add("li1", 400, 1000, 520, 1200, "inner")
    cell.add("li1", 400, 1300, 520, 1500)
    cell.add("met1", 60, 1000, 400, 1200)

    # List devices and pins
    cell.devices += [
        Device("MN", TEMPLATE.nfet, "Y", "A", "VGND", "VNB", 420, 150),
        Device("MP", TEMPLATE.pfet, "Y", "A", "VPWR", "VPB", 1260, 150),
    ]
    cell.pin("A", "INPUT")
    cell.pin("Y", "OUTPUT")
    cell.pin("VGND", "INOUT", "GROUND", "met1")
    cell.pin("VNB", "INOUT", "GROUND", "pwell")
    cell.pin("VPB", "INOUT", "POWER", "nwell")
    cell.pin("VPWR", "INOUT", "POWER", "met1")
    return cell


def all_cells():
    return [(name, lambda name=name: CELLS[name](TEMPLATE)) for name in CELLS] + [("lef_sample_inv", sample_cell)]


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


def key(rect):
    return (LAYERS[rect.layer].lef, rect.x0, rect.y0, rect.x1, rect.y1)


def expected_port(cell, pin):
    shapes = [key(rect) for rect in cell.rects if rect.net == pin.name and rect.layer in lef.ROUTING]
    if pin.layer == "nwell":
        shapes += [key(rect) for rect in cell.of_net(pin.name, "nwell")]
    if pin.layer == "pwell":
        bottom = min(rect.y0 for rect in cell.on("nwell"))
        shapes.append((LAYERS["pwell"].lef, 0, 0, cell.width, bottom))
    return Counter(shapes)


# Site

def test_site():
    print("writing the site")
    site = parse(lef.site_text(TEMPLATE))["sites"]
    assert [entry["name"] for entry in site] == ["ul12site"]
    assert site[0]["fields"] == {"CLASS": "CORE", "SYMMETRY": "Y", "SIZE": "0.460 BY 4.080"}


# Macros against their cells

@pytest.mark.parametrize("name, build", all_cells(), ids=[name for name, _ in all_cells()])
def test_macro_agrees_with_cell(name, build):
    print(f"writing {name}")
    cell = build()
    text = lef.macro_text(cell, TEMPLATE, LAYERS)
    assert text == lef.macro_text(build(), TEMPLATE, LAYERS), "output differs between runs"
    macro = parse(f"VERSION 5.8 ;\nUNITS DATABASE MICRONS 1000 ; END UNITS\n{text}END LIBRARY\n")["macros"]
    assert len(macro) == 1
    macro = macro[0]
    fields = macro["fields"]

    print(f"checking outline and class of {name}")
    assert macro["name"] == cell.name
    assert fields["CLASS"] == cell.kind
    assert fields["FOREIGN"] == cell.name
    assert fields["ORIGIN"] == "0.000 0.000"
    width, height = (to_nm(word) for word in fields["SIZE"].split(" BY "))
    assert (width, height) == (cell.width, cell.height)
    assert fields["SYMMETRY"] == "X Y"
    assert fields["SITE"] == TEMPLATE.site_name

    print(f"checking pins of {name}")
    assert [pin["name"] for pin in macro["pins"]] == cell.ports()
    for pin, written in zip(cell.pins, macro["pins"]):
        assert written["fields"]["DIRECTION"] == pin.direction
        assert written["fields"]["USE"] == pin.use
        abutment = pin.use in ("POWER", "GROUND") and pin.layer == "met1"
        assert ("SHAPE" in written["fields"]) == abutment, f"SHAPE of {pin.name}"
        assert Counter(written["ports"]) == expected_port(cell, pin), f"port of {pin.name}"

    print(f"checking obstructions of {name}")
    names = set(cell.ports())
    routing = [rect for rect in cell.rects if rect.layer in lef.ROUTING]
    assert Counter(macro["obs"]) == Counter(key(rect) for rect in routing if rect.net not in names)
    written = Counter(macro["obs"])
    for pin in macro["pins"]:
        written += Counter(shape for shape in pin["ports"] if shape[0] in ("li1", "met1"))
    assert written == Counter(key(rect) for rect in routing), "li1 or met1 shapes missing or added"
    assert "mcon" not in text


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


def test_write(tmp_path):
    print("writing a file")
    text = lef.library_text([sample_cell()], TEMPLATE, LAYERS)
    path = lef.write(tmp_path / "lef" / "ul12.lef", text)
    assert path.read_bytes() == text.encode("ascii")


# Antenna figures

def antenna(cell):
    macro = parse(lef.library_text([cell], TEMPLATE, LAYERS))["macros"][0]
    return {pin["name"]: pin["fields"] for pin in macro["pins"]}


def test_antenna_by_hand():
    print(f"checking antenna areas: gate {SAMPLE_GATE_AREA:.6f} um^2, diffusion {SAMPLE_DIFF_AREA:.6f} um^2")
    pins = antenna(sample_cell())
    assert float(pins["A"]["ANTENNAGATEAREA"]) == pytest.approx(0.252, abs=1e-9)
    assert float(pins["A"]["ANTENNAGATEAREA"]) == pytest.approx(SAMPLE_GATE_AREA, abs=1e-9)
    assert float(pins["Y"]["ANTENNADIFFAREA"]) == pytest.approx(0.4536, abs=1e-9)
    assert float(pins["Y"]["ANTENNADIFFAREA"]) == pytest.approx(SAMPLE_DIFF_AREA, abs=1e-9)
    assert "ANTENNADIFFAREA" not in pins["A"] and "ANTENNAGATEAREA" not in pins["Y"]
    for name in ("VGND", "VNB", "VPB", "VPWR"):
        assert not any(field.startswith("ANTENNA") for field in pins[name]), name


def test_antenna_skips_channel_and_overlap():
    print("checking that a channel on the output net and a repeated piece are not counted")
    cell = sample_cell()
    channel = next(rect for rect in cell.on("diff") if rect.net is None)
    cell.rects[cell.rects.index(channel)] = replace(channel, net="Y")
    cell.add("diff", 535, 340, 805, 760, "Y")
    cell.add("diff", 600, 400, 805, 700, "Y")
    pins = antenna(cell)
    assert float(pins["Y"]["ANTENNADIFFAREA"]) == pytest.approx(SAMPLE_DIFF_AREA, abs=1e-9)


def test_zero_antenna_is_left_out():
    print("checking that pins without devices get no antenna keyword")
    cell = sample_cell()
    cell.devices.clear()
    cell.rects = [rect for rect in cell.rects if rect.layer != "diff"]
    pins = antenna(cell)
    assert not any(field.startswith("ANTENNA") for fields in pins.values() for field in fields)


# Body pins

def test_drawn_pwell_is_used():
    print("checking that a drawn pwell takes the place of the derived one")
    cell = sample_cell()
    cell.add("pwell", 0, 0, 920, 1700, "VNB")
    pin = next(pin for pin in parse(lef.library_text([cell], TEMPLATE, LAYERS))["macros"][0]["pins"] if pin["name"] == "VNB")
    assert pin["ports"] == [("pwell", 0, 0, 920, 1700)]


# Garbled cells

def test_pin_without_shape_fails():
    print("checking a pin with no shape")
    cell = sample_cell()
    cell.pin("Z", "OUTPUT")
    with pytest.raises(lef.LefError, match="lef_sample_inv: pin Z has no li1 or met1 rectangle of net Z"):
        lef.macro_text(cell, TEMPLATE, LAYERS)


def test_unknown_class_fails():
    print("checking an unknown class")
    cell = sample_cell()
    cell.kind = "CORE TIEHIGH"
    with pytest.raises(lef.LefError, match="class 'CORE TIEHIGH' is not one of CORE, CORE WELLTAP, CORE SPACER, CORE ANTENNACELL"):
        lef.macro_text(cell, TEMPLATE, LAYERS)


@pytest.mark.parametrize("change, message", [
    (lambda cell: cell.pin("A", "INPUT"), "pin A is listed more than once"),
    (lambda cell: setattr(cell.pins[0], "direction", "IN"), "pin A has direction 'IN'"),
    (lambda cell: setattr(cell.pins[0], "use", "DATA"), "pin A has use 'DATA'"),
    (lambda cell: setattr(cell.pins[0], "layer", "met2"), "pin A is on layer 'met2'"),
    (lambda cell: setattr(cell, "rects", [rect for rect in cell.rects if rect.layer != "nwell"]), "pin VNB on pwell needs an nwell"),
])
def test_garbled_pins_fail(change, message):
    print(f"checking the message: {message}")
    cell = sample_cell()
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
    db = pytest.importorskip("klayout.db")
    if not TECH_LEF.is_file():
        pytest.skip(f"no technology LEF at {TECH_LEF} (set PDK_ROOT)")
    cells = [build() for _, build in all_cells()]
    site = lef.write(tmp_path / "ul12_site.lef", lef.site_text(TEMPLATE))
    library = lef.write(tmp_path / "ul12.lef", lef.library_text(cells, TEMPLATE, LAYERS))

    print(f"reading {library.name} with KLayout")
    options = db.LoadLayoutOptions()
    options.lefdef_config.lef_files = [str(TECH_LEF), str(site)]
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
