"""The integrator top cell, placed from the GDS of its cells and wired between them."""

from dataclasses import dataclass

import klayout.db as kdb

from polnyq.layout import fingers, ota, rules, switch
from polnyq.layout.draw import Canvas

SIDES = ("p", "n")
OTHER_SIDE = {"p": "n", "n": "p"}
METALS = [rules.MET1, rules.MET2, rules.MET3, rules.MET4]
CUTS = {rules.MET1: (rules.VIA1, rules.VIA1_SIZE, fingers.VIA1_PITCH),
        rules.MET2: (rules.VIA2, rules.VIA2_1, fingers.VIA2_PITCH),
        rules.MET3: (rules.VIA3, rules.VIA3_1, rules.VIA3_1 + rules.VIA3_2)}
VIA_MARGIN = 100
LABEL_LAYERS = {rules.MET1: rules.MET1_LABEL, rules.MET2: rules.MET2_LABEL, rules.MET3: rules.MET3_LABEL,
                rules.MET4: rules.MET4_LABEL}

# side lines, from the array outwards, with their widths
SUPPLY_LINE = 3000
SIGNAL_LINE = 1000
CONTROL_LINE = 800
LINE_SPACE = 400
ARRAY_CLEARANCE = 400
EDGE_MARGIN = 500
SIDE_LINES = {"p": [("vss", SUPPLY_LINE), ("vdd", SUPPLY_LINE), ("outp", SIGNAL_LINE), ("cmref", CONTROL_LINE)],
              "n": [("vss", SUPPLY_LINE), ("vdd", SUPPLY_LINE), ("outn", SIGNAL_LINE), ("cmc", CONTROL_LINE)]}
# the CMFB's pins on its far edge, from the left: each takes the next track below the cell
CMFB_FAR = {"cmref": ("line", "p"), "vdd": ("line", "p"), "phi2b": ("drop", 3), "vss": ("line", "p"),
            "phi2": ("drop", 2), "phi1": ("drop", 0), "phi1b": ("drop", 1)}
CMFB_GAP = 3100

# clock and vcmx drops beside the OTA and the switch blocks, from the vss line inwards
CLOCK_LINE = 600
CLOCK_SPACE = 400
CLOCK_CLEARANCE = 500
EARLY = ("phi1e", "phi1eb", "phi2e", "phi2eb")
MAIN = ("phi1", "phi1b", "phi2", "phi2b")

# switch blocks
TRACK = 800
ROW_GAP = 500
CHANNEL = 600
CHANNEL_SPACE = 300
BLOCK_CLEARANCE = 3000   # array edge to the nearest switch row
BUS = 1000
BAND_LINE = 500
BAND_SPACE = 500
CLOCK_FROM_PAD = 1290    # b pad to the first clock line over the gate side
SUPPLY_BAND = 1200
SUPPLY_FROM_EDGE = 400


@dataclass
class Pin:
    net: str
    metal: tuple
    box: kdb.Box


class Part:
    """One cell read from its GDS, with its pins (label inside a pin box) in its own coordinates."""

    def __init__(self, path, name):
        self.path, self.name = str(path), name
        self.layout = kdb.Layout()
        self.layout.read(self.path)
        if not self.layout.has_cell(name):
            raise ValueError(f"{path}: no cell {name}")
        self.cell = self.layout.cell(name)
        self.box = self.cell.bbox()
        self.pins = []
        for metal, (pin_layer, label_layer) in rules.PIN_LAYERS.items():
            pins = self.layout.find_layer(*pin_layer)
            labels = self.layout.find_layer(*label_layer)
            if pins is None or labels is None:
                continue
            boxes = [shape.bbox() for shape in self.cell.shapes(pins).each()]
            for text in self.cell.shapes(labels).each():
                if not text.is_text():
                    continue
                point = kdb.Point(text.text_pos.x, text.text_pos.y)
                for box in boxes:
                    if box.contains(point):
                        self.pins.append(Pin(text.text_string, metal, box))
                        break

    def boxes(self, net):
        found = [pin.box for pin in self.pins if pin.net == net]
        if not found:
            raise ValueError(f"{self.path}: cell {self.name} has no pin {net}")
        return found


@dataclass
class Placement:
    name: str
    cell: str
    trans: kdb.Trans
    nets: dict


def mirror_x(x, axis):
    return 2 * axis - x


