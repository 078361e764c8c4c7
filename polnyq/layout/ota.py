"""The ota cell: its finger arrays stacked about one vertical axis, joined by met3 risers."""

import math

from polnyq.layout import fingers, rules
from polnyq.layout.draw import Canvas

TARGET_WIDTH_UM = 100
ARRAY_GAP = 3000
RISER = 800
SUPPLY_RISER = 2000
RISER_SPACE = 500
CENTRE_GAP = 1000
PIN_LENGTH = 2000
HVI_MARGIN = 1000
RISER_END = 200

# bottom to top; two-device groups name their A and B device
GROUPS = [
    ("bias_n", None), ("sink", ("m2p", "m2n")), ("ncascode", ("m3p", "m3n")), ("pair", ("m1p", "m1n")),
    ("tail", ("m0",)), ("pcascode", ("m4p", "m4n")), ("source", ("m5p", "m5n")), ("bias_p", None),
]
SPLIT = {"ncascode", "pcascode"}
BIAS = {"bias_n": "nfet", "bias_p": "pfet"}

# risers from the axis outwards, with the net on the left and on the right
COLUMNS = [("vcp", "vcp"), ("vbp", "vbp"), ("vcn", "vcn"), ("cmref", "cmref"), ("ibias", "ibias"),
           ("vdd", "vdd"), ("vss", "vss"), ("cmc", "cmc"), ("tail", "tail"), ("foldp", "foldn"),
           ("topp", "topn"), ("outp", "outn"), ("inn", "inp")]
SUPPLIES = {"vdd", "vss"}
PINS_TOP = {"inp", "inn", "outp", "outn", "cmc", "vdd"}


def kind_of(device):
    return "nfet" if device["kind"].startswith("nfet") else "pfet"


def abba(count, row):
    """Unit pattern of one row: ABBA repeated, its complement on rows 1 and 2 of every four."""
    pattern = ["ABBA"[index % 4] for index in range(count)]
    if "ABBA"[row % 4] == "B":
        pattern = ["B" if unit == "A" else "A" for unit in pattern]
    return "".join(pattern)


