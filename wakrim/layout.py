import math
from dataclasses import dataclass, field

import klayout.db as kdb

from wakrim import tech


def um(value):
    dbu = round(value / tech.DBU)
    if dbu % round(tech.GRID / tech.DBU):
        raise ValueError(f"{value} um is off the {tech.GRID} um grid")
    return dbu


def down(value):
    return round(math.floor(value / tech.GRID + 1e-6) * tech.GRID, 4)


def up(value):
    return round(math.ceil(value / tech.GRID - 1e-6) * tech.GRID, 4)


def fit(lo, hi, size, space):
    """Lower edges of as many cuts of `size` as fit in [lo, hi], centred on the grid."""
    count = int((hi - lo + space + 1e-9) // (size + space))
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    start = down(lo + (hi - lo - used) / 2)
    return [round(start + i * (size + space), 4) for i in range(count)]


@dataclass(frozen=True)
class Box:
    x1: float
    y1: float
    x2: float
    y2: float

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    @property
    def centre(self):
        return ((self.x1 + self.x2) / 2, (self.y1 + self.y2) / 2)

    def moved(self, dx, dy):
        return Box(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)


@dataclass(frozen=True)
class Pin:
    name: str
    layer: str
    box: Box


class Drawing:
    def __init__(self, name):
        self.layout = kdb.Layout()
        self.layout.dbu = tech.DBU
        self.cell = self.layout.create_cell(name)
        self.pins = []

    @property
    def name(self):
        return self.cell.name

    def index(self, layer):
        number, datatype = tech.LAYERS[layer]
        return self.layout.layer(number, datatype)

    def rect(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((round(x1, 4), round(x2, 4)))
        y1, y2 = sorted((round(y1, 4), round(y2, 4)))
        if x2 - x1 <= 0 or y2 - y1 <= 0:
            raise ValueError(f"empty {layer} rectangle at ({x1}, {y1})")
        self.cell.shapes(self.index(layer)).insert(kdb.Box(um(x1), um(y1), um(x2), um(y2)))
        return Box(x1, y1, x2, y2)

    def pin(self, name, layer, box):
        self.rect(f"{layer}_pin", box.x1, box.y1, box.x2, box.y2)
        self.label(name, layer, *box.centre)
        self.pins.append(Pin(name, layer, box))

    def label(self, name, layer, x, y):
        """A bare label, naming the net under it without making it a pin."""
        text = kdb.Text(name, kdb.Trans(round(x / tech.DBU), round(y / tech.DBU)))
        self.cell.shapes(self.index(f"{layer}_label")).insert(text)

    def place(self, other, dx, dy, mirror_x=False, upside_down=False, turn=0):
        """Copies the shapes of another drawing, moved by (dx, dy), flattened into this one.

        mirror_x flips the copy left to right, upside_down flips it top to bottom, and turn rotates it
        anticlockwise by a multiple of 90 degrees, all before the move.
        """
        if turn % 90:
            raise ValueError(f"a drawing turns by multiples of 90 degrees, not {turn}")
        trans = kdb.ICplxTrans(1.0, ((180 if mirror_x else 0) + turn) % 360, mirror_x != upside_down, um(dx), um(dy))
        for layer in tech.LAYERS:
            if layer.endswith("_pin") or layer.endswith("_label"):
                continue
            source = other.index(layer)
            target = self.index(layer)
            for shape in other.cell.shapes(source).each():
                self.cell.shapes(target).insert(shape.polygon.transformed(trans))

    def bbox(self, layers=None):
        region = kdb.Region()
        for layer in layers or tech.LAYERS:
            region.insert(self.cell.shapes(self.index(layer)))
        box = region.bbox()
        return Box(box.left * tech.DBU, box.bottom * tech.DBU, box.right * tech.DBU, box.top * tech.DBU)

    def region(self, layer):
        region = kdb.Region(self.cell.shapes(self.index(layer)))
        region.merge()
        return region


@dataclass
class Primitive:
    drawing: Drawing
    ports: list
    spice: str
    source: str
    params: dict = field(default_factory=dict)

    @property
    def name(self):
        return self.drawing.name

    @property
    def pins(self):
        return self.drawing.pins


def pin_box(primitive, name):
    return next(pin.box for pin in primitive.pins if pin.name == name)
