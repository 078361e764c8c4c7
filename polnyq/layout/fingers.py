"""Finger arrays of the 3.3 V devices, each row of fingers in its own cell of a tap-ring ladder.

An array is a stack of rows. A row is a line of islands of diffusion separated by one empty gate
slot that holds a field poly, so the poly pitch never breaks. Inside an island the fingers share
their source and drain strips. Each strip carries li and a met1 column that drops through via1
onto the met2 track of its net, and the tracks lie over the diffusion. Every gate is contacted
at one end only, on poly in a contact zone above or below the diffusion, and a met2 channel over
that zone carries its net. The outermost fingers of a row are dummies whose gate and strips are
all tied to the row's end strip, so they are off and LVS drops them.
"""

import math
from dataclasses import dataclass, field

from polnyq.layout import rules

INNER_STRIP = 450     # diffusion between two gates
END_STRIP = 330       # diffusion at an island's end
ZONE_LOW = 400        # diffusion edge to the gate contact zone
ZONE_HIGH = 850       # diffusion edge to the far end of a contacted gate
LICON_FROM_ZONE = 140
BUS_LOW = 480         # met1 bus and met2 channel over the contact zone
BUS_HIGH = 770
CHANNEL_PITCH = 590   # further channels, one per extra gate net on a side
FREE_END = 150        # poly past the diffusion at a gate's uncontacted end
TRACK_MARGIN = 150    # S/D tracks inside the diffusion's height
TRACK_SPACE = 300
TRACK_MAX = 2500
STRIP_MET1 = 320
STRIP_MET1_END = 100
RING_CLEAR_X = 600
RING_CLEAR_Y = 500
RING_TAP = 760        # holds two rows of licons
RING_LI = 640
GATE_CONTACT_STEP = 2  # mcon and via1 on every second gate of a bus
MCON_PITCH = rules.MCON_SIZE + rules.MCON_SPACE
VIA1_PITCH = rules.VIA1_SIZE + rules.VIA1_SPACE
VIA2_PITCH = rules.VIA2_1 + rules.VIA2_2


def nm(value_um, what):
    size = rules.grid_nm(value_um)
    if size is None:
        raise ValueError(f"{what} = {value_um} um is not on the kit's 5 nm grid")
    return size


class Pen:
    """A canvas seen through an offset."""

    def __init__(self, canvas, dx=0, dy=0):
        self.canvas, self.dx, self.dy = canvas, dx, dy

    def box(self, layer, left, bottom, right, top):
        self.canvas.box(layer, left + self.dx, bottom + self.dy, right + self.dx, top + self.dy)


@dataclass
class Finger:
    gate: str
    device: str | None    # None for a dummy
    side: str             # "top" or "bottom", the end whose poly is contacted
    x: int = 0            # left edge of the gate


@dataclass
class Island:
    strips: list          # nets, one more than fingers
    fingers: list
    left: int = 0         # diffusion edges
    right: int = 0


@dataclass
class Row:
    islands: list
    y: int = 0            # diffusion bottom
    tracks: dict = field(default_factory=dict)      # S/D net -> (bottom, top) over the diffusion
    channels: dict = field(default_factory=dict)    # gate net -> (bottom, top)
    left: int = 0
    right: int = 0
    low: int = 0          # lowest and highest drawn shape of the row
    high: int = 0


@dataclass
class Array:
    name: str
    kind: str             # "nfet" or "pfet"
    length: int
    width: int
    ring: str
    rows: list
    bars: list = field(default_factory=list)        # (bottom, top) of each horizontal ring bar
    ring_box: tuple = (0, 0, 0, 0)                  # outer edge of the tap ring
    box: tuple = (0, 0, 0, 0)                       # outline, n-well included

    @property
    def pitch(self):
        return self.length + INNER_STRIP

    @property
    def fingers(self):
        counts = {}
        for row in self.rows:
            for island in row.islands:
                for finger in island.fingers:
                    if finger.device:
                        counts[finger.device] = counts.get(finger.device, 0) + 1
        return counts


