"""Small drawing helpers over klayout.db, in nm."""

import klayout.db as kdb

from polnyq.layout import rules


class Canvas:
    def __init__(self, name):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self._layers = {}

    def layer(self, spec):
        if spec not in self._layers:
            self._layers[spec] = self.layout.layer(*spec)
        return self._layers[spec]

    def box(self, spec, left, bottom, right, top):
        left, right = sorted((int(round(left)), int(round(right))))
        bottom, top = sorted((int(round(bottom)), int(round(top))))
        self.cell.shapes(self.layer(spec)).insert(kdb.Box(left, bottom, right, top))

    def via_row(self, spec, size, pitch, count, x0, y0, horizontal=True):
        for k in range(count):
            x = x0 + (k * pitch if horizontal else 0)
            y = y0 + (0 if horizontal else k * pitch)
            self.box(spec, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via_array(self, spec, size, pitch, left, bottom, right, top, margin):
        """Vias of one size on one pitch, centred in a box and at least margin inside it."""
        columns = int((right - left - 2 * margin - size) // pitch) + 1
        rows = int((top - bottom - 2 * margin - size) // pitch) + 1
        if columns < 1 or rows < 1:
            raise ValueError(f"no room for a via in {left, bottom, right, top}")
        span_x = (columns - 1) * pitch
        span_y = (rows - 1) * pitch
        x0 = (left + right - span_x) / 2
        y0 = (bottom + top - span_y) / 2
        for i in range(columns):
            for j in range(rows):
                x, y = x0 + i * pitch, y0 + j * pitch
                self.box(spec, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pin(self, metal, name, left, bottom, right, top):
        pin_layer, label_layer = rules.PIN_LAYERS[metal]
        self.box(pin_layer, left, bottom, right, top)
        x, y = int(round((left + right) / 2)), int(round((bottom + top) / 2))
        self.cell.shapes(self.layer(label_layer)).insert(kdb.Text(name, kdb.Trans(x, y)))

    def write(self, path):
        self.layout.write(str(path))
