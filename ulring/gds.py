# GDSII stream writer

import struct
from pathlib import Path
from typing import NamedTuple

from .geometry import Cell
from .tech import layers as read_layers

PIN_SIZE = 170
USER_UNIT = 1e-3
METRE = 1e-9

# Record types with their data type
HEADER, BGNLIB, LIBNAME, UNITS, ENDLIB = 0x0002, 0x0102, 0x0206, 0x0305, 0x0400
BGNSTR, STRNAME, ENDSTR = 0x0502, 0x0606, 0x0700
BOUNDARY, TEXT, LAYER, DATATYPE, XY, ENDEL = 0x0800, 0x0C00, 0x0D02, 0x0E02, 0x1003, 0x1100
TEXTTYPE, STRING = 0x1602, 0x1906


class GdsError(ValueError):
    pass


class Span(NamedTuple):
    file: Path
    start: int
    end: int


def real8(value):
    """Excess-64 base-16 real of GDSII."""
    if value == 0:
        return bytes(8)
    sign = 0x80 if value < 0 else 0
    value, exponent = abs(value), 64
    while value >= 1:
        value, exponent = value / 16, exponent + 1
    while value < 1 / 16:
        value, exponent = value * 16, exponent - 1
    mantissa = round(value * 2 ** 56)
    if mantissa == 2 ** 56:
        mantissa, exponent = mantissa >> 4, exponent + 1
    return struct.pack(">Q", (sign | exponent) << 56 | mantissa)


def record(kind, *values):
    data_type = kind & 0xFF
    if data_type == 0x02:
        payload = struct.pack(f">{len(values)}h", *values)
    elif data_type == 0x03:
        payload = struct.pack(f">{len(values)}i", *values)
    elif data_type == 0x05:
        payload = b"".join(real8(value) for value in values)
    elif data_type == 0x06:
        payload = values[0].encode("ascii")
        if len(payload) % 2:
            payload += b"\0"
    else:
        payload = b""
    return struct.pack(">HH", len(payload) + 4, kind) + payload


def boundary(pair, x0, y0, x1, y1):
    return b"".join((record(BOUNDARY), record(LAYER, pair[0]), record(DATATYPE, pair[1]),
                     record(XY, x0, y0, x1, y0, x1, y1, x0, y1, x0, y0), record(ENDEL)))


def text(pair, string, x, y):
    return b"".join((record(TEXT), record(LAYER, pair[0]), record(TEXTTYPE, pair[1]),
                     record(XY, x, y), record(STRING, string), record(ENDEL)))


def lookup(table, cell, name, what):
    layer = table.get(name)
    if layer is None:
        raise GdsError(f"{cell.name}: layer {name!r} is not in the layer table")
    pair = getattr(layer, what)
    if pair is None:
        raise GdsError(f"{cell.name}: layer {name!r} has no {what} datatype, so its labels cannot be written")
    return pair


def structure(cell, table):
    parts = [record(BGNSTR, *[0] * 12), record(STRNAME, cell.name)]

    # Write shapes as drawn
    for rect in cell.rects:
        parts.append(boundary(lookup(table, cell, rect.layer, "gds"), rect.x0, rect.y0, rect.x1, rect.y1))

    # Write labels, with pin squares on ports alone as Magic writes them
    half = PIN_SIZE // 2
    ports = set(cell.ports())
    for label in cell.labels:
        parts.append(text(lookup(table, cell, label.layer, "label"), label.text, label.x, label.y))
        pin = table[label.layer].pin
        if pin is not None and label.text in ports:
            parts.append(boundary(pin, label.x - half, label.y - half, label.x + half, label.y + half))

    parts.append(record(ENDSTR))
    return b"".join(parts)


def stream(cells, layers=None, library="ulring"):
    """The whole file as bytes, one structure per cell."""
    table = layers or read_layers()
    cells = [cells] if isinstance(cells, Cell) else list(cells)
    names = [cell.name for cell in cells]
    if len(set(names)) != len(names):
        raise GdsError(f"cell names repeat in {names}")

    # Keep the timestamps at zero so that every run gives the same bytes
    head = record(HEADER, 600) + record(BGNLIB, *[0] * 12) + record(LIBNAME, library)
    head += record(UNITS, USER_UNIT, METRE)
    return head + b"".join(structure(cell, table) for cell in cells) + record(ENDLIB)


def write(cell, path, layers=None):
    data = stream(cell, layers)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_bytes(data)
    return path


def span(path, name):
    """Where a structure's elements lie in a stream, as Magic's GDS_START and GDS_END count them.

    The span starts just after the STRNAME record and ends just after ENDSTR. Magic writes its
    own BGNSTR and STRNAME, checks that the name record ends at the start, and copies the rest.
    """
    path = Path(path).resolve()
    data = path.read_bytes()
    position, start, kind = 0, None, None
    while position < len(data) and kind != ENDLIB:
        if position + 4 > len(data):
            raise GdsError(f"{path}: the stream ends inside a record header at byte {position}")
        length, kind = struct.unpack(">HH", data[position:position + 4])
        if length < 4 or position + length > len(data):
            raise GdsError(f"{path}: record of {length} bytes at byte {position} runs past the end")
        following = position + length

        # Find the structure by name, then its end
        if kind == STRNAME and data[position + 4:following].rstrip(b"\0") == name.encode("ascii"):
            start = following
        elif kind == ENDSTR and start is not None:
            return Span(path, start, following)
        position = following
    raise GdsError(f"{path}: no complete structure {name}")
