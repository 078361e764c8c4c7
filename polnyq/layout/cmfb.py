"""The cmfb cell: its 16 transmission gates in two rows over a row of MIM units in a ring of vss dummies.

The switches sit in eight columns of two, bottom-plate switches in the lower row and top-plate switches in
the upper one, so that neighbours share a pad (a plate or a signal) and every column shares one clock.
The units sit one under each column, so each capacitor's plates rise through the gap next to it straight
onto the pads of its switches. The outputs and cmc leave through the bottom edge, the clocks, vcm and
cmref through a band of met4 buses above the switches, and the supplies through both edges.
"""

import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from polnyq.layout import caparray, ota, rules, switch
from polnyq.layout.draw import Canvas

SIDES = ("p", "n")
COLUMNS = 8
ROWS = ("bottom", "top")      # plate that the switches of each row reach, from the bottom row up

# switches of one side from its outer edge inwards: (capacitor, signal)
POSITIONS = (("a", "refresh"), ("a", "serve"), ("b", "serve"), ("b", "refresh"))
SIGNALS = {"bottom": {"serve": "out{side}", "refresh": "vcm"}, "top": {"serve": "cmc", "refresh": "cmref"}}
SUPPLIES = ("vss", "vdd")

# capacitor unit columns of the p side, and the column junction its plates rise through
UNIT_COLUMN = {"a": 1, "b": 2}
GAP = {"a": 1, "b": 3}

ROW_GAP = caparray.GAP_X + 2 * rules.CAPM_3
BANK_GAP = rules.MET3_WIDE_SPACING   # ring strips to the switches' straps
STUB = 1000
STUB_END = 100                # into the plate it leaves
PLATE_INSET = 200

# lanes in nm from their column junction, towards the unit for a plate's lane and otherwise
# towards the centre on the p side, mirrored on the n side
TOP_LANE = (700, 1700)
BOTTOM_LANE = (-1200, -200)
OUT_LANE = (-500, 500)
CMC_LANE = (1000, 2000)
CMREF_LANE = (-400, 400)
VCM_LANE = (1500, 2300)
EDGE_CMREF_LANE = (200, 1000)

JOIN = (0, 650)               # cmc join under the ring's down strips, and the bottom pins' height
SUPPLY_JOG = (200, 1000)      # vdd from its strap to the centre gap, above the switches' bottom edge
VSS_PIN = (1000, 2500)
BUS = 1000
BUS_SPACE = 400
PIN = 1000
VIA3_PITCH = rules.VIA3_1 + rules.VIA3_2
VIA3_MARGIN = 90              # via3.4 and Magic's extra 0.03 um of met3 in one direction


@dataclass
class Placement:
    name: str
    column: int
    row: int
    mirrored: bool            # a pad on the right
    a: str
    b: str
    on: str
    onb: str


def size_nm(value_um, what):
    size = rules.grid_nm(value_um)
    if size is None or size <= 0:
        raise ValueError(f"cmfb: {what} = {value_um!r} um is not a positive size on the {rules.GRID} nm grid")
    return size


def span(centre, lane, sign=1):
    low, high = centre + sign * lane[0], centre + sign * lane[1]
    return min(low, high), max(low, high)


