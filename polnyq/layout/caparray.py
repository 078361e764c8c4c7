"""Common-centroid MIM array: C1, C2 and CFB of both sides inside a ring of dummy units.

Units sit on a grid of rows with a routing channel above each row. The lower band of a channel
holds met3 tracks for the top plates of the row below (met4 stubs drop onto them with via3), the
upper band met4 tracks for the bottom plates of the row above (met3 stubs rise onto them). Top-plate
tracks run left to met4 spines, bottom-plate tracks right to met3 spines, so no wire ever crosses
another on its own layer. Ring dummies tie both plates to a met2 ring labelled vss.
"""

from polnyq.layout import rules
from polnyq.layout.draw import Canvas

TRACK = 500
TRACK_SPACE = 400
STUB = 1000
SPINE = 1000
SPINE_SPACE = 400
GAP_X = 1700          # met3 plate to met3 plate of the next column
EXTENSION = 2000      # outward met3 strip of a ring dummy, for via2 and via3
SPINE_CLEARANCE = 600


class Geometry:
    def __init__(self, record):
        self.record = record
        self.width = int(round(record["unit"]["w_um"] * 1000))
        self.length = int(round(record["unit"]["l_um"] * 1000))
        self.rows = record["rows"]
        self.cols = record["cols"]
        self.grid = record["grid"]
        self.side = record["side_of_row"]
        self.tracks = max(self.nets_per_row(row) for row in range(self.rows))
        band = self.tracks * TRACK + (self.tracks - 1) * TRACK_SPACE
        self.lower = self.length + rules.CAPM_11               # first top-plate track, from capm bottom
        self.upper = self.lower + band + rules.MET4_2 + 100      # first bottom-plate track
        # met4 plate of the row above clears the last track by the wide-metal spacing
        self.pitch_y = self.upper + band + rules.MET4_WIDE_SPACING + 200
        self.pitch_x = self.width + 2 * rules.CAPM_3 + GAP_X

    def nets_per_row(self, row):
        return len(self.kinds(row))

    def kinds(self, row):
        if self.side[row] == "ring":
            return []
        names = sorted({name for name in self.grid[row] if name != "ring"})
        c1, c2, cfb = (f"c1{self.side[row]}", f"c2{self.side[row]}", f"cfb{self.side[row]}")
        ordered = [c1, cfb, c2] if self.side_index(row) % 2 == 0 else [c2, cfb, c1]
        return [name for name in ordered if name in names]

    def side_index(self, row):
        """Index of the row among the active rows of its side."""
        return sum(1 for r in range(row) if self.side[r] == self.side[row])

    def origin(self, row, col):
        return col * self.pitch_x, row * self.pitch_y

    def top_track(self, row, index):
        y = row * self.pitch_y + self.lower + index * (TRACK + TRACK_SPACE)
        return y, y + TRACK

    def bottom_track(self, row, index):
        """Track of a bottom-plate net of this row, in the channel below it."""
        y = (row - 1) * self.pitch_y + self.upper + index * (TRACK + TRACK_SPACE)
        return y, y + TRACK


def draw_unit(canvas, g, x, y):
    w, l = g.width, g.length
    enclosure = rules.CAPM_3
    canvas.box(rules.CAPM, x, y, x + w, y + l)
    canvas.box(rules.MET3, x - enclosure, y - enclosure, x + w + enclosure, y + l + enclosure)
    canvas.via_array(rules.VIA3, rules.VIA3_1, 800, x, y, x + w, y + l, 300)
    canvas.box(rules.MET4, x + 200, y + 200, x + w - 200, y + l - 200)


def two_vias(canvas, cx, bottom, top):
    cy = (bottom + top) / 2
    for dx in (-200, 200):
        canvas.box(rules.VIA3, cx + dx - 100, cy - 100, cx + dx + 100, cy + 100)


