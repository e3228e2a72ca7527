# Cell geometry

from dataclasses import dataclass, field, replace

GRID = 5


class GeometryError(ValueError):
    pass


def on_grid(value, what):
    if value % GRID:
        raise GeometryError(f"{what} at {value} nm is off the {GRID} nm grid")
    return value


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    net: str | None = None

    def __post_init__(self):
        for value in (self.x0, self.y0, self.x1, self.y1):
            if not isinstance(value, int):
                raise GeometryError(f"{self.layer} rectangle has a coordinate that is not whole nanometres: {value!r}")
            on_grid(value, f"{self.layer} edge")
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise GeometryError(f"{self.layer} rectangle ({self.x0}, {self.y0}, {self.x1}, {self.y1}) has no area")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def area(self):
        return self.width * self.height

    def moved(self, dx, dy):
        return replace(self, x0=self.x0 + dx, y0=self.y0 + dy, x1=self.x1 + dx, y1=self.y1 + dy)

    def overlaps(self, other):
        return self.x0 < other.x1 and other.x0 < self.x1 and self.y0 < other.y1 and other.y0 < self.y1

    def touches(self, other):
        return self.x0 <= other.x1 and other.x0 <= self.x1 and self.y0 <= other.y1 and other.y0 <= self.y1

    def intersection(self, other, layer=None):
        if not self.overlaps(other):
            return None
        return Rect(layer or self.layer, max(self.x0, other.x0), max(self.y0, other.y0),
                    min(self.x1, other.x1), min(self.y1, other.y1), self.net)

    def contains_point(self, x, y):
        return self.x0 <= x <= self.x1 and self.y0 <= y <= self.y1


@dataclass(frozen=True)
class Label:
    layer: str
    text: str
    x: int
    y: int

    def __post_init__(self):
        on_grid(self.x, f"label {self.text}")
        on_grid(self.y, f"label {self.text}")

    def moved(self, dx, dy):
        return replace(self, x=self.x + dx, y=self.y + dy)


@dataclass
class Pin:
    name: str
    direction: str
    use: str = "SIGNAL"
    layer: str = "li1"


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    width: int
    length: int


@dataclass
class Cell:
    name: str
    width: int
    height: int
    kind: str = "CORE"
    rects: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    devices: list = field(default_factory=list)

    def add(self, layer, x0, y0, x1, y1, net=None):
        rect = Rect(layer, x0, y0, x1, y1, net)
        self.rects.append(rect)
        return rect

    def label(self, layer, text, x, y):
        self.labels.append(Label(layer, text, x, y))

    def pin(self, name, direction, use="SIGNAL", layer="li1"):
        self.pins.append(Pin(name, direction, use, layer))

    def on(self, layer):
        return [rect for rect in self.rects if rect.layer == layer]

    def of_net(self, net, layer=None):
        return [rect for rect in self.rects if rect.net == net and (layer is None or rect.layer == layer)]

    def ports(self):
        return [pin.name for pin in self.pins]

    def placed(self, dx=0, dy=0, mirror_x=False, mirror_y=False):
        """A copy moved by (dx, dy) after mirroring about the cell's own centre lines."""
        rects, labels = list(self.rects), list(self.labels)
        if mirror_x:
            rects = [replace(rect, x0=self.width - rect.x1, x1=self.width - rect.x0) for rect in rects]
            labels = [replace(label, x=self.width - label.x) for label in labels]
        if mirror_y:
            rects = [replace(rect, y0=self.height - rect.y1, y1=self.height - rect.y0) for rect in rects]
            labels = [replace(label, y=self.height - label.y) for label in labels]
        copy = replace(self, rects=[rect.moved(dx, dy) for rect in rects], labels=[label.moved(dx, dy) for label in labels])
        copy.pins, copy.devices = list(self.pins), list(self.devices)
        return copy

