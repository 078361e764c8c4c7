"""Transmission-gate switch cells: an nfet array and a pfet array side by side, every port on met3.

The two arrays sit on one row line, nfet left and pfet right, so their a and b tracks lie at the same
heights and are joined straight across on met2. The a track runs out to a pad on the cell's left
edge and the b track to a pad on the right edge. The gate nets and the supplies ride on vertical
met3 straps that run the cell's full height, so cells stacked in a column join them by abutment.
"""

from dataclasses import dataclass

from polnyq.layout import fingers, ota, rules
from polnyq.layout.draw import Canvas

PORTS = ("a", "b", "on", "onb", "vdd", "vss")
KINDS = {"nfet_g5v0d10v5": ("nfet", "on", "vss"), "pfet_g5v0d10v5": ("pfet", "onb", "vdd")}

MARGIN = 1000         # ring or n-well to the cell's edge, half of nwell.8 across an abutment
ARRAY_GAP = 1000      # nfet ring to the pfet's n-well
STRAP = 800
STRAP_OFFSET = 250    # strap's inner edge from its array's axis
PAD = 1200            # a and b pads, in from the cell's edge
TRACK_END = 100       # met2 of a and b short of the cell's edge


@dataclass
class Pin:
    net: str
    box: tuple        # nm, origin at the cell's lower left corner
    edge: str


def check(record):
    """The record's two devices by kind, once every field the drawing relies on is found sound."""
    name = record.get("cell") if isinstance(record, dict) else None
    if not isinstance(name, str) or not name:
        raise ValueError("switch record: no cell name")
    if list(record.get("ports", [])) != list(PORTS):
        raise ValueError(f"{name}: ports {record.get('ports')!r}, expected {list(PORTS)}")
    devices = record.get("devices")
    if not isinstance(devices, list) or len(devices) != 2:
        raise ValueError(f"{name}: a transmission gate needs exactly two devices")

    found = {}
    for device in devices:
        if not isinstance(device, dict) or not isinstance(device.get("name"), str):
            raise ValueError(f"{name}: every device needs to be a table with a name")
        kind = device.get("kind")
        if kind not in KINDS or KINDS[kind][0] in found:
            raise ValueError(f"{name}: device kinds {[d.get('kind') for d in devices]}, expected one nfet and one pfet")
        family, gate, bulk = KINDS[kind]
        where = f"{name} {device['name']}"
        count = device.get("fingers")
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise ValueError(f"{where}: fingers = {count!r}, expected a whole number of at least 1")
        if device.get("gate") != gate or device.get("bulk") != bulk:
            raise ValueError(f"{where}: gate {device.get('gate')!r} and bulk {device.get('bulk')!r}, "
                             f"expected {gate} and {bulk}")
        if {device.get("drain"), device.get("source")} != {"a", "b"}:
            raise ValueError(f"{where}: drain and source must be a and b")
        fingers.nm(device.get("w_um"), f"{where}: w_um")
        fingers.nm(device.get("l_um"), f"{where}: l_um")
        found[family] = device
    if found["nfet"]["w_um"] != found["pfet"]["w_um"]:
        raise ValueError(f"{name}: the nfet and pfet fingers differ in width, so their tracks would not line up")
    return found


def entry(device, family):
    """The finger array of one device: one island, a and b strips alternating from a."""
    # Starting from a whichever end is the drain keeps the a track below the b track, where the pins are.
    strips = ["a" if index % 2 == 0 else "b" for index in range(device["fingers"] + 1)]
    gates = [[device["gate"], device["name"], "top"] for _ in range(device["fingers"])]
    return {"name": family, "kind": family, "l_um": device["l_um"], "ring": device["bulk"],
            "rows": [{"islands": [{"strips": strips, "gates": gates}]}]}


def shift(array, dx):
    """Move a placed array right by dx."""
    left, _, right, _ = array.box
    return fingers.centre(array, (left + right) / 2 + dx)