class Top:
    """The top canvas: instances of the parts, drawing, vias and pins."""

    def __init__(self, name, axis):
        self.canvas = Canvas(name)
        self.axis = axis
        self.cells = {}
        self.placements = []

    def adopt(self, part):
        if part.name not in self.cells:
            target = self.canvas.layout.create_cell(part.name)
            target.copy_tree(part.cell)
            self.cells[part.name] = target
        return self.cells[part.name]

    def place(self, name, part, trans, nets):
        cell = self.adopt(part)
        self.canvas.cell.insert(kdb.CellInstArray(cell.cell_index(), trans))
        self.placements.append(Placement(name, part.name, trans, dict(nets)))

    def box(self, layer, left, bottom, right, top, both=False):
        self.canvas.box(layer, left, bottom, right, top)
        if both:
            self.canvas.box(layer, mirror_x(left, self.axis), bottom, mirror_x(right, self.axis), top)

    def via(self, lower, upper, left, bottom, right, top, both=False):
        """Every cut from metal lower up to metal upper over one box, with the metals between."""
        low, high = METALS.index(lower), METALS.index(upper)
        if low >= high:
            raise ValueError(f"no via from {lower} up to {upper}")
        for index in range(low, high):
            layer, size, pitch = CUTS[METALS[index]]
            for metal in (METALS[index], METALS[index + 1]):
                self.box(metal, left, bottom, right, top, both)
            sides = [(left, right)] + ([(mirror_x(right, self.axis), mirror_x(left, self.axis))] if both else [])
            for a, b in sides:
                ota.via_block(self.canvas, layer, size, pitch, a, bottom, b, top, VIA_MARGIN, VIA_MARGIN)

    def pin(self, metal, net, left, bottom, right, top):
        self.canvas.box(metal, left, bottom, right, top)
        self.canvas.pin(metal, net, left, bottom, right, top)

    def label(self, metal, net, x, y):
        layer = self.canvas.layer(LABEL_LAYERS[metal])
        self.canvas.cell.shapes(layer).insert(kdb.Text(net, kdb.Trans(int(x), int(y))))


def cell_trans(left, bottom, width, height, mirrored, flipped):
    """Trans that puts a cell of this size with its outline at (left, bottom), turned as asked."""
    if mirrored and flipped:
        return kdb.Trans(2, False, left + width, bottom + height)
    if mirrored:
        return kdb.Trans(2, True, left + width, bottom)
    if flipped:
        return kdb.Trans(0, True, left, bottom + height)
    return kdb.Trans(0, False, left, bottom)


def twin(name):
    """The switch or net that the mirror image puts in place of this one: p and n, C1 and C2 exchanged."""
    swap = {"1": "2", "2": "1"}
    if len(name) >= 3 and name[0] in "sc" and name[1] in swap and name[2] in OTHER_SIDE:
        return name[0] + swap[name[1]] + OTHER_SIDE[name[2]] + name[3:]
    for end in ("p", "n"):
        if name.endswith(end) and name[:-1] in ("in", "ref", "x", "out"):
            return name[:-1] + OTHER_SIDE[end]
    return name


@dataclass
class Slot:
    """Where one switch of the p half goes; the n half holds its twin at the mirror image."""
    name: str
    role: str        # x, cm, ref or in
    column: str      # outer or inner
    row: str         # throat rows t1, t2; bottom rows b1, b2


SLOTS = [Slot("s2p_x", "x", "outer", "t1"), Slot("s1p_x", "x", "inner", "t1"),
         Slot("s2p_cm", "cm", "outer", "t2"), Slot("s1p_cm", "cm", "inner", "t2"),
         Slot("s2p_ref", "ref", "outer", "b1"), Slot("s1p_ref", "ref", "inner", "b1"),
         Slot("s2p_in", "in", "outer", "b2"), Slot("s1p_in", "in", "inner", "b2")]
# the rows whose cells are turned upside down, so that the gates of two rows face each other
FLIPPED = {"t2", "b1"}
ROLE_NETS = {"x": ("top", "x{side}"), "cm": ("top", "vcmx"), "ref": ("bot", "ref{side}"), "in": ("bot", "in{side}")}


def expected_nets(name, role):
    cap, side = name[1], name[2]
    plate, far = ROLE_NETS[role]
    return f"c{cap}{side}_{plate}", far.format(side=side)


def check_record(record):
    """The switches of the record by name, once they are the 16 that the floorplan wires."""
    if not isinstance(record, dict) or record.get("cell") != "integrator":
        raise ValueError("integrator record: no cell named integrator")
    for key in ("ports", "inner", "switch_cells", "switches", "caparray_nets", "ota_nets", "cmfb_nets"):
        if key not in record:
            raise ValueError(f"integrator record: no {key}")
    switches = {}
    for entry in record["switches"]:
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
            raise ValueError(f"integrator record: a switch without a name, {entry!r}")
        if entry["name"] in switches:
            raise ValueError(f"integrator record: switch {entry['name']} is listed twice")
        switches[entry["name"]] = entry
    wanted = {slot.name for slot in SLOTS} | {twin(slot.name) for slot in SLOTS}
    if set(switches) != wanted:
        raise ValueError(f"integrator record: switches {sorted(set(switches) ^ wanted)} differ from the floorplan's")
    for slot in SLOTS:
        for name in (slot.name, twin(slot.name)):
            entry = switches[name]
            a, b = expected_nets(name, slot.role)
            if (entry.get("a"), entry.get("b")) != (a, b):
                raise ValueError(f"integrator record: {name} joins {entry.get('a')} and {entry.get('b')}, "
                                 f"the floorplan wires it from {a} to {b}")
            clocks = EARLY if slot.row.startswith("t") else MAIN
            if entry.get("on") not in clocks or entry.get("onb") != entry.get("on", "") + "b":
                raise ValueError(f"integrator record: {name} is clocked by {entry.get('on')}/{entry.get('onb')}, "
                                 f"not a pair of {', '.join(clocks)}")
            if entry.get("cell") not in record["switch_cells"]:
                raise ValueError(f"integrator record: {name} is a {entry.get('cell')}, which has no cell record")
    return switches


