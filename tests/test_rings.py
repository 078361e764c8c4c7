"""Tests for polnyq.checks.rings (check-rings), on arrays drawn here with klayout.db."""

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from polnyq.checks.rings import SIDES, RingCheckError, check_rings, run
from polnyq.layout.rules import (
    CAPM, CAPM_3, DIFF, MET2, MET2_LABEL, MET3, MET3_LABEL, MET4, MET4_LABEL, NSDM, NWELL, POLY,
    PSDM, TAP, VIA2, VIA3,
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


# transistors and guard rings

RING = 400                                # tap ring width, nm


def ring_boxes(x=0, y=0, sides=SIDES, gap=None, right=5000):
    """Four overlapping sides of a ring around the finger array at (x, y); with `gap`
    the top side is drawn as two pieces that far apart."""
    x0, y0, x1, y1 = x - 1500, y - 1500, x + right, y + 3000
    boxes = {"left": [(x0, y0, x0 + RING, y1)], "right": [(x1 - RING, y0, x1, y1)],
             "bottom": [(x0, y0, x1, y0 + RING)], "top": [(x0, y1 - RING, x1, y1)]}
    if gap is not None:
        boxes["top"] = [(x0, y1 - RING, x + 1750, y1), (x + 1750 + gap, y1 - RING, x1, y1)]
    return [box for side in sides for box in boxes[side]]


class Fets:
    """Finger arrays, tap rings and wells drawn into one cell, nm."""

    def __init__(self, name="FETS"):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def rect(self, ld, x0, y0, x1, y1, grow=0):
        self.cell.shapes(self.layout.layer(*ld)).insert(kdb.Box(x0 - grow, y0 - grow, x1 + grow, y1 + grow))
        return self

    def fingers(self, x=0, y=0, implant=NSDM, count=3):
        """Poly fingers over one diff whose lower left corner is at (x, y)."""
        self.rect(DIFF, x, y, x + 3500, y + 1500)
        self.rect(implant, x, y, x + 3500, y + 1500, grow=125)
        for left in (500, 1500, 2500)[:count]:
            self.rect(POLY, x + left, y - 300, x + left + 500, y + 1800)
        return self

    def ring(self, x=0, y=0, implant=PSDM, **kw):
        for box in ring_boxes(x, y, **kw):
            self.rect(TAP, *box)
            self.rect(implant, *box, grow=125)
        return self

    def write(self, path):
        self.layout.write(str(path))
        return str(path)


def gate_lines(kind, x=0, count=3):
    ring = "p+ tap ring" if kind == "nfet" else "n+ tap ring in its n-well"
    return [f"no guard ring: {kind} gate at ({(x + left) / 1000:g}, 0.75) um is not enclosed by a closed {ring}"
            for left in (750, 1750, 2750)[:count]]


def check_fets(tmp_path, capsys, fets, cell="FETS"):
    code = run(fets.write(tmp_path / "fets.gds"), cell)
    return code, capsys.readouterr().out.splitlines()


NFET_FAIL = gate_lines("nfet") + ["check-rings FAIL: 3 transistors without a guard ring"]
PFET_FAIL = gate_lines("pfet") + ["check-rings FAIL: 3 transistors without a guard ring"]
WELL = (-2100, -2100, 5600, 3600)         # n-well over the array and its ring


@pytest.mark.parametrize("ring", [{}, {"gap": 0}], ids=["whole", "abutting"])
def test_nfet_in_closed_p_tap_ring_passes(tmp_path, capsys, ring):
    fets = Fets().fingers().ring(**ring)
    assert check_fets(tmp_path, capsys, fets) == (0, ["check-rings PASS: 3 transistors, 3 guarded"])
    assert {t.kind for t in check_rings(tmp_path / "fets.gds", "FETS").transistors} == {"nfet"}


@pytest.mark.parametrize("ring", [
    {"sides": ("left", "right", "bottom")}, {"gap": 1}, {"gap": 300}, {"implant": NSDM}, None,
], ids=["side_missing", "gap_1nm", "gap_300nm", "n_tap", "no_ring"])
def test_nfet_without_closed_p_tap_ring_fails(tmp_path, capsys, ring):
    fets = Fets().fingers()
    if ring is not None:
        fets.ring(**ring)
    assert check_fets(tmp_path, capsys, fets) == (1, NFET_FAIL)


@pytest.mark.parametrize("inner, guarded", [(1000, 1), (999, 0)])
def test_gate_must_lie_wholly_in_the_hole(tmp_path, capsys, inner, guarded):
    fets = Fets().fingers().ring(right=inner + RING)
    assert check_fets(tmp_path, capsys, fets) == (
        1, gate_lines("nfet")[guarded:] + [f"check-rings FAIL: {3 - guarded} transistors without a guard ring"])


def test_ring_closed_only_at_corners_fails(tmp_path, capsys):
    fets = Fets().fingers()
    x0, y0, x1, y1 = -1500 + RING, -1500 + RING, 5000 - RING, 3000 - RING
    for box in ((-1500, y0, x0, y1), (x1, y0, 5000, y1), (x0, -1500, x1, y0), (x0, y1, x1, 3000)):
        fets.rect(TAP, *box).rect(PSDM, *box, grow=125)
    assert check_fets(tmp_path, capsys, fets) == (1, NFET_FAIL)


def test_pfet_in_closed_n_tap_ring_of_its_well_passes(tmp_path, capsys):
    fets = Fets().fingers(implant=PSDM).ring(implant=NSDM).rect(NWELL, *WELL)
    assert check_fets(tmp_path, capsys, fets) == (0, ["check-rings PASS: 3 transistors, 3 guarded"])
    assert {t.kind for t in check_rings(tmp_path / "fets.gds", "FETS").transistors} == {"pfet"}


def test_pfet_ring_in_another_well_fails(tmp_path, capsys):
    fets = Fets().fingers(implant=PSDM).ring(implant=NSDM).rect(NWELL, 0, 0, 3500, 1500, grow=300)
    for box in ring_boxes():
        fets.rect(NWELL, *box, grow=400)
    assert check_fets(tmp_path, capsys, fets) == (1, PFET_FAIL)


@pytest.mark.parametrize("well", [WELL, (-300, -300, 3800, 1800)], ids=["ring_in_well", "ring_outside_well"])
def test_p_tap_ring_around_pfet_fails(tmp_path, capsys, well):
    fets = Fets().fingers(implant=PSDM).ring(implant=PSDM).rect(NWELL, *well)
    assert check_fets(tmp_path, capsys, fets) == (1, PFET_FAIL)


@pytest.mark.parametrize("order", [(0, 20000), (20000, 0)], ids=["left_first", "right_first"])
@pytest.mark.parametrize("guarded", [0, 20000])
def test_only_the_unguarded_array_is_named(tmp_path, capsys, order, guarded):
    fets = Fets()
    for x in order:
        fets.fingers(x, count=1)
        if x == guarded:
            fets.ring(x)
    bare = 20000 - guarded
    assert check_fets(tmp_path, capsys, fets) == (
        1, gate_lines("nfet", bare, count=1) + ["check-rings FAIL: 1 transistors without a guard ring"])


def test_placed_cells_and_arrays_are_checked(tmp_path, capsys):
    fets = Fets("GUARDED").fingers(count=1).ring()
    guarded = fets.cell
    fets.cell = fets.layout.create_cell("BARE")
    bare = fets.fingers(count=1).cell
    fets.cell = fets.layout.create_cell("TOP")
    fets.cell.insert(kdb.CellInstArray(guarded.cell_index(), kdb.Trans(kdb.Trans.R90, 0, 0),
                                       kdb.Vector(20000, 0), kdb.Vector(0, 20000), 2, 2))
    fets.cell.insert(kdb.CellInstArray(bare.cell_index(), kdb.Trans(60000, 0)))
    assert check_fets(tmp_path, capsys, fets, "TOP") == (
        1, gate_lines("nfet", 60000, count=1) + ["check-rings FAIL: 1 transistors without a guard ring"])


@pytest.mark.parametrize("guarded, out", [
    (True, ["check-rings PASS: 9 active units, 16 dummy units, 1 transistors, 1 guarded"]),
    (False, gate_lines("nfet", -20000, count=1)
     + ["check-rings FAIL: 0 open edges, 1 transistors without a guard ring"]),
])
def test_mim_array_and_transistors_together(tmp_path, capsys, guarded, out):
    fets = Fets()
    fets.layout.read(draw(tmp_path / "array.gds", FULL))
    fets.cell = fets.layout.cell("ARRAY")
    fets.fingers(-20000, count=1)
    if guarded:
        fets.ring(-20000)
    assert check_fets(tmp_path, capsys, fets, "ARRAY") == (0 if guarded else 1, out)


def _garbled(path):
    path.write_bytes(os.urandom(4096))
    return str(path)


def _truncated(path):
    whole = Fets().fingers().ring().write(path)
    Path(whole).write_bytes(Path(whole).read_bytes()[:300])
    return whole


def _undefined_child(path):
    """A guarded array beside a placed cell whose definition is cut out of the file."""
    fets = Fets("BARE").fingers(count=1)
    bare = fets.cell
    fets.cell = fets.layout.create_cell("FETS")
    fets.fingers(count=1).ring().cell.insert(kdb.CellInstArray(bare.cell_index(), kdb.Trans(20000, 0)))
    data, records, at = Path(fets.write(path)).read_bytes(), [], 0
    while at < len(data) and int.from_bytes(data[at:at + 2], "big"):
        size = int.from_bytes(data[at:at + 2], "big")
        records.append(data[at:at + size])
        at += size
    kept, start, drop = [], 0, False
    for record in records:                # BGNSTR 05, STRNAME 06, ENDSTR 07
        if record[2] == 0x05:
            start = len(kept)
        kept.append(record)
        drop = drop or (record[2] == 0x06 and record[4:].rstrip(b"\0") == b"BARE")
        if record[2] == 0x07 and drop:
            del kept[start:]
            drop = False
    Path(path).write_bytes(b"".join(kept))
    return str(path)


@pytest.mark.parametrize("make, words", [
    (lambda path: str(path), "no such file"),
    (_garbled, "cannot read"),
    (_truncated, "cannot read"),
    (lambda path: Fets().rect(POLY, 0, 0, 500, 2000).rect(DIFF, 1000, 0, 3000, 2000).write(path),
     "no MIM unit and no transistor"),
    (_undefined_child, "not defined"),
], ids=["missing", "garbled", "truncated", "no_device", "undefined_child"])
def test_unusable_input_exits_2(tmp_path, capsys, make, words):
    code = run(make(tmp_path / "in.gds"), "FETS")
    out = capsys.readouterr().out.splitlines()
    assert code == 2 and len(out) == 1 and out[0].startswith("check-rings ERROR:") and words in out[0], out


def test_cli_names_unguarded_gates(tmp_path):
    gds = Fets().fingers().ring(implant=NSDM).write(tmp_path / "fets.gds")
    done = subprocess.run([sys.executable, "-m", "polnyq", "check-rings", gds, "FETS"],
                          cwd=REPO, capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout.splitlines() == NFET_FAIL
    assert "without a guard ring" in done.stdout
