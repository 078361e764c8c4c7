import subprocess
from pathlib import Path

import pytest

from polnyq import capacitance, plan

CONFIG = "signoff/integrator.toml"
EXTRACTED = "build/extracted/caparray.spice"
PLAN = "build/plan/integrator.json"
REPORT = "build/caps/caparray.md"


@pytest.fixture(scope="module")
def rows():
    run = subprocess.run(["signoff", "extract", CONFIG, "caparray"], capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    record = plan.read(PLAN)["caparray"]
    return record, capacitance.table(EXTRACTED, record)


def test_units_as_planned(rows):
    record, _ = rows
    units = capacitance.mim_units(EXTRACTED, "caparray")
    for name, entry in record["capacitors"].items():
        sizes = units[(entry["top"], entry["bottom"])]
        assert len(sizes) == entry["active"]
        assert set(sizes) == {(record["unit"]["w_um"], record["unit"]["l_um"])}


def test_against_hand_calculation(rows):
    _, table = rows
    lines = ["| capacitor | units | hand (fF) | MIM model (fF) | extracted (fF) | top node total (fF) |",
             "|---|---|---|---|---|---|"]
    lines += [f"| {n} | {u} | {h:.1f} | {d:.1f} | {f:.1f} | {t:.1f} |" for n, u, h, d, f, t in table]
    lines += [f"C1 - C2 wiring, side {side}: {capacitance.pair_difference(table, side):+.3f} fF" for side in "pn"]
    Path(REPORT).parent.mkdir(parents=True, exist_ok=True)
    Path(REPORT).write_text("\n".join(lines) + "\n")
    assert capacitance.misses(table) == []
