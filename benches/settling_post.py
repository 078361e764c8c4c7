#!/usr/bin/env python3
"""Settling times, output common mode and supply current of the integrator's settling bench, from one run."""

import math
import sys
from pathlib import Path

# the OTA benches' post script, for its readers of ngspice's output
sys.path.insert(0, str(Path(__file__).resolve().parent))
from ota_post import PostError, folder_main, numeric_rows, read, scalar  # noqa: E402

COLUMNS = ("time", "vod", "vocm", "xcm", "idd")

# the deck's schedule: phase j runs from j * PHASE_S, its clock edge's 50% point EDGE_S later
PHASE_S = 100e-9
EDGE_S = 0.5e-9
# the last sample before the early phase opens the summing-node switch
HOLD_S = 93e-9
STEPS = {"t_settle_ns": (3, 4), "t_settle_full_ns": (5, 6)}
STEP_SIZES_V = {"t_settle_ns": 1.0, "t_settle_full_ns": 1.7}
WARM_UP_PHASES = 3
MEASURED_PHASES = range(2, 7)
SUPPLY_PERIODS = ((300e-9, 500e-9), (500e-9, 700e-9))

TOLERANCE = 5e-4
CM_LIMIT_V = 0.05
STEP_LIMIT = 0.05
# what the output may still move over the last 20 ns of a phase, as a share of the settling band
DRIFT_S = 20e-9
DRIFT_SHARE = 0.5
# printed in place of a time when the operating point fails, so that the rows fail too
FAILED_NS = 1000.0


def rows(text, path, columns=COLUMNS):
    found = []
    table = numeric_rows([line for line in text.splitlines() if line.strip()], columns, path)
    for number, values in enumerate(table, 2):
        if not all(math.isfinite(value) for value in values):
            raise PostError(f"{path}, line {number}: not finite")
        if found and values[0] <= found[-1][0]:
            raise PostError(f"{path}, line {number}: time {values[0]:g} s does not advance")
        found.append(values)
    if len(found) < 2:
        raise PostError(f"{path}: fewer than two points")
    return found


def at(data, column, time, path):
    """Linear interpolation of a column at a time inside the record."""
    if not data[0][0] <= time <= data[-1][0]:
        raise PostError(f"{path}: {time * 1e9:g} ns lies outside the record, which ends at {data[-1][0] * 1e9:g} ns")
    low, high = 0, len(data) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if data[middle][0] <= time:
            low = middle
        else:
            high = middle
    (t0, *a), (t1, *b) = data[low], data[high]
    share = 0.0 if t1 == t0 else (time - t0) / (t1 - t0)
    return a[column - 1] + share * (b[column - 1] - a[column - 1])


def settle(data, phase, path):
    """Settling time after the edge of one phase, the start, the final value and the last 20 ns' drift."""
    start_time = phase * PHASE_S
    edge = start_time + EDGE_S
    end = start_time + HOLD_S
    start = at(data, 1, start_time, path)
    final = at(data, 1, end, path)
    band = TOLERANCE * abs(final - start)
    if band == 0:
        raise PostError(f"{path}: the output does not move in phase {phase}")
    drift = abs(final - at(data, 1, end - DRIFT_S, path))
    last = edge
    points = [row for row in data if edge <= row[0] <= end]
    for (t0, v0, *_), (t1, v1, *_) in zip(points, points[1:]):
        if abs(v1 - final) > band:
            last = t1
        elif abs(v0 - final) > band:
            # crossing into the band between the two points
            share = (abs(v0 - final) - band) / (abs(v0 - final) - abs(v1 - final))
            last = t0 + share * (t1 - t0)
    return last - edge, start, final, drift / band


def mean_current(data, low, high, path):
    if not (data[0][0] <= low and high <= data[-1][0]):
        raise PostError(f"{path}: the supply window {low * 1e9:g} to {high * 1e9:g} ns is outside the record")
    inside = [(low, at(data, 4, low, path))] + [(row[0], row[4]) for row in data if low < row[0] < high]
    inside.append((high, at(data, 4, high, path)))
    charge = sum((t1 - t0) * (i0 + i1) / 2 for (t0, i0), (t1, i1) in zip(inside, inside[1:]))
    return charge / (high - low)


