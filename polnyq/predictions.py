"""The sizing's settling and supply predictions against signoff's measured figures (its spec/values.csv)."""

import csv
import io
import math
from dataclasses import dataclass
from pathlib import Path

# row of the specification table, index into the plan's settle_s (None for the supply), limit
ROWS = {
    "settling": ("settle_s", 0, 0.30),
    "settling_full": ("settle_s", 1, 0.30),
    "supply_current": ("supply_a", None, 0.10),
}
SCALES = {"ns": 1e-9, "mA": 1e-3}
HEADER = ["row", "where", "value", "unit", "netlist"]
CORNER = "ss_3v0"


class PredictionError(ValueError):
    pass


@dataclass(frozen=True)
class Comparison:
    row: str
    corner: str
    predicted: float
    measured: float
    limit: float
    held: bool

    @property
    def error(self):
        return self.predicted / self.measured - 1

    @property
    def passed(self):
        return abs(self.error) <= self.limit


def read_values(text, path="values.csv"):
    """(row, corner) -> value in SI units, for the rows measured on the extracted netlist."""
    reader = csv.reader(io.StringIO(text))
    header = next(reader, None)
    if header != HEADER:
        raise PredictionError(f"{path}: the header is {header!r}, expected {','.join(HEADER)}")
    found = {}
    for number, fields in enumerate(reader, 2):
        if not fields:
            continue
        if len(fields) != len(HEADER):
            raise PredictionError(f"{path}, line {number}: {len(fields)} fields, expected {len(HEADER)}")
        row, where, value, unit, netlist = fields
        if row not in ROWS:
            continue
        if netlist != "layout":
            raise PredictionError(f"{path}, line {number}: {row} at {where} was measured on the {netlist}, "
                                  "not on the extracted layout")
        if unit not in SCALES:
            raise PredictionError(f"{path}, line {number}: unit {unit!r} of {row} is not one of {sorted(SCALES)}")
        try:
            number_value = float(value)
        except ValueError:
            raise PredictionError(f"{path}, line {number}: {value!r} is not a number") from None
        if not math.isfinite(number_value) or number_value <= 0:
            raise PredictionError(f"{path}, line {number}: {row} at {where} is {value}")
        if (row, where) in found:
            raise PredictionError(f"{path}, line {number}: {row} at {where} appears twice")
        found[(row, where)] = number_value * SCALES[unit]
    return found


def compare(values, plan_record, corner=CORNER):
    """Every corner that both hold, each marked whether it is the one that the limit holds."""
    predicted = plan_record["ota"]["predicted"]
    if corner not in predicted:
        raise PredictionError(f"the plan record predicts nothing at {corner}")
    found = []
    for row, (key, index, limit) in ROWS.items():
        if (row, corner) not in values:
            raise PredictionError(f"signoff measured no {row} at {corner}")
        for where in predicted:
            if (row, where) not in values:
                continue
            figure = predicted[where][key]
            figure = figure[index] if index is not None else figure
            found.append(Comparison(row, where, figure, values[(row, where)], limit, where == corner))
    return found


def report(comparisons):
    lines = ["| row | corner | predicted | measured | error | limit | result |", "|---|---|---|---|---|---|---|"]
    for item in comparisons:
        scale, unit, digits = (1e-3, "mA", 3) if item.row == "supply_current" else (1e-9, "ns", 2)
        result = ("PASS" if item.passed else "FAIL") if item.held else "recorded"
        limit = f"{item.limit:.0%}" if item.held else ""
        lines.append(f"| {item.row} | {item.corner} | {item.predicted / scale:.{digits}f} {unit} | "
                     f"{item.measured / scale:.{digits}f} {unit} | {item.error:+.1%} | {limit} | {result} |")
    return "\n".join(lines)


def run(values_path, plan_path):
    """Prints the table and returns the exit status: 1 when a held comparison misses its limit."""
    from polnyq import plan
    path = Path(values_path)
    if not path.is_file():
        raise PredictionError(f"{path}: no such file; run signoff first")
    comparisons = compare(read_values(path.read_text(), path), plan.read(plan_path))
    print(report(comparisons))
    misses = [item for item in comparisons if item.held and not item.passed]
    for item in misses:
        print(f"predictions FAIL: {item.row} at {item.corner}, predicted {item.error:+.1%} off the bench, "
              f"limit {item.limit:.0%}")
    if not misses:
        print(f"predictions PASS: the step model and the supply current hold at {CORNER}")
    return 1 if misses else 0
