import pytest

from polnyq import predictions

PLAN = {"ota": {"predicted": {
    "ss_3v0": {"settle_s": [30e-9, 34e-9], "supply_a": 0.9e-3},
    "tt": {"settle_s": [25e-9, 28e-9], "supply_a": 0.89e-3},
}}}


def values(settle=30.0, full=34.0, supply=0.9, tt=True, netlist="layout"):
    rows = ["row,where,value,unit,netlist",
            f"settling,ss_3v0,{settle},ns,{netlist}",
            f"settling_full,ss_3v0,{full},ns,{netlist}",
            f"supply_current,ss_3v0,{supply},mA,{netlist}",
            f"dc_gain,ss_3v0,75,dB,{netlist}"]
    if tt:
        rows += ["settling,tt,20,ns,layout", "settling_full,tt,22,ns,layout", "supply_current,tt,0.88,mA,layout"]
    return "\n".join(rows) + "\n"


def held(text):
    return {item.row: item for item in predictions.compare(predictions.read_values(text), PLAN) if item.held}


def test_equal_figures_pass():
    found = held(values())
    assert all(item.passed for item in found.values())
    assert found["settling"].error == pytest.approx(0.0)


# the prediction 30 ns against a bench 30% slower or faster
@pytest.mark.parametrize("bench, passed", [(30 / 1.299, True), (30 / 1.301, False), (30 / 0.701, True),
                                           (30 / 0.699, False)])
def test_settling_limit(bench, passed):
    assert held(values(settle=bench))["settling"].passed is passed


@pytest.mark.parametrize("bench, passed", [(34 / 1.299, True), (34 / 0.699, False)])
def test_full_step_limit(bench, passed):
    assert held(values(full=bench))["settling_full"].passed is passed


@pytest.mark.parametrize("bench, passed", [(0.9 / 1.099, True), (0.9 / 1.101, False), (0.9 / 0.901, True),
                                           (0.9 / 0.899, False)])
def test_supply_limit(bench, passed):
    assert held(values(supply=bench))["supply_current"].passed is passed


def test_other_corners_are_recorded_only():
    found = predictions.compare(predictions.read_values(values()), PLAN)
    tt = [item for item in found if item.corner == "tt"]
    assert len(tt) == 3 and not any(item.held for item in tt)
    assert "recorded" in predictions.report(found)


def test_missing_corner_fails():
    text = values().replace("settling_full,ss_3v0,34.0,ns,layout\n", "")
    with pytest.raises(predictions.PredictionError, match="no settling_full at ss_3v0"):
        predictions.compare(predictions.read_values(text), PLAN)


@pytest.mark.parametrize("text, message", [
    ("row,where,value\nsettling,ss_3v0,30\n", "header"),
    (values().replace("30.0,ns", "thirty,ns"), "not a number"),
    (values().replace("30.0,ns", "30.0,us"), "unit"),
    (values().replace("30.0,ns", "-30.0,ns"), "is -30.0"),
    (values(netlist="schematic"), "on the schematic"),
    (values() + "settling,ss_3v0,31,ns,layout\n", "twice"),
    (values().replace("settling,tt,20,ns,layout", "settling,tt,20,ns"), "4 fields"),
])
def test_garbled_values_fail(text, message):
    with pytest.raises(predictions.PredictionError, match=message):
        predictions.read_values(text)


def test_run_exit_codes(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr("polnyq.plan.read", lambda path: PLAN)
    good = tmp_path / "good.csv"
    good.write_text(values())
    assert predictions.run(good, "plan.json") == 0
    bad = tmp_path / "bad.csv"
    bad.write_text(values(settle=20.0))
    assert predictions.run(bad, "plan.json") == 1
    assert "predictions FAIL: settling at ss_3v0" in capsys.readouterr().out
    with pytest.raises(predictions.PredictionError, match="no such file"):
        predictions.run(tmp_path / "none.csv", "plan.json")
