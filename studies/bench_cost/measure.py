#!/usr/bin/env python3
"""Wall and CPU time of one corner of each OTA bench, rerun from signoff's own run folders."""

import argparse
import importlib.util
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# the settling stand-in: the loop-gain fixture with a 0.5 V differential step on the references
STEP = {"vrefp refp 0 dc {vcm} ac 0": "vrefp refp 0 dc {vcm} pulse({vcm} {vcm+0.25} 1n 0.5n 0.5n 100n 200n)",
        "vrefn refn 0 dc {vcm} ac 0": "vrefn refn 0 dc {vcm} pulse({vcm} {vcm-0.25} 1n 0.5n 0.5n 100n 200n)"}
STEP_CONTROL = ".control\ntran 10p 40n 0 10p\nrusage everything\n.endc"
DATA = {"loopgain": ("tian_v.data", "tian_i.data", "gain.data"), "swing": ("swing.data",)}

# the swing post script's count of gmin- and source-stepping notices, so both count the same lines
_spec = importlib.util.spec_from_file_location("ota_post", Path(__file__).resolve().parents[2] / "benches" / "ota_post.py")
post = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(post)


class MeasureError(Exception):
    pass


def corner_folder(spec, bench, corner):
    folder = Path(spec) / bench / corner
    for name in ("run.sp", "cells.spice"):
        if not (folder / name).is_file():
            raise MeasureError(f"{folder}: no {name}; run signoff first")
    return folder


def spiceinit(spec):
    path = Path(spec).parent / "spice" / ".spiceinit"
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    return path


def stand_in(deck):
    """The loop-gain deck with its control block replaced by the step transient."""
    head, control = deck.split("\n.control", 1)
    if "\n.endc" not in control:
        raise MeasureError("the loop-gain deck has no .endc")
    for old, new in STEP.items():
        if old not in head:
            raise MeasureError(f"the loop-gain deck has no line {old!r}")
        head = head.replace(old, new)
    return head + "\n" + STEP_CONTROL + control.split("\n.endc", 1)[1]


def data_rows(folder, names):
    rows = 0
    for name in names:
        path = folder / name
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
        rows += max(0, len(path.read_text().splitlines()) - 1)
    return rows


def timepoints(log):
    found = re.findall(r"(?m)^Transient timepoints\s*=\s*(\d+)", log)
    if len(found) != 1:
        raise MeasureError(f"the run printed {len(found)} transient timepoint counts")
    return int(found[0])


def run(job):
    name, source, cells, init, scratch = job
    folder = scratch / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    deck = (source / "run.sp").read_text()
    if name.startswith("step"):
        deck = stand_in(deck)
    (folder / "run.sp").write_text(deck)
    shutil.copy(cells / "cells.spice", folder / "cells.spice")
    shutil.copy(init, folder / ".spiceinit")
    start = time.monotonic()
    with open(folder / "run.log", "w") as out:
        child = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
        # wait4 gives this child's own CPU time, which the parallel runs would mix in RUSAGE_CHILDREN
        _, status, usage = os.wait4(child.pid, 0)
    wall = time.monotonic() - start
    log = (folder / "run.log").read_text()
    if os.waitstatus_to_exitcode(status) != 0 or re.search(r"(?mi)^\s*error\b", log):
        raise MeasureError(f"{name}: ngspice failed, see {folder / 'run.log'}")
    points = timepoints(log) if name.startswith("step") else data_rows(folder, DATA[name.split("_")[0]])
    gmin = post.stepping_notices(log)
    return name, points, wall, usage.ru_utime + usage.ru_stime, gmin


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", help="signoff's spec folder of a run on the extracted netlists")
    parser.add_argument("schematic", help="signoff's spec folder of a schematic run of the loopgain bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--scratch", default="build/bench_cost")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    scratch = Path(args.scratch).resolve()
    try:
        loopgain = corner_folder(args.extracted, "loopgain", args.corner)
        swing = corner_folder(args.extracted, "swing", args.corner)
        schematic = corner_folder(args.schematic, "loopgain", args.corner)
        init = spiceinit(args.extracted)
        jobs = [("loopgain", loopgain, loopgain, init, scratch), ("swing", swing, swing, init, scratch),
                ("step_extracted", loopgain, loopgain, init, scratch),
                ("step_schematic", loopgain, schematic, init, scratch)]
        with ThreadPoolExecutor(args.jobs) as pool:
            results = list(pool.map(run, jobs))
    except MeasureError as failure:
        print(f"measure: {failure}", file=sys.stderr)
        return 1
    print(f"| run ({args.corner}) | points | wall (s) | CPU (s) | ms a point | gmin- or source-stepping notices |")
    print("|---|---|---|---|---|---|")
    for name, points, wall, cpu, gmin in results:
        print(f"| {name} | {points} | {wall:.1f} | {cpu:.1f} | {1e3 * cpu / points:.2f} | {gmin} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
