# =============================================================================
# draw.py : rectangles, cut arrays and GDS output
# =============================================================================

import klayout.db as db

from inshape.core.rules import GRID_NM, check_name, layer, nm


class Canvas:
    """One top cell drawn in whole nanometres."""

    def __init__(self, name):
        check_name(name)
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.name = name

    def index(self, layer_name):
        number, datatype = layer(layer_name)
        return self.layout.layer(number, datatype)

    def rect(self, layer_name, x1, y1, x2, y2):
        left, right = sorted((x1, x2))
        bottom, top = sorted((y1, y2))
        for value in (left, right, bottom, top):
            if value % GRID_NM:
                raise ValueError(f"{self.name}: {layer_name} edge {value} nm is off the grid")
        if right <= left or top <= bottom:
            raise ValueError(f"{self.name}: empty {layer_name} rectangle")
        self.cell.shapes(self.index(layer_name)).insert(db.Box(left, bottom, right, top))
        return (left, bottom, right, top)

    def box(self, layer_name, box, grow=0):
        x1, y1, x2, y2 = box
        return self.rect(layer_name, x1 - grow, y1 - grow, x2 + grow, y2 + grow)

    def ring(self, layer_name, outer, width):
        x1, y1, x2, y2 = outer
        self.rect(layer_name, x1, y1, x2, y1 + width)
        self.rect(layer_name, x1, y2 - width, x2, y2)
        self.rect(layer_name, x1, y1 + width, x1 + width, y2 - width)
        self.rect(layer_name, x2 - width, y1 + width, x2, y2 - width)

    def label(self, layer_name, text, x, y):
        self.cell.shapes(self.index(layer_name)).insert(db.Text(text, db.Trans(x, y)))

    def bbox(self):
        box = self.cell.bbox()
        return (box.left, box.bottom, box.right, box.top)

    def merge(self):
        """Merge every layer but the labels, so each shape is drawn once."""
        for index in self.layout.layer_indexes():
            shapes = self.cell.shapes(index)
            texts = [shape.text for shape in shapes.each() if shape.is_text()]
            region = db.Region(shapes)
            region.merge()
            shapes.clear()
            shapes.insert(region)
            for text in texts:
                shapes.insert(text)

    def write(self, path):
        """Write the GDS to path, which write_cell makes a temporary file."""
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_write_timestamps = False
        self.layout.write(path, options)


def snap_down(value):
    return (value // GRID_NM) * GRID_NM


def cuts(low, high, size, space, margin):
    """Low edges of the cuts that fit between low and high, centred."""
    room = high - low - 2 * margin
    if room < size:
        return []
    count = (room - size) // (size + space) + 1
    span = count * size + (count - 1) * space
    start = low + margin + snap_down((room - span) // 2)
    return [start + i * (size + space) for i in range(count)]


def cut_array(canvas, layer_name, box, size_rule, space_rule, margin_x, margin_y):
    """Fill a box with square cuts and return their boxes."""
    x1, y1, x2, y2 = box
    size = nm(size_rule)
    space = nm(space_rule)
    placed = []
    for x in cuts(x1, x2, size, space, margin_x):
        for y in cuts(y1, y2, size, space, margin_y):
            placed.append(canvas.rect(layer_name, x, y, x + size, y + size))
    return placed
