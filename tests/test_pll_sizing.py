"""PLL sizing: hand checks of the filter solve, the capacitance budget and the limits of the devices."""

import dataclasses
import math

import pytest

from polnyq import cli, passives, pll_plan
from polnyq.sizing import pll
from polnyq.spec import load_pll
from test_pll_spec import SPEC, pll_copy


@pytest.fixture(scope="module")
def spec():
    return load_pll(SPEC)


@pytest.fixture(scope="module")
def table():
    return passives.load()


@pytest.fixture(scope="module")
def design(spec, table):
    return pll.size(spec, table)


def test_second_order_hand_check(spec):
    # C3 set to nothing: the plan's second-order formulas, worked here apart from the tool
    second = dataclasses.replace(spec, c3_ratio=0.0)
    icp = 10e-6
    wc = 2 * math.pi * 500e3
    margin = math.radians(60 + math.degrees(wc * 100e-9 / 2))
    b = 2 * math.sin(margin) / (1 - math.sin(margin))
    total = icp * (2 * math.pi * 100e6) * math.sqrt(b + 1) / (2 * math.pi * 16 * wc ** 2)
    c1 = total * b / (b + 1)
    r1 = math.sqrt(b + 1) / (wc * c1)
    values = pll.solve(second, icp)
    assert values.c3 == 0
    assert values.total == pytest.approx(total, rel=0.01)
    assert values.r1 == pytest.approx(r1, rel=0.01)
    assert values.c1 / values.c2 == pytest.approx(b, rel=0.01)


def test_third_order_solve_meets_its_targets(spec):
    values = pll.solve(spec, 14e-6)
    found = pll.figures(14e-6, spec.kvco, spec.divider, spec.fref, values)
    assert found.crossover == pytest.approx(500e3, rel=1e-4)
    assert found.sampled == pytest.approx(60, abs=0.01)
    assert found.margin == pytest.approx(60 + 9.0, abs=0.01)
    assert values.r3 * values.c3 == pytest.approx(1 / (10 * 2 * math.pi * 500e3), rel=1e-6)
    assert values.c3 == pytest.approx(0.5 * values.c2, rel=1e-9)


def test_margin_peaks_at_the_crossover(spec):
    values = pll.solve(spec, 14e-6)
    margins = [180 + math.degrees(pll.np.angle(pll.loop_gain(f, 14e-6, spec.kvco, spec.divider, values)))
               for f in (400e3, 500e3, 625e3)]
    assert margins[1] > margins[0] and margins[1] > margins[2]


def test_sized_design(spec, design):
    assert design.icp == pytest.approx(14e-6)
    assert design.nominal.total <= 50e-12
    # one more step of pump current would need more than the budget
    assert [total for icp, total in design.candidates if math.isclose(icp, 15e-6)][0] > 50e-12
    assert all(design.units[name] >= 1 for name in ("c1", "c2", "c3"))
    assert design.lengths_um["r3"] <= spec.resistor_max_length_um


def test_budget_just_met_keeps_the_current(spec, table, design):
    met = dataclasses.replace(spec, capacitance_max=design.nominal.total)
    assert pll.size(met, table).icp == pytest.approx(design.icp)


def test_budget_just_past_steps_the_current_down(spec, table, design):
    past = dataclasses.replace(spec, capacitance_max=design.nominal.total - 1e-15)
    assert pll.size(past, table).icp == pytest.approx(design.icp - spec.pump_step)


def test_no_current_above_the_floor_closes(spec, table):
    tight = dataclasses.replace(spec, capacitance_max=1e-12)
    with pytest.raises(pll.SizingError, match=r"no pump current .* floor of 2 uA .* 1 pF"):
        pll.size(tight, table)


def test_c3_under_one_unit(spec, table):
    small = dataclasses.replace(spec, c3_ratio=0.05, resistor_max_length_um=400.0)
    with pytest.raises(pll.SizingError, match=r"C3 needs .* under one 5 um MIM unit"):
        pll.size(small, table)


def test_r3_longer_than_the_spec_allows(spec, table, design):
    short = dataclasses.replace(spec, resistor_max_length_um=design.lengths_um["r3"] - 0.005)
    with pytest.raises(pll.SizingError, match=r"R3 of .* over filter.resistor_max_length"):
        pll.size(short, table)


@pytest.mark.parametrize("ratio, fits", [(0.0767, False), (0.0783, True)])
def test_c3_about_one_unit(spec, table, ratio, fits):
    # C3 at 0.99 and 1.01 of the 5 um unit's 53.05 fF
    changed = dataclasses.replace(spec, c3_ratio=ratio, resistor_max_length_um=200.0)
    if fits:
        assert pll.size(changed, table).units["c3"] == 1
    else:
        with pytest.raises(pll.SizingError, match="C3 needs"):
            pll.size(changed, table)


def test_r3_at_the_length_limit(spec, table, design):
    exact = dataclasses.replace(spec, resistor_max_length_um=design.lengths_um["r3"])
    assert pll.size(exact, table).lengths_um == design.lengths_um


def test_corner_skews_move_the_crossover(spec, table, design):
    rows = {corner: result for corner, _, result in pll.corner_figures(spec, table, design, ["tt", "ss_3v0", "ff_3v6"])}
    # above the zero the loop gain goes with R1, so R high raises the crossover though C rises too
    assert rows["ff_3v6"].crossover < rows["tt"].crossover < rows["ss_3v0"].crossover
    assert rows["ss_3v0"].sampled < rows["tt"].sampled


def corner_rows(crossovers, margins):
    return [(name, None, pll.Figures(crossover, margin + 9, margin))
            for name, crossover, margin in zip(("a", "b"), crossovers, margins)]


@pytest.mark.parametrize("crossovers, margins, missed", [
    ((500e3, 500e3), (60, 60), []),
    ((399.9e3, 500e3), (60, 60), ["a"]),
    ((500e3, 600.1e3), (60, 60), ["b"]),
    ((400e3, 600e3), (55, 55), []),
    ((500e3, 500e3), (54.9, 60), ["a"]),
    ((500e3, 500e3), (60, 54.9), ["b"]),
])
def test_misses_name_the_corner(spec, crossovers, margins, missed):
    found = pll.misses(spec, corner_rows(crossovers, margins))
    assert [line.split(" at ")[1].split()[0] for line in found] == missed


def test_command_names_the_corner_that_misses(tmp_path, capsys):
    path = pll_copy(tmp_path, {"corners.crossover_min": '"499 kHz"', "loop.crossover": '"500 kHz"'})
    assert cli.main(["pll", str(path)]) == 1
    out = capsys.readouterr().out
    # the fast corner's lower R1 brings the crossover down
    assert "pll FAIL: crossover of" in out and "at ff_3v0" in out and "at ss_3v0" not in out


def test_plan_record_and_netlist(tmp_path, design):
    from polnyq import netlist
    record = pll_plan.build(SPEC)
    text = netlist.loopfilter(record)
    assert text.count("sky130_fd_pr__cap_mim_m3_1 w=20 l=20") == design.units["c1"]
    assert text.count("sky130_fd_pr__res_xhigh_po") == 2
    assert " m=" not in text
    assert record["pll"]["bench"]["icp_a"] == pytest.approx(design.icp)
