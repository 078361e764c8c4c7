"""The cmfb layout against its plan record: units, switches, pins, mirror image and refused records."""

import copy
from pathlib import Path

import klayout.db as kdb
import pytest

from polnyq import cli, plan
from polnyq.checks.rings import check_rings
from polnyq.layout import cmfb, rules

ROOT = Path(__file__).resolve().parents[1]
PLAN = ROOT / "build" / "plan" / "integrator.json"
BOTTOM = {"outp", "outn", "cmc"}
LANE_NEED_NM = 2 * (rules.CAPM_11 + 1200)


@pytest.fixture(scope="module")
def records():
    whole = plan.read(PLAN)
    return whole["cmfb"], whole["integrator"]["switch_cells"]


def draw(folder, record, cells, name="cmfb.gds"):
    path = folder / name
    return cmfb.build(record, cells, path), path


@pytest.fixture(scope="module")
def drawn(records, tmp_path_factory):
    record, cells = records
    floorplan, path = draw(tmp_path_factory.mktemp("cmfb"), record, cells)
    layout = kdb.Layout()
    layout.read(str(path))
    return floorplan, path, layout, layout.cell("cmfb")


def pin_shapes(layout, cell):
    """[(label, box of the pin shape under it)] on every pin layer of the cell itself."""
    found = []
    for pin_layer, label_layer in rules.PIN_LAYERS.values():
        pins = kdb.Region(cell.shapes(layout.layer(*pin_layer)))
        for shape in cell.shapes(layout.layer(*label_layer)).each():
            if not shape.is_text():
                continue
            point = kdb.Point(shape.text.x, shape.text.y)
            under = [piece.bbox() for piece in pins.each() if piece.bbox().contains(point)]
            if under:
                found.append((shape.text.string, under[0]))
    return found


def own(net):
    """A net's name without the switch cell's pin names."""
    names = set(net.split(",")) - {"a", "b", "on", "onb"}
    assert len(names) == 1, net
    return names.pop()


def labels(layout, cell):
    return {(shape.text.string, shape.text.x, shape.text.y)
            for layer in layout.layer_indexes() for shape in cell.shapes(layer).each() if shape.is_text()}


# units and switches

def test_units_against_the_record(records, drawn):
    record, _ = records
    _, path, _, _ = drawn
    report = check_rings(path, "cmfb")
    assert report.passed, report.open_edges + report.unguarded
    wanted = {(entry["top"], entry["bottom"]) for entry in record["capacitors"].values()}
    assert report.active == sum(entry["units"] for entry in record["capacitors"].values()) == 4
    # the flattened switch cells add their own pin names, so a plate reads as "a,cap_top"
    named = {(own(unit.top), own(unit.bottom)) for unit in report.units if unit.active}
    assert named == wanted
    assert report.dummies == 3 * cmfb.COLUMNS - report.active
    assert all(own(unit.top) == own(unit.bottom) == "vss" for unit in report.units if not unit.active)


def test_a_missing_dummy_opens_an_edge(drawn, tmp_path):
    floorplan, path, _, _ = drawn
    layout = kdb.Layout()
    layout.read(str(path))
    cell = layout.cell("cmfb")
    capm = cell.shapes(layout.layer(*rules.CAPM))
    beside = kdb.Point(floorplan.unit_x(0) + 100, floorplan.rows_y[1] + 100)
    doomed = [shape for shape in capm.each() if shape.bbox().contains(beside)]
    assert len(doomed) == 1
    capm.erase(doomed[0])
    layout.write(str(tmp_path / "open.gds"))
    report = check_rings(tmp_path / "open.gds", "cmfb")
    assert not report.passed
    assert len(report.open_edges) == 1 and "left side" in report.open_edges[0]


def test_switches_against_the_record(records, drawn):
    record, cells = records
    floorplan, _, layout, cell = drawn
    names = sorted(c.name for c in layout.each_cell())
    assert names == ["cmfb", floorplan.switch_cell]
    switch_index = layout.cell(floorplan.switch_cell).cell_index()
    instances = list(cell.each_inst())
    assert len(instances) == len(record["switches"]) == 16
    assert all(inst.cell_index == switch_index for inst in instances)

    # one instance on each place of the 8 x 2 bank, mirrored in every other column
    corners = {(inst.bbox().left, inst.bbox().bottom): inst.trans.is_mirror() for inst in instances}
    assert len(corners) == 16
    for placement in floorplan.placements:
        corner = (floorplan.junction(placement.column), floorplan.bank_y[placement.row])
        assert corners[corner] == placement.mirrored
    assert {p.name for p in floorplan.placements} == {entry["name"] for entry in record["switches"]}


def test_columns_share_a_clock(records, drawn):
    record, _ = records
    floorplan, *_ = drawn
    by_name = {entry["name"]: entry for entry in record["switches"]}
    for column in range(cmfb.COLUMNS):
        clocks = {(by_name[p.name]["on"], by_name[p.name]["onb"]) for p in floorplan.placements if p.column == column}
        assert len(clocks) == 1


# pins

