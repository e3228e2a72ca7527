# LEF writer

from pathlib import Path

from .geometry import Rect

CLASSES = ("CORE", "CORE WELLTAP", "CORE SPACER", "CORE ANTENNACELL")
DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")
USES = ("SIGNAL", "CLOCK", "POWER", "GROUND")
ROUTING = ("li1", "met1")
BODIES = ("nwell", "pwell")


class LefError(ValueError):
    pass


def um(value):
    sign = "-" if value < 0 else ""
    value = abs(value)
    return f"{sign}{value // 1000}.{value % 1000:03d}"


def square_um(value):
    return f"{value // 1_000_000}.{value % 1_000_000:06d}"


def header():
    return [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        "UNITS",
        "  DATABASE MICRONS 1000 ;",
        "END UNITS",
        "",
    ]


def site_text(template):
    lines = header() + [
        f"SITE {template.site_name}",
        f"  CLASS {template.site_class} ;",
        f"  SYMMETRY {template.site_symmetry} ;",
        f"  SIZE {um(template.site_width)} BY {um(template.site_height)} ;",
        f"END {template.site_name}",
        "",
        "END LIBRARY",
    ]
    return "\n".join(lines) + "\n"


def lef_name(layers, name):
    layer = layers.get(name)
    if layer is None or not layer.lef:
        raise LefError(f"layer {name} has no LEF name in the layer table")
    return layer.lef


def union_area(rects):
    """Area covered by the rectangles, counting overlaps once."""
    xs = sorted({edge for rect in rects for edge in (rect.x0, rect.x1)})
    total = 0
    for left, right in zip(xs, xs[1:]):
        spans = sorted((rect.y0, rect.y1) for rect in rects if rect.x0 <= left and right <= rect.x1)
        covered, top = 0, None
        for y0, y1 in spans:
            if top is None or y0 > top:
                covered += y1 - y0
                top = y1
            elif y1 > top:
                covered += y1 - top
                top = y1
        total += covered * (right - left)
    return total


def gate_area(cell, pin):
    return sum(device.width * device.length for device in cell.devices if device.gate == pin.name)


def diff_area(cell, pin):
    poly = cell.on("poly")
    pieces = [rect for rect in cell.of_net(pin.name, "diff") if not any(rect.overlaps(gate) for gate in poly)]
    return union_area(pieces)


def body_rects(cell, pin):
    drawn = cell.of_net(pin.name, pin.layer)
    if drawn or pin.layer == "nwell":
        return drawn

    # Derive pwell below the nwell because the generators draw no pwell
    nwell = cell.on("nwell")
    if not nwell:
        raise LefError(f"{cell.name}: pin {pin.name} on pwell needs an nwell rectangle to find its top edge")
    bottom = min(rect.y0 for rect in nwell)
    if bottom <= 0:
        raise LefError(f"{cell.name}: nwell reaches y = {um(bottom)} um, which leaves no pwell for pin {pin.name}")
    return [Rect("pwell", 0, 0, cell.width, bottom, pin.name)]


def check(cell):
    if cell.kind not in CLASSES:
        raise LefError(f"{cell.name}: class {cell.kind!r} is not one of {', '.join(CLASSES)}")
    names = cell.ports()
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise LefError(f"{cell.name}: pin {', '.join(repeated)} is listed more than once")
    for pin in cell.pins:
        if pin.direction not in DIRECTIONS:
            raise LefError(f"{cell.name}: pin {pin.name} has direction {pin.direction!r}, not one of {', '.join(DIRECTIONS)}")
        if pin.use not in USES:
            raise LefError(f"{cell.name}: pin {pin.name} has use {pin.use!r}, not one of {', '.join(USES)}")
        if pin.layer not in ROUTING + BODIES:
            raise LefError(f"{cell.name}: pin {pin.name} is on layer {pin.layer!r}, not one of {', '.join(ROUTING + BODIES)}")


def rect_lines(rects, indent):
    return [f"{indent}RECT {um(rect.x0)} {um(rect.y0)} {um(rect.x1)} {um(rect.y1)} ;" for rect in rects]


def pin_lines(cell, pin, layers):
    lines = [f"  PIN {pin.name}", f"    DIRECTION {pin.direction} ;", f"    USE {pin.use} ;"]
    if pin.use in ("POWER", "GROUND") and pin.layer == "met1":
        lines.append("    SHAPE ABUTMENT ;")

    # Add antenna figures
    if pin.direction == "INPUT":
        area = gate_area(cell, pin)
        if area:
            lines.append(f"    ANTENNAGATEAREA {square_um(area)} ;")
    if pin.direction in ("INPUT", "OUTPUT"):
        area = diff_area(cell, pin)
        if area:
            lines.append(f"    ANTENNADIFFAREA {square_um(area)} ;")

    # Collect port shapes
    groups = []
    if pin.layer in BODIES:
        wells = body_rects(cell, pin)
        if not wells:
            raise LefError(f"{cell.name}: pin {pin.name} has no {pin.layer} rectangle of net {pin.name}")
        groups.append((pin.layer, wells))
    for layer in ROUTING:
        shapes = cell.of_net(pin.name, layer)
        if shapes:
            groups.append((layer, shapes))
    if not groups:
        raise LefError(f"{cell.name}: pin {pin.name} has no {' or '.join(ROUTING)} rectangle of net {pin.name}")

    lines.append("    PORT")
    for layer, shapes in groups:
        lines.append(f"      LAYER {lef_name(layers, layer)} ;")
        lines += rect_lines(shapes, "        ")
    lines += ["    END", f"  END {pin.name}"]
    return lines


def obstruction_lines(cell, layers):
    names = set(cell.ports())
    groups = []
    for layer in ROUTING:
        shapes = [rect for rect in cell.on(layer) if rect.net not in names]
        if shapes:
            groups.append((layer, shapes))
    if not groups:
        return []
    lines = ["  OBS"]
    for layer, shapes in groups:
        lines.append(f"    LAYER {lef_name(layers, layer)} ;")
        lines += rect_lines(shapes, "      ")
    lines.append("  END")
    return lines


def macro_lines(cell, template, layers):
    check(cell)
    lines = [
        f"MACRO {cell.name}",
        f"  CLASS {cell.kind} ;",
        f"  FOREIGN {cell.name} ;",
        "  ORIGIN 0.000 0.000 ;",
        f"  SIZE {um(cell.width)} BY {um(cell.height)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {template.site_name} ;",
    ]
    for pin in cell.pins:
        lines += pin_lines(cell, pin, layers)
    lines += obstruction_lines(cell, layers)
    lines.append(f"END {cell.name}")
    return lines


def macro_text(cell, template, layers):
    return "\n".join(macro_lines(cell, template, layers)) + "\n"


def library_text(cells, template, layers):
    lines = header()
    for cell in cells:
        lines += macro_lines(cell, template, layers) + [""]
    lines.append("END LIBRARY")
    return "\n".join(lines) + "\n"


def write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", encoding="ascii", newline="\n") as handle:
        handle.write(text)
    return path
