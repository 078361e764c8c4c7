import importlib.util
import json
import math
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from decks import simulate
from polnyq import passives

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "pll_loop.sp"
POST = ROOT / "benches" / "pll_loop_post.py"
STANDIN = ROOT / "tests" / "cases" / "loopfilter_standin.spice"
PLAN = ROOT / "build" / "plan" / "pll.json"
PLAN_KEYS = {"icp_a", "kvco_hz_v", "divider", "vctl_v", "fref_hz"}
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
RESISTOR = "sky130_fd_pr__res_xhigh_po"
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"
MEASURE_HZ = 100e3

spec = importlib.util.spec_from_file_location("pll_loop_post", POST)
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)


# analytic loop

def transimpedance(frequency, elements):
    """v(vctl) per ampere into cp of the third-order filter."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    r1, c1, c2, r3, c3 = (elements[name] for name in ("r1", "c1", "c2", "r3", "c3"))
    admittance = 1 / (r1 + 1 / (s * c1)) + s * c2 + 1 / (r3 + 1 / (s * c3))
    return (1 / admittance) / (1 + s * r3 * c3)


def loop_gain(frequency, elements, params):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return params["icp"] * params["kvco"] * transimpedance(frequency, elements) / (s * params["ndiv"])


def analytic_figures(elements, params, low=1e3, high=1e8):
    """Crossover in Hz and phase margin in degrees of the analytic loop, which must cross 1 once."""
    grid = np.logspace(math.log10(low), math.log10(high), 2001)
    above = np.abs(loop_gain(grid, elements, params)) >= 1
    assert np.count_nonzero(above[1:] != above[:-1]) == 1, "the analytic loop does not cross 1 exactly once"
    crossover = 10 ** brentq(lambda x: math.log10(abs(loop_gain(10 ** x, elements, params))),
                             math.log10(low), math.log10(high), xtol=1e-12)
    phase = math.degrees(np.angle(loop_gain(crossover, elements, params)))
    return crossover, 180 + phase - 360 * math.ceil(phase / 360)


# synthetic run folders

NOMINAL = {"r1": 36e3, "c1": 32.5e-12, "c2": 0.64e-12, "r3": 100e3, "c3": 0.21e-12}
BENCH_PARAMS = {"icp": 14e-6, "kvco": 100e6, "ndiv": 16}
HEADER = " frequency       loop_mag        loop_phase_deg "


def sweep(low=1e3, high=1e8, per_decade=100):
    count = round(per_decade * math.log10(high / low)) + 1
    return np.logspace(math.log10(low), math.log10(high), count)


def data_text(frequencies, loop):
    phases = np.degrees(np.unwrap(np.angle(loop)))
    rows = [f" {f:.8e}  {abs(value):.8e} {phase:.8e} " for f, value, phase in zip(frequencies, loop, phases)]
    return "\n".join([HEADER, *rows]) + "\n"


def log_text(vctl=1.5, cp=1.5, reference=1.5, extra="", fref=10e6):
    return (f"No. of Data Rows : 1\nvctl_op = {vctl:.6e}\ncp_op = {cp:.6e}\nvctl_ref = {reference:.6e}\n"
            f"fref_hz = {fref:.6e}\n{extra}No. of Data Rows : 501\n")


def run_folder(tmp_path, data=None, log=None):
    folder = tmp_path / "run"
    folder.mkdir()
    if log is not None:
        (folder / "run.log").write_text(log)
    if data is not None:
        (folder / post.DATA).write_text(data)
    return folder


def nominal_data(low=1e3, high=1e8):
    frequencies = sweep(low=low, high=high)
    return data_text(frequencies, loop_gain(frequencies, NOMINAL, BENCH_PARAMS))


def shifted_phase(degrees):
    lines = nominal_data().splitlines()
    rows = [f"{f} {m} {float(p) + degrees:.8e}" for f, m, p in (line.split() for line in lines[1:])]
    return "\n".join([lines[0], *rows]) + "\n"


def run_post(folder):
    # -S leaves out site-packages, as signoff's system python3 has none of ours
    return subprocess.run([sys.executable, "-I", "-S", str(POST), str(folder)], capture_output=True, text=True)


def printed(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def fails_naming(done, *words):
    assert done.returncode == 1, done.stdout
    assert done.stdout == ""
    for word in words:
        assert word in done.stderr
    return done.stderr


# post script

def test_known_loop_is_read_back(tmp_path):
    done = run_post(run_folder(tmp_path, nominal_data(), log_text()))
    assert done.returncode == 0, done.stderr
    figures = printed(done.stdout)
    crossover, margin = analytic_figures(NOMINAL, BENCH_PARAMS)
    assert figures["crossover_khz"] == pytest.approx(crossover / 1e3, rel=1e-3)
    assert figures["pm_deg"] == pytest.approx(margin, rel=1e-3)
    assert figures["pm_sampled_deg"] == pytest.approx(margin - 180 * crossover / 10e6, rel=1e-3)
    assert figures["gain_low_db"] == pytest.approx(20 * math.log10(abs(loop_gain(1e3, NOMINAL, BENCH_PARAMS))), abs=1e-3)
    assert "FAILED" not in done.stdout


@pytest.mark.parametrize("turns", [-1, 1, 2])
def test_phase_branch_does_not_move_the_margin(tmp_path, turns):
    done = run_post(run_folder(tmp_path, shifted_phase(360 * turns), log_text()))
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout)["pm_deg"] == pytest.approx(analytic_figures(NOMINAL, BENCH_PARAMS)[1], rel=1e-3)


@pytest.mark.parametrize("shift", [91, -91, 180])
def test_low_phase_far_from_minus_180_fails(tmp_path, shift):
    folder = run_folder(tmp_path, shifted_phase(shift), log_text())
    fails_naming(run_post(folder), str(folder / post.DATA), "not a negative-feedback type II loop")


@pytest.mark.parametrize("shift", [89, -89])
def test_low_phase_just_inside_passes(tmp_path, shift):
    done = run_post(run_folder(tmp_path, shifted_phase(shift), log_text()))
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout)["pm_deg"] == pytest.approx(analytic_figures(NOMINAL, BENCH_PARAMS)[1] + shift, rel=1e-3)


def test_first_phase_on_the_positive_branch(tmp_path):
    # just below -180 degrees ngspice may print +179.9 for the first point and continue from there
    rows = [[float(word) for word in line.split()] for line in nominal_data().splitlines()[1:]]
    rows = [[f, m, p + 360] for f, m, p in rows]
    rows[0][2] = 179.9
    text = "\n".join([HEADER, *(f"{f:.8e} {m:.8e} {p:.8e}" for f, m, p in rows)]) + "\n"
    assert post.loop_rows(run_folder(tmp_path, text) / post.DATA)[0][2] == pytest.approx(-180.1)


def test_no_crossing_fails(tmp_path):
    folder = run_folder(tmp_path, nominal_data(high=300e3), log_text())
    fails_naming(run_post(folder), str(folder / post.DATA), "does not cross 1")


def test_two_crossings_fail(tmp_path):
    frequencies = sweep()
    loop = loop_gain(frequencies, NOMINAL, BENCH_PARAMS)
    loop = np.where(frequencies > 5e6, 2 * loop / np.abs(loop), loop)
    folder = run_folder(tmp_path, data_text(frequencies, loop), log_text())
    fails_naming(run_post(folder), str(folder / post.DATA), "crosses 1 2 times")


def test_three_crossings_fail(tmp_path):
    frequencies = sweep()
    loop = loop_gain(frequencies, NOMINAL, BENCH_PARAMS)
    loop = np.where((frequencies > 5e6) & (frequencies < 8e6), 2 * loop / np.abs(loop), loop)
    folder = run_folder(tmp_path, data_text(frequencies, loop), log_text())
    fails_naming(run_post(folder), "crosses 1 3 times")


def test_missing_data_file_fails(tmp_path):
    folder = run_folder(tmp_path, None, log_text())
    fails_naming(run_post(folder), str(folder / post.DATA), "no such file")


@pytest.mark.parametrize("fref", [0.0, -10e6])
def test_reference_frequency_that_is_not_positive_fails(tmp_path, fref):
    fails_naming(run_post(run_folder(tmp_path, nominal_data(), log_text(fref=fref))), "run.log", "fref_hz")


def test_missing_log_fails(tmp_path):
    folder = run_folder(tmp_path, nominal_data(), None)
    fails_naming(run_post(folder), str(folder / "run.log"), "no such file")


@pytest.mark.parametrize("name", ["vctl_op", "cp_op", "vctl_ref", "fref_hz"])
def test_missing_op_value_fails(tmp_path, name):
    log = "".join(line + "\n" for line in log_text().splitlines() if not line.startswith(name))
    fails_naming(run_post(run_folder(tmp_path, nominal_data(), log)), "run.log", f"no value printed for {name}")


@pytest.mark.parametrize("line, message", [
    (" 1.00000000e+05  garbage 3.0", "line 202 is not 3 numbers"),
    ("", "line 202 is not 3 numbers"),
    (" 1.00000000e+05  2.0", "line 202 is not 3 numbers"),
    (" 1.00000000e+05  nan -1.2e+02", "line 202 is not 3 numbers"),
    (" 1.00000000e+05  1e999 -1.2e+02", "line 202: not finite"),
    (" 1.00000000e+05  0 -1.2e+02", "must be positive"),
    (" 1.00000000e+03  2.0e+01 -1.2e+02", "line 202: frequency 1000 Hz does not rise"),
])
def test_garbled_line_fails(tmp_path, line, message):
    lines = nominal_data().splitlines()
    lines[201] = line
    folder = run_folder(tmp_path, "\n".join(lines) + "\n", log_text())
    fails_naming(run_post(folder), str(folder / post.DATA), message)


def test_wrong_header_fails(tmp_path):
    text = nominal_data().replace("loop_phase_deg", "loop_phase")
    fails_naming(run_post(run_folder(tmp_path, text, log_text())), "header is not")


def test_single_row_fails(tmp_path):
    text = "\n".join(nominal_data().splitlines()[:2]) + "\n"
    fails_naming(run_post(run_folder(tmp_path, text, log_text())), "fewer than two frequencies")


@pytest.mark.parametrize("node", ["vctl", "cp"])
@pytest.mark.parametrize("offset", [0.06, -0.06, 0.051, -0.051])
def test_operating_point_off_prints_failed_figures(tmp_path, node, offset):
    voltages = {"vctl": 1.5, "cp": 1.5} | {node: 1.5 + offset}
    done = run_post(run_folder(tmp_path, nominal_data(), log_text(**voltages)))
    assert done.returncode == 0, done.stderr
    distance = f"{abs(offset) * 1e3:.1f}".replace(".", r"\.")
    assert re.search(rf"(?m)^pll_loop: operating point check FAILED: {node} at .* {distance} mV from vctl0", done.stdout)
    assert len(re.findall("FAILED", done.stdout)) == 1
    assert printed(done.stdout) == {name: 0.0 for name in post.FIGURES}


@pytest.mark.parametrize("offset", [0.049, -0.049])
def test_operating_point_just_inside_passes(tmp_path, offset):
    done = run_post(run_folder(tmp_path, nominal_data(), log_text(vctl=1.5 + offset, cp=1.5 - offset)))
    assert done.returncode == 0, done.stderr
    assert "FAILED" not in done.stdout
    assert printed(done.stdout)["crossover_khz"] > 0


def test_operating_point_against_another_lock_voltage(tmp_path):
    done = run_post(run_folder(tmp_path, nominal_data(), log_text(vctl=1.5, cp=1.5, reference=1.2)))
    assert done.stdout.count("operating point check FAILED") == 2
    assert printed(done.stdout)["pm_deg"] == 0


def test_stepping_fails_operating_point(tmp_path):
    log = log_text(extra="Note: Starting dynamic gmin stepping\n")
    done = run_post(run_folder(tmp_path, nominal_data(), log))
    assert done.returncode == 0, done.stderr
    assert "1 gmin- or source-stepping notice," in done.stdout
    assert printed(done.stdout) == {name: 0.0 for name in post.FIGURES}


def start_at_gain(decibels):
    """Lowest sweep frequency at which |L| is this many dB."""
    target = 10 ** (decibels / 20)
    return 10 ** brentq(lambda x: abs(loop_gain(10 ** x, NOMINAL, BENCH_PARAMS)) - target, 3, 8)


def test_low_gain_just_under_limit_fails(tmp_path):
    folder = run_folder(tmp_path, nominal_data(low=start_at_gain(19.9)), log_text())
    fails_naming(run_post(folder), str(folder / post.DATA), "19.90 dB", "not over 20 dB")


def test_low_gain_just_over_limit_passes(tmp_path):
    done = run_post(run_folder(tmp_path, nominal_data(low=start_at_gain(20.1)), log_text()))
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout)["gain_low_db"] == pytest.approx(20.1, abs=1e-4)


def test_run_folder_from_environment(tmp_path):
    folder = run_folder(tmp_path, nominal_data(), log_text())
    done = subprocess.run([sys.executable, "-I", "-S", str(POST)], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder)})
    assert done.returncode == 0, done.stderr
    assert set(printed(done.stdout)) == set(post.FIGURES)


def test_no_run_folder_is_a_usage_error():
    done = subprocess.run([sys.executable, "-I", "-S", str(POST)], capture_output=True, text=True, env={})
    assert done.returncode == 2
    assert "SIGNOFF_DIR" in done.stderr


# parameters against the plan record

def spice_number(text):
    match = re.fullmatch(r"(?i)([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text)
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1)


def bench_params(text=None):
    """{parameter: (value, plan key)} of the .param lines that name a pll.bench key."""
    text = BENCH.read_text() if text is None else text
    found = re.findall(r"(?m)^\.param\s+(\w+)\s*=\s*(\S+)\s+\$\s+pll\.bench\.(\w+)\s*$", text)
    return {name: (spice_number(value), key) for name, value, key in found}


def param_mismatches(params, record):
    keys = [key for _, key in params.values()]
    missing = sorted(PLAN_KEYS - set(keys))
    twice = sorted({key for key in keys if keys.count(key) > 1})
    wrong = [f"{name} = {value:g} where pll.bench.{key} = {record.get(key)}" for name, (value, key) in params.items()
             if key not in record or not math.isclose(value, float(record[key]), rel_tol=1e-9)]
    return ([f"no .param for pll.bench.{key}" for key in missing] + [f"pll.bench.{key} annotated twice" for key in twice]
            + wrong)


@pytest.mark.xfail(not PLAN.exists(), strict=True,
                   reason="build/plan/pll.json does not exist yet, so the bench's parameters have no record to match")
def test_bench_params_match_plan():
    record = json.loads(PLAN.read_text()).get("pll", {}).get("bench")
    assert record is not None, f"{PLAN}: no key pll.bench"
    assert param_mismatches(bench_params(), record) == []


def test_bench_annotates_every_plan_key():
    assert {key for _, key in bench_params().values()} == PLAN_KEYS
    assert {name: value for name, (value, _) in bench_params().items()} == {
        "icp": pytest.approx(14e-6), "kvco": pytest.approx(100e6), "ndiv": 16, "vctl0": 1.5, "fref": pytest.approx(10e6)}


def test_param_check_finds_a_difference():
    params = bench_params()
    record = {key: value for value, key in params.values()}
    assert param_mismatches(params, record) == []
    assert param_mismatches(params, record | {"divider": 32}) == ["ndiv = 16 where pll.bench.divider = 32"]
    assert param_mismatches(params, record | {"icp_a": 14.1e-6}) != []
    assert param_mismatches(params, {key: value for key, value in record.items() if key != "kvco_hz_v"}) != []
    unannotated = BENCH.read_text().replace("$ pll.bench.vctl_v", "")
    assert param_mismatches(bench_params(unannotated), record) == ["no .param for pll.bench.vctl_v"]


def test_spice_numbers():
    assert spice_number("14u") == pytest.approx(14e-6)
    assert spice_number("100meg") == pytest.approx(1e8)
    assert spice_number("1.5") == 1.5
    with pytest.raises(ValueError):
        spice_number("14 u")


# the deck through ngspice with the stand-in filter

def subcircuit_devices(path, name="loopfilter"):
    """Ports and (nodes, model, parameters) of each device line in one subcircuit, continuations joined."""
    ports, devices, inside = None, [], False
    for line in re.sub(r"\n\+", " ", Path(path).read_text()).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and words[1].lower() == name:
            ports, inside = [word.lower() for word in words[2:]], True
        elif keyword == ".ends":
            inside = False
        elif inside:
            assert keyword.startswith("x"), f"{path}: {line.strip()!r} is not a kit device"
            plain = [k for k, word in enumerate(words) if "=" not in word]
            model = plain[-1]
            devices.append(([word.lower() for word in words[1:model]], words[model].lower(),
                            " ".join(words[model + 1:])))
    assert ports is not None, f"{path}: no subcircuit {name}"
    return ports, devices


def filter_roles(path):
    """{role: [(model, parameters), ...]} of R1, C1, C2, R3 and C3, told apart by the nets they join."""
    ports, devices = subcircuit_devices(path)
    assert len(ports) == 3, f"{path}: loopfilter has ports {ports}"
    cp, vctl, vss = ports
    roles = {role: [] for role in ("r1", "c1", "c2", "r3", "c3")}
    # a resistor may be drawn either way round, so its cp end goes first
    devices = [([nodes[1], nodes[0], *nodes[2:]] if model == RESISTOR and nodes[1] == cp else nodes, model, parameters)
               for nodes, model, parameters in devices]
    inner = {nodes[1] for nodes, model, _ in devices if model == RESISTOR and nodes[0] == cp and nodes[1] not in ports}
    assert len(inner) == 1, f"{path}: R1 should run from cp to one inner node, found {sorted(inner)}"
    places = {(RESISTOR, cp, *inner, vss): "r1", (RESISTOR, cp, vctl, vss): "r3",
              (CAPACITOR, *inner, vss): "c1", (CAPACITOR, cp, vss): "c2", (CAPACITOR, vctl, vss): "c3"}
    for nodes, model, parameters in devices:
        role = places.get((model, *nodes))
        assert role, f"{path}: {model} on {' '.join(nodes)} is no part of the filter"
        roles[role].append((model, parameters))
    assert len(roles["r1"]) == 1 and len(roles["r3"]) == 1, f"{path}: R1 and R3 should be one device each"
    assert all(roles[name] for name in ("c1", "c2", "c3")), f"{path}: a capacitor has no units"
    return roles


def element_deck(roles, corner, vctl0):
    """Each resistor at the lock point with 1 mV across it, and each capacitor's units in parallel, driven in AC."""
    lines = passives.header(passives.corners()[corner])
    prints = {"op": [], "ac": []}
    for role, units in roles.items():
        for number, (model, parameters) in enumerate(units):
            if model == RESISTOR:
                lines += [f"v{role}a {role}a 0 dc {vctl0 + 0.5e-3:.6g}", f"v{role}b {role}b 0 dc {vctl0 - 0.5e-3:.6g}",
                          f"x{role} {role}a {role}b 0 {model} {parameters}"]
                prints["op"] += [f"let {role}_ohm = 1e-3/(-i(v{role}a))", f"print {role}_ohm"]
            else:
                if number == 0:
                    lines.append(f"v{role} {role}t 0 dc {vctl0:.6g} ac 1")
                    prints["ac"] += [f"let {role}_f = imag(-i(v{role}))/(2*pi*{MEASURE_HZ:g})", f"print {role}_f"]
                lines.append(f"x{role}_{number} {role}t 0 {model} {parameters}")
    lines += [".control", "op", *prints["op"], f"ac lin 1 {MEASURE_HZ:g} {MEASURE_HZ:g}", *prints["ac"], ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measured_elements(folder, corner, vctl0):
    roles = filter_roles(STANDIN)
    simulate(folder, element_deck(roles, corner, vctl0))
    text = (folder / "run.log").read_text()
    elements = {}
    for role in roles:
        unit = "ohm" if role.startswith("r") else "f"
        found = re.findall(rf"(?m)^{role}_{unit} = (\S+)$", text)
        assert len(found) == 1, f"{folder / 'run.log'}: no single value for {role}"
        elements[role] = float(found[0])
        assert elements[role] > 0 and math.isfinite(elements[role]), f"{role} = {found[0]}"
    return elements


def bench_deck(corner, keep=lambda line: True, netlist=STANDIN):
    """The bench with the corner's model lines in place of its title and a filter included, the stand-in by default."""
    lines = BENCH.read_text().split("\n")
    head = passives.header(passives.corners()[corner]) + [f".include {netlist}"]
    return "\n".join(head + [line for line in lines[1:] if keep(line)]) + "\n"


def corner_run(folder, corner):
    started = time.perf_counter()
    simulate(folder / "bench", bench_deck(corner))
    seconds = time.perf_counter() - started
    done = run_post(folder / "bench")
    assert done.returncode == 0, done.stderr
    assert "FAILED" not in done.stdout, done.stdout
    params = {name: value for name, (value, _) in bench_params().items()}
    elements = measured_elements(folder / "elements", corner, params["vctl0"])
    return printed(done.stdout), analytic_figures(elements, params), elements, seconds


@pytest.fixture(scope="module")
def corners(tmp_path_factory):
    found = {}

    def run(corner):
        if corner not in found:
            found[corner] = corner_run(tmp_path_factory.mktemp(corner), corner)
        return found[corner]

    return run


def report(corner, figures, analytic, elements, seconds):
    print(f"{corner}: crossover {figures['crossover_khz']:.3f} kHz (analytic {analytic[0] / 1e3:.3f}), "
          f"pm {figures['pm_deg']:.3f} deg (analytic {analytic[1]:.3f}), gain_low {figures['gain_low_db']:.2f} dB, "
          f"R1 {elements['r1'] / 1e3:.3f} k, R3 {elements['r3'] / 1e3:.3f} k, C1 {elements['c1'] * 1e12:.3f} p, "
          f"C2 {elements['c2'] * 1e12:.4f} p, C3 {elements['c3'] * 1e12:.4f} p, deck {seconds:.2f} s")


def test_stand_in_roles():
    roles = filter_roles(STANDIN)
    assert {role: len(units) for role, units in roles.items()} == {"r1": 1, "c1": 40, "c2": 12, "r3": 1, "c3": 4}


def test_resistor_drawn_the_other_way_round(tmp_path):
    text = STANDIN.read_text().replace("xr1 cp mid vss", "xr1 mid cp vss").replace("xr3 cp vctl vss", "xr3 vctl cp vss")
    assert text != STANDIN.read_text()
    (tmp_path / "turned.spice").write_text(text)
    assert filter_roles(tmp_path / "turned.spice") == filter_roles(STANDIN)


def test_stray_device_is_refused(tmp_path):
    text = STANDIN.read_text().replace(".ends", f"xstray cp vss {CAPACITOR} w=5 l=5\nxodd mid vctl {CAPACITOR} w=5 l=5\n.ends")
    (tmp_path / "odd.spice").write_text(text)
    with pytest.raises(AssertionError, match="no part of the filter"):
        filter_roles(tmp_path / "odd.spice")


@pytest.mark.parametrize("corner", ["tt", "ss_3v0"])
def test_deck_matches_analytic_loop(corners, corner):
    figures, (crossover, margin), elements, seconds = corners(corner)
    report(corner, figures, (crossover, margin), elements, seconds)
    assert figures["crossover_khz"] == pytest.approx(crossover / 1e3, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["gain_low_db"] > post.GAIN_LOW_MIN_DB


def test_high_r_and_c_move_the_figures_as_the_analytic_loop(corners):
    typical, slow = corners("tt"), corners("ss_3v0")
    for corner, run in (("tt", typical), ("ss_3v0", slow)):
        report(corner, *run)
    (figures_tt, analytic_tt, elements_tt, _), (figures_ss, analytic_ss, elements_ss, _) = typical, slow
    assert all(elements_ss[name] > elements_tt[name] for name in elements_tt), (elements_tt, elements_ss)
    assert figures_ss["crossover_khz"] > figures_tt["crossover_khz"]
    ratio = figures_ss["crossover_khz"] / figures_tt["crossover_khz"]
    assert ratio == pytest.approx(analytic_ss[0] / analytic_tt[0], rel=0.01)
    shift = figures_ss["pm_deg"] - figures_tt["pm_deg"]
    assert shift == pytest.approx(analytic_ss[1] - analytic_tt[1], abs=0.5)


def test_deck_without_servo_fails_operating_point(tmp_path):
    assert "\nlservo" in bench_deck("tt")
    simulate(tmp_path, bench_deck("tt", keep=lambda line: not line.startswith("lservo")))
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "operating point check FAILED: run.log holds" in done.stdout
    assert printed(done.stdout)["crossover_khz"] == 0


def test_deck_with_pump_sign_reversed_fails(tmp_path):
    reversed_pump = bench_deck("tt").replace("gpump 0 cp 0 pfdin", "gpump cp 0 0 pfdin")
    assert reversed_pump != bench_deck("tt")
    done = run_post(simulate(tmp_path, reversed_pump))
    fails_naming(done, "not a negative-feedback type II loop")


# the sized filter against the sizing

SIZED = ROOT / "build" / "netlist" / "loopfilter.spice"


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    from polnyq.sizing import pll
    from polnyq.spec import load_pll
    assert SIZED.exists(), f"{SIZED}: no netlist; run make netlists"
    spec = load_pll(ROOT / "specs" / "pll.toml")
    table = passives.load()
    design = pll.size(spec, table)
    predicted = {corner: result for corner, _, result in pll.corner_figures(spec, table, design, ["tt", "ss_3v0"])}
    measured = {}
    for corner in predicted:
        folder = tmp_path_factory.mktemp(f"sized_{corner}")
        simulate(folder, bench_deck(corner, netlist=SIZED))
        done = run_post(folder)
        assert done.returncode == 0, done.stderr
        assert "FAILED" not in done.stdout, done.stdout
        measured[corner] = printed(done.stdout)
    return predicted, measured


def test_bench_holds_the_sizing_at_tt(sized):
    predicted, measured = sized
    figures, expected = measured["tt"], predicted["tt"]
    print(f"tt: crossover {figures['crossover_khz']:.2f} kHz against {expected.crossover / 1e3:.2f}, "
          f"margin {figures['pm_deg']:.2f} deg against {expected.margin:.2f}")
    assert figures["crossover_khz"] == pytest.approx(expected.crossover / 1e3, rel=0.10)
    # the AC bench has no sampling delay, so it is held to the continuous margin
    assert figures["pm_deg"] == pytest.approx(expected.margin, abs=2.0)
    assert figures["pm_sampled_deg"] == pytest.approx(expected.sampled, abs=2.0)


def test_bench_moves_to_ss_3v0_as_the_sizing_predicts(sized):
    predicted, measured = sized
    crossover = measured["ss_3v0"]["crossover_khz"] - measured["tt"]["crossover_khz"]
    margin = measured["ss_3v0"]["pm_deg"] - measured["tt"]["pm_deg"]
    assert math.copysign(1, crossover) == math.copysign(1, predicted["ss_3v0"].crossover - predicted["tt"].crossover)
    assert math.copysign(1, margin) == math.copysign(1, predicted["ss_3v0"].margin - predicted["tt"].margin)
    assert abs(crossover) > 0.05 * measured["tt"]["crossover_khz"]
