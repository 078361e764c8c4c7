"""Tests for polnyq.checks.rings (check-rings), on arrays drawn here with klayout.db."""

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from polnyq.checks.rings import RingCheckError, check_rings, run
from polnyq.layout.rules import (
    CAPM, CAPM_3, MET2, MET2_LABEL, MET3, MET3_LABEL, MET4, MET4_LABEL, VIA2, VIA3,
)

REPO = Path(__file__).resolve().parents[1]
CAP, PX, PY = 9500, 11500, 17000          # unit size and pitch, nm
FULL = ["DDDDD",                          # rows top first: D ring dummy, A active,
        "DAAAD",                          # F in-place dummy (both plates floating),
        "DAAAD",                          # . no unit
        "DAAAD",
        "DDDDD"]


def _strip(x, y, side, d1, d2, hw):
    """Box leaving the unit at (x, y) on `side`, from d1 to d2 beyond its capm edge."""
    cx, cy = x + CAP // 2, y + CAP // 2
    return {"down": (cx - hw, y - d2, cx + hw, y - d1),
            "up": (cx - hw, y + CAP + d1, cx + hw, y + CAP + d2),
            "left": (x - d2, cy - hw, x - d1, cy + hw),
            "right": (x + CAP + d1, cy - hw, x + CAP + d2, cy + hw)}[side]


def draw(path, rows, xs=None, ys=None, bot_label=MET2_LABEL, top_label=MET4_LABEL, top_via=True):
    """Draw cell ARRAY: active bottoms on net 'bot' (met3 tracks, via2, met2 spine),
    active tops on net 'top' (met4 tracks and spine), ring dummies tied met4-met3
    through via3 off the capm and through via2 to a met2 frame labelled 'vss'."""
    grid = rows[::-1]
    nr, nc = len(grid), len(grid[0])
    xs = xs or [c * PX for c in range(nc)]
    ys = ys or [r * PY for r in range(nr)]
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("ARRAY")

    def rect(ld, *b):
        top.shapes(ly.layer(*ld)).insert(kdb.Box(*b))

    def text(ld, s, x, y):
        if ld is not None:
            top.shapes(ly.layer(*ld)).insert(kdb.Text(s, kdb.Trans(x, y)))

    for r, row in enumerate(grid):
        for c, kind in enumerate(row):
            if kind == ".":
                continue
            x, y = xs[c], ys[r]
            rect(CAPM, x, y, x + CAP, y + CAP)
            rect(MET3, x - CAPM_3, y - CAPM_3, x + CAP + CAPM_3, y + CAP + CAPM_3)
            rect(MET4, x + 200, y + 200, x + CAP - 200, y + CAP - 200)
            for vx in range(x + 300, x + CAP - 499, 800):
                for vy in range(y + 300, y + CAP - 499, 800):
                    rect(VIA3, vx, vy, vx + 200, vy + 200)
            if kind == "A":
                rect(MET3, *_strip(x, y, "down", 0, 2140, 500))
                rect(MET4, *_strip(x, y, "up", -200, 2000, 500))
            elif kind == "D":
                side = ("down" if r == 0 else "up" if r == nr - 1 else
                        "left" if c == 0 else "right" if c == nc - 1 else "down")
                rect(MET3, *_strip(x, y, side, 0, 2140, 500))
                rect(MET4, *_strip(x, y, side, -200, 1200, 500))
                rect(VIA3, *_strip(x, y, side, 900, 1100, 100))
                rect(VIA2, *_strip(x, y, side, 1800, 2000, 100))
    # met2 frame under the ring dummies' via2, labelled vss
    x0, x1, y0, y1 = xs[0] - 1900, xs[-1] + CAP + 1900, ys[0] - 1900, ys[-1] + CAP + 1900
    for b in ((x0, y0, x1, y0), (x0, y1, x1, y1), (x0, y0, x0, y1), (x1, y0, x1, y1)):
        rect(MET2, b[0] - 200, b[1] - 200, b[2] + 200, b[3] + 200)
    text(MET2_LABEL, "vss", x0, y0)
    # per-row tracks of the active units, joined by a spine at each side
    xl, xr = (xs[0] + CAP + xs[1]) // 2, (xs[-2] + CAP + xs[-1]) // 2
    active_rows = [ys[r] for r, row in enumerate(grid) if "A" in row]
    for y in active_rows:
        rect(MET3, xl - 150, y - 2000, xr + 150, y - 1500)
        rect(VIA2, xl - 100, y - 1850, xl + 100, y - 1650)
        rect(MET4, xl - 150, y + CAP + 1500, xr + 150, y + CAP + 2000)
    if active_rows:
        lo, hi = min(active_rows), max(active_rows)
        rect(MET2, xl - 150, lo - 2000, xl + 150, hi - 1500)
        rect(MET4, xr - 150, lo + CAP + 1500, xr + 150, hi + CAP + 2000)
        text(bot_label, "bot", xl, lo - 1750)
        text(top_label, "top", xr, lo + CAP + 1750)
        if top_label == MET3_LABEL:     # met3 pad reaching the top net through a via3 off the capm
            rect(MET3, xr - 200, lo + CAP + 1550, xr + 200, lo + CAP + 1950)
            if top_via:
                rect(VIA3, xr - 100, lo + CAP + 1650, xr + 100, lo + CAP + 1850)
    ly.write(str(path))
    return str(path)


