"""The integrator's top cell against its plan record: instances, pins, mirror symmetry and refused records."""

import copy
from collections import Counter
from pathlib import Path

import klayout.db as kdb
import pytest

from polnyq import plan
from polnyq.layout import integrator, ota, rules

ROOT = Path(__file__).resolve().parents[1]
PLAN = ROOT / "build" / "plan" / "integrator.json"
GDS = ROOT / "build" / "gds"
AREA_LIMIT_UM2 = 120_000
CLOCK_CLEARANCE_NM = 2500
PLATE_AREA_NM2 = 1_000_000
CUTS = {rules.VIA2: (rules.MET2, rules.MET3), rules.VIA3: (rules.MET3, rules.MET4)}


@pytest.fixture(scope="module")
def record():
    return plan.read(PLAN)


@pytest.fixture(scope="module")
def drawn(record, tmp_path_factory):
    path = tmp_path_factory.mktemp("integrator") / "integrator.gds"
    drawing = integrator.build(record, GDS, path)
    layout = kdb.Layout()
    layout.read(str(path))
    return drawing, layout, layout.cell("integrator")


def own(layout, cell, spec):
    """The top cell's own shapes on one layer, merged."""
    index = layout.find_layer(*spec)
    return kdb.Region(cell.shapes(index)).merged() if index is not None else kdb.Region()


def every(layout, cell, spec):
    index = layout.find_layer(*spec)
    return kdb.Region(cell.begin_shapes_rec(index)).merged() if index is not None else kdb.Region()


def labels(layout, cell):
    """Label text -> [(metal, point, inside a pin box)] of the top cell."""
    found = {}
    for metal, (pin_layer, label_layer) in rules.PIN_LAYERS.items():
        pins = own(layout, cell, pin_layer)
        for shape in cell.shapes(layout.layer(*label_layer)).each():
            if shape.is_text():
                point = kdb.Point(shape.text_pos.x, shape.text_pos.y)
                inside = not pins.interacting(kdb.Region(kdb.Box(point, point).enlarged(1, 1))).is_empty()
                found.setdefault(shape.text_string, []).append((metal, point, inside))
    return found


def net(layout, cell, metal, point):
    """Merged pieces of the top cell's own wiring reached from a point on one metal, by layer."""
    pieces = {spec: list(own(layout, cell, spec).each()) for spec in (rules.MET2, rules.MET3, rules.MET4)}
    cuts = {spec: own(layout, cell, spec) for spec in CUTS}
    start = next(index for index, polygon in enumerate(pieces[metal]) if polygon.inside(point)
                 or kdb.Region(polygon).interacting(kdb.Region(kdb.Box(point, point).enlarged(1, 1))).count())
    seen, todo = {(metal, start)}, [(metal, start)]
    while todo:
        layer, index = todo.pop()
        here = kdb.Region(pieces[layer][index])
        for cut, (lower, upper) in CUTS.items():
            if layer not in (lower, upper):
                continue
            other = upper if layer == lower else lower
            through = cuts[cut].interacting(here)
            if through.is_empty():
                continue
            for found, polygon in enumerate(pieces[other]):
                if (other, found) not in seen and not kdb.Region(polygon).interacting(through).is_empty():
                    seen.add((other, found))
                    todo.append((other, found))
    return {spec: kdb.Region([pieces[spec][index] for layer, index in seen if layer == spec])
            for spec in pieces}


def mirrored(region, axis):
    return region.transformed(kdb.Trans(2, True, 2 * axis, 0))


# instances

def test_every_cell_and_switch_is_placed(record, drawn):
    drawing, layout, cell = drawn
    counted = Counter(layout.cell(inst.cell_index).name for inst in cell.each_inst())
    wanted = Counter(entry["cell"] for entry in record["integrator"]["switches"])
    wanted.update({"caparray": 1, "ota": 1, "cmfb": 1})
    assert counted == wanted
    placed = {placement.name for placement in drawing.top.placements}
    assert {f"x{entry['name']}" for entry in record["integrator"]["switches"]} <= placed
    assert {"xcap", "xota", "xcmfb"} <= placed


def test_switch_nets_are_the_records(record, drawn):
    drawing = drawn[0]
    by_name = {placement.name: placement for placement in drawing.top.placements}
    for entry in record["integrator"]["switches"]:
        nets = by_name[f"x{entry['name']}"].nets
        assert {port: nets[port] for port in ("a", "b", "on", "onb")} == {port: entry[port] for port in
                                                                        ("a", "b", "on", "onb")}


# pins and labels

def test_every_port_is_a_pin_at_the_edge(record, drawn):
    _, layout, cell = drawn
    box = cell.bbox()
    found = labels(layout, cell)
    pins = {metal: own(layout, cell, pin_layer) for metal, (pin_layer, _) in rules.PIN_LAYERS.items()}
    for port in record["integrator"]["ports"]:
        assert port in found, f"no label {port}"
        assert len(found[port]) == 1, f"{port} is labelled {len(found[port])} times"
        metal, point, inside = found[port][0]
        assert inside, f"the {port} label has no pin box under it"
        pin = next(polygon.bbox() for polygon in pins[metal].each() if polygon.bbox().contains(point))
        assert (pin.left == box.left or pin.right == box.right or pin.bottom == box.bottom
                or pin.top == box.top), f"the {port} pin {pin} does not reach the outline {box}"