def measure(folder):
    folder = Path(folder)
    log = folder / "run.log"
    text = read(log)
    vcm = scalar(text, "vcm_v", log)
    target = scalar(text, "x_target_v", log)
    data_path = folder / "settling.data"
    data = rows(read(data_path), data_path)
    lines = []

    # operating point at the end of the warm-up
    check_time = (WARM_UP_PHASES - 1) * PHASE_S + HOLD_S
    failures = []
    vocm = at(data, 2, check_time, data_path)
    xcm = at(data, 3, check_time, data_path)
    if abs(vocm - vcm) > CM_LIMIT_V:
        failures.append(f"output common mode {vocm:.4f} V, {abs(vocm - vcm) * 1e3:.1f} mV from vcm")
    if abs(xcm - target) > CM_LIMIT_V:
        failures.append(f"summing nodes at {xcm:.4f} V, {abs(xcm - target) * 1e3:.1f} mV from {target:g} V")
    lines.append(f"settling: after {WARM_UP_PHASES} phases the output common mode is {vocm:.4f} V and the "
                 f"summing nodes {xcm:.4f} V (target {target:g} V)")

    figures = {}
    for name, phases in STEPS.items():
        times = []
        for phase in phases:
            time, start, final, drift = settle(data, phase, data_path)
            step = final - start
            lines.append(f"settling: phase {phase}, step {step * 1e3:+.2f} mV from {start * 1e3:+.2f} mV, "
                         f"settled in {time * 1e9:.2f} ns, last 20 ns drift {drift:.2f} of the band")
            if drift > DRIFT_SHARE:
                failures.append(f"phase {phase}: the output still moves {drift:.2f} of the band in the last "
                                f"{DRIFT_S * 1e9:g} ns, so its end is no final value")
            sign = 1 if phase % 2 else -1
            # the step of (u - y) moves the output by a1 (u - y); its sign alternates with the phase
            if step * sign <= 0:
                failures.append(f"phase {phase}: the output stepped {step * 1e3:+.2f} mV, the wrong way")
            times.append(time)
            figures.setdefault(f"{name}_steps_v", []).append(abs(step))
        figures[name] = max(times)

    ends = [at(data, 2, phase * PHASE_S + HOLD_S, data_path) for phase in MEASURED_PHASES]
    vocm_error = max(abs(value - vcm) for value in ends)
    supply = max(mean_current(data, low, high, data_path) for low, high in SUPPLY_PERIODS)

    small, large = (sum(figures[f"{name}_steps_v"]) / 2 for name in STEPS)
    ratio = large / small
    expected_ratio = STEP_SIZES_V["t_settle_full_ns"] / STEP_SIZES_V["t_settle_ns"]
    lines.append(f"settling: output steps {small * 1e3:.2f} and {large * 1e3:.2f} mV, ratio {ratio:.4f}")
    if abs(ratio / expected_ratio - 1) > STEP_LIMIT:
        failures.append(f"the steps' ratio {ratio:.4f} is not {expected_ratio:.4f}, so the bench did not apply "
                        "1 V and 1.7 V")

    if failures:
        lines += [f"settling: check FAILED: {failure}" for failure in failures]
        lines.append(f"settling: the settling times are printed as {FAILED_NS:g} ns")
        figures["t_settle_ns"] = figures["t_settle_full_ns"] = FAILED_NS
    lines += [f"t_settle_ns = {figures['t_settle_ns'] * (1 if failures else 1e9):.6g}",
              f"t_settle_full_ns = {figures['t_settle_full_ns'] * (1 if failures else 1e9):.6g}",
              f"vocm_err_mv = {vocm_error * 1e3:.6g}",
              f"idd_ma = {supply * 1e3:.6g}"]
    return lines


def main(argv):
    return folder_main(argv, measure, "settling")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