def test_every_port_is_a_pin_on_its_edge(records, drawn):
    record, _ = records
    _, _, layout, cell = drawn
    found = pin_shapes(layout, cell)
    box = cell.bbox()
    edges = {}
    for name, pin in found:
        assert box.bottom in (pin.bottom, pin.top) or box.top in (pin.bottom, pin.top), name
        edges.setdefault(name, set()).add("bottom" if pin.bottom == box.bottom else "top")
    assert set(edges) == set(record["ports"])
    for name, sides in edges.items():
        if name in BOTTOM:
            assert sides == {"bottom"}, name
        elif name in cmfb.SUPPLIES:
            assert sides == {"bottom", "top"}, name
        else:
            assert sides == {"top"}, name


def test_sides_are_mirror_images(drawn):
    floorplan, _, layout, cell = drawn
    width = cell.bbox().width()
    texts = labels(layout, cell)
    twins = {"cap": "can", "cbp": "cbn", "outp": "outn"}
    for name, x, y in texts:
        for p_name, n_name in twins.items():
            if name.startswith(p_name):
                assert (n_name + name[len(p_name):], width - x, y) in texts, name
    units = [unit.box for unit in check_rings(drawn[1], "cmfb").units]
    assert {(b.left, b.bottom) for b in units} == {(width - b.right, b.bottom) for b in units}


def test_polnyq_layout_writes_the_cell(tmp_path):
    assert not cli.main(["layout", str(PLAN), "-o", str(tmp_path)])
    layout = kdb.Layout()
    layout.read(str(tmp_path / "cmfb.gds"))
    assert [cell.name for cell in layout.top_cells()] == ["cmfb"]


# limits

def with_unit(record, width_um=None, length_um=None):
    changed = copy.deepcopy(record)
    if width_um is not None:
        changed["unit"]["w_um"] = width_um
    if length_um is not None:
        changed["unit"]["l_um"] = length_um
    return changed


def test_units_just_wide_enough_for_the_lanes(records, tmp_path):
    record, cells = records
    floorplan, _ = draw(tmp_path, record, cells, "probe.gds")
    widest = (floorplan.cell_w - LANE_NEED_NM) / 1000
    floorplan, path = draw(tmp_path, with_unit(record, width_um=widest), cells)
    assert floorplan.gap == LANE_NEED_NM
    assert check_rings(path, "cmfb").passed
    with pytest.raises(ValueError, match="lanes need"):
        draw(tmp_path, with_unit(record, width_um=round(widest + 0.01, 3)), cells)


@pytest.mark.parametrize("side", ["length", "width"])
def test_units_just_long_enough_to_face_across_the_gap(records, tmp_path, side):
    record, cells = records
    floorplan, _ = draw(tmp_path, record, cells, "probe.gds")
    if side == "length":
        edge = floorplan.gap / 1000
        short = with_unit(record, length_um=edge)
        shorter = with_unit(record, length_um=round(edge - 0.005, 3))
    else:
        edge = cmfb.ROW_GAP / 1000
        # narrow units leave a column gap over their length, so they are made long as well
        short = with_unit(record, width_um=edge, length_um=50)
        shorter = with_unit(record, width_um=round(edge - 0.005, 3), length_um=50)
    _, path = draw(tmp_path, short, cells)
    assert check_rings(path, "cmfb").passed
    with pytest.raises(ValueError, match="would not face"):
        draw(tmp_path, shorter, cells)


# refused records

def garbled(record, change):
    changed = copy.deepcopy(record)
    change(changed)
    return changed


def swap_clock(record):
    entry = next(e for e in record["switches"] if e["name"] == "sap_out")
    entry["on"], entry["onb"] = "phi2", "phi2b"


def rename_signal(record):
    record["switches"][0]["b"] = "vcmx"


def drop_switch(record):
    record["switches"].pop()


def extra_switch(record):
    record["switches"].append(dict(record["switches"][0], name="spare"))


def two_units(record):
    record["capacitors"]["cap"]["units"] = 2


def drop_capacitor(record):
    del record["capacitors"]["cbn"]


def same_plates(record):
    record["capacitors"]["cap"]["bottom"] = record["capacitors"]["cap"]["top"]


def extra_port(record):
    record["ports"].append("ibias")


def drop_port(record):
    record["ports"].remove("cmref")


def other_cell(record):
    record["switches"][3]["cell"] = "switch_dump"


def off_grid(record):
    record["unit"]["w_um"] = 9.5012


def no_unit(record):
    del record["unit"]


@pytest.mark.parametrize("change, says", [
    (swap_clock, "share one clock pair"),
    (rename_signal, "0 switches between"),
    (drop_switch, "0 switches between"),
    (extra_switch, "2 switches between"),
    (two_units, "exactly one"),
    (drop_capacitor, "capacitors"),
    (same_plates, "two distinct plate nets"),
    (extra_port, "ports"),
    (drop_port, "ports"),
    (other_cell, "switches name the cells"),
    (off_grid, "grid"),
    (no_unit, "unit width"),
])
def test_garbled_record_is_refused(records, tmp_path, change, says):
    record, cells = records
    with pytest.raises(ValueError, match=says):
        draw(tmp_path, garbled(record, change), cells)
    assert not (tmp_path / "cmfb.gds").exists()


def test_missing_switch_cell_is_refused(records, tmp_path):
    record, cells = records
    with pytest.raises(ValueError, match="switches name the cells"):
        draw(tmp_path, record, {name: entry for name, entry in cells.items() if name != "switch_cmfb"})