def test_summing_nodes_are_labels_not_ports(record, drawn):
    _, layout, cell = drawn
    found = labels(layout, cell)
    for node in record["integrator"]["inner"]:
        assert node not in record["integrator"]["ports"]
        assert len(found.get(node, [])) == 1
        metal, point, inside = found[node][0]
        assert not inside
        assert not own(layout, cell, metal).interacting(kdb.Region(kdb.Box(point, point).enlarged(1, 1))).is_empty()


def test_no_stray_labels(record, drawn):
    _, layout, cell = drawn
    wanted = set(record["integrator"]["ports"]) | set(record["integrator"]["inner"])
    assert set(labels(layout, cell)) == wanted


# symmetry

def test_n_switches_are_mirror_images_of_the_p_switches(drawn):
    drawing = drawn[0]
    axis = drawing.plan.axis
    by_name = {placement.name: placement for placement in drawing.top.placements}
    mirror = kdb.Trans(2, True, 2 * axis, 0)
    pairs = 0
    for name, placement in by_name.items():
        if name.startswith("xs") and name[3] == "p":
            other = by_name["x" + integrator.twin(name[1:])]
            assert other.cell == placement.cell
            assert other.trans == mirror * placement.trans
            pairs += 1
    assert pairs == 8


def test_ota_and_cmfb_sit_on_the_axis(drawn):
    drawing = drawn[0]
    axis = drawing.plan.axis
    for placement in drawing.top.placements:
        if placement.cell in ("ota", "cmfb", "caparray"):
            part = drawing.parts[placement.cell]
            box = part.box.transformed(placement.trans)
            assert box.left + box.right == 2 * axis, placement.cell


def test_summing_nodes_mirror_above_the_plate_tracks(drawn):
    drawing, layout, cell = drawn
    found = labels(layout, cell)
    above = kdb.Region(kdb.Box(cell.bbox().left, drawing.plan.rows["t1"], cell.bbox().right, cell.bbox().top))
    shapes = {}
    for node in ("xp", "xn"):
        metal, point, _ = found[node][0]
        shapes[node] = net(layout, cell, metal, point)
    for spec in (rules.MET3, rules.MET4):
        left = mirrored(shapes["xp"][spec], drawing.plan.axis) & above
        right = shapes["xn"][spec] & above
        assert (left ^ right).is_empty(), f"xp and xn differ on {spec} above the array"
        assert not right.is_empty()


def test_c1_and_c2_of_a_side_are_wired_alike(drawn):
    """The top cell's plate wiring of C1 and C2 differs by under 1 um2 of metal (about 1 um of track, 0.1 fF)."""
    drawing, layout, cell = drawn
    plan_ = drawing.plan
    for side in integrator.SIDES:
        for end, metal in (("top", rules.MET4), ("bot", rules.MET2)):
            areas = []
            for cap in ("1", "2"):
                pin = plan_.cap_pin(f"c{cap}{side}_{end}")
                y = plan_.cap_box.top + 100 if end == "top" else plan_.cap_box.bottom - 100
                wiring = net(layout, cell, metal, kdb.Point(pin.center().x, y))
                areas.append(sum(region.area() for region in wiring.values()))
            assert abs(areas[0] - areas[1]) <= PLATE_AREA_NM2, (side, end, areas)


def wiring(layout, cell, found, name):
    metal, point, _ = found[name][0]
    merged = kdb.Region()
    for region in net(layout, cell, metal, point).values():
        merged += region
    return merged.merged()


@pytest.mark.parametrize("clock", integrator.EARLY + integrator.MAIN)
def test_clock_lines_keep_away_from_the_summing_nodes(drawn, clock):
    _, layout, cell = drawn
    found = labels(layout, cell)
    nodes = wiring(layout, cell, found, "xp") + wiring(layout, cell, found, "xn")
    assert (wiring(layout, cell, found, clock).sized(CLOCK_CLEARANCE_NM) & nodes).is_empty()


def test_nothing_of_the_top_cell_over_a_mim_unit(drawn):
    _, layout, cell = drawn
    units = every(layout, cell, rules.CAPM)
    assert units.count() > 0
    for spec in (rules.MET1, rules.MET2, rules.MET3, rules.MET4):
        assert (own(layout, cell, spec) & units).is_empty(), spec


def test_on_grid_and_within_the_area(drawn):
    drawing, layout, cell = drawn
    assert ota.off_grid(drawing.top.canvas) == []
    for inst in cell.each_inst():
        assert inst.trans.disp.x % rules.GRID == 0 and inst.trans.disp.y % rules.GRID == 0
    box = cell.bbox()
    assert box.width() * box.height() / 1e6 <= AREA_LIMIT_UM2


