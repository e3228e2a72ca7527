# Design-rule table and checker

from dataclasses import dataclass

import numpy as np

from .geometry import GRID, Rect
from .tech import TECH, TechError, nm, read_toml

KINDS = {
    "width": {"layers", "value"},
    "spacing": {"layers", "value"},
    "enclosure": {"inner", "outer", "value"},
    "extension": {"layers", "beyond", "value"},
    "exact": {"layers", "value"},
    "area": {"layers", "value"},
    "gate_width": {"layers", "value"},
}
OPTIONAL = {"spacing": {"to"}, "enclosure": {"end"}}
DERIVED = {"gate"}


class RuleError(ValueError):
    pass


@dataclass(frozen=True)
class Rule:
    name: str
    kind: str
    value: int
    layers: tuple = ()
    to: tuple = ()
    inner: tuple = ()
    outer: tuple = ()
    beyond: tuple = ()
    end: int | None = None


@dataclass(frozen=True)
class Violation:
    rule: str
    text: str
    box: tuple

    def __str__(self):
        x0, y0, x1, y1 = (value / 1000 for value in self.box)
        return f"{self.rule}: {self.text} at ({x0:g}, {y0:g}; {x1:g}, {y1:g}) um"


class RuleViolations(ValueError):
    def __init__(self, cell, found):
        self.found = found
        listed = "\n  ".join(str(one) for one in found[:20])
        super().__init__(f"{cell} breaks the rule table in {len(found)} places:\n  {listed}")


def _selectors(value, where, known):
    if not isinstance(value, list) or not value or not all(isinstance(item, str) for item in value):
        raise RuleError(f"{where} must be a list of layer names")
    for item in value:
        for part in item.split("&"):
            if part not in known and part not in DERIVED:
                raise RuleError(f"{where} names an unknown layer '{part}'")
    return tuple(value)


TABLE = TECH / "sky130_rules.toml"


def load(path=TABLE, known=None):
    """The rule table, with every layer it names checked against the layer table."""
    if known is None:
        from .tech import layers
        known = set(layers())
    try:
        table = read_toml(path)
    except TechError as error:
        raise RuleError(str(error)) from None
    entries = table.get("rule")
    if not isinstance(entries, list) or not entries:
        raise RuleError(f"{path}: no [[rule]] entries")
    rules, names = [], set()
    for number, entry in enumerate(entries, 1):
        name = entry.get("name")
        where = f"{path}: rule {name or number}"
        if not isinstance(name, str) or not name:
            raise RuleError(f"{where} has no name")
        if name in names:
            raise RuleError(f"{where} is given twice")
        names.add(name)
        kind = entry.get("kind")
        if kind not in KINDS:
            raise RuleError(f"{where} has an unknown kind {kind!r}")
        keys = set(entry) - {"name", "kind"}
        missing = KINDS[kind] - keys
        unknown = keys - KINDS[kind] - OPTIONAL.get(kind, set())
        if missing:
            raise RuleError(f"{where} lacks {sorted(missing)}")
        if unknown:
            raise RuleError(f"{where} has unknown keys {sorted(unknown)}")
        try:
            value = _area(entry["value"], where) if kind == "area" else nm(entry["value"], f"{where} value")
            end = nm(entry["end"], f"{where} end") if "end" in entry else None
        except TechError as error:
            raise RuleError(str(error)) from None
        if value < 0 or (kind != "enclosure" and value == 0):
            raise RuleError(f"{where} has a value that is not positive")
        sets = {key: _selectors(entry[key], f"{where} {key}", known) for key in ("layers", "to", "inner", "outer", "beyond") if key in entry}
        rules.append(Rule(name, kind, value, end=end, **sets))
    return rules


def find(rules, name):
    """The rule of that name; a generator that needs a missing rule must not guess it."""
    for rule in rules:
        if rule.name == name:
            return rule
    raise RuleError(f"the rule table has no rule {name}")


