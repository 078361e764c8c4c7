"""Common-centroid MIM array: C1, C2 and CFB of both sides inside a ring of dummy units.

Units sit on a grid of rows with a routing channel above each row. The lower band of a channel
holds met3 tracks for the top plates of the row below, the upper band met4 tracks for the bottom
plates of the row above. Tracks end on spines at both sides, bottom plates on met2 (inner) and top
plates on met4 (outer). The drawing is mirror symmetric about the vertical centre line with C1 and
C2 exchanged, so C1 and C2 of a side see the same wiring.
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


def twin(name):
    """The capacitor that the mirror image puts in place of this one."""
    if name.startswith("c1"):
        return "c2" + name[2:]
    if name.startswith("c2"):
        return "c1" + name[2:]
    return name


class Geometry:
    def __init__(self, record):
        self.record = record
        self.width = int(round(record["unit"]["w_um"] * 1000))
        self.length = int(round(record["unit"]["l_um"] * 1000))
        self.rows = record["rows"]
        self.cols = record["cols"]
        self.grid = record["grid"]
        self.side = record["side_of_row"]
        self.tracks = max(len(self.groups(row)) for row in range(self.rows))
        band = self.tracks * TRACK + (self.tracks - 1) * TRACK_SPACE
        self.lower = self.length + rules.CAPM_11               # first top-plate track, from capm bottom
        self.upper = self.lower + band + rules.MET4_2 + 100      # first bottom-plate track
        # met4 plate of the row above clears the last track by the wide-metal spacing
        self.pitch_y = self.upper + band + rules.MET4_WIDE_SPACING + 200
        self.pitch_x = self.width + 2 * rules.CAPM_3 + GAP_X
        self.centre_x = (self.cols - 1) * self.pitch_x / 2 + self.width / 2

        # a unit shorter than the gap to its neighbour no longer faces it, so the ring stops shielding
        for side, size, gap in (("length", self.length, self.pitch_y - self.length),
                                ("width", self.width, self.pitch_x - self.width)):
            if size < gap:
                raise ValueError(f"a unit {side} of {size / 1000:g} um is less than the {gap / 1000:g} um "
                                 f"between units, so units would not face their neighbours")

    def groups(self, row):
        """Nets of a row by track: C1 and C2 share the first (one per half), CFB has the second."""
        if self.side[row] == "ring":
            return []
        present = {name for name in self.grid[row] if name != "ring"}
        side = self.side[row]
        groups = [[name for name in (f"c1{side}", f"c2{side}") if name in present],
                  [name for name in (f"cfb{side}",) if name in present]]
        return [group for group in groups if group]

    def track_index(self, row, name):
        return next(index for index, group in enumerate(self.groups(row)) if name in group)

    def columns(self, row, name):
        return [col for col in range(self.cols) if self.grid[row][col] == name]

    def origin(self, row, col):
        return col * self.pitch_x, row * self.pitch_y

    def mirror(self, x):
        return 2 * self.centre_x - x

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


def two_vias(canvas, cx, bottom, top, via=rules.VIA3):
    cy = (bottom + top) / 2
    for dx in (-200, 200):
        canvas.box(via, cx + dx - 100, cy - 100, cx + dx + 100, cy + 100)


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
            canvas.via_row(rules.VIA3, rules.VIA3_1, 800, max(1, int((l - 1000) // 800)), via3_x, y + 600, False)
            canvas.via_row(rules.VIA2, rules.VIA2_1, 800, max(1, int((l - 1000) // 800)), via2_x, y + 600, False)
        else:
            sign = -1 if direction == "down" else 1
            edge = y - e if sign < 0 else y + l + e
            outer = edge + sign * EXTENSION
            canvas.box(rules.MET3, x - e, edge, x + w + e, outer)
            canvas.box(rules.MET2, x - e, edge, x + w + e, outer)
            via3_y = edge + sign * 500
            via2_y = edge + sign * 1500
            canvas.box(rules.MET4, x + 200, via3_y + sign * 400, x + w - 200, y + l / 2)
            canvas.via_row(rules.VIA3, rules.VIA3_1, 800, max(1, int((w - 1000) // 800)), x + 600, via3_y)
            canvas.via_row(rules.VIA2, rules.VIA2_1, 800, max(1, int((w - 1000) // 800)), x + 600, via2_y)


def spines(names):
    """Left spine (left, right) of every net end; the right ones are mirror images of the twin's."""
    e = rules.CAPM_3
    edge = -e - EXTENSION - SPINE_CLEARANCE
    left = {}
    for index, name in enumerate(names):
        right = edge - index * (SPINE + SPINE_SPACE)
        left[(name, "bottom")] = (right - SPINE, right)
    edge = edge - len(names) * (SPINE + SPINE_SPACE) - SPINE_CLEARANCE + SPINE_SPACE
    for index, name in enumerate(names):
        right = edge - index * (SPINE + SPINE_SPACE)
        left[(name, "top")] = (right - SPINE, right)
    return left


def spine_x(g, left_spines, name, end, side):
    """Spine (left, right) of a net end at the left or right side of the array."""
    if side == "left":
        return left_spines[(name, end)]
    a, b = left_spines[(twin(name), end)]
    return g.mirror(b), g.mirror(a)


def bottom_landing(canvas, spine, bottom, top):
    """Via3 from the met4 track onto a met3 pad, via2 from the pad down to the met2 spine."""
    a, b = spine
    centre_y = (bottom + top) / 2
    canvas.box(rules.MET3, a, bottom, b, top)
    for x, via in (((a + b) / 2 - 250, rules.VIA3), ((a + b) / 2 + 250, rules.VIA2)):
        canvas.box(via, x - 100, centre_y - 100, x + 100, centre_y + 100)