class Floorplan:
    def __init__(self, record, switch_record):
        self.capacitors = self.check_capacitors(record)
        unit = record.get("unit") if isinstance(record.get("unit"), dict) else {}
        self.width = size_nm(unit.get("w_um"), "unit width")
        self.length = size_nm(unit.get("l_um"), "unit length")
        pins, (self.cell_w, self.cell_h) = switch.pins(switch_record)
        self.switch_cell = switch_record["cell"]
        self.pins = {pin.net: pin.box for pin in pins}
        self.placements = self.place(record)
        self.nets = self.junction_nets()

        # unit rows from the frame's bottom edge, one unit under each switch column
        e, extension = rules.CAPM_3, caparray.EXTENSION
        self.rows_y = [e + extension + row * (self.length + ROW_GAP) for row in range(3)]
        self.block_top = self.rows_y[2] + self.length + e + extension
        self.offset = rules.GRID * ((self.cell_w - self.width) // (2 * rules.GRID))
        self.gap = self.cell_w - self.width
        need = 2 * (rules.CAPM_11 + max(-BOTTOM_LANE[0], OUT_LANE[1]))
        if self.gap < need:
            raise ValueError(f"cmfb: units of {self.width / 1000:g} um under switches {self.cell_w / 1000:g} um wide "
                             f"leave {self.gap / 1000:g} um between them, under the {need / 1000:g} um the lanes need")
        # check-rings takes a unit as faced only across a gap no wider than the facing edge is long
        for between, edge, what in ((self.gap, self.length, "columns"), (ROW_GAP, self.width, "rows")):
            if between > edge:
                raise ValueError(f"cmfb: the {between / 1000:g} um between unit {what} is more than the "
                                 f"{edge / 1000:g} um edge that faces across it, so units would not face their neighbours")
        self.bank_y = [self.block_top + BANK_GAP + row * self.cell_h for row in range(2)]
        self.bank_top = self.bank_y[1] + self.cell_h

        # the lower buses lie over the upper row, clear of its pads' landings
        clocks = sorted({net for p in self.placements for net in (p.on, p.onb)})
        start = self.bank_y[1] + max(self.pins[net][3] for net in ("a", "b")) + BUS_SPACE
        self.buses = {}
        for index, net in enumerate(list(SUPPLIES) + ["cmref", "vcm"] + clocks):
            bottom = start + index * (BUS + BUS_SPACE)
            self.buses[net] = (bottom, bottom + BUS)
        self.band_top = bottom + BUS + BUS_SPACE + PIN

    @staticmethod
    def check_capacitors(record):
        capacitors = record.get("capacitors")
        expected = {f"c{role}{side}" for side in SIDES for role in ("a", "b")}
        if not isinstance(capacitors, dict) or set(capacitors) != expected:
            raise ValueError(f"cmfb: capacitors {sorted(capacitors or [])}, expected {sorted(expected)}")
        for name, entry in capacitors.items():
            if not isinstance(entry, dict):
                raise ValueError(f"cmfb: {name} is not a table")
            if entry.get("units") != 1:
                raise ValueError(f"cmfb: {name} has {entry.get('units')!r} units, and the cell holds exactly one a capacitor")
            if not entry.get("top") or not entry.get("bottom") or entry["top"] == entry["bottom"]:
                raise ValueError(f"cmfb: {name} needs two distinct plate nets")
        return capacitors

    def column(self, side, position):
        return position if side == "p" else COLUMNS - 1 - position

    def place(self, record):
        by_nets = {}
        for entry in record.get("switches", []):
            by_nets.setdefault((entry.get("a"), entry.get("b")), []).append(entry)
        placements = []
        for side in SIDES:
            for row, plate in enumerate(ROWS):
                for position, (role, kind) in enumerate(POSITIONS):
                    a = self.capacitors[f"c{role}{side}"][plate]
                    b = SIGNALS[plate][kind].format(side=side)
                    found = by_nets.get((a, b), [])
                    if len(found) != 1:
                        raise ValueError(f"cmfb: {len(found)} switches between {a} and {b}, expected one")
                    entry = found[0]
                    if entry.get("cell") != self.switch_cell:
                        raise ValueError(f"cmfb: switch {entry.get('name')} is a {entry.get('cell')!r}, "
                                         f"expected {self.switch_cell}")
                    column = self.column(side, position)
                    placements.append(Placement(entry.get("name"), column, row, column % 2 == 0, a, b,
                                                entry.get("on"), entry.get("onb")))
        if len(placements) != len(record.get("switches", [])):
            raise ValueError(f"cmfb: the record has {len(record['switches'])} switches, the cell places "
                             f"{len(placements)}")
        for column in range(COLUMNS):
            pair = [p for p in placements if p.column == column]
            clocks = {(p.on, p.onb) for p in pair}
            if len(clocks) != 1 or None in clocks.pop():
                raise ValueError(f"cmfb: the switches of column {column} ({', '.join(p.name for p in pair)}) "
                                 f"do not share one clock pair, and their straps join")
        return placements

    def junction(self, index):
        return index * self.cell_w

    def pin_x(self, column, net, mirrored):
        left, _, right, _ = self.pins[net]
        x = self.junction(column)
        if mirrored:
            return x + self.cell_w - right, x + self.cell_w - left
        return x + left, x + right

    def pad(self, row, index):
        """The pad at a column junction: a pads at odd junctions, b pads at even ones."""
        left, bottom, right, top = self.pins["a" if index % 2 else "b"]
        width, x = right - left, self.junction(index)
        return (x - width if index > 0 else x, self.bank_y[row] + bottom,
                x + width if index < COLUMNS else x, self.bank_y[row] + top)

    def junction_nets(self):
        """{(row, junction): net}, checked to be the same on both pads that meet there."""
        found = {}
        for p in self.placements:
            a, b = (p.column + 1, p.column) if p.mirrored else (p.column, p.column + 1)
            for index, net in ((a, p.a), (b, p.b)):
                if found.setdefault((p.row, index), net) != net:
                    raise ValueError(f"cmfb: {found[p.row, index]} and {net} meet at junction {index} of row {p.row}")
        return found

    def expect(self, row, index, net):
        """The pad at a junction, once it is found to carry net."""
        found = self.nets.get((row, index))
        if found != net:
            raise ValueError(f"cmfb: the lane of {net} reaches {found} at junction {index} of row {row}")
        return self.pad(row, index)

    def straps(self):
        """(net, left, right) of every strap, columns left to right."""
        found = []
        for column in range(COLUMNS):
            placement = next(p for p in self.placements if p.column == column)
            nets = {"on": placement.on, "onb": placement.onb, "vdd": "vdd", "vss": "vss"}
            for pin, net in nets.items():
                found.append((net, *self.pin_x(column, pin, placement.mirrored)))
        return sorted(found, key=lambda strap: strap[1])

    def unit_x(self, column):
        return self.junction(column) + self.offset

    def active(self):
        """{(column): (capacitor, junction, sign)} of the active units; sign is +1 for a unit right of its gap."""
        found = {}
        for side in SIDES:
            for role in ("a", "b"):
                column, gap = UNIT_COLUMN[role], GAP[role]
                if side == "n":
                    column, gap = COLUMNS - 1 - column, COLUMNS - gap
                sign = 1 if column >= gap else -1
                found[column] = (f"c{role}{side}", gap, sign)
        return found

    @property
    def box(self):
        return 0, 0, COLUMNS * self.cell_w, self.band_top


def via3(canvas, left, bottom, right, top):
    ota.via_block(canvas, rules.VIA3, rules.VIA3_1, VIA3_PITCH, left, bottom, right, top, VIA3_MARGIN, VIA3_MARGIN)


@dataclass
class Bank:
    """What caparray's unit and ring-dummy drawing read of an array."""
    width: int
    length: int
    rows: int
    cols: int


def draw_capacitors(canvas, plan):
    w, l, e = plan.width, plan.length, rules.CAPM_3
    bank = Bank(w, l, 3, COLUMNS)
    active = plan.active()
    for row, y in enumerate(plan.rows_y):
        for column in range(COLUMNS):
            x = plan.unit_x(column)
            caparray.draw_unit(canvas, bank, x, y)
            if row != 1 or column not in active:
                caparray.draw_ring_dummy(canvas, bank, row, column, x, y)

    # inner dummies of the active row reach vss through the dummy above them
    above = plan.rows_y[2]
    for column in range(1, COLUMNS - 1):
        if column not in active:
            x, y = plan.unit_x(column), plan.rows_y[1]
            left, right = x + rules.GRID * (w // (4 * rules.GRID)), x + w - rules.GRID * (w // (4 * rules.GRID))
            canvas.box(rules.MET3, left, y + l, right, above)
            canvas.box(rules.MET4, left, y + l - PLATE_INSET, right, above + PLATE_INSET)

    # vss frame under the ring dummies' strips
    left = plan.unit_x(0) - e - caparray.EXTENSION
    right = plan.unit_x(COLUMNS - 1) + w + e + caparray.EXTENSION
    strip = caparray.EXTENSION
    canvas.box(rules.MET2, left, 0, left + strip, plan.block_top)
    canvas.box(rules.MET2, right - strip, 0, right, plan.block_top)
    canvas.box(rules.MET2, left, 0, right, strip)
    canvas.box(rules.MET2, left, plan.block_top - strip, right, plan.block_top)

    # plates: a met3 lane for the bottom plate on the far side of the gap, a met4 lane for the top plate
    y = plan.rows_y[1]
    for column, (name, gap, sign) in active.items():
        entry = plan.capacitors[name]
        x = plan.junction(gap)
        near_edge = plan.unit_x(column) + (0 if sign > 0 else w)

        low, high = span(x, BOTTOM_LANE, sign)
        plate_edge = near_edge - sign * e + sign * STUB_END
        canvas.box(rules.MET3, min(low, high, plate_edge), y + 500, max(low, high, plate_edge), y + 500 + STUB)
        pad = plan.expect(0, gap, entry["bottom"])
        canvas.box(rules.MET3, low, y + 500, high, pad[3])
        label(canvas, rules.MET3, entry["bottom"], (low + high) // 2, y + 500 + STUB // 2)

        low, high = span(x, TOP_LANE, sign)
        plate_edge = near_edge + sign * (PLATE_INSET + STUB_END)
        canvas.box(rules.MET4, min(low, plate_edge), y + l - 500 - STUB, max(high, plate_edge), y + l - 500)
        pad = plan.expect(1, gap, entry["top"])
        canvas.box(rules.MET4, low, y + l - 500 - STUB, high, pad[3])
        land(canvas, pad, low, high)
        label(canvas, rules.MET4, entry["top"], (low + high) // 2, y + l - 500 - STUB // 2)


def land(canvas, pad, low, high):
    """A met4 landing over a switch pad, joined by via3."""
    left, bottom, right, top = pad
    canvas.box(rules.MET4, min(left, low), bottom, max(right, high), top)
    via3(canvas, left, bottom, right, top)


def label(canvas, metal, text, x, y):
    layer = rules.PIN_LAYERS[metal][1]
    canvas.cell.shapes(canvas.layer(layer)).insert(kdb.Text(text, kdb.Trans(int(x), int(y))))


def place_switches(canvas, plan, switch_record):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / f"{plan.switch_cell}.gds"
        switch.build(switch_record, path)
        canvas.layout.read(str(path))
    cell = canvas.layout.cell(plan.switch_cell)
    for placement in plan.placements:
        x, y = plan.junction(placement.column), plan.bank_y[placement.row]
        if placement.mirrored:
            trans = kdb.Trans(kdb.Trans.M90, kdb.Vector(x + plan.cell_w, y))
        else:
            trans = kdb.Trans(kdb.Vector(x, y))
        canvas.cell.insert(kdb.CellInstArray(cell.cell_index(), trans))


def draw_outputs(canvas, plan, pins):
    """Outputs on met3 and cmc on met4 down the gaps to the bottom edge, cmc joined along it."""
    cmc = []
    for side, gap in (("p", 2), ("n", COLUMNS - 2)):
        sign = 1 if side == "p" else -1
        x = plan.junction(gap)
        net = SIGNALS["bottom"]["serve"].format(side=side)
        low, high = span(x, OUT_LANE)
        canvas.box(rules.MET3, low, 0, high, plan.expect(0, gap, net)[3])
        pins.append((rules.MET3, net, low, 0, high, JOIN[1]))

        low, high = span(x, CMC_LANE, sign)
        pad = plan.expect(1, gap, "cmc")
        canvas.box(rules.MET4, low, JOIN[0], high, pad[3])
        land(canvas, pad, low, high)
        canvas.box(rules.MET3, low, JOIN[0], high, JOIN[1])
        via3(canvas, low, JOIN[0], high, JOIN[1])
        pins.append((rules.MET3, "cmc", low, JOIN[0], high, JOIN[1]))
        cmc.append((low, high))
    canvas.box(rules.MET4, min(cmc[0]), JOIN[0], max(cmc[1]), JOIN[1])


def draw_refresh(canvas, plan):
    """vcm and cmref lanes on met3 from the pads at both edges and the centre up into the band."""
    found = []
    for index in (0, COLUMNS // 2, COLUMNS):
        x, sign = plan.junction(index), -1 if index == COLUMNS else 1
        cmref = span(x, CMREF_LANE if 0 < index < COLUMNS else EDGE_CMREF_LANE, sign)
        vcm = span(x, VCM_LANE, sign)
        found.append(("cmref", *cmref, plan.expect(1, index, "cmref")[1]))

        pad = plan.expect(0, index, "vcm")
        canvas.box(rules.MET3, min(pad[0], vcm[0]), pad[1], max(pad[2], vcm[1]), pad[3])
        found.append(("vcm", *vcm, pad[1]))
    return found


def draw_band(canvas, plan, risers, pins):
    """Horizontal met4 buses over vertical met3, the leftmost vertical of each net up to a pin at the top edge."""
    for net, (bottom, top) in plan.buses.items():
        mine = sorted((r for r in risers if r[0] == net), key=lambda r: r[1])
        if not mine:
            raise ValueError(f"cmfb: nothing reaches the {net} bus")
        canvas.box(rules.MET4, mine[0][1], bottom, mine[-1][2], top)
        for order, (_, left, right, begin) in enumerate(mine):
            end = plan.band_top if order == 0 else top
            if end > begin:
                canvas.box(rules.MET3, left, begin, right, end)
            via3(canvas, left, bottom, right, top)
        pins.append((rules.MET3, net, mine[0][1], plan.band_top - PIN, mine[0][2], plan.band_top))


def draw_bottom_supplies(canvas, plan, pins):
    """vdd down the centre gap from the nearest strap, and a vss pin on the ring's frame beside it."""
    x = plan.junction(COLUMNS // 2)
    low, high = span(x, OUT_LANE)
    strap = max((s for s in plan.straps() if s[0] == "vdd" and s[2] < low), key=lambda s: s[2])
    jog = plan.bank_y[0] + SUPPLY_JOG[0], plan.bank_y[0] + SUPPLY_JOG[1]
    canvas.box(rules.MET3, strap[1], jog[0], high, jog[1])
    canvas.box(rules.MET3, low, 0, high, jog[1])
    pins.append((rules.MET3, "vdd", low, JOIN[0], high, JOIN[1]))
    left, right = span(x, VSS_PIN)
    pins.append((rules.MET2, "vss", left, JOIN[0], right, JOIN[1]))


def build(record, switch_cells, path):
    """Draw the cmfb cell from its plan record and the switch cells' records, and write it to path."""
    names = sorted({str(entry.get("cell")) for entry in record.get("switches", [])})
    if len(names) != 1 or names[0] not in switch_cells:
        raise ValueError(f"cmfb: the switches name the cells {names}, expected one of {sorted(switch_cells)}")
    switch_record = switch_cells[names[0]]
    plan = Floorplan(record, switch_record)
    canvas = Canvas(record["cell"])
    draw_capacitors(canvas, plan)
    place_switches(canvas, plan, switch_record)
    pins = []
    draw_outputs(canvas, plan, pins)

    # supply straps: vss down onto the ring's strips, both up into the band
    risers = draw_refresh(canvas, plan)
    for net, left, right in plan.straps():
        if net == "vss":
            canvas.box(rules.MET3, left, plan.block_top - STUB, right, plan.bank_y[0])
        risers.append((net, left, right, plan.bank_top))
    draw_band(canvas, plan, risers, pins)
    draw_bottom_supplies(canvas, plan, pins)

    ports = set(record.get("ports", []))
    named = {pin[1] for pin in pins}
    if named != ports:
        raise ValueError(f"cmfb: pins for {sorted(named)}, but the record's ports are {sorted(ports)}")
    for metal, net, *box in pins:
        canvas.pin(metal, net, *box)
    off = ota.off_grid(canvas)
    if off:
        raise ValueError(f"cmfb: {len(off)} shapes off the {rules.GRID} nm grid, the first on layer {off[0][0]} "
                         f"at {off[0][1]}")
    canvas.write(path)
    return plan