def _area(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise RuleError(f"{where} value must be a positive area in um^2, not {value!r}")
    return round(value * 1e6)


# Shapes

def _gates(cell):
    polys, diffs = cell.on("poly"), cell.on("diff")
    return [piece for poly in polys for diff in diffs if (piece := poly.intersection(diff, "gate"))]


def select(cell, selector):
    base, *filters = selector.split("&")
    rects = _gates(cell) if base == "gate" else cell.on(base)
    for layer in filters:
        others = _gates(cell) if layer == "gate" else cell.on(layer)
        rects = [rect for rect in rects if any(rect.overlaps(other) for other in others)]
    return rects


def gather(cell, selectors):
    return [rect for selector in selectors for rect in select(cell, selector)]


def components(rects):
    """Groups of rects that overlap or touch, by union-find."""
    parent = list(range(len(rects)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for first in range(len(rects)):
        for second in range(first + 1, len(rects)):
            if rects[first].touches(rects[second]) and _shares_edge(rects[first], rects[second]):
                parent[root(first)] = root(second)
    groups = {}
    for index, rect in enumerate(rects):
        groups.setdefault(root(index), []).append(rect)
    return list(groups.values())


def _shares_edge(first, second):
    """Touching along a length, not at a corner point only."""
    return min(first.x1, second.x1) - max(first.x0, second.x0) > 0 or min(first.y1, second.y1) - max(first.y0, second.y0) > 0


def distance(first, second):
    dx = max(first.x0 - second.x1, second.x0 - first.x1, 0)
    dy = max(first.y0 - second.y1, second.y0 - first.y1, 0)
    return (dx * dx + dy * dy) ** 0.5


class Canvas:
    """Rasters on the manufacturing grid."""

    def __init__(self, rects, margin):
        self.x0 = min(rect.x0 for rect in rects) - margin
        self.y0 = min(rect.y0 for rect in rects) - margin
        self.columns = (max(rect.x1 for rect in rects) + margin - self.x0) // GRID
        self.rows = (max(rect.y1 for rect in rects) + margin - self.y0) // GRID

    def raster(self, rects):
        image = np.zeros((self.rows, self.columns), dtype=bool)
        for rect in rects:
            image[self.index(rect)] = True
        return image

    def index(self, rect):
        return (slice((rect.y0 - self.y0) // GRID, (rect.y1 - self.y0) // GRID),
                slice((rect.x0 - self.x0) // GRID, (rect.x1 - self.x0) // GRID))

    def covered(self, image, rect):
        rows, columns = self.index(rect)
        if rows.start < 0 or columns.start < 0 or rows.stop > self.rows or columns.stop > self.columns:
            return False
        return bool(image[rows, columns].all())

    def box(self, mask):
        rows, columns = np.nonzero(mask)
        return (int(columns.min()) * GRID + self.x0, int(rows.min()) * GRID + self.y0,
                (int(columns.max()) + 1) * GRID + self.x0, (int(rows.max()) + 1) * GRID + self.y0)


def _window_sum(image, size):
    """Sum over every size x size window, indexed by its lower-left pixel."""
    total = np.zeros((image.shape[0] + 1, image.shape[1] + 1), dtype=np.int64)
    total[1:, 1:] = image.astype(np.int64).cumsum(0).cumsum(1)
    return total[size:, size:] - total[:-size, size:] - total[size:, :-size] + total[:-size, :-size]


def opening(image, size):
    """Pixels of image that some size x size square inside image covers."""
    if size <= 1:
        return image.copy()
    fits = _window_sum(image, size) == size * size
    padded = np.zeros((image.shape[0] + size - 1, image.shape[1] + size - 1), dtype=bool)
    padded[size - 1:size - 1 + fits.shape[0], size - 1:size - 1 + fits.shape[1]] = fits
    return _window_sum(padded, size) > 0


def short_gaps(image, size):
    """Background pixels in a row or column run, bounded by shapes on both sides, shorter than size."""
    found = np.zeros_like(image)
    for data, out in ((image, found), (image.T, found.T)):
        for index in np.nonzero(data.any(axis=1))[0]:
            line = data[index]
            filled = np.nonzero(line)[0]
            gaps = np.nonzero(np.diff(filled) > 1)[0]
            for gap in gaps:
                start, stop = filled[gap] + 1, filled[gap + 1]
                if stop - start < size:
                    out[index, start:stop] = True
    return found


# Checks

def check(cell, rules):
    """Every violation of the rule table in the cell, merged shapes throughout."""
    if not cell.rects:
        return []
    margin = max([max(rule.value, rule.end or 0) for rule in rules if rule.kind != "area"] + [0]) + 10 * GRID
    canvas = Canvas(cell.rects, margin - margin % GRID)
    found = []
    for rule in rules:
        found += CHECKS[rule.kind](cell, rule, canvas)
    return found


def ensure_clean(cell, rules):
    found = check(cell, rules)
    if found:
        raise RuleViolations(cell.name, found)


def _width(cell, rule, canvas):
    image = canvas.raster(gather(cell, rule.layers))
    narrow = image & ~opening(image, rule.value // GRID)
    return [Violation(rule.name, f"{'/'.join(rule.layers)} narrower than {rule.value / 1000:g} um", canvas.box(narrow))] if narrow.any() else []


def _spacing(cell, rule, canvas):
    limit, found = rule.value, []
    if rule.to:
        for first in gather(cell, rule.layers):
            for second in gather(cell, rule.to):
                if not first.touches(second) and distance(first, second) < limit:
                    found.append(Violation(rule.name, f"{first.layer} {distance(first, second) / 1000:g} um from {second.layer}, less than {limit / 1000:g} um",
                                           (min(first.x1, second.x1), min(first.y1, second.y1), max(first.x0, second.x0), max(first.y0, second.y0))))
        return found
    rects = gather(cell, rule.layers)
    image = canvas.raster(rects)
    gaps = short_gaps(image, limit // GRID)
    if gaps.any():
        found.append(Violation(rule.name, f"{'/'.join(rule.layers)} spacing below {limit / 1000:g} um", canvas.box(gaps)))
    groups = components(rects)
    for number, group in enumerate(groups):
        for other in groups[number + 1:]:
            for first in group:
                for second in other:
                    apart = distance(first, second)
                    if first.x1 <= second.x0 or second.x1 <= first.x0:
                        if (first.y1 <= second.y0 or second.y1 <= first.y0) and apart < limit:
                            found.append(Violation(rule.name, f"corners {apart / 1000:.3f} um apart, less than {limit / 1000:g} um",
                                                   (min(first.x1, second.x1), min(first.y1, second.y1), max(first.x0, second.x0), max(first.y0, second.y0))))
    return found


def _grown(rect, dx, dy):
    return Rect(rect.layer, rect.x0 - dx, rect.y0 - dy, rect.x1 + dx, rect.y1 + dy)


def _enclosure(cell, rule, canvas):
    outer, found = canvas.raster(gather(cell, rule.outer)), []
    for rect in gather(cell, rule.inner):
        ends = [(rule.value, rule.value)] if rule.end is None else [(rule.end, rule.value), (rule.value, rule.end)]
        if not any(canvas.covered(outer, _grown(rect, dx, dy)) for dx, dy in ends):
            what = f"{rule.value / 1000:g} um" + (f" ({rule.end / 1000:g} um on one axis)" if rule.end is not None else "")
            found.append(Violation(rule.name, f"{rect.layer} not enclosed by {'/'.join(rule.outer)} by {what}", (rect.x0, rect.y0, rect.x1, rect.y1)))
    return found


def _crossing(canvas, image, piece):
    """The axis along which image runs through piece: 'x', 'y' or None."""
    along_y = canvas.covered(image, Rect(piece.layer, piece.x0, piece.y0 - GRID, piece.x1, piece.y1 + GRID))
    along_x = canvas.covered(image, Rect(piece.layer, piece.x0 - GRID, piece.y0, piece.x1 + GRID, piece.y1))
    return "y" if along_y and not along_x else "x" if along_x and not along_y else None


def _extension(cell, rule, canvas):
    mine, other = gather(cell, rule.layers), gather(cell, rule.beyond)
    image, crossed, found = canvas.raster(mine), canvas.raster(other), []
    for first in mine:
        for second in other:
            piece = first.intersection(second)
            if piece is None:
                continue
            axis = _crossing(canvas, crossed, piece)
            if axis is None:
                found.append(Violation(rule.name, f"{first.layer} does not cross {second.layer} cleanly", (piece.x0, piece.y0, piece.x1, piece.y1)))
                continue
            wanted = _grown(piece, rule.value, 0) if axis == "y" else _grown(piece, 0, rule.value)
            if not canvas.covered(image, wanted):
                found.append(Violation(rule.name, f"{first.layer} extends less than {rule.value / 1000:g} um beyond {second.layer}",
                                       (piece.x0, piece.y0, piece.x1, piece.y1)))
    return found


def _exact(cell, rule, canvas):
    found = []
    for group in components(gather(cell, rule.layers)):
        x0, y0 = min(rect.x0 for rect in group), min(rect.y0 for rect in group)
        x1, y1 = max(rect.x1 for rect in group), max(rect.y1 for rect in group)
        if len(group) > 1 and len({(rect.x0, rect.y0, rect.x1, rect.y1) for rect in group}) > 1 or x1 - x0 != rule.value or y1 - y0 != rule.value:
            found.append(Violation(rule.name, f"cut is {(x1 - x0) / 1000:g} x {(y1 - y0) / 1000:g} um, not {rule.value / 1000:g} um square", (x0, y0, x1, y1)))
    return found


def _area_check(cell, rule, canvas):
    found = []
    for group in components(gather(cell, rule.layers)):
        image = canvas.raster(group)
        area = int(image.sum()) * GRID * GRID
        if area < rule.value:
            found.append(Violation(rule.name, f"area {area / 1e6:g} um^2 below {rule.value / 1e6:g} um^2", canvas.box(image)))
    return found


def _gate_width(cell, rule, canvas):
    polys, found = canvas.raster(cell.on("poly")), []
    for group in components(_gates(cell)):
        x0, y0 = min(rect.x0 for rect in group), min(rect.y0 for rect in group)
        x1, y1 = max(rect.x1 for rect in group), max(rect.y1 for rect in group)
        axis = _crossing(canvas, polys, Rect("gate", x0, y0, x1, y1))
        width = y1 - y0 if axis == "y" else x1 - x0
        if width < rule.value:
            found.append(Violation(rule.name, f"transistor {width / 1000:g} um wide, less than {rule.value / 1000:g} um", (x0, y0, x1, y1)))
    return found


CHECKS = {"width": _width, "spacing": _spacing, "enclosure": _enclosure, "extension": _extension,
          "exact": _exact, "area": _area_check, "gate_width": _gate_width}
