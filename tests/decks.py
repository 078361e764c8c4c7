"""Runnable ngspice decks from the benches, with the schematic cells, for the tests."""

import re
from pathlib import Path

import pytest

from polnyq import devices, ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
NETLISTS = ROOT / "build" / "netlist"
OTA = NETLISTS / "ota.spice"
CAPARRAY = NETLISTS / "caparray.spice"
TIMEOUT_S = 900


def deck(bench, corner="tt", keep=lambda line: True, source=None):
    """The bench at a sign-off corner, with the kit's models and the cells' schematics in place of signoff's."""
    found = devices.corner_named(corner)
    lines = Path(source or BENCHES / f"{bench}.sp").read_text().split("\n")
    head = [f"* {bench} at {corner}, {found.vdd:g} V, {found.temp:g} C",
            f".lib {ngspice.model_library(devices.DeviceError)} {found.process}", f".temp {found.temp:g}",
            f".param vdd={found.vdd:g}"]
    head += [f".include {path}" for path in sorted(NETLISTS.glob("*.spice"))]
    body = [line.replace("{vdd}", f"{found.vdd:g}") for line in lines[1:] if keep(line)]
    return "\n".join(head + body) + "\n"


def simulate(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    done = ngspice.run(folder / "run.sp", folder, TIMEOUT_S, devices.DeviceError)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    errors = [line for line in (done.stdout + done.stderr).splitlines() if re.match(r"\s*error\b", line, re.I)]
    if done.returncode != 0 or errors:
        pytest.fail(f"ngspice failed in {folder}: {errors[:3] or (done.stdout + done.stderr)[-500:]}")
    return folder


def fake_ngspice(directory, body):
    """A folder holding an `ngspice` shell script with this body, to put on PATH."""
    folder = directory / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(0o755)
    return folder
