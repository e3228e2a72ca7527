# Magic layout writer

from pathlib import Path

import numpy as np

from .tech import Template, layers as read_layers

SCALE = 5
LABEL_HALF = 17
IMPLIED = {"npc", "areaid.standardc", "prBoundary"}
DRAWN = {"nwell", "pwell", "diff", "tap", "poly", "licon1", "nsdm", "psdm", "lvtn", "li1", "mcon", "met1", "areaid.diode"}
LABEL_TYPES = {"li1": "locali", "met1": "metal1", "nwell": "nwell", "pwell": "pwell"}
DIRECTIONS = {"INPUT": "input", "OUTPUT": "output", "INOUT": "bidirectional"}
USES = {"SIGNAL": "signal", "POWER": "power", "GROUND": "ground"}


class MagError(ValueError):
    pass


class Grid:
    """Every rectangle edge of the cell, with one boolean mask per layer."""

    def __init__(self, cell):
        self.cell = cell
        self.xs = sorted({rect.x0 for rect in cell.rects} | {rect.x1 for rect in cell.rects})
        self.ys = sorted({rect.y0 for rect in cell.rects} | {rect.y1 for rect in cell.rects})
        self.column = {x: index for index, x in enumerate(self.xs)}
        self.row = {y: index for index, y in enumerate(self.ys)}
        self.masks = {}

    def __getitem__(self, layer):
        if layer not in self.masks:
            mask = np.zeros((max(len(self.ys) - 1, 0), max(len(self.xs) - 1, 0)), bool)
            for rect in self.cell.on(layer):
                mask[self.row[rect.y0]:self.row[rect.y1], self.column[rect.x0]:self.column[rect.x1]] = True
            self.masks[layer] = mask
        return self.masks[layer]

    def check(self, mask, problem):
        if mask.any():
            row, column = np.argwhere(mask)[0]
            raise MagError(f"{self.cell.name}: {problem} at ({self.xs[column]}, {self.ys[row]}) nm")

    def rects(self, mask):
        """Merge runs of a mask into rectangles, row runs first and then upwards."""
        found, open_runs = [], {}
        for row in range(mask.shape[0] + 1):
            runs = set()
            if row < mask.shape[0]:
                edges = np.flatnonzero(np.diff(np.concatenate(([0], mask[row].astype(np.int8), [0]))))
                runs = set(zip(edges[0::2].tolist(), edges[1::2].tolist()))
            for run in sorted(set(open_runs) - runs):
                found.append((self.xs[run[0]], self.ys[open_runs.pop(run)], self.xs[run[1]], self.ys[row]))
            for run in runs - set(open_runs):
                open_runs[run] = row
        return sorted(found, key=lambda box: (-box[1], box[0]))


def paint(grid):
    """Magic types of every plane, in file order."""
    diff, tap, poly, licon = grid["diff"], grid["tap"], grid["poly"], grid["licon1"]
    nsdm, psdm, lvtn = grid["nsdm"], grid["psdm"], grid["lvtn"]
    li1, mcon, met1 = grid["li1"], grid["mcon"], grid["met1"]
    active = diff | tap

    # Reject what Magic cannot express
    grid.check(grid["nwell"] & grid["pwell"], "nwell overlaps pwell")
    grid.check(diff & tap, "diff overlaps tap")
    grid.check(active & ~(nsdm | psdm), "diff or tap lies under no implant")
    grid.check(active & nsdm & psdm, "diff or tap lies under both nsdm and psdm")
    grid.check(poly & tap, "poly crosses tap")
    grid.check(licon & ~(active | poly), "licon1 lies over nothing")
    grid.check(licon & poly & active, "licon1 lies on a gate")
    grid.check(licon & ~li1, "licon1 is not covered by li1")
    grid.check(mcon & ~(li1 & met1), "mcon is not covered by both li1 and met1")

    # Split diffusion by implant and diode marker
    gate = poly & diff
    plain = ~poly & ~licon
    diode = diff & nsdm & grid["areaid.diode"]
    grid.check(grid["areaid.diode"] & (poly | psdm), "the diode marker lies over poly or psdm")
    diff = diff & ~diode
    return {
        "nwell": grid["nwell"],
        "pwell": grid["pwell"],
        "nmos": gate & nsdm & ~lvtn,
        "nmoslvt": gate & nsdm & lvtn,
        "pmos": gate & psdm & ~lvtn,
        "pmoslvt": gate & psdm & lvtn,
        "ndiff": diff & nsdm & plain,
        "pdiff": diff & psdm & plain,
        "ndiffc": diff & nsdm & licon,
        "ndiode": diode & ~licon,
        "ndiodec": diode & licon,
        "pdiffc": diff & psdm & licon,
        "nsubdiff": tap & nsdm & ~licon,
        "psubdiff": tap & psdm & ~licon,
        "nsubdiffcont": tap & nsdm & licon,
        "psubdiffcont": tap & psdm & licon,
        "poly": poly & ~diff & ~licon,
        "polycont": poly & ~diff & licon,
        "locali": li1 & ~licon & ~mcon,
        "viali": mcon,
        "metal1": met1 & ~mcon,
    }


