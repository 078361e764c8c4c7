#!/usr/bin/env python3
"""Path gain mismatch of the integrator's delta bench, and the behavioural SQNR that it gives."""

import sys
from pathlib import Path

# the other benches' post scripts, for their readers of ngspice's output, and the project's loop model
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(1, str(Path(__file__).resolve().parents[1]))
from ota_post import PostError, folder_main, read, scalar  # noqa: E402
from settling_post import at, rows  # noqa: E402

COLUMNS = ("time", "vod", "vocm", "xcm")
SPEC = Path("specs/integrator.toml")

# the deck's schedule: phase j ends at j * PHASE_S + 10 ns, when its top-plate switch opens
PHASE_S = 100e-9
READ_S = 9e-9
WARM_UP_PHASES = 1
# (path, u - y in units of vref) of phases 1 to 7
SCHEDULE = (("c1", -1), ("c2", 1), ("c1", -1), ("c2", 0), ("c1", 1), ("c2", -1), ("c1", 1))
# odd phases of the paper's equation (3) are C1's transfers
ODD, EVEN = "c1", "c2"

CM_LIMIT_V = 0.05
GAIN_LIMIT = 0.25
ZERO_STEP_LIMIT = 0.01
# printed in place of the figures when a check fails, so that both rows fail too
FAILED_DELTA = 1.0
FAILED_SQNR_DB = 0.0

# behavioural loop: a half-scale sine, Hann window over 2^16 samples
SQNR_POINTS = 2 ** 16


def increments(data, path):
    """Output change of each phase, read 1 ns before each top-plate switch opens."""
    ends = [at(data, 1, phase * PHASE_S + READ_S, path) for phase in range(len(SCHEDULE) + 1)]
    return [after - before for before, after in zip(ends, ends[1:])]


def fit(steps):
    """Gain and offset of one path by least squares over its (u - y, increment) pairs."""
    if len({step for step, _ in steps}) < 2:
        raise PostError("a path needs two different steps of (u - y) to separate its gain from its offset")
    mean_step = sum(step for step, _ in steps) / len(steps)
    mean_rise = sum(rise for _, rise in steps) / len(steps)
    spread = sum((step - mean_step) ** 2 for step, _ in steps)
    gain = sum((step - mean_step) * (rise - mean_rise) for step, rise in steps) / spread
    return gain, mean_rise - gain * mean_step


def path_gains(rises, vref):
    steps = {}
    for phase, ((name, step), rise) in enumerate(zip(SCHEDULE, rises), 1):
        if phase > WARM_UP_PHASES:
            steps.setdefault(name, []).append((step * vref, rise))
    return {name: fit(pairs) for name, pairs in steps.items()}


def mismatch(gains):
    odd, even = gains[ODD][0], gains[EVEN][0]
    if odd + even == 0:
        raise PostError("both paths have zero gain")
    return (odd - even) / (odd + even)


def sqnr_db(delta, spec_path=SPEC):
    """SQNR of the built type II loop at the spec's OSR with this path mismatch."""
    try:
        from polnyq import spec as specs
        from polnyq.loop import study
        from polnyq.loop.diagram import LoopError
    except ImportError as missing:
        raise PostError(f"the loop model can't be imported ({missing}); run signoff with the project's venv on PATH")
    try:
        spec = specs.load(spec_path)
        loops = study.from_spec(spec)
        setup = study.setup([spec.osr], points=SQNR_POINTS, records=1)
        return study.sqnr_curve(loops.built, [spec.osr], setup, bits=1, delta=delta)[0]
    except (LoopError, specs.SpecError) as failure:
        raise PostError(f"behavioural loop: {failure}")


def measure(folder, spec_path=SPEC):
    folder = Path(folder)
    log = folder / "run.log"
    text = read(log)
    vcm = scalar(text, "vcm_v", log)
    target = scalar(text, "x_target_v", log)
    vref = scalar(text, "vref_v", log)
    a1 = scalar(text, "a1_v", log)
    data_path = folder / "delta.data"
    data = rows(read(data_path), data_path, COLUMNS)
    lines, failures = [], []

    # operating point at the end of every measured phase; the first CMFB swaps after the start
    # still move the output common mode by up to 50 mV in phase 1
    worst = {"output common mode": (0.0, 0), "summing nodes": (0.0, 0)}
    for phase in range(WARM_UP_PHASES + 1, len(SCHEDULE) + 1):
        time = phase * PHASE_S + READ_S
        errors = {"output common mode": at(data, 2, time, data_path) - vcm,
                  "summing nodes": at(data, 3, time, data_path) - target}
        for name, error in errors.items():
            if abs(error) > abs(worst[name][0]):
                worst[name] = (error, phase)
    for name, (error, phase) in worst.items():
        lines.append(f"delta: {name} at most {error * 1e3:+.1f} mV from target (phase {phase})")
        if abs(error) > CM_LIMIT_V:
            failures.append(f"phase {phase}: {name} {abs(error) * 1e3:.1f} mV from target")

    rises = increments(data, data_path)
    for phase, ((name, step), rise) in enumerate(zip(SCHEDULE, rises), 1):
        lines.append(f"delta: phase {phase}, {name}, u - y = {step * vref:+g} V, increment {rise * 1e3:+.5f} mV")
    gains = path_gains(rises, vref)
    for name, (gain, offset) in gains.items():
        lines.append(f"delta: {name} gain {gain:.7f}, offset {offset * 1e6:+.2f} uV a transfer")
        if abs(gain / a1 - 1) > GAIN_LIMIT:
            failures.append(f"{name}'s gain {gain:.5f} is not a1 = {a1:g} within {GAIN_LIMIT:.0%}, so the bench did "
                            "not apply its steps")
    zero_steps = [rise for phase, ((_, step), rise) in enumerate(zip(SCHEDULE, rises), 1) if step == 0]
    if any(abs(rise) > ZERO_STEP_LIMIT * a1 * vref for rise in zero_steps):
        failures.append("a phase with no step of (u - y) moved the output by more than 1% of a step")

    if failures:
        lines += [f"delta: check FAILED: {failure}" for failure in failures]
        lines.append(f"delta: delta is printed as {FAILED_DELTA:g} and sqnr_db as {FAILED_SQNR_DB:g}")
        delta, sqnr = FAILED_DELTA, FAILED_SQNR_DB
    else:
        delta = mismatch(gains)
        sqnr = sqnr_db(delta, spec_path)
    lines += [f"delta = {delta:.6e}",
              f"gain_c1 = {gains['c1'][0]:.7g}",
              f"gain_c2 = {gains['c2'][0]:.7g}",
              f"offset_c1_uv = {gains['c1'][1] * 1e6:.6g}",
              f"offset_c2_uv = {gains['c2'][1] * 1e6:.6g}",
              f"sqnr_db = {sqnr:.6g}"]
    return lines


def main(argv):
    return folder_main(argv, measure, "delta")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
