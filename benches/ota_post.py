#!/usr/bin/env python3
"""Operating-point checks and figures of the OTA's loopgain and swing benches, from the files of one run."""

import cmath
import math
import os
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CM_LIMIT_V = 0.05
# A layout dummy has gate, drain and source on one net, so it sits at vgs = vds = 0 and is never in saturation.
DUMMY_LIMIT_V = 0.001
SWING_DROP_DB = 6.0
KIT_FET = re.compile(r"(?i)sky130_fd_pr__(?:special_)?[np]fet\w*")

LOOPGAIN_FIGURES = ("dc_gain_db", "loop_gain_db", "ugf_mhz", "pm_deg", "vocm_err_mv")
# Printed in place of the measured figures when the operating point fails, so that the rows fail too.
FAILED = {"dc_gain_db": 0.0, "loop_gain_db": 0.0, "ugf_mhz": 0.0, "pm_deg": 0.0, "vout_pp_diff": 0.0}


class PostError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path}: no such file")
    return path.read_text(errors="replace")


def scalar(text, name, path):
    """The one value that ngspice printed as 'name = number'."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if not found:
        raise PostError(f"{path}: no value printed for {name}")
    if len(found) > 1:
        raise PostError(f"{path}: {name} printed {len(found)} times")
    if not re.fullmatch(NUMBER, found[0]):
        raise PostError(f"{path}: {name} = {found[0]!r} is not a number")
    return float(found[0])


def operating_point(text, path):
    return {name: scalar(text, name, path) for name in ("vocm", "vcm_ref", "vcmx_ref", "sum_p", "sum_n")}


# transistors

SHOWN = ("vgs", "vds", "vdsat")


def shown_transistors(text, path):
    """(name, vgs, vds, vdsat) of every device in the tables that 'show m : vgs vds vdsat' printed."""
    devices, names, rows = [], None, {}

    def close():
        if names is None:
            return
        for key in SHOWN:
            if len(rows.get(key, ())) != len(names):
                raise PostError(f"{path}: the show table of {' '.join(names)} has no {key} for every device")
        devices.extend(zip(names, *(rows[key] for key in SHOWN)))

    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "device":
            close()
            names, rows = words[1:], {}
        elif names is not None and words[0] in SHOWN:
            if words[0] in rows:
                raise PostError(f"{path}: the show table of {' '.join(names)} has two {words[0]} rows")
            if not all(re.fullmatch(NUMBER, word) for word in words[1:]):
                raise PostError(f"{path}: {words[0]} row of the show table is not all numbers: {line.strip()}")
            rows[words[0]] = [float(word) for word in words[1:]]
        elif names is not None and words[0] != "model":
            close()
            names = None
    close()
    return devices


def netlist_lines(path, seen=None):
    """The lines of a deck and of the project files it includes, continuations joined, without the kit's models."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    kit = os.environ.get("PDK_ROOT")
    lines = []
    for line in re.sub(r"\n\+", " ", read(path)).splitlines():
        include = re.match(r"""(?i)\s*\.include\s+['"]?([^'"\s]+)""", line)
        if not include:
            lines.append(line)
            continue
        name = Path(os.path.expandvars(include[1]))
        name = name if name.is_absolute() else path.parent / name
        if "libs.tech" in name.parts or kit and str(name).startswith(kit):
            continue
        lines += netlist_lines(name, seen)
    return lines


def netlist_transistors(deck):
    """How many kit MOSFETs the deck's circuit holds, each subcircuit instance counted out."""
    bodies, top, inside = {}, [], None
    for line in netlist_lines(deck):
        words = re.sub(r"\s*=\s*", "=", line).split()
        if not words or words[0][0] in "*$":
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            inside = words[1].lower()
            bodies[inside] = []
        elif keyword == ".ends":
            inside = None
        elif keyword == ".control":
            inside = ".control"
        elif keyword == ".endc":
            inside = None
        elif inside != ".control":
            (top if inside is None else bodies[inside]).append(words)

    def count(lines, stack):
        total = 0
        for words in lines:
            first = words[0][0].lower()
            if first == "m":
                total += 1
            elif first == "x":
                model = [word for word in words[1:] if "=" not in word and word.lower() != "params:"][-1]
                if KIT_FET.fullmatch(model):
                    total += 1
                elif model.lower() in bodies and model.lower() not in stack:
                    total += count(bodies[model.lower()], stack | {model.lower()})
        return total

    return count(top, frozenset())


# checks

def tied_off(vgs, vds):
    return abs(vgs) <= DUMMY_LIMIT_V and abs(vds) <= DUMMY_LIMIT_V


