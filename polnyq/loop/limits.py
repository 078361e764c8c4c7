"""Limits the loop model is held to, and their checks."""

import math
from dataclasses import dataclass

from polnyq.loop.diagram import LoopError

CONVENTIONAL_LOSS_OSR = 128
CONVENTIONAL_LOSS_MIN_DB = 3.0
LOSS_GROWS_OSRS = (64, 128, 256)
MODIFIED_LOSS_MAX_DB = 0.5
LINEAR_MODEL_TOLERANCE_DB = 2.0
FIRST_STATE_PEAK_MAX_V = 1.0
SECOND_SIMULATION_TOLERANCE_DB = 0.5


@dataclass(frozen=True)
class Verdict:
    name: str
    passed: bool
    text: str

    def line(self):
        return f"{'pass' if self.passed else 'FAIL'}  {self.name}: {self.text}"


def _finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LoopError(f"{what} is not a finite number: {value!r}")
    return float(value)


def _rows_by_osr(rows, needed):
    if not rows:
        raise LoopError("the folding table is empty")
    by_osr = {}
    for row in rows:
        for field in ("conventional", "conventional_delta", "modified", "modified_delta"):
            _finite(getattr(row, field), f"{field} at OSR {row.osr}")
        by_osr[row.osr] = row
    for osr in needed:
        if osr not in by_osr:
            raise LoopError(f"the folding table has no row at OSR {osr}")
    return by_osr


def conventional_folding(rows):
    """At least 3 dB lost at OSR 128, and a loss that grows from OSR 64 to 256."""
    by_osr = _rows_by_osr(rows, (CONVENTIONAL_LOSS_OSR, *LOSS_GROWS_OSRS))
    loss = by_osr[CONVENTIONAL_LOSS_OSR].conventional_loss
    verdicts = [Verdict("conventional_loss", loss >= CONVENTIONAL_LOSS_MIN_DB,
                        f"{loss:.2f} dB lost at OSR {CONVENTIONAL_LOSS_OSR}, "
                        f"at least {CONVENTIONAL_LOSS_MIN_DB} dB expected")]
    losses = [by_osr[osr].conventional_loss for osr in LOSS_GROWS_OSRS]
    grows = all(later > earlier for earlier, later in zip(losses, losses[1:]))
    listed = ", ".join(f"{value:.2f}" for value in losses)
    verdicts.append(Verdict("conventional_loss_grows", grows,
                            f"losses {listed} dB at OSR {', '.join(map(str, LOSS_GROWS_OSRS))} "
                            f"must rise with OSR"))
    return verdicts


def modified_folding(rows):
    """At most 0.5 dB lost at every OSR of the table."""
    _rows_by_osr(rows, ())
    worst = max(rows, key=lambda row: row.modified_loss)
    return [Verdict("modified_loss", worst.modified_loss <= MODIFIED_LOSS_MAX_DB,
                    f"largest loss {worst.modified_loss:.2f} dB (OSR {worst.osr}), "
                    f"at most {MODIFIED_LOSS_MAX_DB} dB allowed")]


def folding(rows):
    return conventional_folding(rows) + modified_folding(rows)


def _largest_gap(name, rows, measured, reference, tolerance, what):
    """Every row's `measured` SQNR within `tolerance` dB of its `reference`."""
    if not rows:
        raise LoopError(f"no {what} to check")
    for row in rows:
        for field in (measured, reference):
            _finite(getattr(row, field), f"{field} SQNR of {row.label} at OSR {row.osr}")

    def gap(row):
        return getattr(row, measured) - getattr(row, reference)

    worst = max(rows, key=lambda row: abs(gap(row)))
    return [Verdict(name, abs(gap(worst)) <= tolerance,
                    f"largest difference {gap(worst):+.2f} dB ({worst.label}, OSR {worst.osr}), "
                    f"within {tolerance} dB expected")]


def linear_model(comparisons):
    """Every simulated SQNR within 2 dB of the linear-model prediction."""
    return _largest_gap("linear_model", comparisons, "simulated", "predicted",
                        LINEAR_MODEL_TOLERANCE_DB, "linear-model comparison")


def first_state(peak_v, full_scale):
    peak_v = _finite(peak_v, "first state's peak")
    return [Verdict("first_state_peak", peak_v <= FIRST_STATE_PEAK_MAX_V,
                    f"{peak_v:.3f} V differential at {full_scale:g} of Vref, "
                    f"at most {FIRST_STATE_PEAK_MAX_V} V allowed")]


def full_scale(declared, stable):
    declared = _finite(declared, "declared full scale")
    stable = _finite(stable, "largest stable amplitude")
    return [Verdict("full_scale_stable", declared < stable,
                    f"declared {declared:g} of Vref against a largest stable amplitude "
                    f"of {stable:.4f}")]


def second_simulation(rows):
    """Every SQNR from simulateDSM within 0.5 dB of polnyq's."""
    return _largest_gap("second_simulation", rows, "pydsm", "polnyq",
                        SECOND_SIMULATION_TOLERANCE_DB, "second-simulation row")
