#!/usr/bin/env python3
"""Crossover, phase margin and low-frequency gain of the PLL's linear loop, from one run of pll_loop.sp."""

import math
import sys
from pathlib import Path

# the OTA benches' post script, for its readers of ngspice's output
sys.path.insert(0, str(Path(__file__).resolve().parent))
from ota_post import PostError, folder_main, numeric_rows, read, scalar, stepping_notices  # noqa: E402

DATA = "pll_loop.data"
COLUMNS = ("frequency", "loop_mag", "loop_phase_deg")
OP_LIMIT_V = 0.05
GAIN_LOW_MIN_DB = 20.0
# two poles at the origin put a type II loop's phase near -180 degrees well below crossover
LOW_PHASE_DEG = -180.0
LOW_PHASE_SPAN_DEG = 90.0
FIGURES = ("crossover_khz", "pm_deg", "pm_sampled_deg", "gain_low_db")
# printed in place of the figures when the operating point fails, so that every row fails too
FAILED = {"crossover_khz": 0.0, "pm_deg": 0.0, "pm_sampled_deg": 0.0, "gain_low_db": 0.0}


def loop_rows(path):
    """(frequency, |L|, phase in degrees) of every row, the phase unwrapped."""
    rows = numeric_rows(read(path).rstrip().splitlines(), COLUMNS, path)
    if len(rows) < 2:
        raise PostError(f"{path}: fewer than two frequencies")
    for k, (frequency, magnitude, phase) in enumerate(rows):
        if not all(math.isfinite(value) for value in (frequency, magnitude, phase)):
            raise PostError(f"{path}, line {k + 2}: not finite")
        if frequency <= 0 or magnitude <= 0:
            raise PostError(f"{path}, line {k + 2}: frequency {frequency:g} Hz and |L| {magnitude:g} must be positive")
        if k and frequency <= rows[k - 1][0]:
            raise PostError(f"{path}, line {k + 2}: frequency {frequency:g} Hz does not rise")

    # cph starts from the principal value, which reads +179.9 degrees for a type II loop just below -180.
    # We take the first phase in (-360, 0], where the loop's poles at the origin put it, and unwrap from there.
    unwrapped, previous = [], None
    for frequency, magnitude, phase in rows:
        if previous is None:
            phase -= 360 * math.ceil(phase / 360)
        else:
            phase -= 360 * round((phase - previous) / 360)
        unwrapped.append((frequency, magnitude, phase))
        previous = phase
    return unwrapped


def crossing(rows, path):
    """Frequency and phase where |L| falls through 1, interpolated in log f and log |L|."""
    steps = [k for k in range(1, len(rows)) if (rows[k - 1][1] >= 1) != (rows[k][1] >= 1)]
    if not steps:
        raise PostError(f"{path}: |L| does not cross 1 between {rows[0][0]:g} and {rows[-1][0]:g} Hz")
    if len(steps) > 1:
        places = ", ".join(f"{rows[k][0]:g}" for k in steps)
        raise PostError(f"{path}: |L| crosses 1 {len(steps)} times (near {places} Hz), so the crossover is ambiguous")
    (f0, m0, p0), (f1, m1, p1) = rows[steps[0] - 1], rows[steps[0]]
    share = math.log10(m0) / (math.log10(m0) - math.log10(m1))
    frequency = 10 ** (math.log10(f0) + share * (math.log10(f1) - math.log10(f0)))
    return frequency, p0 + share * (p1 - p0)


def operating_failures(vctl, cp, reference, notices=0):
    failures = []
    if notices:
        noun = "notice" if notices == 1 else "notices"
        failures.append(f"run.log holds {notices} gmin- or source-stepping {noun}, so the DC servo "
                        "did not hold the filter's nodes")
    for node, voltage in (("vctl", vctl), ("cp", cp)):
        if abs(voltage - reference) > OP_LIMIT_V:
            failures.append(f"{node} at {voltage:.4f} V is {1e3 * abs(voltage - reference):.1f} mV "
                            f"from vctl0 {reference:.4f} V")
    return failures


def measure(folder):
    folder = Path(folder)
    log = folder / "run.log"
    text = read(log)
    vctl, cp, reference, fref = (scalar(text, name, log) for name in ("vctl_op", "cp_op", "vctl_ref", "fref_hz"))
    if not fref > 0 or not math.isfinite(fref):
        raise PostError(f"{log}: fref_hz = {fref:g} is not a positive frequency")
    failures = operating_failures(vctl, cp, reference, stepping_notices(text))

    data = folder / DATA
    rows = loop_rows(data)
    if failures:
        lines = [f"pll_loop: operating point check FAILED: {failure}" for failure in failures]
        lines.append("pll_loop: crossover, both phase margins and low-frequency gain are printed as 0")
        return lines + [f"{name} = {FAILED[name]:.6g}" for name in FIGURES]

    gain_low = 20 * math.log10(rows[0][1])
    if gain_low <= GAIN_LOW_MIN_DB:
        raise PostError(f"{data}: |L| is {gain_low:.2f} dB at {rows[0][0]:g} Hz, not over {GAIN_LOW_MIN_DB:g} dB, "
                        "so the sweep does not start well below crossover")
    if abs(rows[0][2] - LOW_PHASE_DEG) >= LOW_PHASE_SPAN_DEG:
        raise PostError(f"{data}: the phase of L is {rows[0][2]:.2f} degrees at {rows[0][0]:g} Hz, not within "
                        f"{LOW_PHASE_SPAN_DEG:g} of {LOW_PHASE_DEG:g}, so the loop is not a negative-feedback type II loop")
    frequency, phase = crossing(rows, data)
    # the PFD samples once a reference period, which costs wc T_ref / 2
    figures = {"crossover_khz": frequency / 1e3, "pm_deg": 180 + phase,
               "pm_sampled_deg": 180 + phase - 180 * frequency / fref, "gain_low_db": gain_low}
    lines = [f"pll_loop: vctl {vctl:.4f} V and cp {cp:.4f} V against vctl0 {reference:.4f} V"]
    return lines + [f"{name} = {figures[name]:.6g}" for name in FIGURES]


def main(argv):
    return folder_main(argv, measure, "pll_loop")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