def dummy_lines(bench, devices):
    count = sum(tied_off(vgs, vds) for _, vgs, vds, _ in devices)
    if not count:
        return []
    noun = "dummy" if count == 1 else "dummies"
    return [f"{bench}: {count} tied-off {noun} (vgs and vds within {1e3 * DUMMY_LIMIT_V:g} mV of 0) left out of the saturation check"]


def operating_failures(op, devices, expected):
    """One line for each failed check of the operating point; empty when it holds."""
    failures = []
    error = abs(op["vocm"] - op["vcm_ref"])
    if error > CM_LIMIT_V:
        failures.append(f"output common mode {op['vocm']:.4f} V is {1e3 * error:.1f} mV from vcm {op['vcm_ref']:.4f} V")
    node, voltage = max((("xp", op["sum_p"]), ("xn", op["sum_n"])), key=lambda pair: abs(pair[1] - op["vcmx_ref"]))
    if abs(voltage - op["vcmx_ref"]) > CM_LIMIT_V:
        failures.append(f"summing node {node} at {voltage:.4f} V is {1e3 * abs(voltage - op['vcmx_ref']):.1f} mV from vcmx {op['vcmx_ref']:.4f} V")
    if not devices:
        failures.append("the show table lists no MOSFET")
    elif len(devices) != expected:
        failures.append(f"the show table lists {len(devices)} MOSFETs and the netlist holds {expected}")
    active = [(name, vds, vdsat) for name, vgs, vds, vdsat in devices if not tied_off(vgs, vds)]
    if devices and not active:
        failures.append(f"every one of the {len(devices)} MOSFETs in the show table is a tied-off dummy")
    out = sorted((abs(vds) - abs(vdsat), name, vds, vdsat) for name, vds, vdsat in active if abs(vds) <= abs(vdsat))
    if out:
        _, name, vds, vdsat = out[0]
        failures.append(f"{len(out)} MOSFETs with |vds| at or under |vdsat|, worst {name} with vds {vds:.4f} V and vdsat {vdsat:.4f} V")
    return failures


def check_operating_point(folder, bench):
    """The operating point, its failures and the lines that count the dummies left out."""
    log, deck = folder / "run.log", folder / "run.sp"
    text = read(log)
    op = operating_point(text, log)
    devices = shown_transistors(text, log)
    return op, operating_failures(op, devices, netlist_transistors(deck)), dummy_lines(bench, devices)


# loop gain

