import math

import gdstk


class LayoutError(Exception):
    pass


class Drawing:
    """A gdstk cell drawn in um on the kit's grid, with its pins kept for the LEF."""

    def __init__(self, kit, name):
        self.kit = kit
        self.name = name
        self.cell = gdstk.Cell(name)
        self.pins = []
        self.width = None
        self.height = None

    def snap(self, value):
        grid = self.kit.grid
        return round(round(value / grid) * grid, 6)

    def rect(self, layer, x0, y0, x1, y1, purpose="drawing"):
        x0, x1 = sorted((self.snap(x0), self.snap(x1)))
        y0, y1 = sorted((self.snap(y0), self.snap(y1)))
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise LayoutError(f"{self.name}: empty {layer} shape at ({x0}, {y0})")
        number, datatype = self.kit.layer(layer, purpose)
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
        return (x0, y0, x1, y1)

    def label(self, layer, text, x, y):
        number, texttype = self.kit.layer(layer, "text")
        self.cell.add(gdstk.Label(text, (self.snap(x), self.snap(y)), layer=number, texttype=texttype))

    def pin(self, layer, net, x0, y0, x1, y1):
        box = self.rect(layer, x0, y0, x1, y1)
        self.rect(layer, x0, y0, x1, y1, purpose="pin")
        self.label(layer, net, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
        self.pins.append((net, layer, box))
        return box

    def shapes(self, layer, purpose="drawing"):
        """Bounding boxes of the shapes on a layer, subcells included; every shape drawn here is a rectangle."""
        number, datatype = self.kit.layer(layer, purpose)
        boxes = []
        for polygon in self.cell.get_polygons(layer=number, datatype=datatype):
            if polygon.layer == number and polygon.datatype == datatype:
                (x0, y0), (x1, y1) = polygon.bounding_box()
                boxes.append((round(x0, 6), round(y0, 6), round(x1, 6), round(y1, 6)))
        return boxes


def fit(length, size, space):
    """How many cuts of one size and spacing fit in a length."""
    if length < size - 1e-9:
        return 0
    return int(math.floor((length - size) / (size + space) + 1e-9)) + 1