def draw_ring_dummy(canvas, g, row, col, x, y):
    """Outward met3 strip with via3 to the top plate and via2 down to the vss ring."""
    w, l, e = g.width, g.length, rules.CAPM_3
    directions = []
    if col == 0:
        directions.append("left")
    if col == g.cols - 1:
        directions.append("right")
    if row == 0:
        directions.append("down")
    if row == g.rows - 1:
        directions.append("up")
    for direction in directions:
        if direction in ("left", "right"):
            sign = -1 if direction == "left" else 1
            edge = x - e if sign < 0 else x + w + e
            outer = edge + sign * EXTENSION
            canvas.box(rules.MET3, edge, y - e, outer, y + l + e)
            canvas.box(rules.MET2, edge, y - e, outer, y + l + e)
            via3_x = edge + sign * 500
            via2_x = edge + sign * 1500
            canvas.box(rules.MET4, via3_x + sign * 400, y + 200, x + w / 2, y + l - 200)
            canvas.via_row(rules.VIA3, rules.VIA3_1, 800, int((l - 1000) // 800), via3_x, y + 600, False)
            canvas.via_row(rules.VIA2, rules.VIA2_1, 800, int((l - 1000) // 800), via2_x, y + 600, False)
        else:
            sign = -1 if direction == "down" else 1
            edge = y - e if sign < 0 else y + l + e
            outer = edge + sign * EXTENSION
            canvas.box(rules.MET3, x - e, edge, x + w + e, outer)
            canvas.box(rules.MET2, x - e, edge, x + w + e, outer)
            via3_y = edge + sign * 500
            via2_y = edge + sign * 1500
            canvas.box(rules.MET4, x + 200, via3_y + sign * 400, x + w - 200, y + l / 2)
            canvas.via_row(rules.VIA3, rules.VIA3_1, 800, int((w - 1000) // 800), x + 600, via3_y)
            canvas.via_row(rules.VIA2, rules.VIA2_1, 800, int((w - 1000) // 800), x + 600, via2_y)


def build(record, path):
    g = Geometry(record)
    canvas = Canvas(record["cell"])
    in_place = [tuple(position) for position in record["in_place_dummies"]]
    capacitors = record["capacitors"]
    w, l, e = g.width, g.length, rules.CAPM_3
    first_col_x = g.origin(0, 1)[0]
    last_col_x = g.origin(0, g.cols - 2)[0]

    # spines: top-plate nets on met4 at the left, bottom-plate nets on met3 at the right
    names = list(capacitors)
    left_edge = -e - EXTENSION - SPINE_CLEARANCE
    right_edge = g.origin(0, g.cols - 1)[0] + w + e + EXTENSION + SPINE_CLEARANCE
    spine_bottom = g.pitch_y * 0 + g.lower
    spine_top = (g.rows - 1) * g.pitch_y - 200
    left_spine, right_spine = {}, {}
    for index, name in enumerate(names):
        right = left_edge - index * (SPINE + SPINE_SPACE)
        left_spine[name] = (right - SPINE, right)
        canvas.box(rules.MET4, right - SPINE, spine_bottom, right, spine_top)
        canvas.pin(rules.MET4, capacitors[name]["top"], right - SPINE, spine_top - 2000, right, spine_top)
        left = right_edge + index * (SPINE + SPINE_SPACE)
        right_spine[name] = (left, left + SPINE)
        canvas.box(rules.MET3, left, spine_bottom, left + SPINE, spine_top)
        canvas.pin(rules.MET3, capacitors[name]["bottom"], left, spine_top - 2000, left + SPINE, spine_top)
    track_left = min(a for a, _ in left_spine.values())
    track_right = max(b for _, b in right_spine.values())

    # tracks in each channel
    for row in range(g.rows):
        for index, name in enumerate(g.kinds(row)):
            bottom, top = g.top_track(row, index)
            canvas.box(rules.MET3, track_left, bottom, last_col_x + w / 2 + STUB / 2, top)
            two_vias(canvas, sum(left_spine[name]) / 2, bottom, top)
            bottom, top = g.bottom_track(row, index)
            canvas.box(rules.MET4, first_col_x + w / 2 - STUB / 2, bottom, track_right, top)
            two_vias(canvas, sum(right_spine[name]) / 2, bottom, top)

    # units and their stubs
    for row in range(g.rows):
        kinds = g.kinds(row)
        for col in range(g.cols):
            name = g.grid[row][col]
            x, y = g.origin(row, col)
            if name == "ring":
                draw_unit(canvas, g, x, y)
                draw_ring_dummy(canvas, g, row, col, x, y)
                continue
            draw_unit(canvas, g, x, y)
            if (row, col) in in_place:
                continue
            centre = x + w / 2
            index = kinds.index(name)
            bottom, top = g.top_track(row, index)
            canvas.box(rules.MET4, centre - STUB / 2, y + l - 1000, centre + STUB / 2, top)
            two_vias(canvas, centre, bottom, top)
            bottom, top = g.bottom_track(row, index)
            canvas.box(rules.MET3, centre - STUB / 2, bottom, centre + STUB / 2, y - e + 100)
            two_vias(canvas, centre, bottom, top)

    # vss ring under the ring dummies' strips
    x_left = -e - EXTENSION
    x_right = g.origin(0, g.cols - 1)[0] + w + e + EXTENSION
    y_bottom = -e - EXTENSION
    y_top = (g.rows - 1) * g.pitch_y + l + e + EXTENSION
    canvas.box(rules.MET2, x_left, y_bottom, x_left + EXTENSION, y_top)
    canvas.box(rules.MET2, x_right - EXTENSION, y_bottom, x_right, y_top)
    canvas.box(rules.MET2, x_left, y_bottom, x_right, y_bottom + EXTENSION)
    canvas.box(rules.MET2, x_left, y_top - EXTENSION, x_right, y_top)
    canvas.pin(rules.MET2, record["supply"], x_left, y_bottom, x_left + EXTENSION, y_bottom + EXTENSION)

    canvas.write(path)
    return g
