"""SPICE subcircuits of the cells, written from the plan record."""

from pathlib import Path

import jinja2

TEMPLATES = jinja2.Environment(
    loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
    undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def caparray_units(record):
    """One instance a unit: active units on their capacitor's nets, dummies with both plates on vss.

    An in-place dummy keeps its place but has both plates floating, each on a net of its own.
    """
    in_place = [tuple(position) for position in record["in_place_dummies"]]
    units = []
    for row, names in enumerate(record["grid"]):
        for col, name in enumerate(names):
            tag = f"{row}_{col}"
            if name == "ring":
                units.append({"name": f"xdummy_{tag}", "top": record["supply"], "bottom": record["supply"]})
            elif (row, col) in in_place:
                units.append({"name": f"x{name}_{tag}", "top": f"float_top_{tag}", "bottom": f"float_bot_{tag}"})
            else:
                capacitor = record["capacitors"][name]
                units.append({"name": f"x{name}_{tag}", "top": capacitor["top"], "bottom": capacitor["bottom"]})
    return units


def caparray(plan_record):
    record = plan_record["caparray"]
    return TEMPLATES.get_template("caparray.spice.j2").render(
        spec=plan_record["spec"], ports=record["ports"], units=caparray_units(record),
        w=f"{record['unit']['w_um']:g}", l=f"{record['unit']['l_um']:g}")


def ota(plan_record):
    record = plan_record["ota"]
    fingers = [device["name"] for device in record["devices"] for _ in range(device["fingers"])]
    return TEMPLATES.get_template("ota.spice.j2").render(
        spec=plan_record["spec"], ports=record["ports"], devices=record["devices"], fingers=fingers,
        finger_w=f"{record['finger_w_um']:g}", junction={key: f"{value:g}" for key, value in record["junction"].items()})


def switch_cells(plan_record):
    """Each transmission gate's subcircuit, by cell name."""
    junction = {key: f"{value:g}" for key, value in plan_record["ota"]["junction"].items()}
    return {name: TEMPLATES.get_template("switch.spice.j2").render(
                spec=plan_record["spec"], cell=name, ports=record["ports"], devices=record["devices"],
                junction=junction)
            for name, record in plan_record["integrator"]["switch_cells"].items()}


def cmfb(plan_record):
    record = plan_record["cmfb"]
    return TEMPLATES.get_template("cmfb.spice.j2").render(
        spec=plan_record["spec"], ports=record["ports"], capacitors=record["capacitors"], switches=record["switches"],
        w=f"{record['unit']['w_um']:g}", l=f"{record['unit']['l_um']:g}")


def integrator(plan_record):
    record = plan_record["integrator"]
    ota_ports = plan_record["ota"]["ports"]
    cmfb_ports = plan_record["cmfb"]["ports"]
    return TEMPLATES.get_template("integrator.spice.j2").render(
        spec=plan_record["spec"], ports=record["ports"], caparray_nets=record["caparray_nets"],
        ota_nets=[record["ota_nets"][port] for port in ota_ports],
        cmfb_nets=[record["cmfb_nets"][port] for port in cmfb_ports], switches=record["switches"])


def loopfilter(plan_record):
    record = plan_record["pll"]["loopfilter"]
    resistors = {name: {**entry, "w_um": f"{entry['w_um']:g}", "l_um": f"{entry['l_um']:g}"}
                 for name, entry in record["resistors"].items()}
    capacitors = {name: {**entry, "side_um": f"{entry['side_um']:g}"} for name, entry in record["capacitors"].items()}
    return TEMPLATES.get_template("loopfilter.spice.j2").render(
        spec=plan_record["spec"], ports=record["ports"], resistors=resistors, capacitors=capacitors)
