import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("measure", ROOT / "studies" / "bench_cost" / "measure.py")
measure = importlib.util.module_from_spec(spec)
spec.loader.exec_module(measure)

DECK = """* loop gain
vrefp refp 0 dc {vcm} ac 0
vrefn refn 0 dc {vcm} ac 0
.control
op
ac dec 20 100 10e9
.endc
.param vdd=3.0
.end
"""


def test_stand_in_steps_the_references_and_runs_a_transient():
    deck = measure.stand_in(DECK)
    assert "pulse({vcm} {vcm+0.25}" in deck and "pulse({vcm} {vcm-0.25}" in deck
    assert "tran 10p 40n 0 10p" in deck and "ac dec" not in deck
    assert deck.rstrip().endswith(".end") and ".param vdd=3.0" in deck


@pytest.mark.parametrize("broken, says", [
    (DECK.replace("vrefn refn 0 dc {vcm} ac 0\n", ""), "no line"),
    (DECK.replace(".endc\n", ""), "no .endc"),
])
def test_stand_in_refuses_another_deck(broken, says):
    with pytest.raises(measure.MeasureError, match=says):
        measure.stand_in(broken)


def test_timepoints_reads_one_count():
    assert measure.timepoints("Transient iterations = 8062\nTransient timepoints = 4014\n") == 4014


@pytest.mark.parametrize("log", ["", "Transient timepoints = 10\nTransient timepoints = 12\n", "Transient timepoints = many\n"])
def test_timepoints_refuses_no_count_or_two(log):
    with pytest.raises(measure.MeasureError):
        measure.timepoints(log)


def test_data_rows_counts_without_headers(tmp_path):
    (tmp_path / "a.data").write_text("time vod\n1 2\n3 4\n")
    (tmp_path / "b.data").write_text("time vod\n1 2\n")
    assert measure.data_rows(tmp_path, ("a.data", "b.data")) == 3
    with pytest.raises(measure.MeasureError, match="no such file"):
        measure.data_rows(tmp_path, ("a.data", "c.data"))


def test_missing_run_folder_fails(tmp_path):
    (tmp_path / "swing" / "tt").mkdir(parents=True)
    (tmp_path / "swing" / "tt" / "run.sp").write_text("* deck\n")
    with pytest.raises(measure.MeasureError, match="cells.spice"):
        measure.corner_folder(tmp_path, "swing", "tt")
    with pytest.raises(measure.MeasureError, match="spiceinit"):
        measure.spiceinit(tmp_path / "spec")