def check_nets(record, caparray_ports):
    """The wiring of the array, the OTA and the CMFB that the floorplan draws, against the record's."""
    drawn = {}
    for side in SIDES:
        for kind in ("c1", "c2", "cfb"):
            for plate in ("top", "bot"):
                port = f"{kind}{side}_{plate}"
                drawn[port] = port if kind != "cfb" else (f"x{side}" if plate == "top" else f"out{side}")
    drawn["vss"] = "vss"
    given = dict(zip(caparray_ports, record["caparray_nets"]))
    if len(caparray_ports) != len(record["caparray_nets"]) or given != drawn:
        wrong = sorted(port for port in set(drawn) | set(given) if given.get(port) != drawn.get(port))
        raise ValueError(f"integrator record: caparray ports {wrong} are not on the nets that the floorplan wires")
    ota_drawn = {"inp": "xn", "inn": "xp", "outp": "outp", "outn": "outn", "cmc": "cmc", "cmref": "cmref",
                 "ibias": "ibias", "vdd": "vdd", "vss": "vss"}
    if record["ota_nets"] != ota_drawn:
        raise ValueError(f"integrator record: ota nets {record['ota_nets']} differ from the floorplan's {ota_drawn}")
    cmfb_drawn = {port: port for port in ("outp", "outn", "cmc", "vcm", "cmref", "phi1", "phi1b", "phi2",
                                          "phi2b", "vdd", "vss")}
    if record["cmfb_nets"] != cmfb_drawn:
        raise ValueError(f"integrator record: cmfb nets {record['cmfb_nets']} differ from the floorplan's")


