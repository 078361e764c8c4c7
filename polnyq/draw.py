"""Samples of a new-seed Monte Carlo draw of the delta bench that fall outside the delta row."""

import math
import re
import tomllib
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LIMITS = Path("signoff/integrator.limits.toml")
ROW = "delta"


class DrawError(ValueError):
    pass


def row_bounds(limits_path=LIMITS, row=ROW):
    """(figure name, min, max, samples) of the row in the locked limits."""
    try:
        data = tomllib.loads(Path(limits_path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as failure:
        raise DrawError(f"{limits_path}: {failure}")
    for entry in data.get("spec", []):
        if entry.get("name") == row:
            if "min" not in entry or "max" not in entry or "samples" not in entry:
                raise DrawError(f"{limits_path}: row {row} lacks min, max or samples")
            return entry["figure"].split(".", 1)[1], entry["min"], entry["max"], entry["samples"]
    raise DrawError(f"{limits_path}: no row named {row}")


def sample_value(path, figure):
    try:
        text = Path(path).read_text()
    except OSError as failure:
        raise DrawError(f"{path}: {failure}")
    found = re.findall(rf"(?m)^{re.escape(figure)} = (\S+)\s*$", text)
    if len(found) != 1 or not re.fullmatch(NUMBER, found[0]):
        raise DrawError(f"{path}: {figure} is printed {len(found)} times or is not a number")
    value = float(found[0])
    if not math.isfinite(value):
        raise DrawError(f"{path}: {figure} = {found[0]}")
    return value


def count(folder, limits_path=LIMITS):
    """(values, outside, low, high) over the samples that signoff sim left in its delta run folders."""
    figure, low, high, samples = row_bounds(limits_path)
    posts = sorted(Path(folder).glob("spec/delta/*sample_*/post.log"))
    if len(posts) != samples:
        raise DrawError(f"{folder}: {len(posts)} samples of the delta bench, where the row takes {samples}")
    values = [sample_value(path, figure) for path in posts]
    outside = sum(1 for value in values if not low <= value <= high)
    return values, outside, low, high


def run(folder, seed, limits_path=LIMITS):
    try:
        values, outside, low, high = count(folder, limits_path)
    except DrawError as failure:
        print(f"mc-draw FAIL: {failure}")
        return 1
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    print(f"mc-draw, seed {seed}: {outside} of {len(values)} samples outside {low:g} to {high:g}; "
          f"mean {mean:.3e}, sigma {sigma:.3e}, mean - 3 sigma {mean - 3 * sigma:.3e}, mean + 3 sigma "
          f"{mean + 3 * sigma:.3e}")
    return 0