def build(record, path):
    g = Geometry(record)
    canvas = Canvas(record["cell"])
    in_place = [tuple(position) for position in record["in_place_dummies"]]
    capacitors = record["capacitors"]
    w, l, e = g.width, g.length, rules.CAPM_3
    left_spines = spines(list(capacitors))

    # tracks in each channel, each ending on the spine at its own side
    used = set()
    for row in range(g.rows):
        for index, group in enumerate(g.groups(row)):
            for name in group:
                columns = g.columns(row, name)
                centres = [g.origin(row, col)[0] + w / 2 for col in columns]
                if name.startswith("cfb"):
                    sides = ("left", "right")
                    reach = None
                elif all(2 * col + 1 < g.cols for col in columns):
                    sides = ("left",)
                    reach = max(centres) + STUB / 2
                elif all(2 * col + 1 > g.cols for col in columns):
                    sides = ("right",)
                    reach = min(centres) - STUB / 2
                else:
                    raise ValueError(f"{name} has units on both halves of row {row}")
                for end in ("top", "bottom"):
                    ends = [spine_x(g, left_spines, name, end, side) for side in sides]
                    span = [x for spine in ends for x in spine] + ([reach] if reach is not None else [])
                    if end == "top":
                        bottom, top = g.top_track(row, index)
                        canvas.box(rules.MET3, min(span), bottom, max(span), top)
                        for spine in ends:
                            two_vias(canvas, sum(spine) / 2, bottom, top)
                    else:
                        bottom, top = g.bottom_track(row, index)
                        canvas.box(rules.MET4, min(span), bottom, max(span), top)
                        for spine in ends:
                            bottom_landing(canvas, spine, bottom, top)
                    used.update((name, end, side) for side in sides)

    # straps join the left and right spines of C1 and C2, top plates above the array and
    # bottom plates below it, so that no strap runs beside one of the other plate
    y_top = (g.rows - 1) * g.pitch_y + l + e + EXTENSION
    y_bottom = -e - EXTENSION
    pitch = TRACK + TRACK_SPACE

    def strap_bottom(end, index):
        if end == "top":
            return y_top + SPINE_CLEARANCE + 400 + index * pitch
        return y_bottom - SPINE_CLEARANCE - 400 - TRACK - index * pitch

    # each spine runs from the far track of the array to the far strap of its end
    extent = {}
    for end in ("top", "bottom"):
        straps = [name for side in ("p", "n") for name in (f"c1{side}", f"c2{side}")
                  if (name, end, "left") in used and (name, end, "right") in used]
        for index, name in enumerate(straps):
            bottom = strap_bottom(end, index)
            ends = [spine_x(g, left_spines, name, end, side) for side in ("left", "right")]
            canvas.box(rules.MET3, min(x for spine in ends for x in spine), bottom,
                       max(x for spine in ends for x in spine), bottom + TRACK)
            for spine in ends:
                two_vias(canvas, sum(spine) / 2, bottom, bottom + TRACK, rules.VIA3 if end == "top" else rules.VIA2)
        if end == "top":
            extent[end] = (g.bottom_track(1, 0)[0] - 1000, strap_bottom(end, len(straps)) + 600)
        else:
            extent[end] = (strap_bottom(end, len(straps)) + TRACK - 600,
                           g.top_track(g.rows - 2, g.tracks - 1)[1] + 1000)

    # spines, with a pin on each
    for name, end, side in sorted(used):
        a, b = spine_x(g, left_spines, name, end, side)
        low, high = extent[end]
        metal = rules.MET4 if end == "top" else rules.MET2
        canvas.box(metal, a, low, b, high)
        if end == "top":
            canvas.pin(metal, capacitors[name][end], a, high - 2000, b, high)
        else:
            canvas.pin(metal, capacitors[name][end], a, low, b, low + 2000)

    # units and their stubs
    for row in range(g.rows):
        for col in range(g.cols):
            name = g.grid[row][col]
            x, y = g.origin(row, col)
            draw_unit(canvas, g, x, y)
            if name == "ring":
                draw_ring_dummy(canvas, g, row, col, x, y)
                continue
            if (row, col) in in_place:
                continue
            centre = x + w / 2
            index = g.track_index(row, name)
            bottom, top = g.top_track(row, index)
            canvas.box(rules.MET4, centre - STUB / 2, y + l - 1000, centre + STUB / 2, top)
            two_vias(canvas, centre, bottom, top)
            bottom, top = g.bottom_track(row, index)
            canvas.box(rules.MET3, centre - STUB / 2, bottom, centre + STUB / 2, y - e + 100)
            two_vias(canvas, centre, bottom, top)

    # vss ring under the ring dummies' strips
    x_left = -e - EXTENSION
    x_right = g.origin(0, g.cols - 1)[0] + w + e + EXTENSION
    canvas.box(rules.MET2, x_left, y_bottom, x_left + EXTENSION, y_top)
    canvas.box(rules.MET2, x_right - EXTENSION, y_bottom, x_right, y_top)
    canvas.box(rules.MET2, x_left, y_bottom, x_right, y_bottom + EXTENSION)
    canvas.box(rules.MET2, x_left, y_top - EXTENSION, x_right, y_top)
    canvas.pin(rules.MET2, record["supply"], x_left, y_bottom, x_left + EXTENSION, y_bottom + EXTENSION)

    canvas.write(path)
    return g
