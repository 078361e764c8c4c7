"""The frozen design record that the netlist writer and the layout compiler read."""

import dataclasses
import json
from pathlib import Path

from polnyq import devices, spec as specs
from polnyq.layout import ota as ota_layout, rules
from polnyq.sizing import ota, switches

SIDES = ("p", "n")
RING = "ring"

# rough unit pitch beyond the capm, used only to pick the array's aspect ratio
PITCH_EXTRA_X_UM = 2.0
PITCH_EXTRA_Y_UM = 7.0


def on_grid(where, record, keys=("w_um", "l_um")):
    """The record as given, once each size in keys is found on the kit's grid."""
    for key in keys:
        if key not in record:
            raise ValueError(f"{where}: no {key}")
        if rules.grid_nm(record[key]) is None:
            raise ValueError(f"{where}: {key} = {record[key]!r} is not on the kit's {rules.GRID} nm grid")
    return record


def side_grid(units, width_um, length_um):
    """Rows and columns of one side's units, rows even so that the ABBA row order is point symmetric."""
    total = sum(units.values())
    best = None
    for rows in range(2, total + 1, 2):
        if total % rows:
            continue
        cols = total // rows
        height = (2 * rows + 2) * (length_um + PITCH_EXTRA_Y_UM)
        width = (cols + 2) * (width_um + PITCH_EXTRA_X_UM)
        score = abs(height - width)
        if best is None or score < best[0]:
            best = (score, rows, cols)
    return best[1], best[2]


def spread_columns(count, cols, row):
    """Evenly spaced starting columns for one row's C1 units in the left half, staggered by row."""
    half = cols // 2
    step = half / count
    return sorted({int(row * step / 2 + k * step) % half for k in range(count)})


def cross_moment(choice, rows, cols, side_rows):
    """Sum of x*y over one capacitor's units; zero means its quadratic gradient error matches its twin's."""
    total = 0.0
    for row, columns in zip(side_rows, choice):
        y = row - (rows - 1) / 2
        for column in columns:
            total += (column - (cols - 1) / 2) * y
    return 2 * total


def adjacency(choice, cols):
    hits = 0
    for columns in choice:
        taken = sorted(set(columns) | {cols - 1 - c for c in columns})
        hits += sum(1 for a, b in zip(taken, taken[1:]) if b - a == 1)
    for upper, lower in zip(choice, choice[1:]):
        hits += len(set(upper) & set(lower))
    return hits


