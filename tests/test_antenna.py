# Antenna figures against the drawn diffusion

import re
from pathlib import Path

import klayout.db as db
import pytest

from ulring import cells

BUILD = Path(__file__).resolve().parent.parent / "build"
LIBRARY = BUILD / "lef" / "ul12.lef"
PASSES = 50

# SKY130 GDS layers
DIFF, POLY, LICON1, LI1, MCON, MET1 = (65, 20), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20)
LI1_LABEL = (67, 5)

DIRECTION = re.compile(r"DIRECTION (INPUT|OUTPUT|INOUT) ;")
DIFF_AREA = re.compile(r"ANTENNADIFFAREA (\d+\.\d{6}) ;")


class InputError(Exception):
    pass


# Read the LEF

def read_lef(path):
    """Direction and ANTENNADIFFAREA (None when absent) of every pin, by macro."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} is missing, so run make views first")
    macros, macro, pin, closed = {}, None, None, False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words, where = line.split(), f"{path}:{number}"
        if not words:
            continue
        if closed:
            raise InputError(f"{where}: text after END LIBRARY")
        if words[0] == "MACRO" and len(words) == 2 and macro is None:
            macro = words[1]
            macros[macro] = {}
        elif words[0] == "PIN" and len(words) == 2 and macro and pin is None:
            pin = words[1]
            macros[macro][pin] = {"direction": None, "diff": None}
        elif pin and words[0] == "DIRECTION":
            if not (match := DIRECTION.fullmatch(line.strip())):
                raise InputError(f"{where}: unparsed direction '{line.strip()}'")
            macros[macro][pin]["direction"] = match[1]
        elif pin and words[0] == "ANTENNADIFFAREA":
            if not (match := DIFF_AREA.fullmatch(line.strip())) or macros[macro][pin]["diff"] is not None:
                raise InputError(f"{where}: unparsed or repeated '{line.strip()}'")
            macros[macro][pin]["diff"] = float(match[1])
        elif words == ["END", str(pin)]:
            if macros[macro][pin]["direction"] is None:
                raise InputError(f"{where}: pin {pin} of {macro} has no DIRECTION")
            pin = None
        elif words == ["END", str(macro)] and pin is None:
            macro = None
        elif words == ["END", "LIBRARY"] and macro is None:
            closed = True
    if not closed:
        raise InputError(f"{path} ends before END LIBRARY")
    return macros


def listed(lef, cell, pin):
    if cell not in lef:
        raise InputError(f"the LEF has no macro {cell}")
    if pin not in lef[cell]:
        raise InputError(f"the LEF macro {cell} has no pin {pin}")
    return lef[cell][pin]


# Trace the GDS

def read_gds(path, name):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} is missing, so run make views first")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"{path} cannot be read: {error}") from None
    top = layout.cell(name)
    if top is None:
        raise InputError(f"{path} holds no cell {name}")
    if round(layout.dbu * 1000, 9) != 1:
        raise InputError(f"{path} has a database unit of {layout.dbu} um, not 1 nm")
    return layout, top


def drawn_diffusion(layout, top, pin):
    """Area in um^2 of the source and drain diffusion joined to the li1 label of pin."""
    def shapes(pair):
        return db.Region(top.begin_shapes_rec(layout.layer(*pair))).merged()

    cuts, local, vias, metal = shapes(LICON1), shapes(LI1), shapes(MCON), shapes(MET1)
    source_drain = (shapes(DIFF) - shapes(POLY)).merged()

    # Start from the li1 under the label
    labels = db.Texts(top.begin_shapes_rec(layout.layer(*LI1_LABEL))).with_text(pin, False)
    if labels.is_empty():
        raise InputError(f"{top.name} has no li1 label {pin}")
    seed = local.interacting(labels)
    if seed.is_empty():
        raise InputError(f"the label {pin} of {top.name} lies on no li1")

    # Grow the net through licon1 and mcon until it stops changing
    li1, met1, diffusion = seed, db.Region(), db.Region()
    for _ in range(PASSES):
        before = (li1.area(), met1.area(), diffusion.area())
        diffusion = source_drain.overlapping(cuts.overlapping(li1))
        met1 = metal.overlapping(vias.overlapping(li1))
        li1 = seed | local.overlapping(cuts.overlapping(diffusion) + vias.overlapping(met1))
        if (li1.area(), met1.area(), diffusion.area()) == before:
            return diffusion.area() / 1e6
    raise InputError(f"the net of {pin} in {top.name} still grew after {PASSES} passes")


# Compare

@pytest.mark.parametrize("name", list(cells.CELLS))
def test_diffusion_area_of_every_pin(name):
    lef = read_lef(LIBRARY)
    layout, top = read_gds(BUILD / "gds" / f"{name}.gds", name)
    if name not in lef:
        raise InputError(f"the LEF has no macro {name}")

    # Take the pins labelled on li1 and the LEF's inputs and outputs
    texts = db.Texts(top.begin_shapes_rec(layout.layer(*LI1_LABEL)))
    labelled = {text.string for text in texts.each()}
    signals = {pin for pin, fields in lef[name].items() if fields["direction"] in ("INPUT", "OUTPUT")}
    print(f"\n{name}: li1 labels {sorted(labelled) or 'none'}, LEF signal pins {sorted(signals) or 'none'}")
    for pin in sorted(labelled | signals):
        fields = listed(lef, name, pin)
        drawn, figure = drawn_diffusion(layout, top, pin), fields["diff"]
        print(f"  {pin} {fields['direction']}: drawn {drawn:.6f} um^2, LEF {'none' if figure is None else f'{figure:.6f} um^2'}")
        if fields["direction"] == "OUTPUT":
            assert drawn > 0, f"{name}: output {pin} reaches no diffusion"
        if drawn == 0:
            assert figure is None, f"{name}: {pin} owns no diffusion but the LEF gives ANTENNADIFFAREA {figure}"
        else:
            assert figure is not None, f"{name}: {pin} owns {drawn:.6f} um^2 of diffusion but the LEF gives no ANTENNADIFFAREA"
            assert abs(figure - drawn) < 0.5e-6, f"{name}: {pin} owns {drawn:.6f} um^2 of diffusion, the LEF gives {figure:.6f}"


def test_inverter_output_by_hand():
    """Y owns the diffusion from the gate edge to 0.04 um past its licon column (0.055 + 0.17 + 0.04 um)
    across the 1.10 um nfet and the 0.42 um pfet."""
    figure = (0.055 + 0.17 + 0.04) * (1.10 + 0.42)
    layout, top = read_gds(BUILD / "gds" / "ul12_inv_1.gds", "ul12_inv_1")
    drawn, pin = drawn_diffusion(layout, top, "Y"), listed(read_lef(LIBRARY), "ul12_inv_1", "Y")
    print(f"\nul12_inv_1 Y: hand {figure:.6f}, drawn {drawn:.6f}, LEF {pin['diff']} um^2")
    assert drawn == pytest.approx(figure, abs=0.5e-6)
    assert pin["diff"] == pytest.approx(figure, abs=0.5e-6)


@pytest.mark.parametrize("name", list(cells.CELLS))
def test_contacted_diffusion_carries_its_contacts_net(name):
    cell = cells.build(name)
    for piece in cell.on("diff"):
        nets = {cut.net for cut in cell.on("licon1") if cut.overlaps(piece)}
        if nets:
            print(f"  {name}: diff at x {piece.x0}..{piece.x1} is {piece.net}, its licons {sorted(nets)}")
            assert nets == {piece.net}, f"{name}: diff at x {piece.x0}..{piece.x1} nm is tagged {piece.net} under licons of {sorted(nets)}"


# Missing and garbled inputs

LEF_TEXT = """VERSION 5.8 ;
MACRO ul12_inv_1
  CLASS CORE ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.228000 ;
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.402800 ;
  END Y
