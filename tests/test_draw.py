from pathlib import Path

import pytest

from polnyq import draw

ROOT = Path(__file__).resolve().parents[1]

LIMITS = """
[[spec]]
name = "delta"
figure = "delta.delta"
samples = 3
statistic = "3sigma"
min = -0.003
max = 0.003
"""


def folder(tmp_path, values, limits=LIMITS):
    (tmp_path / "limits.toml").write_text(limits)
    for number, value in enumerate(values, 1):
        run = tmp_path / "draw" / "spec" / "delta" / f"tt_sample_{number}"
        run.mkdir(parents=True)
        (run / "post.log").write_text(f"delta: phase 1\ndelta = {value}\nsqnr_db = 42\n")
    return tmp_path / "draw", tmp_path / "limits.toml"


@pytest.mark.parametrize("values, outside", [(["0.0029", "-0.0029", "0"], 0), (["0.0031", "-0.0029", "0"], 1),
                                             (["-0.0029", "0.0031", "-0.0031"], 2)])
def test_count_just_past_each_bound(tmp_path, values, outside):
    found, count, low, high = draw.count(*folder(tmp_path, values))
    assert count == outside
    assert (low, high) == (-0.003, 0.003)


def test_run_prints_the_count(tmp_path, capsys):
    runs, limits = folder(tmp_path, ["0.0031", "0", "0.001"])
    assert draw.run(runs, 7, limits) == 0
    assert "1 of 3 samples outside" in capsys.readouterr().out


def test_missing_sample_fails(tmp_path):
    with pytest.raises(draw.DrawError, match="2 samples"):
        draw.count(*folder(tmp_path, ["0", "0"]))


@pytest.mark.parametrize("value", ["nan", "zero", "1e400"])
def test_garbled_value_fails(tmp_path, value):
    with pytest.raises(draw.DrawError):
        draw.count(*folder(tmp_path, ["0", value, "0"]))


def test_figure_printed_twice_fails(tmp_path):
    runs, limits = folder(tmp_path, ["0", "0", "0"])
    log = runs / "spec" / "delta" / "tt_sample_2" / "post.log"
    log.write_text(log.read_text() + "delta = 0.1\n")
    with pytest.raises(draw.DrawError, match="2 times"):
        draw.count(runs, limits)


@pytest.mark.parametrize("limits", ["", LIMITS.replace('name = "delta"', 'name = "noise"'),
                                    LIMITS.replace("min = -0.003\n", ""), "[[spec]\n"])
def test_missing_or_garbled_row_fails(tmp_path, limits):
    with pytest.raises(draw.DrawError):
        draw.count(*folder(tmp_path, ["0", "0", "0"], limits))


def test_locked_row_is_read():
    assert draw.row_bounds(ROOT / "signoff" / "integrator.limits.toml") == ("delta", -0.003, 0.003, 40)


def test_run_fails_on_a_bad_folder(tmp_path, capsys):
    assert draw.run(tmp_path / "none", 1, folder(tmp_path, [])[1]) == 1
    assert "mc-draw FAIL" in capsys.readouterr().out
