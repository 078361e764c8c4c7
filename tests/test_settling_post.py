import importlib.util
import json
import math
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("settling_post", ROOT / "benches" / "settling_post.py")
post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(post)

A1 = 0.2
TAU = 3e-9
LOW = -0.17


def levels():
    """Output level at the start of each phase 0..7, as the deck's schedule steps it."""
    steps = {1: 1.0, 2: -1.0, 3: 1.0, 4: -1.0, 5: 1.7, 6: -1.7}
    found, level = [], LOW
    for phase in range(8):
        found.append(level)
        level += A1 * steps.get(phase, 0.0)
    return found


def record(tau=TAU, tau_by_phase=None, vocm=1.5, xcm=0.7, idd=0.9e-3, drift=0.0, scale=None):
    """A settling.data text: each step an exponential from its edge, 0.1 ns a point."""
    start = levels()
    lines = [" ".join(post.COLUMNS)]
    for k in range(7001):
        t = k * 0.1e-9
        phase = min(int(t // post.PHASE_S), 6)
        edge = phase * post.PHASE_S + post.EDGE_S
        step = start[phase + 1] - start[phase]
        if scale and phase in scale:
            step *= scale[phase]
        own = (tau_by_phase or {}).get(phase, tau)
        value = start[phase] + (step * (1 - math.exp(-(t - edge) / own)) if t > edge else 0.0)
        value += drift * (t - phase * post.PHASE_S)
        lines.append(f"{t:.6e} {value:.9e} {vocm:.6e} {xcm:.6e} {idd:.6e}")
    return "\n".join(lines) + "\n"


def run_folder(tmp_path, data=None, log="vcm_v = 1.5\nx_target_v = 0.7\n"):
    folder = tmp_path / "run"
    folder.mkdir()
    if log is not None:
        (folder / "run.log").write_text(log)
    if data is not None:
        (folder / "settling.data").write_text(data)
    return folder


def figures(lines):
    return {m[1]: float(m[2]) for m in (re.match(r"(\w+) = (\S+)$", line) for line in lines) if m}


def expected_ns(tau=TAU):
    # the last exit from the band of an exponential, from its edge
    return tau * math.log(1 / post.TOLERANCE) * 1e9


def test_exponential_settles_in_tau_ln_2000(tmp_path):
    found = figures(post.measure(run_folder(tmp_path, record())))
    assert found["t_settle_ns"] == pytest.approx(expected_ns(), rel=2e-3)
    assert found["t_settle_full_ns"] == pytest.approx(expected_ns(), rel=2e-3)
    assert found["idd_ma"] == pytest.approx(0.9, rel=1e-9)
    assert found["vocm_err_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("slow", [3, 4])
def test_slower_step_of_a_pair_sets_the_figure(tmp_path, slow):
    found = figures(post.measure(run_folder(tmp_path, record(tau_by_phase={slow: 4e-9}))))
    assert found["t_settle_ns"] == pytest.approx(expected_ns(4e-9), rel=2e-3)
    assert found["t_settle_full_ns"] == pytest.approx(expected_ns(), rel=2e-3)


@pytest.mark.parametrize("slow", [5, 6])
def test_slower_full_step_sets_the_full_figure(tmp_path, slow):
    found = figures(post.measure(run_folder(tmp_path, record(tau_by_phase={slow: 4.5e-9}))))
    assert found["t_settle_full_ns"] == pytest.approx(expected_ns(4.5e-9), rel=2e-3)
    assert found["t_settle_ns"] == pytest.approx(expected_ns(), rel=2e-3)


@pytest.mark.parametrize("offset, fails", [(0.0499, False), (0.0501, True), (-0.0501, True)])
def test_output_common_mode_check(tmp_path, offset, fails):
    lines = post.measure(run_folder(tmp_path, record(vocm=1.5 + offset)))
    found = figures(lines)
    assert (found["t_settle_ns"] == post.FAILED_NS) is fails
    assert found["vocm_err_mv"] == pytest.approx(abs(offset) * 1e3, rel=1e-6)


@pytest.mark.parametrize("offset, fails", [(0.0499, False), (0.0501, True), (-0.0501, True)])
def test_summing_node_check(tmp_path, offset, fails):
    found = figures(post.measure(run_folder(tmp_path, record(xcm=0.7 + offset))))
    assert (found["t_settle_full_ns"] == post.FAILED_NS) is fails


def test_wrong_step_sizes_fail(tmp_path):
    # the full steps only 1.5 times the small ones
    found = figures(post.measure(run_folder(tmp_path, record(scale={5: 1.5 / 1.7, 6: 1.5 / 1.7}))))
    assert found["t_settle_ns"] == post.FAILED_NS


def test_step_of_the_wrong_sign_fails(tmp_path):
    found = figures(post.measure(run_folder(tmp_path, record(scale={3: -1.0}))))
    assert found["t_settle_ns"] == post.FAILED_NS


def test_drifting_output_fails(tmp_path):
    # 3 mV/us over the last 20 ns is 60 uV, over half the 100 uV band of the 1 V step
    lines = post.measure(run_folder(tmp_path, record(drift=3e3)))
    assert figures(lines)["t_settle_ns"] == post.FAILED_NS
    assert any("still moves" in line for line in lines)


def test_supply_takes_the_larger_period(tmp_path):
    text = record().splitlines()
    out = [text[0]]
    for line in text[1:]:
        words = line.split()
        if float(words[0]) > 500e-9:
            words[4] = "1.1e-03"
        out.append(" ".join(words))
    found = figures(post.measure(run_folder(tmp_path, "\n".join(out) + "\n")))
    assert found["idd_ma"] == pytest.approx(1.1, rel=2e-3)


@pytest.mark.parametrize("data, log, message", [
    (None, "vcm_v = 1.5\nx_target_v = 0.7\n", "no such file"),
    ("time vod vocm xcm idd\n", "vcm_v = 1.5\nx_target_v = 0.7\n", "fewer than two"),
    ("time vod vocm idd\n0 0 0 0\n1 0 0 0\n", "vcm_v = 1.5\nx_target_v = 0.7\n", "header"),
    ("time vod vocm xcm idd\n0 0 0 0 x\n1 0 0 0 0\n", "vcm_v = 1.5\nx_target_v = 0.7\n", "numbers"),
    ("time vod vocm xcm idd\n0 0 0 0 0\n1e-7 0 0 0 0\n", "vcm_v = 1.5\nx_target_v = 0.7\n", "outside the record"),
    ("", None, "no such file"),
    ("", "x_target_v = 0.7\n", "no value printed for vcm_v"),
    ("", "vcm_v = 1.5\nx_target_v = nan?\n", "not a number"),
])
def test_missing_or_garbled_input_fails(tmp_path, data, log, message):
    folder = run_folder(tmp_path, record() if data == "" else data, log)
    with pytest.raises(post.PostError, match=message):
        post.measure(folder)


def test_time_must_advance(tmp_path):
    text = "time vod vocm xcm idd\n0 0 0 0 0\n0 0 0 0 0\n"
    with pytest.raises(post.PostError, match="does not advance"):
        post.measure(run_folder(tmp_path, text))


def test_main_exit_codes(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path, record())
    assert post.main(["post", str(folder)]) == 0
    assert "t_settle_ns = " in capsys.readouterr().out
    assert post.main(["post", str(tmp_path / "none")]) == 1
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["post"]) == 2


# the deck against the plan record

DECK = ROOT / "benches" / "settling.sp"
PLAN = ROOT / "build" / "plan" / "integrator.json"


def deck_params():
    text = DECK.read_text()
    return {name: (value, key) for name, value, key in
            re.findall(r"(?m)^\.param\s+(\w+)\s*=\s*(\S+)\s+\$\s+(\S.*?)\s*$", text)}


def number(text):
    scale = {"p": 1e-12, "n": 1e-9, "f": 1e-15}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def test_deck_params_match_plan():
    record = json.loads(PLAN.read_text())
    params = deck_params()
    units = record["caparray"]["capacitors"]
    expected = {"vcm": record["design"]["vcm_v"], "vcmx": record["ota"]["vcmx_v"],
                "a1": units["c1p"]["active"] / units["cfbp"]["active"], "vref": record["design"]["vref_v"],
                "full": record["design"]["full_scale"], "cl": record["ota"]["bench"]["cl_f"]}
    assert set(params) == set(expected)
    for name, value in expected.items():
        assert number(params[name][0]) == pytest.approx(value, rel=1e-9), name


def test_cmc_start_lies_near_the_predicted_point():
    # the CMFB's first swap removes any start error, so the start needs only to be near
    record = json.loads(PLAN.read_text())
    start = re.search(r"(?m)^\.param cmc_start = \{vdd - ([\d.]+)\}", DECK.read_text())
    assert start
    for corner, figures_ in record["ota"]["predicted"].items():
        if figures_["crossing"]:
            continue
        vdd = {"3v0": 3.0, "3v6": 3.6}.get(corner.split("_")[1] if "_" in corner else "", 3.3)
        assert abs(vdd - float(start[1]) - figures_["nodes_v"]["cmref"]) < 0.1, corner