def port_of(cell, text):
    for index, pin in enumerate(cell.pins, 1):
        if pin.name == text:
            if pin.direction not in DIRECTIONS or pin.use not in USES:
                raise MagError(f"{cell.name}: pin {pin.name} has direction {pin.direction!r} and use {pin.use!r}")
            return f"port {index} nsew {USES[pin.use]} {DIRECTIONS[pin.direction]}"
    return None


def text(cell, layers=None, template=None, source=None):
    table = layers or read_layers()
    template = template or Template()

    # Check layer names
    for name in sorted({rect.layer for rect in cell.rects}):
        if name not in table:
            raise MagError(f"{cell.name}: layer {name!r} is not in the layer table")
        if name not in DRAWN | IMPLIED:
            raise MagError(f"{cell.name}: layer {name!r} has no Magic type in this writer")

    lines = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]

    # Write paint
    grid = Grid(cell)
    for kind, mask in paint(grid).items():
        boxes = grid.rects(mask)
        if boxes:
            lines.append(f"<< {kind} >>")
            lines += [f"rect {' '.join(str(value // SCALE) for value in box)}" for box in boxes]

    # Write labels
    if cell.labels:
        lines.append("<< labels >>")
    for label in cell.labels:
        if label.layer not in LABEL_TYPES:
            raise MagError(f"{cell.name}: label {label.text} is on {label.layer!r}, which takes no Magic label")
        x, y = label.x // SCALE, label.y // SCALE
        box = f"{x - LABEL_HALF} {y - LABEL_HALF} {x + LABEL_HALF} {y + LABEL_HALF}"
        lines.append(f"flabel {LABEL_TYPES[label.layer]} s {box} 0 FreeSans 200 0 0 0 {label.text}")
        port = port_of(cell, label.text)
        if port:
            lines.append(port)

    # Write properties in Magic's own order
    lines += ["<< properties >>", f"string FIXED_BBOX 0 0 {cell.width // SCALE} {cell.height // SCALE}"]
    if source:
        lines += gds_properties(cell, source)
    lines += [f"string LEFclass {cell.kind}",
              f"string LEFsite {template.site_name}",
              "string LEFsymmetry X Y",
              "<< end >>"]
    return "\n".join(lines) + "\n"


def gds_properties(cell, source):
    """GDS_FILE, GDS_START and GDS_END, so that Magic copies the cell's own structure on gds write.

    Magic opens a relative GDS_FILE from its working directory, not from the folder of the .mag,
    so the path must be absolute. It copies the bytes without rescaling, so the stream must use
    the 1 nm database unit of Magic's own output.
    """
    file, start, end = source
    if not Path(file).is_absolute():
        raise MagError(f"{cell.name}: GDS_FILE {file} is not an absolute path")
    if not 0 < start < end:
        raise MagError(f"{cell.name}: GDS_START {start} and GDS_END {end} span nothing")
    return [f"string GDS_END {end}", f"string GDS_FILE {file}", f"string GDS_START {start}"]


def write(cell, path, layers=None, template=None, source=None):
    data = text(cell, layers, template, source)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(data)
    return path