def shared_source(name, members, fingers_each, pitch_nm, sides):
    """Units of two fingers that share a source strip, interleaved ABBA over as many rows as needed."""
    units = sum(fingers_each) // 2
    slots = sum(fingers_each) * pitch_nm
    rows = max(1, math.ceil(slots / (TARGET_WIDTH_UM * 1000)))
    while units % rows:
        rows += 1
    rows_out, patterns = [], []
    for row in range(rows):
        pattern = abba(units // rows, row) if len(members) == 2 else "A" * (units // rows)
        strips, gates = [members[0]["source"]], []
        for unit in pattern:
            device = members["AB".index(unit)]
            strips += [device["drain"], device["source"]]
            gates += [[device["gate"], device["name"], sides["AB".index(unit)]]] * 2
        rows_out.append({"islands": [{"strips": strips, "gates": gates}]})
        patterns.append(pattern)
    return rows_out, patterns


def island(device, count, reverse=False, side="top"):
    strips = [device["source"] if index % 2 == 0 else device["drain"] for index in range(count + 1)]
    gates = [[device["gate"], device["name"], side] for _ in range(count)]
    if reverse:
        strips.reverse()
    return {"strips": strips, "gates": gates}


def arrange(devices):
    """The finger arrays of the ota, bottom first, as written to the plan record."""
    by_name = {device["name"]: device for device in devices}
    roles = {}
    for device in devices:
        roles.setdefault(device["role"], []).append(device)
    arrays = []
    for group, names in GROUPS:
        if group in BIAS:
            members = [d for d in devices if d["role"].startswith(("bias", "vc")) and kind_of(d) == BIAS[group]]
        else:
            members = [by_name[name] for name in names]
        kinds = {kind_of(d) for d in members}
        lengths = {d["l_um"] for d in members}
        bulks = {d["bulk"] for d in members}
        if len(kinds) != 1 or len(lengths) != 1 or len(bulks) != 1:
            raise ValueError(f"array {group}: its devices differ in type, length or bulk")
        kind, length = kinds.pop(), lengths.pop()
        pitch = fingers.nm(length, f"array {group}: l_um") + fingers.INNER_STRIP

        if group in BIAS:
            # one island a device; gate nets take the top, bottom and further channels in turn
            order = list(dict.fromkeys(d["gate"] for d in members))
            islands = [island(d, d["fingers"], side="top" if order.index(d["gate"]) % 2 == 0 else "bottom")
                       for d in members]
            rows, patterns = [{"islands": islands}], [" ".join(f"{d['name']}:{d['fingers']}" for d in members)]
        elif group in SPLIT:
            a, b = members
            half = a["fingers"] // 2
            rows = [{"islands": [island(a, half), island(b, half, reverse=True)]},
                    {"islands": [island(b, half), island(a, half, reverse=True)]}]
            patterns = ["AB", "BA"]
        else:
            sides = ("top", "bottom") if len({d["gate"] for d in members}) == 2 else ("top", "top")
            rows, patterns = shared_source(group, members, [d["fingers"] for d in members], pitch, sides)

        arrays.append({"name": group, "kind": kind, "l_um": length, "ring": bulks.pop(),
                       "devices": [d["name"] for d in members], "pattern": patterns, "rows": rows})
    return arrays


def build(record, path):
    """Draw the ota from its plan record and write it to path; returns the placed arrays."""
    canvas = Canvas(record["cell"])
    width = record["finger_w_um"]
    arrays = [fingers.centre(fingers.place(fingers.from_record(entry, width)), 0) for entry in record["arrays"]]

    # stack the arrays
    offsets, y = [], 0
    for array in arrays:
        dy = y - array.box[1]
        offsets.append(dy)
        fingers.draw(canvas, array, dy)
        y = array.box[3] + dy + ARRAY_GAP
    bottom, top = arrays[0].box[1] + offsets[0], arrays[-1].box[3] + offsets[-1]
    left = min(a.box[0] for a in arrays)
    right = max(a.box[2] for a in arrays)

    # what each riser must reach
    reach = {}
    for array, dy in zip(arrays, offsets):
        for row in array.rows:
            for net, (low, high) in list(row.tracks.items()) + list(row.channels.items()):
                reach.setdefault(net, []).append(("band", row.y + dy + low, row.y + dy + high, row.left, row.right))
        for low, high in array.bars:
            reach.setdefault(array.ring, []).append(("ring", low + dy, high + dy, array.ring_box[0], array.ring_box[2]))

    ports = set(record["ports"])
    missing = set(reach) - {net for pair in COLUMNS for net in pair}
    if missing:
        raise ValueError(f"ota: no riser for {sorted(missing)}")
    x = CENTRE_GAP / 2
    for left_net, right_net in COLUMNS:
        size = SUPPLY_RISER if left_net in SUPPLIES else RISER
        for net, (a, b) in ((right_net, (x, x + size)), (left_net, (-x - size, -x))):
            riser(canvas, net, a, b, reach.get(net, []), net in ports, bottom, top)
        x += size + RISER_SPACE

    canvas.box(rules.HVI, left - HVI_MARGIN, bottom - HVI_MARGIN, right + HVI_MARGIN, top + HVI_MARGIN)
    off = off_grid(canvas)
    if off:
        raise ValueError(f"ota: {len(off)} shapes off the {rules.GRID} nm grid, the first on layer {off[0][0]} "
                         f"at {off[0][1]}")
    canvas.write(path)
    return arrays, offsets


def riser(canvas, net, a, b, features, port, bottom, top):
    if not features:
        raise ValueError(f"ota: net {net} has a riser and nothing to reach")
    low = min(f[1] for f in features) - RISER_END
    high = max(f[2] for f in features) + RISER_END
    if port:
        if net in PINS_TOP:
            high = top
        else:
            low = bottom
    canvas.box(rules.MET3, a, low, b, high)
    for kind, y0, y1, x0, x1 in features:
        if not (x0 <= a and b <= x1):
            raise ValueError(f"ota: the {net} riser at x = {a / 1000:g} um misses a {kind} that spans "
                             f"{x0 / 1000:g} to {x1 / 1000:g} um")
        if kind == "band":
            via_block(canvas, rules.VIA2, rules.VIA2_1, fingers.VIA2_PITCH, a, y0, b, y1,
                      rules.MET3_4, rules.MET2_VIA2_ENCLOSURE)
        else:
            tie(canvas, a, y0, b, y1)
    if port:
        end = (high - PIN_LENGTH, high) if net in PINS_TOP else (low, low + PIN_LENGTH)
        canvas.pin(rules.MET3, net, a, end[0], b, end[1])


def via_block(canvas, layer, size, pitch, left, bottom, right, top, margin_x, margin_y):
    xs = fingers.centres(left, right, size, pitch, margin_x)
    ys = fingers.centres(bottom, top, size, pitch, margin_y)
    if not xs or not ys:
        raise ValueError(f"no room for a via in {left, bottom, right, top}")
    for x in xs:
        for y in ys:
            fingers.square(canvas, layer, size, x, y)


def tie(canvas, a, y0, b, y1):
    """A ring bar under a riser of its net: li, mcon, met1, via1, met2 and via2."""
    middle = fingers.snap((y0 + y1) / 2)
    canvas.box(rules.MET1, a, middle - 145, b, middle + 145)
    canvas.box(rules.MET2, a, middle - 165, b, middle + 165)
    fingers.line(fingers.Pen(canvas), rules.MCON, rules.MCON_SIZE, fingers.MCON_PITCH, middle, a, b, rules.MET1_MCON_END)
    fingers.line(fingers.Pen(canvas), rules.VIA1, rules.VIA1_SIZE, fingers.VIA1_PITCH, middle, a, b, rules.MET1_VIA1_END)
    fingers.line(fingers.Pen(canvas), rules.VIA2, rules.VIA2_1, fingers.VIA2_PITCH, middle, a, b,
                 rules.MET2_VIA2_END)


def off_grid(canvas):
    found = []
    for spec, index in canvas._layers.items():
        for shape in canvas.cell.shapes(index).each():
            box = shape.bbox()
            if any(value % rules.GRID for value in (box.left, box.bottom, box.right, box.top)):
                found.append((spec, box))
    return found
