#!/usr/bin/env python3
# Routed block GDS from its DEF and the cells' GDS

import argparse
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ulring import block, cells  # noqa: E402
from ulring.tech import layers, pdk_root  # noqa: E402

# The kit's manufacturing grid in database units (1 nm)
GRID = 5

# LEF and DEF purposes drawn as wiring; PIN and LEFPIN shapes are drawn and also written on the pin datatype
WIRING = "NET,SPNET,VIA,PIN,LEFPIN,FILL"


class MergeError(RuntimeError):
    pass


def layer_map(table):
    """KLayout's LEF/DEF map file text for every layer that the table gives a LEF name."""
    lines = []
    for layer in table.values():
        if not layer.lef:
            continue
        gds_layer, datatype = layer.gds
        lines.append(f"{layer.lef} {WIRING} {gds_layer} {datatype}")
        if layer.pin:
            lines.append(f"{layer.lef} PIN,LEFPIN {layer.pin[0]} {layer.pin[1]}")
        if layer.label:
            lines.append(f"NAME {layer.lef}/PIN {layer.label[0]} {layer.label[1]}")
    if "prBoundary" in table:
        lines.append(f"DIEAREA ALL {table['prBoundary'].gds[0]} {table['prBoundary'].gds[1]}")
    return "\n".join(lines) + "\n"


def snap_labels(layout, top, table, grid=GRID):
    """Move each pin label onto the kit's grid, inside its own pin shape.

    KLayout puts a pin's label at the centre of the pin, which is off the
    5 nm grid where the pin's height is an odd number of nanometres; Magic then
    refines its internal grid on reading the GDS.
    """
    for layer in table.values():
        if not (layer.label and layer.pin):
            continue
        labels, pins = layout.find_layer(*layer.label), layout.find_layer(*layer.pin)
        if labels is None:
            continue
        shapes = [shape.bbox() for shape in top.shapes(pins).each()] if pins is not None else []
        for shape in list(top.shapes(labels).each()):
            if not shape.is_text():
                continue
            text = shape.text
            x, y = (grid * round(value / grid) for value in (text.x, text.y))
            if not any(box.contains(db.Point(x, y)) for box in shapes):
                raise MergeError(f"label {text.string} at ({text.x}, {text.y}) has no pin shape around "
                                 f"({x}, {y}) on layer {layer.lef}")
            moved = db.Text(text.string, db.Trans(x, y))
            moved.size = text.size
            shape.text = moved


def merge(def_path, lef_files, gds_dir, out, cells, map_path):
    table = layers()
    map_path.write_text(layer_map(table))
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(Path(map_path).resolve())
    config.lef_files = [str(path) for path in lef_files]
    config.read_lef_with_def = False
    config.produce_cell_outlines = False

    layout = db.Layout()
    layout.read(str(def_path), options)
    top = layout.top_cell()
    if top is None:
        raise MergeError(f"{def_path}: no top cell")

    # A macro with FOREIGN is read as an empty (ghost) cell of that name; vias are cells with shapes
    placed = sorted({layout.cell(inst.cell_index).name for inst in top.each_inst()
                     if layout.cell(inst.cell_index).is_ghost_cell()})
    unknown = [name for name in placed if name not in cells]
    if unknown:
        raise MergeError(f"{def_path} places cells that the library does not hold: {', '.join(unknown)}")
    for name in placed:
        path = Path(gds_dir) / f"{name}.gds"
        if not path.is_file():
            raise MergeError(f"no GDS for {name}: {path} is missing (run make views)")
        source = db.Layout()
        source.read(str(path))
        if source.dbu != layout.dbu:
            raise MergeError(f"{path}: database unit {source.dbu} differs from the DEF's {layout.dbu}")
        found = source.cell(name)
        if found is None:
            raise MergeError(f"{path} holds no structure named {name}")
        target = layout.cell(name)
        target.clear()
        target.copy_tree(found)

    snap_labels(layout, top, table)
    layout.write(str(out))
    return placed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="block/merge_gds.py")
    parser.add_argument("--out", default="build/block")
    parser.add_argument("--gds", default="build/gds")
    args = parser.parse_args(argv)
    out = Path(args.out)
    def_path = out / f"{block.DESIGN}.def"
    if not def_path.is_file():
        print(f"merge: FAILED: {def_path} is missing (run block/flow.tcl)", file=sys.stderr)
        return 1
    lef_files = [pdk_root() / block.TECH_LEF, *(ROOT / path for path in block.LEF)]
    try:
        placed = merge(def_path, lef_files, args.gds, out / f"{block.DESIGN}.gds", list(cells.CELLS),
                       out / f"{block.DESIGN}.map")
    except (MergeError, RuntimeError) as error:
        print(f"merge: FAILED: {error}", file=sys.stderr)
        return 1
    print(f"merge: wrote {out / (block.DESIGN + '.gds')} with {', '.join(placed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
