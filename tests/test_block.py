# Routed block flow and GDS merge

import importlib.util
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from cases.commands import need
from ulring import block, cells
from ulring.tech import layers, pdk_root

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
DEF = BUILD / "block" / "ul12_demo.def"
LAYER_TABLE = ROOT / "tech" / "sky130_layers.toml"

spec = importlib.util.spec_from_file_location("merge_gds", ROOT / "block" / "merge_gds.py")
merge_gds = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_gds)


def attempt(command, env=None, timeout=300):
    """A command's result, whether it passed or failed, run from the repository root."""
    result = subprocess.run([str(part) for part in command], capture_output=True, text=True, timeout=timeout,
                            cwd=ROOT, env={**os.environ, **(env or {})})
    return result, result.stdout + result.stderr


def write_settings(out, gds_dir, lef=None):
    command = [sys.executable, "-m", "ulring.block", "settings", "--out", out, "--gds", gds_dir]
    if lef:
        command += ["--lef", *lef]
    result, printed = attempt(command)
    assert result.returncode == 0, printed
    return out / "settings.tcl"


def run_flow(settings):
    need("openroad")
    return attempt(["openroad", "-exit", "-no_init", "block/flow.tcl"], env={"BLOCK_SETTINGS": str(settings)})


def gds_copy(tmp_path, without=None):
    folder = tmp_path / "gds"
    shutil.copytree(BUILD / "gds", folder)
    if without:
        (folder / f"{without}.gds").unlink()
    return folder


# Flow stops on a missing view

def test_flow_stops_without_a_lef_macro(tmp_path):
    """The flow names the cell whose MACRO is missing from the LEF files."""
    text = (ROOT / "lef" / "ul12.lef").read_text()
    trimmed, count = re.subn(r"^MACRO ul12_inv_1\n.*?^END ul12_inv_1\n", "", text, flags=re.M | re.S)
    assert count == 1
    lef = tmp_path / "ul12_no_inv.lef"
    lef.write_text(trimmed)
    settings = write_settings(tmp_path, BUILD / "gds", lef=["lef/ul12_site.lef", lef])

    result, printed = run_flow(settings)
    print(f"block: openroad exited {result.returncode}: {printed.strip().splitlines()[-1]}")
    assert result.returncode != 0
    assert f"block: FAILED: no LEF macro for ul12_inv_1 in {ROOT / 'lef' / 'ul12_site.lef'}, {lef}" in printed
    assert not (tmp_path / "ul12_demo.def").exists()


def test_flow_stops_without_a_gds(tmp_path):
    """The flow names the cell whose GDS left the folder after the settings were written."""
    folder = gds_copy(tmp_path)
    settings = write_settings(tmp_path, folder)
    (folder / "ul12_nand2_1.gds").unlink()

    result, printed = run_flow(settings)
    print(f"block: openroad exited {result.returncode}: {printed.strip().splitlines()[-1]}")
    assert result.returncode != 0
    assert f"block: FAILED: no GDS for ul12_nand2_1: {folder / 'ul12_nand2_1.gds'} is missing" in printed


def test_settings_refuse_a_gds_folder_without_a_cell(tmp_path):
    """python -m ulring.block settings exits 1 and names the cell without GDS."""
    folder = gds_copy(tmp_path, without="ul12_nand2_1")
    result, printed = attempt([sys.executable, "-m", "ulring.block", "settings", "--out", tmp_path / "out",
                               "--gds", folder])
    print(f"block: settings exited {result.returncode}: {printed.strip()}")
    assert result.returncode == 1
    assert f"block: FAILED: no GDS for ul12_nand2_1 in {folder}" in result.stderr
    assert not (tmp_path / "out" / "settings.tcl").exists()


def test_settings_point_at_their_folders(tmp_path):
    """The settings send the flow's output to --out and read the GDS from --gds."""
    folder = gds_copy(tmp_path)
    text = write_settings(tmp_path / "out", folder).read_text()
    print(text)
    assert f"set out_dir {(tmp_path / 'out').resolve()}\n" in text
    assert f"set gds_dir {folder.resolve()}\n" in text
    assert f"set cells {{{' '.join(cells.CELLS)}}}\n" in text


# Pin labels onto the grid

