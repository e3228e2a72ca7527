# Pin access from met1

from dataclasses import dataclass

from . import rules
from .geometry import Rect

LEAST = 2


class AccessError(ValueError):
    pass


@dataclass(frozen=True)
class Limits:
    via: int
    via_space: int
    metal_space: int
    enclosure: int
    enclosure_end: int

    @classmethod
    def from_rules(cls, table):
        pad = rules.find(table, "m1.4")
        if pad.end is None:
            raise AccessError("rule m1.4 has no end value for the met1 pad of an mcon")
        return cls(rules.find(table, "ct.1").value, rules.find(table, "ct.2").value,
                   rules.find(table, "m1.2").value, pad.value, pad.end)


@dataclass(frozen=True)
class Crossing:
    column: int
    track: int
    x: int
    y: int


def crossings(cell, template):
    """Track crossings that lie inside the cell outline."""
    found = []
    column = 0
    while template.track_x(column) < cell.width:
        track = 0
        while template.track_y(track) < cell.height:
            found.append(Crossing(column, track, template.track_x(column), template.track_y(track)))
            track += 1
        column += 1
    return found


def pads(via, limits):
    """The two met1 pads of an mcon, with the longer enclosure on x or on y."""
    wide, narrow = limits.enclosure_end, limits.enclosure
    return [Rect("met1", via.x0 - wide, via.y0 - narrow, via.x1 + wide, via.y1 + narrow),
            Rect("met1", via.x0 - narrow, via.y0 - wide, via.x1 + narrow, via.y1 + wide)]


def covered(box, rects):
    """True when the union of rects covers box."""
    pieces = [box]
    for rect in rects:
        remaining = []
        for piece in pieces:
            if not piece.overlaps(rect):
                remaining.append(piece)
                continue
            if piece.y0 < rect.y0:
                remaining.append(Rect(piece.layer, piece.x0, piece.y0, piece.x1, rect.y0))
            if rect.y1 < piece.y1:
                remaining.append(Rect(piece.layer, piece.x0, rect.y1, piece.x1, piece.y1))
            low, high = max(piece.y0, rect.y0), min(piece.y1, rect.y1)
            if piece.x0 < rect.x0:
                remaining.append(Rect(piece.layer, piece.x0, low, rect.x0, high))
            if rect.x1 < piece.x1:
                remaining.append(Rect(piece.layer, rect.x1, low, piece.x1, high))
        pieces = remaining
        if not pieces:
            return True
    return not pieces


def blocked(cell, net, via, limits):
    """Why an mcon at via, with either of its pads, cannot be added for net; None when it can."""
    if not covered(via, cell.of_net(net, "li1")):
        return "the pin's li1 does not cover the mcon"
    for other in cell.on("mcon"):
        same = (other.x0, other.y0, other.x1, other.y1) == (via.x0, via.y0, via.x1, via.y1)
        if not same and rules.distance(other, via) < limits.via_space:
            return f"an mcon of {other.net or 'no net'} lies {rules.distance(other, via) / 1000:g} um away"
    reasons = []
    for pad in pads(via, limits):
        near = [rect for rect in cell.on("met1") if rect.net != net and rules.distance(rect, pad) < limits.metal_space]
        if not near:
            return None
        reasons.append(f"met1 of {near[0].net or 'no net'} lies {rules.distance(near[0], pad) / 1000:g} um from the pad")
    return " and ".join(reasons)


def usable(cell, template, net, limits):
    """Crossings where an mcon and its met1 pad can be added for net."""
    half = limits.via // 2
    found = []
    for crossing in crossings(cell, template):
        via = Rect("mcon", crossing.x - half, crossing.y - half, crossing.x + half, crossing.y + half, net)
        if blocked(cell, net, via, limits) is None:
            found.append(crossing)
    return found


def check(cell, template, table, least=LEAST):
    """Refuse a cell with a signal pin that offers fewer than least usable crossings."""
    limits = Limits.from_rules(table)
    for pin in cell.pins:
        if pin.use != "SIGNAL":
            continue
        found = usable(cell, template, pin.name, limits)
        if len(found) < least:
            places = ", ".join(f"({crossing.column}, {crossing.track})" for crossing in found) or "none"
            raise AccessError(f"{cell.name}: pin {pin.name} offers {len(found)} track crossings that a met1 router can use "
                              f"(column, track: {places}), fewer than {least}")
    return True