def check(tmp_path, capsys, rows, **kw):
    code = run(draw(tmp_path / "array.gds", rows, **kw), "ARRAY")
    return code, capsys.readouterr().out.splitlines()


def open_line(x, y, side):
    return f"open edge: active unit at ({x}, {y}) um, {side} side faces no unit"


def test_full_ring_passes(tmp_path, capsys):
    report = check_rings(draw(tmp_path / "a.gds", FULL), "ARRAY")
    assert (report.active, report.dummies, report.open_edges) == (9, 16, [])
    assert check(tmp_path, capsys, FULL) == (0, ["check-rings PASS: 9 active units, 16 dummy units"])


@pytest.mark.parametrize("rows, line", [
    (["DDDDD", "DAAAD", ".AAAD", "DAAAD", "DDDDD"], open_line(16.25, 38.75, "left")),
    (["DD.DD", "DAAAD", "DAAAD", "DAAAD", "DDDDD"], open_line(27.75, 55.75, "top")),
])
def test_one_ring_dummy_removed_fails(tmp_path, capsys, rows, line):
    assert check(tmp_path, capsys, rows) == (1, [line, "check-rings FAIL: 1 open edges"])


def test_ring_side_removed_fails_per_active_unit(tmp_path, capsys):
    rows = ["." + row[1:] for row in FULL]
    assert check(tmp_path, capsys, rows) == (1, [open_line(16.25, y, "left") for y in (21.75, 38.75, 55.75)]
                                             + ["check-rings FAIL: 3 open edges"])


@pytest.mark.parametrize("gap, expected", [(CAP, 0), (CAP + 1, 1)])
@pytest.mark.parametrize("axis, side", [("xs", "right"), ("ys", "top")])
def test_neighbour_gap_limit(tmp_path, capsys, gap, expected, axis, side):
    pitch = PX if axis == "xs" else PY
    code, out = check(tmp_path, capsys, ["DDD", "DAD", "DDD"], **{axis: [0, pitch, pitch + CAP + gap]})
    assert code == expected
    assert out[:-1] == ([open_line(16.25, 21.75, side)] if expected else [])


def test_floating_unit_is_an_in_place_dummy(tmp_path, capsys):
    rows = ["DDDDD", "DAAAD", "DAFAD", "DAAAD", "DDDDD"]
    assert check(tmp_path, capsys, rows) == (0, ["check-rings PASS: 8 active units, 17 dummy units"])


def test_labels_on_drawing_layers_count(tmp_path, capsys):
    code, out = check(tmp_path, capsys, FULL, bot_label=MET2, top_label=MET4)
    assert (code, out) == (0, ["check-rings PASS: 9 active units, 16 dummy units"])


def test_no_active_unit_is_an_error(tmp_path, capsys):
    _error(capsys, draw(tmp_path / "a.gds", FULL, bot_label=None))


def test_top_label_through_via3_off_capm(tmp_path):
    gds = draw(tmp_path / "a.gds", FULL, top_label=MET3_LABEL, top_via=True)
    assert check_rings(gds, "ARRAY").active == 9
    gds = draw(tmp_path / "b.gds", FULL, top_label=MET3_LABEL, top_via=False)
    with pytest.raises(RingCheckError, match="no active MIM unit"):
        check_rings(gds, "ARRAY")


def _error(capsys, gds, cell="ARRAY"):
    code = run(str(gds), cell)
    out = capsys.readouterr().out.splitlines()
    assert code != 0 and len(out) == 1 and out[0].startswith("check-rings ERROR:"), (code, out)


def test_missing_file_is_an_error(tmp_path, capsys):
    _error(capsys, tmp_path / "nope.gds")


def test_garbled_gds_is_an_error(tmp_path, capsys):
    (tmp_path / "junk.gds").write_bytes(os.urandom(4096))
    _error(capsys, tmp_path / "junk.gds")


def test_missing_cell_is_an_error(tmp_path, capsys):
    _error(capsys, draw(tmp_path / "a.gds", FULL), cell="NOPE")


def test_no_capm_is_an_error(tmp_path, capsys):
    ly = kdb.Layout()
    top = ly.create_cell("ARRAY")
    top.shapes(ly.layer(*MET3)).insert(kdb.Box(0, 0, 10000, 10000))
    ly.write(str(tmp_path / "plain.gds"))
    _error(capsys, tmp_path / "plain.gds")


def test_module_entry_point(tmp_path):
    gds = draw(tmp_path / "a.gds", FULL)
    done = subprocess.run([sys.executable, "-m", "polnyq.checks.rings", gds, "ARRAY"],
                          cwd=REPO, capture_output=True, text=True)
    assert (done.returncode, done.stdout) == (0, "check-rings PASS: 9 active units, 16 dummy units\n")