def labelled_layout(pin_box, label_at, name="A"):
    """One met1 pin shape and one met1 label in a top cell."""
    table = layers()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    met1 = table["met1"]
    top.shapes(layout.layer(*met1.pin)).insert(db.Box(*pin_box))
    text = db.Text(name, db.Trans(*label_at))
    text.size = 100
    top.shapes(layout.layer(*met1.label)).insert(text)
    return layout, top, table


def texts(layout, top, pair):
    return [shape.text for shape in top.shapes(layout.layer(*pair)).each() if shape.is_text()]


def test_label_at_odd_nanometres_moves_onto_the_grid():
    """A label at (231, 167) nm in a pin of odd height lands on (230, 165), still inside the pin."""
    box = (0, 0, 462, 333)
    layout, top, table = labelled_layout(box, (231, 167))
    merge_gds.snap_labels(layout, top, table)

    [text] = texts(layout, top, table["met1"].label)
    print(f"merge: label {text.string} moved to ({text.x}, {text.y}) nm")
    assert (text.x, text.y) == (230, 165)
    assert text.x % merge_gds.GRID == 0 and text.y % merge_gds.GRID == 0
    assert db.Box(*box).contains(db.Point(text.x, text.y))
    assert (text.string, text.size) == ("A", 100)


def test_label_without_a_pin_shape_fails():
    """A label with no pin shape around it stops the merge."""
    layout, top, table = labelled_layout((0, 0, 460, 330), (1001, 999))
    with pytest.raises(merge_gds.MergeError) as caught:
        merge_gds.snap_labels(layout, top, table)
    print(f"merge: {caught.value}")
    assert str(caught.value) == "label A at (1001, 999) has no pin shape around (1000, 1000) on layer met1"


# LEF/DEF layer map

def test_layer_map_matches_the_layer_table():
    """met1 to met4 and via to via3 carry the GDS numbers of tech/sky130_layers.toml."""
    with open(LAYER_TABLE, "rb") as handle:
        table = tomllib.load(handle)["layer"]
    lines = merge_gds.layer_map(layers()).splitlines()
    print("\n".join(lines))

    for name in ("met1", "met2", "met3", "met4", "via", "via2", "via3"):
        layer, datatype = table[name]["gds"]
        assert f"{name} NET,SPNET,VIA,PIN,LEFPIN,FILL {layer} {datatype}" in lines
    for name in ("met1", "met2", "met3", "met4"):
        assert f"{name} PIN,LEFPIN {table[name]['pin'][0]} {table[name]['pin'][1]}" in lines
        assert f"NAME {name}/PIN {table[name]['label'][0]} {table[name]['label'][1]}" in lines
    layer, datatype = table["prBoundary"]["gds"]
    assert f"DIEAREA ALL {layer} {datatype}" in lines


# Merge of the routed DEF with the cells' GDS

def merge_into(tmp_path, gds_dir, library):
    lef_files = [pdk_root() / block.TECH_LEF, *(ROOT / path for path in block.LEF)]
    return merge_gds.merge(DEF, lef_files, gds_dir, tmp_path / "ul12_demo.gds", library, tmp_path / "ul12_demo.map")


def test_merge_refuses_a_missing_gds(tmp_path):
    """A placed cell whose GDS is missing stops the merge and is named."""
    folder = gds_copy(tmp_path, without="ul12_nand2_1")
    with pytest.raises(merge_gds.MergeError) as caught:
        merge_into(tmp_path, folder, list(cells.CELLS))
    print(f"merge: {caught.value}")
    assert str(caught.value) == f"no GDS for ul12_nand2_1: {folder / 'ul12_nand2_1.gds'} is missing (run make views)"
    assert not (tmp_path / "ul12_demo.gds").exists()


def test_merge_refuses_a_cell_outside_the_library(tmp_path):
    """A cell that the DEF places but the library does not hold stops the merge."""
    library = [name for name in cells.CELLS if name != "ul12_inv_1"]
    with pytest.raises(merge_gds.MergeError) as caught:
        merge_into(tmp_path, BUILD / "gds", library)
    print(f"merge: {caught.value}")
    assert str(caught.value) == f"{DEF} places cells that the library does not hold: ul12_inv_1"