def arrange(record):
    """Both arrays placed in cell coordinates, with the cell's width and height."""
    devices = check(record)
    width_um = devices["nfet"]["w_um"]
    nfet = fingers.place(fingers.from_record(entry(devices["nfet"], "nfet"), width_um))
    pfet = fingers.place(fingers.from_record(entry(devices["pfet"], "pfet"), width_um))
    shift(nfet, MARGIN - nfet.box[0])
    shift(pfet, nfet.box[2] + ARRAY_GAP - pfet.box[0])

    # one diffusion line for both, the pfet's well MARGIN above the cell's bottom
    dy = MARGIN - pfet.box[1]
    if nfet.rows[0].y != pfet.rows[0].y or nfet.rows[0].tracks != pfet.rows[0].tracks:
        raise ValueError(f"{record['cell']}: the nfet and pfet rows do not line up")
    width = pfet.box[2] + MARGIN
    height = pfet.box[3] - pfet.box[1] + 2 * MARGIN
    return nfet, pfet, dy, width, height


def axis(array):
    left, _, right, _ = array.box
    return fingers.snap((left + right) / 2)


def pins(record):
    """The cell's pins and outline (width, height) in nm, origin at the lower left corner."""
    nfet, pfet, dy, width, height = arrange(record)
    return pin_boxes(nfet, pfet, dy, width, height), (width, height)


def pin_boxes(nfet, pfet, dy, width, height):
    row = nfet.rows[0]
    a_low, a_high = (value + row.y + dy for value in row.tracks["a"])
    b_low, b_high = (value + row.y + dy for value in row.tracks["b"])
    found = [Pin("a", (0, a_low, PAD, a_high), "left"), Pin("b", (width - PAD, b_low, width, b_high), "right")]
    for array, gate, supply in ((nfet, "on", "vss"), (pfet, "onb", "vdd")):
        middle = axis(array)
        found.append(Pin(gate, (middle - STRAP_OFFSET - STRAP, 0, middle - STRAP_OFFSET, height), "top and bottom"))
        found.append(Pin(supply, (middle + STRAP_OFFSET, 0, middle + STRAP_OFFSET + STRAP, height), "top and bottom"))
    return found


def build(record, path):
    """Draw one switch cell from its plan record and write it to path; returns its pins and outline."""
    nfet, pfet, dy, width, height = arrange(record)
    canvas = Canvas(record["cell"])
    for array in (nfet, pfet):
        fingers.draw(canvas, array, dy)
    found = pin_boxes(nfet, pfet, dy, width, height)
    by_net = {pin.net: pin for pin in found}

    # a and b tracks joined across, then out to their pads
    row_n, row_p = nfet.rows[0], pfet.rows[0]
    for net, left, right in (("a", TRACK_END, row_p.left), ("b", row_n.right, width - TRACK_END)):
        low, high = (value + row_n.y + dy for value in row_n.tracks[net])
        canvas.box(rules.MET2, left, low, right, high)
        pad = by_net[net].box
        canvas.box(rules.MET3, *pad)
        ota.via_block(canvas, rules.VIA2, rules.VIA2_1, fingers.VIA2_PITCH, max(pad[0], left), low,
                      min(pad[2], right), high, rules.MET3_4, rules.MET2_VIA2_END)

    # straps, onto the gate channel or the ring bars of their array
    for array, gate, supply in ((nfet, "on", "vss"), (pfet, "onb", "vdd")):
        row = array.rows[0]
        left, _, right, _ = by_net[gate].box
        if not (row.left <= left and right <= row.right):
            raise ValueError(f"{record['cell']}: the {gate} strap misses its channel")
        low, high = (value + row.y + dy for value in row.channels[gate])
        canvas.box(rules.MET3, *by_net[gate].box)
        ota.via_block(canvas, rules.VIA2, rules.VIA2_1, fingers.VIA2_PITCH, left, low, right, high,
                      rules.MET3_4, rules.MET2_VIA2_ENCLOSURE)

        left, _, right, _ = by_net[supply].box
        if not (array.ring_box[0] <= left and right <= array.ring_box[2]):
            raise ValueError(f"{record['cell']}: the {supply} strap misses its ring")
        canvas.box(rules.MET3, *by_net[supply].box)
        for low, high in array.bars:
            ota.tie(canvas, left, low + dy, right, high + dy)

    for pin in found:
        canvas.pin(rules.MET3, pin.net, *pin.box)
    canvas.box(rules.HVI, 0, 0, width, height)
    off = ota.off_grid(canvas)
    if off:
        raise ValueError(f"{record['cell']}: {len(off)} shapes off the {rules.GRID} nm grid, the first on layer "
                         f"{off[0][0]} at {off[0][1]}")
    canvas.write(path)
    return found, (width, height)