def place_side(units, rows_side, cols, primary_rows, grid_rows):
    """C1 positions of one side in its primary rows; C2 takes the mirrored column of each.

    The other half of the side's rows is the point image of the primary half, so each capacitor's
    centroid sits on the array centre, and every column holds as many C1 as C2 units. In a row the
    C1 units share one half and C2 the other.
    """
    per_row = [units["c1"] // rows_side] * (rows_side // 2)
    for k in range(units["c1"] // 2 - sum(per_row)):
        per_row[k] += 1

    # all C1 units of a row on one half, so C1 and C2 of the row get mirror-image tracks
    def legal(columns):
        halves = {2 * c + 1 < cols for c in columns}
        return (len(set(columns)) == len(columns) and len(halves) == 1
                and all(2 * c + 1 != cols for c in columns))

    choice = []
    for index, count in enumerate(per_row):
        columns = spread_columns(count, cols, index)
        if len(columns) != count:
            raise ValueError(f"{count} C1 units do not fit in half of a {cols}-column row")
        choice.append(columns)

    def cost(option):
        return (adjacency(option, cols), abs(cross_moment(option, grid_rows, cols, primary_rows)))

    # deterministic first-improvement search over single moves
    best = cost(choice)
    improved = True
    while improved:
        improved = False
        for index in range(len(choice)):
            trials = []
            for slot in range(len(choice[index])):
                for column in range(cols):
                    trial = [list(c) for c in choice]
                    trial[index][slot] = column
                    trials.append(trial)
            flipped = [list(c) for c in choice]
            flipped[index] = [cols - 1 - c for c in choice[index]]
            trials.append(flipped)
            for trial in trials:
                if not legal(trial[index]):
                    continue
                trial[index].sort()
                value = cost(trial)
                if value < best:
                    best, choice, improved = value, trial, True
    return choice


def build_caparray(spec):
    units = dict(spec.units)
    rows_side, cols = side_grid(units, spec.unit_w_um, spec.unit_l_um)
    active_rows = 2 * rows_side
    rows, columns = active_rows + 2, cols + 2

    # ABBA order of the sides over the active rows
    side_of = ["p" if ((row + 1) // 2) % 2 == 0 else "n" for row in range(active_rows)]
    grid = [[RING] * columns for _ in range(rows)]
    for side in SIDES:
        own = [row for row in range(active_rows) if side_of[row] == side]
        primary = own[: len(own) // 2]
        choice = place_side(units, rows_side, cols, [r + 1 for r in primary], rows)
        for row, c1_columns in zip(primary, choice):
            mirror_row = active_rows - 1 - row
            for col in range(cols):
                grid[row + 1][col + 1] = f"cfb{side}"
                grid[mirror_row + 1][cols - col] = f"cfb{side}"
            for col in c1_columns:
                grid[row + 1][col + 1] = f"c1{side}"
                grid[row + 1][cols - col] = f"c2{side}"
                grid[mirror_row + 1][cols - col] = f"c1{side}"
                grid[mirror_row + 1][col + 1] = f"c2{side}"

    # in-place dummies by capacitor and index in row-major order
    order = {}
    for row in range(rows):
        for col in range(columns):
            order.setdefault(grid[row][col], []).append([row, col])
    in_place = []
    for name, index in spec.in_place_dummies:
        if not 0 <= index < len(order[name]):
            raise specs.SpecError(f"{spec.path}: capacitors.in_place_dummies names {name} unit {index}, "
                                  f"but {name} has {len(order[name])} units")
        in_place.append(order[name][index])

    capacitors = {}
    for side in SIDES:
        for kind in specs.CAPACITORS:
            name = f"{kind}{side}"
            placed = order[name]
            capacitors[name] = {
                "units": len(placed),
                "active": sum(1 for position in placed if position not in in_place),
                "top": f"{name}_top",
                "bottom": f"{name}_bot",
            }
    unit_ff = rules.mim_capacitance(spec.unit_w_um, spec.unit_l_um) * 1e15
    return {
        "cell": "caparray",
        "unit": on_grid("caparray unit", {"w_um": spec.unit_w_um, "l_um": spec.unit_l_um, "c_ff": round(unit_ff, 3),
                                          "equation": "C = 2 fF/um2 (W + 0.15 um)(L + 0.15 um)"}),
        "rows": rows,
        "cols": columns,
        "side_of_row": [RING] + side_of + [RING],
        "grid": grid,
        "in_place_dummies": in_place,
        "capacitors": capacitors,
        "supply": "vss",
        "ports": [capacitors[n][end] for n in capacitors for end in ("top", "bottom")] + ["vss"],
    }


OTA_PORTS = ("inp", "inn", "outp", "outn", "cmc", "cmref", "ibias", "vdd", "vss")
KIT_MODELS = {"nfet_g5v0d10v5": "sky130_fd_pr__nfet_g5v0d10v5", "pfet_g5v0d10v5": "sky130_fd_pr__pfet_g5v0d10v5"}


def build_ota(spec):
    """Devices of the OTA from its sizing, with the bench's network and the figures that the sizing predicts."""
    sizing = ota.size(spec)
    t = sizing.topology
    nominal = sizing.figure(ota.NOMINAL)
    unit = rules.mim_capacitance(spec.unit_w_um, spec.unit_l_um)
    predicted = {}
    for item in sizing.figures:
        op = item.op
        predicted[item.corner] = {
            "crossing": item.crossing, "gm1_s": item.gm1, "dc_gain_db": item.gain_db, "swing_v": item.swing,
            "fold_pole_hz": item.fold_pole, "closed_loop_hz": item.closed_loop,
            "settle_s": list(item.settle), "linear_s": item.linear, "supply_a": item.supply,
            "gamma_nf": item.gamma_nf, "flicker_v": item.flicker ** 0.5, "c_fold_f": item.c_fold,
            "cgg_pair_f": item.cgg_pair, "phase_margin_deg": item.phase_margin,
            "nodes_v": dict(op.nodes),
            "drain_a": {role: point["current"] for role, point in op.points.items()},
            "gm_s": {role: point["gm_id_1_v"] * point["current"] for role, point in op.points.items()},
        }
    parts = [on_grid(f"ota device {device.name}",
                     {"name": device.name, "role": device.role, "kind": device.kind,
                      "model": KIT_MODELS[device.kind], "fingers": device.fingers,
                      "w_um": device.width_um, "l_um": device.length_um,
                      "drain": device.drain, "gate": device.gate, "source": device.source, "bulk": device.bulk})
             for device in sizing.devices]
    return {
        "cell": "ota",
        "generator": "polnyq.sizing.ota",
        "ports": list(OTA_PORTS),
        "finger_w_um": on_grid("ota", {"finger_w_um": ota.FINGER_UM}, ("finger_w_um",))["finger_w_um"],
        "junction": devices.junction_geometry(),
        "devices": parts,
        "arrays": ota_layout.arrange(parts),
        "topology": dataclasses.asdict(t),
        "currents_a": {"unit": t.unit, "tail": t.i_tail, "fold": t.i_fold, "top": t.i_top},
        "vcmx_v": t.vcmx,
        "units": dict(sizing.units),
        "gamma_nf": sizing.gamma_nf,
        "flicker_v": sizing.flicker,
        "bench": {
            "vcm_v": spec.vcm, "vcmx_v": t.vcmx, "cl_f": spec.cl, "ccm_f": spec.ccm,
            "cp_extra_f": round((spec.cp - nominal.cgg_pair) * 1e15) * 1e-15,
            "r_switch_ohm": round(min(ota.R_SWITCH_MAX, ota.DUMP_TAU_S / (spec.units["c1"] * unit))),
        },
        "predicted": predicted,
        "half_width": [dict(row, settle=list(row["settle"])) for row in sizing.half_width],
    }


INTEGRATOR_PORTS = ("inp", "inn", "refp", "refn", "outp", "outn", "vcm", "vcmx", "ibias",
                    "phi1", "phi1b", "phi2", "phi2b", "phi1e", "phi1eb", "phi2e", "phi2eb", "vdd", "vss")
# summing nodes, labelled in the top cell for the benches
INNER = ("xp", "xn")
CMFB_PORTS = ("outp", "outn", "cmc", "vcm", "cmref", "phi1", "phi1b", "phi2", "phi2b", "vdd", "vss")
SWITCH_PORTS = ("a", "b", "on", "onb", "vdd", "vss")
CMFB_UNITS = 1
CLOCKS = {"phi1": "phi1b", "phi2": "phi2b", "phi1e": "phi1eb", "phi2e": "phi2eb"}
OTHER = {"1": "2", "2": "1"}


def switch_cell(name, gate):
    """One transmission gate: the nfet's fingers on `on`, the pfet's on `onb`, drains on a, sources on b."""
    devices_ = []
    for kind, count, gate_net, bulk in (("nfet_g5v0d10v5", gate.nfet, "on", "vss"),
                                        ("pfet_g5v0d10v5", gate.pfet, "onb", "vdd")):
        devices_.append(on_grid(f"switch_{name} {kind}", {
            "name": "mn" if kind.startswith("n") else "mp", "role": f"{name} switch", "kind": kind,
            "model": KIT_MODELS[kind], "fingers": count, "w_um": switches.FINGER_UM, "l_um": switches.LENGTH_UM,
            "drain": "a", "gate": gate_net, "source": "b", "bulk": bulk}))
    return {"cell": f"switch_{name}", "ports": list(SWITCH_PORTS), "sizing": gate.record(), "devices": devices_}


def clocked(name, cell, a, b, phase):
    return {"name": name, "cell": cell, "a": a, "b": b, "on": phase, "onb": CLOCKS[phase]}


def integrator_switches():
    """Each sampling capacitor: input and vcmx while it samples, reference and summing node while it dumps.

    The top plate's switches run on the early phases, so they open before the bottom plate's.
    """
    found = []
    for side in SIDES:
        for cap in ("1", "2"):
            own, other = f"phi{cap}", f"phi{OTHER[cap]}"
            top, bottom = f"c{cap}{side}_top", f"c{cap}{side}_bot"
            found += [clocked(f"s{cap}{side}_in", "switch_sample", bottom, f"in{side}", own),
                      clocked(f"s{cap}{side}_cm", "switch_sample", top, "vcmx", own + "e"),
                      clocked(f"s{cap}{side}_ref", "switch_dump", bottom, f"ref{side}", other),
                      clocked(f"s{cap}{side}_x", "switch_dump", top, f"x{side}", other + "e")]
    return found


def build_cmfb(spec):
    """Two capacitors a side: one between the output and cmc, the other charged to vcm - cmref, swapped each phase."""
    unit_ff = round(rules.mim_capacitance(spec.unit_w_um, spec.unit_l_um) * 1e15, 3)
    capacitors, found = {}, []
    for side in SIDES:
        for cap, serving in (("a", "phi1"), ("b", "phi2")):
            name = f"c{cap}{side}"
            refresh = "phi2" if serving == "phi1" else "phi1"
            capacitors[name] = {"units": CMFB_UNITS, "top": f"{name}_top", "bottom": f"{name}_bot"}
            found += [clocked(f"s{cap}{side}_out", "switch_cmfb", f"{name}_bot", f"out{side}", serving),
                      clocked(f"s{cap}{side}_cmc", "switch_cmfb", f"{name}_top", "cmc", serving),
                      clocked(f"s{cap}{side}_vcm", "switch_cmfb", f"{name}_bot", "vcm", refresh),
                      clocked(f"s{cap}{side}_ref", "switch_cmfb", f"{name}_top", "cmref", refresh)]
    built = CMFB_UNITS * unit_ff * 1e-15
    if built > spec.ccm * (1 + 1e-9):
        raise specs.SpecError(f"{spec.path}: the CMFB's {CMFB_UNITS} units a capacitor make {built * 1e15:.1f} fF, "
                              f"over ota.ccm = {spec.ccm * 1e15:.1f} fF that the sizing loads the outputs with")
    return {
        "cell": "cmfb",
        "ports": list(CMFB_PORTS),
        "unit": {"w_um": spec.unit_w_um, "l_um": spec.unit_l_um, "c_ff": unit_ff},
        "capacitors": capacitors,
        "c_f": built,
        "switches": found,
    }


def build_integrator(spec, ota_record, caparray_record, cmfb_record):
    unit = rules.mim_capacitance(spec.unit_w_um, spec.unit_l_um)
    cs = caparray_record["capacitors"]["c1p"]["active"] * unit
    sizing = switches.size(spec, ota_record["vcmx_v"], cs, cmfb_record["c_f"])
    cells = {f"switch_{name}": switch_cell(name, gate) for name, gate in sizing.gates.items()}
    nets = {}
    for side in SIDES:
        for kind in specs.CAPACITORS:
            entry = caparray_record["capacitors"][f"{kind}{side}"]
            nets[entry["top"]] = f"x{side}" if kind == "cfb" else entry["top"]
            nets[entry["bottom"]] = f"out{side}" if kind == "cfb" else entry["bottom"]
    nets["vss"] = "vss"
    return {
        "cell": "integrator",
        "ports": list(INTEGRATOR_PORTS),
        "inner": list(INNER),
        "switch_cells": cells,
        "switches": integrator_switches(),
        "caparray_nets": [nets[port] for port in caparray_record["ports"]],
        # the OTA's inn is xp, so CFB from xp to outp closes the loop
        "ota_nets": {"inp": "xn", "inn": "xp", "outp": "outp", "outn": "outn", "cmc": "cmc", "cmref": "cmref",
                     "ibias": "ibias", "vdd": "vdd", "vss": "vss"},
        "cmfb_nets": {port: port for port in CMFB_PORTS},
        "window_v": [sizing.sweeps[0].volts[0], sizing.sweeps[0].volts[-1]],
    }


def build(spec_path):
    spec = specs.load(spec_path)
    caparray = build_caparray(spec)
    ota_record = build_ota(spec)
    cmfb = build_cmfb(spec)
    return {
        "generator": "polnyq.plan",
        "spec": str(spec_path),
        "design": {
            "fs_hz": spec.fs, "master_clock_hz": spec.master_clock, "osr": spec.osr,
            "band_hz": [spec.band_low, spec.band_edge], "vref_v": spec.vref,
            "full_scale": spec.full_scale, "a1_built": spec.a1_built,
            "coefficients": list(spec.coefficients), "vdd_v": [spec.vdd_min, spec.vdd_max],
            "temp_c": [spec.temp_min, spec.temp_max], "vcm_v": spec.vcm,
            "cm_tolerance_v": spec.cm_tolerance,
        },
        "caparray": caparray,
        "ota": ota_record,
        "cmfb": cmfb,
        "integrator": build_integrator(spec, ota_record, caparray, cmfb),
    }


def save(record, out_path):
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(json.dumps(record, indent=1) + "\n")
    return record


def write(spec_path, out_path):
    return save(build(spec_path), out_path)


def read(path):
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path}: no plan record; run 'make plan' first")
    return json.loads(path.read_text())