def from_record(entry, finger_w_um):
    """An Array from its plan-record entry, with the row-end dummies added."""
    rows = []
    for row in entry["rows"]:
        islands = [Island(list(island["strips"]),
                          [Finger(gate, device, side) for gate, device, side in island["gates"]])
                   for island in row["islands"]]
        if any(len(island.strips) != len(island.fingers) + 1 for island in islands):
            raise ValueError(f"array {entry['name']}: an island needs one strip more than it has fingers")
        first, last = islands[0], islands[-1]
        first.strips.insert(0, first.strips[0])
        first.fingers.insert(0, Finger(first.strips[0], None, "top"))
        last.strips.append(last.strips[-1])
        last.fingers.append(Finger(last.strips[-1], None, "top"))
        rows.append(Row(islands))
    return Array(entry["name"], entry["kind"], nm(entry["l_um"], f"array {entry['name']}: l_um"),
                 nm(finger_w_um, "finger_w_um"), entry["ring"], rows)


def place(array):
    """Gate and strip positions, tracks, channels and ring bars, with the first diffusion at x = 0."""
    length, width, pitch = array.length, array.width, array.pitch
    array.bars = [(0, RING_TAP)]
    for row in array.rows:
        x = 0
        for island in row.islands:
            island.left = x
            gate = x + END_STRIP
            for finger in island.fingers:
                finger.x = gate
                gate += pitch
            island.right = island.fingers[-1].x + length + END_STRIP
            # one empty slot for the field poly, then the next island's first gate
            x = island.fingers[-1].x + 2 * pitch - END_STRIP
        row.left, row.right = row.islands[0].left, row.islands[-1].right

        nets = list(dict.fromkeys(net for island in row.islands for net in island.strips))
        height = snap(min(TRACK_MAX, (width - 2 * TRACK_MARGIN - (len(nets) - 1) * TRACK_SPACE) / len(nets)))
        if height < rules.VIA1_SIZE + 2 * rules.MET2_VIA1_END:
            raise ValueError(f"array {array.name}: {len(nets)} nets leave no room for their tracks")
        span = len(nets) * height + (len(nets) - 1) * TRACK_SPACE
        bottom = snap((width - span) / 2)
        for net in nets:
            row.tracks[net] = (bottom, bottom + height)
            bottom += height + TRACK_SPACE

        extra = {}
        for side in ("bottom", "top"):
            gates = list(dict.fromkeys(f.gate for i in row.islands for f in i.fingers if f.device and f.side == side))
            for rank, net in enumerate(gates):
                offset = rank * CHANNEL_PITCH
                if side == "top":
                    row.channels[net] = (width + BUS_LOW + offset, width + BUS_HIGH + offset)
                else:
                    row.channels[net] = (-BUS_HIGH - offset, -BUS_LOW - offset)
            extra[side] = max(0, len(gates) - 1) * CHANNEL_PITCH
        row.low, row.high = -ZONE_HIGH - extra["bottom"], width + ZONE_HIGH + extra["top"]

        row.y = array.bars[-1][1] + RING_CLEAR_Y - row.low
        top = row.y + row.high + RING_CLEAR_Y
        array.bars.append((top, top + RING_TAP))

    left = min(row.left for row in array.rows) - RING_CLEAR_X - RING_TAP
    right = max(row.right for row in array.rows) + RING_CLEAR_X + RING_TAP
    array.ring_box = (left, array.bars[0][0], right, array.bars[-1][1])
    grow = rules.NWELL_MV_ENCLOSURE if array.kind == "pfet" else 0
    array.box = (left - grow, array.bars[0][0] - grow, right + grow, array.bars[-1][1] + grow)
    return array


def centre(array, x):
    """Shift every x so that the array's outline is centred on x."""
    left, bottom, right, top = array.box
    shift = snap(x - (left + right) / 2)
    for row in array.rows:
        row.left += shift
        row.right += shift
        for island in row.islands:
            island.left += shift
            island.right += shift
            for finger in island.fingers:
                finger.x += shift
    array.ring_box = (array.ring_box[0] + shift, array.ring_box[1], array.ring_box[2] + shift, array.ring_box[3])
    array.box = (left + shift, bottom, right + shift, top)
    return array


def snap(value):
    """Down to the kit's grid."""
    return rules.GRID * math.floor(value / rules.GRID)