class Floorplan:
    """Positions of the parts, the switch rows and the lines, all in nm, p half only where they mirror."""

    def __init__(self, plan, parts):
        record = plan["integrator"]
        self.record = record
        self.switches = check_record(record)
        check_nets(record, plan["caparray"]["ports"])
        self.parts = parts
        cap, amp = parts["caparray"], parts["ota"]
        self.cap_box = cap.box
        self.axis = (cap.box.left + cap.box.right) // 2
        if (cap.box.left + cap.box.right) % (2 * rules.GRID):
            raise ValueError("caparray: its outline is not centred on the grid")

        # switch cells, from switch.pins of their records
        self.cells = {}
        for name, entry in record["switch_cells"].items():
            pins, (width, height) = switch.pins(entry)
            self.cells[name] = ({pin.net: kdb.Box(*pin.box) for pin in pins}, width, height)
        heights = {height for _, _, height in self.cells.values()}
        if len(heights) != 1:
            raise ValueError(f"switch cells of unequal heights {sorted(heights)} cannot share a row")
        self.row_height = heights.pop()
        pads = {(pins["a"].bottom, pins["a"].top, pins["b"].bottom, pins["b"].top) for pins, _, _ in self.cells.values()}
        if len(pads) != 1:
            raise ValueError("switch cells with their a and b pads at unequal heights cannot share a row")
        a_low, a_high, b_low, b_high = pads.pop()
        middle = (b_low + b_high) // 2 // rules.GRID * rules.GRID
        self.spans = {"bus": (middle - BUS // 2, middle + BUS // 2)}
        for index in range(2):
            low = SUPPLY_FROM_EDGE + index * (SUPPLY_BAND + 500)
            self.spans["supply", index] = (low, low + SUPPLY_BAND)
        for index in range(len(EARLY)):
            low = b_high + CLOCK_FROM_PAD + index * (BAND_LINE + BAND_SPACE)
            self.spans["clock", index] = (low, low + BAND_LINE)
        if self.spans["supply", 1][1] + 500 > min(a_low, b_low) or self.spans["clock", len(EARLY) - 1][1] > self.row_height:
            raise ValueError("switch cells: no room for the supply and clock lines beside the a and b pads")

        # side lines
        self.lines = {}
        for side in SIDES:
            edge = cap.box.left - ARRAY_CLEARANCE
            for net, width in SIDE_LINES[side]:
                left, right = edge - width, edge
                if side == "n":
                    left, right = mirror_x(right, self.axis), mirror_x(left, self.axis)
                self.lines[side, net] = (left, right)
                edge -= width + LINE_SPACE
        self.left = edge + LINE_SPACE - EDGE_MARGIN
        self.right = mirror_x(self.left, self.axis)

        # clock and vcmx drops inside the vss line
        x = self.lines["p", "vss"][1] + CLOCK_CLEARANCE
        self.drops = {}
        for net in range(4):
            self.drops[net] = (x, x + CLOCK_LINE)
            x += CLOCK_LINE + CLOCK_SPACE
        self.drops["vcmx"] = (x, x + CONTROL_LINE)

        # columns of the p half: the outer one mirrored, the plate channel, the inner one
        stub = self.cap_pin("cfbp_top")
        self.stub = (stub.left, stub.right)
        self.outer_right = stub.right + CHANNEL_SPACE + max(width for _, width, _ in self.cells.values())
        self.channel = {}
        x = self.outer_right + CHANNEL_SPACE
        for cap_index in ("2", "1"):
            self.channel[cap_index] = (x, x + CHANNEL)
            x += CHANNEL + CHANNEL_SPACE
        self.inner_left = x
        inner_right = self.inner_left + self.width_of("s1p_x")
        self.riser = (inner_right + CHANNEL_SPACE, inner_right + CHANNEL_SPACE + CHANNEL)
        if self.riser[1] + CHANNEL_SPACE > self.axis:
            raise ValueError("integrator: the p half's switches reach past the centre line")
        # the vcmx drop stops at the cm row, well above the stub, so only the clocks must clear it
        if self.drops[len(EARLY) - 1][1] + CHANNEL_SPACE > self.stub[0]:
            raise ValueError("integrator: the clock drops reach the summing-node stub")

        # rows of the throat, above the array
        h = self.row_height
        y0 = cap.box.top
        self.c0 = {"xp": (y0 + 500, y0 + 500 + TRACK), "1": (y0 + 500, y0 + 500 + TRACK),
                   "2": (y0 + 1800, y0 + 1800 + TRACK)}
        self.rows = {"t1": y0 + BLOCK_CLEARANCE}
        self.rows["t2"] = self.rows["t1"] + h + ROW_GAP
        y3 = self.rows["t2"] + h + 500
        self.c2 = {"xp": (y3, y3 + TRACK), "outp": (y3 + 1300, y3 + 1300 + TRACK),
                   "cmc": (y3 + 2600, y3 + 2600 + TRACK), "vdd_bar": (y3 + 1300, y3 + 6900),
                   "vdd": (y3 + 3900, y3 + 6900)}
        self.ota_pins_bottom = y3 + 7400
        # the OTA is flipped, so its top edge pins come down to ota_pins_bottom
        top_pin = max(pin.box.top for pin in amp.pins)
        self.ota_y = self.ota_pins_bottom + top_pin
        self.ota_trans = kdb.Trans(0, True, self.axis, self.ota_y)
        self.ota_top = self.ota_y - amp.box.bottom
        self.joiners = {}
        for index, net in enumerate(EARLY + ("vcmx",)):
            low = self.ota_top + 500 + index * (TRACK + 300)
            self.joiners[net] = (low, low + TRACK)
        self.vss_bar = (self.joiners["vcmx"][1] + 500, self.joiners["vcmx"][1] + 500 + SUPPLY_LINE)
        self.top = self.vss_bar[1]

        # rows of the bottom, below the array
        yb = cap.box.bottom
        self.c0b = {"outp": (yb - 500 - TRACK, yb - 500), "1": (yb - 500 - TRACK, yb - 500),
                    "2": (yb - 1800 - TRACK, yb - 1800)}
        self.rows["b1"] = yb - BLOCK_CLEARANCE - h
        self.rows["b2"] = self.rows["b1"] - ROW_GAP - h
        self.cmfb_top = self.rows["b2"] - CMFB_GAP
        width, height = parts["cmfb"].box.width(), parts["cmfb"].box.height()
        if parts["cmfb"].box.left != 0 or parts["cmfb"].box.bottom != 0 or width % (2 * rules.GRID):
            raise ValueError("cmfb: its outline must start at the origin and have an even width on the grid")
        self.cmfb_trans = kdb.Trans(0, True, self.axis - width // 2, self.cmfb_top)
        self.cmfb_near = {"outp": (self.cmfb_top + 500, self.cmfb_top + 500 + TRACK),
                          "outn": (self.cmfb_top + 500, self.cmfb_top + 500 + TRACK),
                          "cmc": (self.cmfb_top + 1800, self.cmfb_top + 1800 + TRACK)}
        self.cmfb_bottom = self.cmfb_top - height
        self.cmfb_far = {}
        for index, net in enumerate(CMFB_FAR):
            high = self.cmfb_bottom - 500 - index * (TRACK + 300)
            self.cmfb_far[net] = (high - TRACK, high)
        self.bottom = min(low for low, _ in self.cmfb_far.values()) - 500 - 1000

    def cap_pin(self, net):
        """The caparray pin of a net on its own side: p nets on the left, n nets on the right."""
        boxes = self.parts["caparray"].boxes(net)
        side = net.split("_")[0][-1] if net != "vss" else "p"
        return min(boxes, key=lambda box: box.left) if side == "p" else max(boxes, key=lambda box: box.right)

    def width_of(self, name):
        return self.cells[self.switches[name]["cell"]][1]

    def slot_box(self, slot):
        """Outline of a p-half slot's cell."""
        width = self.width_of(slot.name)
        if slot.column == "outer":
            left = self.outer_right - width
        else:
            left = self.inner_left
        bottom = self.rows[slot.row]
        return kdb.Box(left, bottom, left + width, bottom + self.row_height)

    def trans(self, slot, side):
        box = self.slot_box(slot)
        mirrored = slot.column == "outer"
        if side == "n":
            box = kdb.Box(mirror_x(box.right, self.axis), box.bottom, mirror_x(box.left, self.axis), box.top)
            mirrored = not mirrored
        return cell_trans(box.left, box.bottom, box.width(), box.height(), mirrored, slot.row in FLIPPED)

    def band(self, row, kind, index=0):
        """(bottom, top) of a line over a row: supply (0 vss, 1 vdd), bus over the b pads, or a clock."""
        bottom, h = self.rows[row], self.row_height
        span = self.spans["bus"] if kind == "bus" else self.spans[kind, index]
        if row in FLIPPED:
            span = (h - span[1], h - span[0])
        return bottom + span[0], bottom + span[1]


class Drawing:
    """Draws the floorplan into a Top."""

    def __init__(self, plan, parts):
        self.plan = Floorplan(plan, parts)
        self.parts = parts
        self.top = Top("integrator", self.plan.axis)
        self.record = plan["integrator"]
        self.cap_ports = plan["caparray"]["ports"]

    # pins of placed parts

    def switch_pin(self, name, net):
        slot, side = self.slot_of(name)
        pins, _, _ = self.plan.cells[self.plan.switches[name]["cell"]]
        return pins[net].transformed(self.plan.trans(slot, side))

    def slot_of(self, name):
        for slot in SLOTS:
            if slot.name == name:
                return slot, "p"
            if twin(slot.name) == name:
                return slot, "n"
        raise ValueError(f"integrator: no slot for {name}")

    def ota_pins(self, net):
        return sorted((box.transformed(self.plan.ota_trans) for box in self.parts["ota"].boxes(net)),
                      key=lambda box: box.left)

    def slots(self, row):
        return [slot for slot in SLOTS if slot.row == row]

    def names(self, row, side):
        return [slot.name if side == "p" else twin(slot.name) for slot in self.slots(row)]

    # the whole cell

    def draw(self):
        plan, top = self.plan, self.top
        top.place("xcap", self.parts["caparray"], kdb.Trans(), dict(zip(self.cap_ports, self.record["caparray_nets"])))
        top.place("xota", self.parts["ota"], plan.ota_trans, self.record["ota_nets"])
        for slot in SLOTS:
            for side in SIDES:
                name = slot.name if side == "p" else twin(slot.name)
                entry = plan.switches[name]
                nets = {port: entry[port] for port in ("a", "b", "on", "onb")} | {"vdd": "vdd", "vss": "vss"}
                top.place(f"x{name}", self.parts[entry["cell"]], plan.trans(slot, side), nets)
        self.plates("top")
        self.plates("bot")
        self.summing_node()
        self.throat_outputs()
        self.supply_bands()
        self.clock_bands(("t1", "t2"), EARLY, mirrored=True)
        self.clock_bands(("b1", "b2"), MAIN, mirrored=False)
        self.buses()
        self.cmfb()
        self.top_edge()
        self.side_lines()
        self.hvi()
        return top

    def plates(self, end):
        """The array's C1 and C2 pins of one end to the plate channel and the two switches on it."""
        plan, top = self.plan, self.top
        upward = end == "top"
        cap_y = plan.cap_box.top if upward else plan.cap_box.bottom
        tracks = plan.c0 if upward else plan.c0b
        metal = rules.MET4 if upward else rules.MET2
        rows = ("t1", "t2") if upward else ("b1", "b2")
        for side in SIDES:
            for cap in ("1", "2"):
                channel = plan.channel[cap]
                if side == "n":
                    channel = (mirror_x(channel[1], plan.axis), mirror_x(channel[0], plan.axis))
                    own = {"1": "2", "2": "1"}[cap]
                else:
                    own = cap
                pin = plan.cap_pin(f"c{own}{side}_{end}")
                low, high = tracks[cap]

                # pin stub, track, and the step from the near track to the channel's via
                far = high if upward else low
                top.box(metal, pin.left, min(cap_y, far), pin.right, max(cap_y, far))
                top.box(metal, min(pin.left, channel[0]), low, max(pin.right, channel[1]), high)
                via_low, via_high = tracks["2"]
                top.box(metal, channel[0], min(low, via_low), channel[1], max(high, via_high))
                lower, upper = (rules.MET3, rules.MET4) if upward else (rules.MET2, rules.MET3)
                top.via(lower, upper, channel[0], via_low, channel[1], via_high)

                # channel riser and jumpers to the a pads of the column
                names = [name for row in rows for name in self.names(row, side) if name[1] == own]
                pads = [self.switch_pin(name, "a") for name in names]
                start = via_low if upward else via_high
                reach = max(pad.top for pad in pads) if upward else min(pad.bottom for pad in pads)
                top.box(rules.MET3, channel[0], min(start, reach), channel[1], max(start, reach))
                for pad in pads:
                    left, right = (pad.right, channel[0]) if pad.right <= channel[0] else (channel[1], pad.left)
                    top.box(rules.MET3, left, pad.bottom, right, pad.top)

    def mirrored(self, span):
        return mirror_x(span[1], self.plan.axis), mirror_x(span[0], self.plan.axis)

    def summing_node(self):
        """CFB's top plate, both x switches and the OTA input: a stub, a track under the plate tracks, a riser."""
        plan, top = self.plan, self.top
        low, high = plan.c0["xp"]
        for side in SIDES:
            pin = plan.cap_pin(f"cfb{side}_top")
            stub, riser = plan.stub, plan.riser
            if side == "n":
                stub, riser = self.mirrored(stub), self.mirrored(riser)
            top.box(rules.MET4, pin.left, plan.cap_box.top, pin.right, high)
            top.via(rules.MET3, rules.MET4, pin.left, low, pin.right, high)
            top.box(rules.MET3, min(pin.left, riser[0]), low, max(pin.right, riser[1]), high)

            outer, inner = self.names("t1", side)
            pad = self.switch_pin(outer, "b")
            top.box(rules.MET3, stub[0], low, stub[1], pad.bottom + TRACK)
            left, right = (stub[1], pad.left) if stub[1] <= pad.left else (pad.right, stub[0])
            top.box(rules.MET3, left, pad.bottom, right, pad.bottom + TRACK)

            track = plan.c2["xp"]
            pad = self.switch_pin(inner, "b")
            top.box(rules.MET3, riser[0], low, riser[1], track[1])
            left, right = (pad.right, riser[0]) if pad.right <= riser[0] else (riser[1], pad.left)
            top.box(rules.MET3, left, pad.bottom, right, pad.bottom + TRACK)

            amp = self.ota_pins("inn" if side == "p" else "inp")[0 if side == "p" else -1]
            top.box(rules.MET3, amp.left, track[0], amp.right, amp.bottom)
            top.box(rules.MET4, min(amp.left, riser[0]), track[0], max(amp.right, riser[1]), track[1])
            top.via(rules.MET3, rules.MET4, riser[0], track[0], riser[1], track[1])
            top.via(rules.MET3, rules.MET4, amp.left, track[0], amp.right, track[1])
            top.label(rules.MET3, f"x{side}", (riser[0] + riser[1]) // 2, (low + track[1]) // 2 // rules.GRID * rules.GRID)

    def throat_outputs(self):
        """The OTA's outputs and cmc out to their side lines, and its vdd pins onto the vdd track."""
        plan, top = self.plan, self.top
        for net, line_side, ota_index in (("outp", "p", 0), ("outn", "n", -1), ("cmc", "n", -1)):
            amp = self.ota_pins(net)[ota_index]
            line = plan.lines[line_side, net]
            low, high = plan.c2["outp" if net.startswith("out") else "cmc"]
            top.box(rules.MET3, amp.left, low, amp.right, amp.bottom)
            top.box(rules.MET4, min(amp.left, line[0]), low, max(amp.right, line[1]), high)
            top.via(rules.MET3, rules.MET4, amp.left, low, amp.right, high)
            top.via(rules.MET3, rules.MET4, line[0], low, line[1], high)

        pins = self.ota_pins("vdd")
        bar_low, bar_high = plan.c2["vdd_bar"]
        low, high = plan.c2["vdd"]
        for amp in pins:
            top.box(rules.MET3, amp.left, bar_low, amp.right, amp.bottom)
        top.box(rules.MET3, pins[0].left, bar_low, pins[-1].right, bar_high)
        top.box(rules.MET4, plan.left, low, plan.right, high)
        top.via(rules.MET3, rules.MET4, pins[0].left, low, pins[-1].right, high)
        for side in SIDES:
            line = plan.lines[side, "vdd"]
            top.via(rules.MET3, rules.MET4, line[0], low, line[1], high)
        top.pin(rules.MET4, "vdd", plan.left, low, plan.left + 1000, high)

    def supply_bands(self):
        """vss and vdd across every switch row over the cells' ring side, onto each cell's strap."""
        plan, top = self.plan, self.top
        for row in ("t1", "t2", "b1", "b2"):
            for index, net in enumerate(("vss", "vdd")):
                low, high = plan.band(row, "supply", index)
                left, right = plan.lines["p", net][0], plan.lines["n", net][1]
                top.box(rules.MET4, left, low, right, high)
                for side in SIDES:
                    line = plan.lines[side, net]
                    top.via(rules.MET3, rules.MET4, line[0], low, line[1], high)
                    for name in self.names(row, side):
                        strap = self.switch_pin(name, net)
                        top.via(rules.MET3, rules.MET4, strap.left, low, strap.right, high)

    def drop(self, index, side):
        span = self.plan.drops[index]
        return span if side == "p" else self.mirrored(span)

    def clock_bands(self, rows, clocks, mirrored):
        """Each clock over the gate side of both rows, onto the straps of the switches it drives."""
        plan, top = self.plan, self.top
        for side in (SIDES if mirrored else ("p",)):
            for index, clock in enumerate(clocks):
                drop = self.drop(index, side)
                for row in rows:
                    low, high = plan.band(row, "clock", index)
                    found = [self.switch_pin(name, port) for each in (SIDES if not mirrored else (side,))
                             for name in self.names(row, each) for port in ("on", "onb")
                             if plan.switches[name][port] == clock]
                    if not found:
                        continue
                    xs = [x for box in found for x in (box.left, box.right)] + list(drop)
                    top.box(rules.MET4, min(xs), low, max(xs), high)
                    top.via(rules.MET3, rules.MET4, drop[0], low, drop[1], high)
                    for strap in found:
                        top.via(rules.MET3, rules.MET4, strap.left, low, strap.right, high)

    def buses(self):
        """vcmx over the cm switches, the references over the ref switches, the inputs over the in switches."""
        plan, top = self.plan, self.top
        for row, net in (("t2", "vcmx"), ("b1", "ref"), ("b2", "in")):
            low, high = plan.band(row, "bus")
            for side in SIDES:
                pads = [self.switch_pin(name, "b") for name in self.names(row, side)]
                if net == "vcmx":
                    start = self.drop("vcmx", side)
                    top.via(rules.MET3, rules.MET4, start[0], low, start[1], high)
                else:
                    edge = plan.left if side == "p" else plan.right
                    start = (edge, edge + 1000) if side == "p" else (edge - 1000, edge)
                    top.pin(rules.MET4, net + side, start[0], low, start[1], high)
                xs = [x for box in pads for x in (box.left, box.right)] + list(start)
                top.box(rules.MET4, min(xs), low, max(xs), high)
                for pad in pads:
                    top.via(rules.MET3, rules.MET4, pad.left, low, pad.right, high)

    def cmfb(self):
        """The CMFB below the bottom rows, flipped: outputs and cmc up to their lines, the rest below it."""
        plan, top = self.plan, self.top
        part = self.parts["cmfb"]
        top.place("xcmfb", part, plan.cmfb_trans, self.record["cmfb_nets"])

        def pins(net):
            return sorted((box.transformed(plan.cmfb_trans) for box in part.boxes(net)), key=lambda box: box.left)

        for net, side in (("outp", "p"), ("outn", "n"), ("cmc", "n")):
            pin = pins(net)[0 if side == "p" else -1]
            line = plan.lines[side, net]
            low, high = plan.cmfb_near[net]
            top.box(rules.MET3, pin.left, pin.top, pin.right, high)
            top.box(rules.MET4, min(pin.left, line[0]), low, max(pin.right, line[1]), high)
            top.via(rules.MET3, rules.MET4, pin.left, low, pin.right, high)
            top.via(rules.MET3, rules.MET4, line[0], low, line[1], high)

        for net, (kind, where) in CMFB_FAR.items():
            pin = pins(net)[0]
            target = plan.lines[where, net] if kind == "line" else self.drop(where, "p")
            if kind == "drop" and MAIN[where] != net:
                raise ValueError(f"integrator: the CMFB's {net} would land on the {MAIN[where]} drop")
            low, high = plan.cmfb_far[net]
            top.box(rules.MET3, pin.left, low, pin.right, pin.bottom)
            top.box(rules.MET4, min(pin.left, target[0]), low, max(pin.right, target[1]), high)
            top.via(rules.MET3, rules.MET4, pin.left, low, pin.right, high)
            top.via(rules.MET3, rules.MET4, target[0], low, target[1], high)

        pin = pins("vcm")[0]
        top.box(rules.MET3, pin.left, plan.bottom, pin.right, pin.bottom)
        top.pin(rules.MET3, "vcm", pin.left, plan.bottom, pin.right, plan.bottom + 1000)

    def top_edge(self):
        """Clock and vcmx joiners over the OTA's far end, the vss bar with the OTA's vss, ibias and cmref."""
        plan, top = self.plan, self.top
        for index, net in enumerate(EARLY + ("vcmx",)):
            key = net if net == "vcmx" else index
            low, high = plan.joiners[net]
            left, right = self.drop(key, "p"), self.drop(key, "n")
            top.box(rules.MET4, left[0], low, right[1], high)
            for span in (left, right):
                top.via(rules.MET3, rules.MET4, span[0], low, span[1], high)
            reach = plan.band("t2", "bus")[0] if net == "vcmx" else plan.band("t1", "clock", index)[0]
            top.box(rules.MET3, left[0], reach, left[1], plan.top)
            top.box(rules.MET3, right[0], reach, right[1], high)
            top.pin(rules.MET3, net, left[0], plan.top - 1000, left[1], plan.top)

        low, high = plan.vss_bar
        top.box(rules.MET4, plan.lines["p", "vss"][0], low, plan.lines["n", "vss"][1], high)
        for side in SIDES:
            line = plan.lines[side, "vss"]
            top.via(rules.MET3, rules.MET4, line[0], low, line[1], high)
        for amp in self.ota_pins("vss"):
            top.box(rules.MET3, amp.left, amp.top, amp.right, high)
            top.via(rules.MET3, rules.MET4, amp.left, low, amp.right, high)
        top.pin(rules.MET4, "vss", plan.axis - 1500, plan.top - 1000, plan.axis + 1500, plan.top)

        amp = self.ota_pins("ibias")[0]
        top.box(rules.MET3, amp.left, amp.top, amp.right, plan.top)
        top.pin(rules.MET3, "ibias", amp.left, plan.top - 1000, amp.right, plan.top)

        amp = self.ota_pins("cmref")[0]
        line = plan.lines["p", "cmref"]
        low, high = amp.top + 400, amp.top + 1000
        top.box(rules.MET3, amp.left, amp.top, amp.right, high)
        top.box(rules.MET2, line[0], low, amp.right, high)
        top.via(rules.MET2, rules.MET3, amp.left, low, amp.right, high)
        top.via(rules.MET2, rules.MET3, line[0], low, line[1], high)
        self.cmref_top = high

    def side_lines(self):
        """The lines down both sides of the array, and the main clocks' drops."""
        plan, top = self.plan, self.top
        bottom = plan.bottom
        reach = {"vss": plan.vss_bar[1], "vdd": plan.c2["vdd"][1], "outp": plan.c2["outp"][1],
                 "outn": plan.c2["outp"][1], "cmc": plan.c2["cmc"][1], "cmref": self.cmref_top}
        for (side, net), (left, right) in plan.lines.items():
            top.box(rules.MET3, left, bottom, right, reach[net])
            if net in ("outp", "outn"):
                top.pin(rules.MET3, net, left, bottom, right, bottom + 1000)

        # the output's bottom plate onto its line
        low, high = plan.c0b["outp"]
        for side in SIDES:
            pin = plan.cap_pin(f"cfb{side}_bot")
            line = plan.lines[side, f"out{side}"]
            top.box(rules.MET2, pin.left, low, pin.right, plan.cap_box.bottom)
            top.box(rules.MET2, min(pin.left, line[0]), low, max(pin.right, line[1]), high)
            top.via(rules.MET2, rules.MET3, line[0], low, line[1], high)

        # the array's vss ring from below, at the centre line
        ring = plan.cap_pin("vss")
        low, high = plan.band("b1", "supply", 0)
        top.box(rules.MET2, plan.axis - 500, low, plan.axis + 500, ring.top)
        top.via(rules.MET2, rules.MET4, plan.axis - 500, low, plan.axis + 500, high)

        for index, clock in enumerate(MAIN):
            drop = self.drop(index, "p")
            top.box(rules.MET3, drop[0], bottom, drop[1], plan.band("b1", "clock", index)[1])
            top.pin(rules.MET3, clock, drop[0], bottom, drop[1], bottom + 1000)

    def hvi(self):
        """One hvi box over each block of switch rows, so that no hvi edge falls in the gaps between cells."""
        plan = self.plan
        for rows in (("t1", "t2"), ("b1", "b2")):
            outlines = [plan.slot_box(slot) for slot in SLOTS if slot.row in rows]
            left = min(box.left for box in outlines)
            right = max(box.right for box in outlines)
            bottom = min(box.bottom for box in outlines)
            top = max(box.top for box in outlines)
            self.top.box(rules.HVI, left, bottom, right, top, both=True)


def parts_from(folder, plan):
    names = ["caparray", "ota", "cmfb"] + sorted(plan["integrator"]["switch_cells"])
    return {name: Part(f"{folder}/{name}.gds", name) for name in names}


def build(plan, folder, path):
    """Draw the integrator from the cells' GDS in folder and write it, with the whole hierarchy, to path."""
    if not isinstance(plan, dict) or not all(isinstance(plan.get(key), dict) for key in ("integrator", "caparray")):
        raise ValueError("integrator: the plan record has no integrator and caparray entries")
    check_record(plan["integrator"])
    drawing = Drawing(plan, parts_from(folder, plan))
    top = drawing.draw()
    # a cell placed off the grid moves every shape in it off the grid
    for placement in top.placements:
        shift = placement.trans.disp
        if shift.x % rules.GRID or shift.y % rules.GRID:
            raise ValueError(f"integrator: {placement.name} is placed at {shift}, off the {rules.GRID} nm grid")
    off = ota.off_grid(top.canvas)
    if off:
        raise ValueError(f"integrator: {len(off)} shapes off the {rules.GRID} nm grid, the first on layer "
                         f"{off[0][0]} at {off[0][1]}")
    top.canvas.write(path)
    return drawing