def ac_table(path, names):
    """Rows of (frequency, complex, ...) from a wrdata file of complex vectors."""
    lines = read(path).splitlines()
    header = lines[0].split() if lines else []
    if header != ["frequency", *(name for name in names for _ in range(2))]:
        raise PostError(f"{path}: header is not frequency and {', '.join(names)}: {' '.join(header)!r}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != 1 + 2 * len(names) or not all(re.fullmatch(NUMBER, word) for word in words):
            raise PostError(f"{path}: line {number} is not {1 + 2 * len(names)} numbers: {line.strip()!r}")
        values = [float(word) for word in words]
        rows.append((values[0], *(complex(values[1 + 2 * k], values[2 + 2 * k]) for k in range(len(names)))))
    if not rows:
        raise PostError(f"{path}: no data for {', '.join(names)}")
    return rows


def tian(voltage_rows, current_rows, where="the Tian runs"):
    """Loop gain from the voltage run (a, b) and the current run (c, d) of a Tian probe."""
    if len(voltage_rows) != len(current_rows):
        raise PostError(f"{where}: {len(voltage_rows)} and {len(current_rows)} frequencies")
    loop = []
    for (frequency, a, b), (other, c, d) in zip(voltage_rows, current_rows):
        if not math.isclose(frequency, other, rel_tol=1e-6):
            raise PostError(f"{where}: different frequencies {frequency:g} and {other:g} Hz")
        ratio = 2 * (b * c - a * d) + a + d
        loop.append((frequency, ratio / (1 - ratio)))
    return loop


def crossover(loop):
    """Unity-gain frequency and phase margin, interpolated in log frequency; None where |T| does not cross 1."""
    phase, previous = [], None
    for _, value in loop:
        angle = math.degrees(cmath.phase(value))
        if previous is not None:
            angle -= 360 * round((angle - previous) / 360)
        phase.append(angle)
        previous = angle
    if abs(loop[0][1]) < 1:
        return None
    for k in range(1, len(loop)):
        if abs(loop[k][1]) < 1:
            (f0, t0), (f1, t1) = loop[k - 1], loop[k]
            share = math.log10(abs(t0)) / (math.log10(abs(t0)) - math.log10(abs(t1)))
            frequency = 10 ** (math.log10(f0) + share * (math.log10(f1) - math.log10(f0)))
            return frequency, 180 + phase[k - 1] + share * (phase[k] - phase[k - 1])
    return None


def loop_figures(folder):
    voltage, current = folder / "tian_v.data", folder / "tian_i.data"
    loop = tian(ac_table(voltage, ("tian_a", "tian_b")), ac_table(current, ("tian_c", "tian_d")), f"{voltage} and {current}")
    gain_rows = ac_table(folder / "gain.data", ("vod", "vid"))
    frequency, vod, vid = gain_rows[0]
    if not math.isclose(frequency, loop[0][0], rel_tol=1e-6):
        raise PostError(f"{folder / 'gain.data'}: gain at {frequency:g} Hz, loop gain from {loop[0][0]:g} Hz")
    if vid == 0 or vod == 0 or loop[0][1] == 0:
        raise PostError(f"{folder}: a zero vod, vid or loop gain at {frequency:g} Hz")
    figures = {"dc_gain_db": 20 * math.log10(abs(vod / vid)), "loop_gain_db": 20 * math.log10(abs(loop[0][1]))}
    crossing = crossover(loop)
    figures["ugf_mhz"], figures["pm_deg"] = (crossing[0] / 1e6, crossing[1]) if crossing else (None, None)
    return figures


def loopgain(folder):
    op, failures, lines = check_operating_point(folder, "loopgain")
    figures = loop_figures(folder)
    if figures["ugf_mhz"] is None:
        lines.append("loopgain: |T| does not cross 1 inside the sweep, so ugf_mhz and pm_deg are printed as 0")
        figures["ugf_mhz"] = figures["pm_deg"] = 0.0
    if failures:
        lines += [f"loopgain: operating point check FAILED: {failure}" for failure in failures]
        lines.append("loopgain: gains, ugf and phase margin are printed as 0")
        figures |= {name: FAILED[name] for name in ("dc_gain_db", "loop_gain_db", "ugf_mhz", "pm_deg")}
    figures["vocm_err_mv"] = 1e3 * abs(op["vocm"] - op["vcm_ref"])
    return lines + [f"{name} = {figures[name]:.6g}" for name in LOOPGAIN_FIGURES]


# swing

# ngspice prints one of these for every gmin or source stepping it starts, and the ramp may need one, for its first point
STEPPING = re.compile(r"(?m)^.*\bStarting (?:\w+ )?(?:gmin|source) stepping\b")
STEPPING_LIMIT = 1
RAMP_HEADER = ["time", "vod", "vid", "setpoint"]


def stepping_notices(text):
    return len(STEPPING.findall(text))


def numeric_rows(lines, header, path):
    """The rows of a wrdata table under its header line, each as many numbers as the header has names."""
    found = lines[0].split() if lines else []
    if found != list(header):
        raise PostError(f"{path}: header is not {' '.join(header)}: {' '.join(found)!r}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(header) or not all(re.fullmatch(NUMBER, word) for word in words):
            raise PostError(f"{path}: line {number} is not {len(header)} numbers: {line.strip()!r}")
        rows.append(tuple(float(word) for word in words))
    return rows


def ramp_rows(path, log_text, log):
    """(time, vod, vid, setpoint) of every row that the deck wrote, checked against the count it printed."""
    count = re.findall(r"(?m)^swing_rows\s+(\S+)\s*$", log_text)
    if len(count) != 1 or not re.fullmatch(NUMBER, count[0]):
        raise PostError(f"{log}: no swing_rows line with the number of rows")
    rows = numeric_rows(read(path).splitlines(), RAMP_HEADER, path)
    if len(rows) != int(float(count[0])):
        raise PostError(f"{path}: {len(rows)} rows where the deck wrote {count[0]}")
    if len(rows) < 3:
        raise PostError(f"{path}: {len(rows)} rows, too few for a ramp")
    return rows


def rising_leg(rows, path="the ramp"):
    """The rows from the least setpoint to the greatest, which must rise at every row."""
    least = min(range(len(rows)), key=lambda k: rows[k][3])
    greatest = max(range(len(rows)), key=lambda k: rows[k][3])
    if greatest - least < 2:
        raise PostError(f"{path}: the setpoint does not rise from its least value (row {least + 2}) "
                        f"to its greatest (row {greatest + 2}) over more than one step")
    leg = rows[least:greatest + 1]
    for number, (earlier, later) in enumerate(zip(leg, leg[1:]), least + 3):
        if later[3] <= earlier[3]:
            raise PostError(f"{path}: the setpoint does not rise at line {number} "
                            f"({earlier[3]:g} V, then {later[3]:g} V), so the rising leg is not monotonic")
    return leg


def incremental_gains(leg, path="the ramp"):
    """(vod, gain) at the middle of every step of the leg, the gain being the step's dvod / dvid."""
    points = []
    for (_, vod0, vid0, _), (_, vod1, vid1, _) in zip(leg, leg[1:]):
        if vid1 == vid0:
            raise PostError(f"{path}: vid does not move between vod {vod0:.6g} V and {vod1:.6g} V")
        points.append(((vod0 + vod1) / 2, (vod1 - vod0) / (vid1 - vid0)))
    return points


def swing_edges(points, path="the ramp"):
    """Reference gain in dB at zero output, and the differential outputs where the gain leaves the 6 dB band
    around it, each with whether it is the end of the data."""
    if not points:
        raise PostError(f"{path}: no gain points")
    if not any(vod < 0 for vod, _ in points) or not any(vod > 0 for vod, _ in points):
        raise PostError(f"{path}: the gain points do not cross zero output (vod from {points[0][0]:g} V to {points[-1][0]:g} V)")
    above = next(k for k, (vod, _) in enumerate(points) if vod > 0)
    (vod0, gain0), (vod1, gain1) = points[above - 1], points[above]
    if gain0 <= 0 or (gain1 <= 0 and vod0 != 0):
        raise PostError(f"{path}: no positive gain at zero output (vod {vod0:.6g} V and {vod1:.6g} V)")
    if vod0 == 0:
        zero = above - 1
    else:
        level = math.log10(gain0) + (0 - vod0) / (vod1 - vod0) * (math.log10(gain1) - math.log10(gain0))
        points = [*points[:above], (0.0, 10 ** level), *points[above:]]
        zero = above
    reference = 20 * math.log10(points[zero][1])

    edges = []
    for step in (-1, 1):
        k, edge = zero, None
        while 0 <= k + step < len(points):
            vod0, gain0 = points[k]
            vod1, gain1 = points[k + step]
            if gain1 <= 0:
                raise PostError(f"{path}: the gain at vod {vod1:.6g} V is {gain1:.6g}, inside the {SWING_DROP_DB:g} dB band")
            level1 = 20 * math.log10(gain1) - reference
            if abs(level1) > SWING_DROP_DB:
                level0 = 20 * math.log10(gain0) - reference
                bound = math.copysign(SWING_DROP_DB, level1)
                edge = (vod0 + (bound - level0) / (level1 - level0) * (vod1 - vod0), False)
                break
            k += step
        edges.append(edge or (points[k][0], True))
    return reference, edges


def swing(folder):
    log = folder / "run.log"
    text = read(log)
    notices = stepping_notices(text)
    noun = "notice" if notices == 1 else "notices"
    if notices > STEPPING_LIMIT:
        raise PostError(f"{log}: {notices} gmin- or source-stepping {noun}, more than {STEPPING_LIMIT}, "
                        "so some point of the ramp was solved from scratch")
    _, failures, lines = check_operating_point(folder, "swing")
    lines.append(f"swing: {notices} gmin- or source-stepping {noun} in run.log")

    data = folder / "swing.data"
    rows = ramp_rows(data, text, log)
    if abs(rows[-1][3]) > 1e-9:
        raise PostError(f"{data}: the last row is at setpoint {rows[-1][3]:g} V, so the operating point "
                        "printed there is not the one at zero output")
    reference, ((low, low_edge), (high, high_edge)) = swing_edges(incremental_gains(rising_leg(rows, data), data), data)
    lines.append(f"swing: gain at zero output {reference:.3f} dB, band from {low:.4f} V to {high:.4f} V")
    for vod, at_edge, side in ((low, low_edge, "negative"), (high, high_edge, "positive")):
        if at_edge:
            lines.append(f"swing: the gain stays within {SWING_DROP_DB:g} dB up to the ramp's {side} end, so that end ({vod:.4f} V) bounds the swing")
    swing_pp = high - low
    if failures:
        lines += [f"swing: operating point check FAILED: {failure}" for failure in failures]
        lines.append("swing: vout_pp_diff is printed as 0")
        swing_pp = FAILED["vout_pp_diff"]
    return lines + [f"vout_pp_diff = {swing_pp:.6g}"]


BENCHES = {"loopgain": loopgain, "swing": swing}


def folder_main(argv, measure, label):
    """Command line of a post script whose only argument is the run folder."""
    if len(argv) > 2:
        print(f"usage: {argv[0]} [RUN_FOLDER]  (default $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{argv[0]}: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        lines = measure(folder)
    except PostError as failure:
        print(f"{label} post: {failure}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: {argv[0]} {{{'|'.join(BENCHES)}}} [RUN_FOLDER]  (default $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{argv[0]}: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        lines = BENCHES[argv[1]](Path(folder))
    except PostError as failure:
        print(f"{argv[1]} post: {failure}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