END ul12_inv_1

END LIBRARY
"""


def write(tmp_path, text):
    path = tmp_path / "case.lef"
    path.write_text(text)
    return path


def test_lef_case_reads(tmp_path):
    lef = read_lef(write(tmp_path, LEF_TEXT))
    print(f"\n{lef}")
    assert listed(lef, "ul12_inv_1", "Y") == {"direction": "OUTPUT", "diff": 0.4028}
    assert listed(lef, "ul12_inv_1", "A") == {"direction": "INPUT", "diff": None}


@pytest.mark.parametrize("old, new, message", [
    ("0.402800", "0.4o2800", "unparsed or repeated"),
    ("    ANTENNADIFFAREA 0.402800 ;\n", "    ANTENNADIFFAREA 0.402800 ;\n" * 2, "unparsed or repeated"),
    ("DIRECTION OUTPUT", "DIRECTION OUT", "unparsed direction"),
    ("    DIRECTION INPUT ;\n", "", "pin A of ul12_inv_1 has no DIRECTION"),
    ("END LIBRARY\n", "", "ends before END LIBRARY"),
])
def test_garbled_lef_fails(tmp_path, old, new, message):
    with pytest.raises(InputError, match=message) as error:
        read_lef(write(tmp_path, LEF_TEXT.replace(old, new)))
    print(f"\nrefused: {error.value}")


def test_lef_without_the_pin_fails(tmp_path):
    lef = read_lef(write(tmp_path, re.sub(r"  PIN Y\n.*?  END Y\n", "", LEF_TEXT, flags=re.S)))
    for cell, pin, message in (("ul12_inv_1", "Y", "has no pin Y"), ("ul12_nand2_1", "Y", "has no macro")):
        with pytest.raises(InputError, match=message) as error:
            listed(lef, cell, pin)
        print(f"\nrefused: {error.value}")


def test_missing_files_fail(tmp_path):
    with pytest.raises(InputError, match="missing, so run make views") as error:
        read_gds(tmp_path / "ul12_inv_1.gds", "ul12_inv_1")
    print(f"\nrefused: {error.value}")
    with pytest.raises(InputError, match="missing, so run make views") as error:
        read_lef(tmp_path / "ul12.lef")
    print(f"refused: {error.value}")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "ul12_inv_1.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"garbled" * 8)
    with pytest.raises(InputError, match="cannot be read") as error:
        read_gds(path, "ul12_inv_1")
    print(f"\nrefused: {error.value}")


def test_gds_without_the_label_fails(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    top.shapes(layout.layer(*LI1)).insert(db.Box(0, 0, 170, 1000))
    top.shapes(layout.layer(*LI1_LABEL)).insert(db.Text("A", 500, 500))
    layout.write(str(tmp_path / "case.gds"))
    layout, top = read_gds(tmp_path / "case.gds", "case")
    for pin, message in (("Y", "has no li1 label Y"), ("A", "label A of case lies on no li1")):
        with pytest.raises(InputError, match=message) as error:
            drawn_diffusion(layout, top, pin)
        print(f"\nrefused: {error.value}")
    with pytest.raises(InputError, match="holds no cell ul12_inv_1"):
        read_gds(tmp_path / "case.gds", "ul12_inv_1")