def centres(low, high, size, pitch, margin):
    """Centres of squares of one size and pitch, centred in low..high and margin inside it, on the grid."""
    count = int((high - low - 2 * margin - size - 2 * rules.GRID) // pitch) + 1
    start = snap((low + high - (count - 1) * pitch) / 2)
    return [start + k * pitch for k in range(max(count, 0))]


def square(pen, layer, size, x, y):
    pen.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def column(pen, layer, size, pitch, x, bottom, top, margin):
    """Squares centred on x, filling bottom..top less margin at each end."""
    found = centres(bottom, top, size, pitch, margin)
    for y in found:
        square(pen, layer, size, x, y)
    return len(found)


def line(pen, layer, size, pitch, y, left, right, margin):
    found = centres(left, right, size, pitch, margin)
    for x in found:
        square(pen, layer, size, x, y)
    return len(found)


def draw(canvas, array, dy=0):
    """Draw a placed array with its diffusion rows starting dy above the canvas origin."""
    pen = Pen(canvas, 0, dy)
    kind, length, width = array.kind, array.length, array.width
    implant, ring_implant = (rules.NSDM, rules.PSDM) if kind == "nfet" else (rules.PSDM, rules.NSDM)

    for row in array.rows:
        y = row.y
        row_pen = Pen(canvas, 0, dy + y)
        for island in row.islands:
            draw_island(row_pen, island, row, length, width)
            pen.box(implant, island.left - rules.IMPLANT_ENCLOSURE, y - rules.IMPLANT_ENCLOSURE,
                    island.right + rules.IMPLANT_ENCLOSURE, y + width + rules.IMPLANT_ENCLOSURE)

        # field poly in each empty slot between islands
        for before in row.islands[:-1]:
            x = before.fingers[-1].x + array.pitch
            row_pen.box(rules.POLY, x, -FREE_END, x + length, width + FREE_END)

        for net, (bottom, top) in row.tracks.items():
            row_pen.box(rules.MET2, row.left, bottom, row.right, top)
        for net, (bottom, top) in row.channels.items():
            row_pen.box(rules.MET2, row.left, bottom, row.right, top)

    draw_ring(pen, array, ring_implant)
    if kind == "pfet":
        pen.box(rules.NWELL, *array.box)


def draw_island(pen, island, row, length, width):
    pen.box(rules.DIFF, island.left, 0, island.right, width)

    # source and drain strips
    edges = [island.left] + [f.x + length for f in island.fingers]
    ends = [f.x for f in island.fingers] + [island.right]
    for index, net in enumerate(island.strips):
        x = (edges[index] + ends[index]) / 2
        licons = column(pen, rules.LICON, rules.LICON_SIZE, rules.LICON_SIZE + rules.LICON_SPACE, x, 0, width, 180)
        reach = (licons - 1) * (rules.LICON_SIZE + rules.LICON_SPACE) / 2 + rules.LICON_SIZE / 2 + rules.LI_LICON_ENCLOSURE
        li_low, li_high = width / 2 - reach, width / 2 + reach
        pen.box(rules.LI, x - rules.LI_WIDTH / 2, li_low, x + rules.LI_WIDTH / 2, li_high)
        mcons = column(pen, rules.MCON, rules.MCON_SIZE, MCON_PITCH, x, 0, width, 300)
        reach = (mcons - 1) * MCON_PITCH / 2 + rules.MCON_SIZE / 2 + rules.MET1_MCON_END
        pen.box(rules.MET1, x - STRIP_MET1 / 2, STRIP_MET1_END, x + STRIP_MET1 / 2, width - STRIP_MET1_END)
        bottom, top = row.tracks[net]
        column(pen, rules.VIA1, rules.VIA1_SIZE, VIA1_PITCH, x, bottom, top, rules.MET2_VIA1_END)

    # gates
    for index, finger in enumerate(island.fingers):
        left, right = finger.x, finger.x + length
        if finger.side == "top":
            pen.box(rules.POLY, left, -FREE_END, right, width + ZONE_HIGH)
        else:
            pen.box(rules.POLY, left, -ZONE_HIGH, right, width + FREE_END)
        y = width + ZONE_LOW + LICON_FROM_ZONE if finger.side == "top" else -ZONE_LOW - LICON_FROM_ZONE - rules.LICON_SIZE
        x = (left + right) / 2
        pen.box(rules.LICON, x - rules.LICON_SIZE / 2, y, x + rules.LICON_SIZE / 2, y + rules.LICON_SIZE)
        pen.box(rules.NPC, x - rules.LICON_SIZE / 2 - rules.NPC_ENCLOSURE, y - rules.NPC_ENCLOSURE,
                x + rules.LICON_SIZE / 2 + rules.NPC_ENCLOSURE, y + rules.LICON_SIZE + rules.NPC_ENCLOSURE)
        if finger.device is None:
            tie_dummy(pen, island, index, x, y, width, length)

    # li bar, met1 bus and via1 of each contacted side
    for side in ("top", "bottom"):
        contacted = [f for f in island.fingers if f.device and f.side == side]
        if not contacted:
            continue
        nets = {f.gate for f in contacted}
        if len(nets) > 1:
            raise ValueError(f"an island carries gates {sorted(nets)} on its {side} side")
        net = nets.pop()
        centres = [f.x + length / 2 for f in contacted]
        y = width + ZONE_LOW + LICON_FROM_ZONE if side == "top" else -ZONE_LOW - LICON_FROM_ZONE - rules.LICON_SIZE
        reach = rules.LICON_SIZE / 2 + rules.LI_LICON_ENCLOSURE
        left, right = min(centres) - reach, max(centres) + reach
        middle = y + rules.LICON_SIZE / 2
        pen.box(rules.LI, left, middle - 125, right, middle + 125)
        for x in centres[::GATE_CONTACT_STEP]:
            pen.box(rules.MCON, x - rules.MCON_SIZE / 2, y, x + rules.MCON_SIZE / 2, y + rules.LICON_SIZE)
        bus = (width + BUS_LOW, width + BUS_HIGH) if side == "top" else (-BUS_HIGH, -BUS_LOW)
        pen.box(rules.MET1, left - 50, bus[0], right + 50, bus[1])
        channel = row.channels[net]
        if channel == bus:
            for x in centres[::GATE_CONTACT_STEP]:
                pen.box(rules.VIA1, x - rules.VIA1_SIZE / 2, middle - rules.VIA1_SIZE / 2, x + rules.VIA1_SIZE / 2, middle + rules.VIA1_SIZE / 2)
        else:
            # a stub from the bus out to a further channel, in the island's middle
            x = centres[len(centres) // 2]
            low, high = min(bus[0], channel[0]), max(bus[1], channel[1])
            pen.box(rules.MET1, x - STRIP_MET1 / 2, low, x + STRIP_MET1 / 2, high)
            centre_y = (channel[0] + channel[1]) / 2
            pen.box(rules.VIA1, x - rules.VIA1_SIZE / 2, centre_y - rules.VIA1_SIZE / 2, x + rules.VIA1_SIZE / 2, centre_y + rules.VIA1_SIZE / 2)


def tie_dummy(pen, island, index, x, y, width, length):
    """li from a dummy's gate contact to its outer strip, whose net the dummy already shares."""
    if index == 0:
        strip_x = (island.left + island.fingers[0].x) / 2
    else:
        strip_x = (island.fingers[-1].x + length + island.right) / 2
    middle = y + rules.LICON_SIZE / 2
    half = rules.LI_WIDTH / 2
    pen.box(rules.LI, x - half, y - rules.LI_LICON_ENCLOSURE, x + half, y + rules.LICON_SIZE + rules.LI_LICON_ENCLOSURE)
    pen.box(rules.LI, min(x, strip_x) - half, middle - 125, max(x, strip_x) + half, middle + 125)
    pen.box(rules.LI, strip_x - half, width / 2, strip_x + half, middle + 125)


def draw_ring(pen, array, implant):
    left, bottom, right, top = array.ring_box
    inner_left, inner_right = left + RING_TAP, right - RING_TAP
    inset = (RING_TAP - RING_LI) / 2
    pieces = [(left, bottom, inner_left, top), (inner_right, bottom, right, top)]
    pieces += [(left, low, right, high) for low, high in array.bars]
    for a, b, c, d in pieces:
        pen.box(rules.TAP, a, b, c, d)
        pen.box(implant, a - rules.IMPLANT_ENCLOSURE, b - rules.IMPLANT_ENCLOSURE,
                c + rules.IMPLANT_ENCLOSURE, d + rules.IMPLANT_ENCLOSURE)
        pen.box(rules.LI, a + inset, b + inset, c - inset, d - inset)

    # Two rows of licons at the least pitch, which Magic reads as one contact area. Single rows,
    # whose cuts stay apart, gave the extracted ota about eight resistors a cut.
    pitch = rules.LICON_SIZE + rules.LICON_SPACE
    for x in (left + RING_TAP / 2, right - RING_TAP / 2):
        for offset in (-pitch / 2, pitch / 2):
            column(pen, rules.LICON, rules.LICON_SIZE, pitch, x + offset, bottom, top, rules.LICON_TAP_ENCLOSURE)
    for low, high in array.bars:
        for offset in (-pitch / 2, pitch / 2):
            line(pen, rules.LICON, rules.LICON_SIZE, pitch, (low + high) / 2 + offset, inner_left, inner_right, 300)