# refused records

def garbled(record, what):
    broken = copy.deepcopy(record)
    top = broken["integrator"]
    if what == "switch missing":
        top["switches"] = top["switches"][1:]
    elif what == "switch twice":
        top["switches"].append(dict(top["switches"][0]))
    elif what == "plates swapped":
        top["switches"][0]["a"], top["switches"][0]["b"] = top["switches"][0]["b"], top["switches"][0]["a"]
    elif what == "early clock on a bottom switch":
        entry = next(entry for entry in top["switches"] if entry["name"].endswith("_in"))
        entry["on"], entry["onb"] = "phi1e", "phi1eb"
    elif what == "complement wrong":
        top["switches"][0]["onb"] = "phi2b"
    elif what == "unknown cell":
        top["switches"][0]["cell"] = "switch_huge"
    elif what == "caparray net":
        top["caparray_nets"][4] = "xn"
    elif what == "ota inputs crossed":
        top["ota_nets"]["inp"], top["ota_nets"]["inn"] = "xp", "xn"
    elif what == "cmfb net":
        top["cmfb_nets"]["cmc"] = "vcm"
    elif what == "no switches":
        del top["switches"]
    elif what == "not a record":
        broken["integrator"] = ["integrator"]
    return broken


@pytest.mark.parametrize("what", ["switch missing", "switch twice", "plates swapped", "early clock on a bottom switch",
                                  "complement wrong", "unknown cell", "caparray net", "ota inputs crossed",
                                  "cmfb net", "no switches", "not a record"])
def test_garbled_record_fails(record, tmp_path, what):
    with pytest.raises(ValueError):
        integrator.build(garbled(record, what), GDS, tmp_path / "integrator.gds")
    assert not (tmp_path / "integrator.gds").exists()


CELLS = ("caparray", "ota", "cmfb", "switch_dump", "switch_sample", "switch_cmfb")


def widened(record, extra):
    broken = copy.deepcopy(record)
    cell = broken["integrator"]["switch_cells"]["switch_dump"]
    next(device for device in cell["devices"] if device["kind"].startswith("pfet"))["fingers"] += extra
    return broken


def test_the_half_has_room_for_no_more_finger(drawn):
    """Both columns of a half widen with the dump switch, so one more finger moves the riser by two pitches."""
    drawing = drawn[0]
    margin = drawing.plan.axis - drawing.plan.riser[1] - integrator.CHANNEL_SPACE
    assert 0 <= margin < 2 * 950


def test_one_more_finger_reaches_past_the_centre_line(record, drawn):
    with pytest.raises(ValueError, match="past the centre line"):
        integrator.Floorplan(widened(record, 1), drawn[0].parts)


def test_clock_drops_that_reach_the_stub_fail(record, drawn, monkeypatch):
    """Three spaces lie between the four clock drops, so each takes a third of the room left to the stub."""
    drawing = drawn[0]
    room = drawing.plan.stub[0] - integrator.CHANNEL_SPACE - drawing.plan.drops[len(integrator.EARLY) - 1][1]
    widest = room // 3 // rules.GRID * rules.GRID
    space = integrator.CLOCK_SPACE
    monkeypatch.setattr(integrator, "CLOCK_SPACE", space + widest)
    integrator.Floorplan(record, drawing.parts)
    monkeypatch.setattr(integrator, "CLOCK_SPACE", space + widest + rules.GRID)
    with pytest.raises(ValueError, match="summing-node stub"):
        integrator.Floorplan(record, drawing.parts)


def test_a_cell_placed_off_the_grid_fails(record, tmp_path, monkeypatch):
    place = integrator.Top.place

    def shifted(self, name, part, trans, nets):
        if name == "xota":
            trans = kdb.Trans(trans.rot, trans.is_mirror(), trans.disp.x + 2, trans.disp.y)
        place(self, name, part, trans, nets)

    monkeypatch.setattr(integrator.Top, "place", shifted)
    with pytest.raises(ValueError, match="xota is placed"):
        integrator.build(record, GDS, tmp_path / "integrator.gds")


def test_missing_cell_gds_fails(record, tmp_path):
    for name in CELLS:
        (tmp_path / f"{name}.gds").write_bytes((GDS / f"{name}.gds").read_bytes())
    (tmp_path / "switch_sample.gds").unlink()
    with pytest.raises(Exception):
        integrator.build(record, tmp_path, tmp_path / "integrator.gds")


def test_a_gds_without_its_cell_fails(record, tmp_path):
    for name in CELLS:
        (tmp_path / f"{name}.gds").write_bytes((GDS / f"{name}.gds").read_bytes())
    (tmp_path / "cmfb.gds").write_bytes((GDS / "ota.gds").read_bytes())
    with pytest.raises(ValueError, match="no cell cmfb"):
        integrator.build(record, tmp_path, tmp_path / "integrator.gds")
