#!/usr/bin/env python3
"""Input-referred in-band noise of the first integrator, from .noise of its static phases and a clocked transient."""

import cmath
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

# the other benches' post scripts, for their readers of ngspice's output
sys.path.insert(0, str(Path(__file__).resolve().parent))
from ota_post import NUMBER, PostError, numeric_rows, read, scalar  # noqa: E402
from settling_post import at, rows  # noqa: E402

BENCHES = Path(__file__).resolve().parent
PLAN = BENCHES.parent / "build/plan/integrator.json"
STATIC_DECK = BENCHES / "noise_static.sp"
CLOCKED_DECK = BENCHES / "noise_clocked.sp"
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\nset norefvalue\n"
# ngspice's time limits: the static deck, and the clocked deck's start and each of its phases
STATIC_TIMEOUT_S = 600
CLOCKED_TIMEOUT_S = 300
PHASE_TIMEOUT_S = 20

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

# static phases
SAMPLE_CAPACITORS = ("c1p", "c1n", "c2p", "c2n")
TRANSFER_PATHS = ("c1", "c2")
SPECTRUM_POINTS = {"sample": 101, "transfer": 111}
SAMPLE_BAND_HZ = (1e3, 1e13)
TRANSFER_BAND_HZ = (10.0, 1e12)
# Below this the noise across a transferring capacitor counts as flat at its value here, so that
# flicker is not taken for white noise.
WHITE_FROM_HZ = 1e6
TOTAL_LIMIT = 0.01
# The extracted array's plate parasitics take about 10% off kT/C and the high MIM corner 10% more.
SAMPLE_LIMIT = 0.3

# the clocked deck's schedule: phase k ends at k * PHASE_S, when its top-plate switch opens
PHASE_S = 100e-9
# The output is read 2 ns after the top-plate switch opens, while it holds and before the bottom plates
# open. Read 1 ns before, it still lagged the trnoise ramp, and b_y came out 8 to 14% under the gain;
# read 4 to 5 ns after, the gap's switching moved the extracted integrator's step gain by up to 2%.
READ_S = 2e-9
WARM_UP_PHASES = 1
# phase: (path, u - y in units of vref)
GAIN_PHASES = {2: ("c1", 1), 3: ("c2", -1), 4: ("c1", -1), 5: ("c2", 1)}
FIRST_QUIET = 7
CLOCKED_COLUMNS = ("time", "vod", "vocm", "xcm", "n_inp", "n_inn", "n_refp", "n_refn")
DEFAULT_PHASES = 24
MIN_PHASES = 8

CM_LIMIT_V = 0.05
GAIN_LIMIT = 0.05
NOISE_GAIN_LIMIT = 0.1
# printed in place of the noise figures when a check fails, so that the rows fail too
FAILED_UV = 1000.0

# FFT of the long record: at least this many bins in band, and the Hann window's scatter factor
FFT_MIN_BINS = 8
HANN_POWER_SPREAD = 35 / 18


class BenchError(Exception):
    pass


# plan record and decks

def plan_value(record, key):
    value = record
    for part in key.split("."):
        if not isinstance(value, dict) or part not in value:
            raise BenchError(f"{PLAN.name}: no key {key}")
        value = value[part]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise BenchError(f"{PLAN.name}: {key} = {value!r} is not a number")
    return float(value)


def plan_params(text):
    """{parameter: plan key} of the deck's .param lines that carry a '$ key' comment."""
    return dict(re.findall(r"(?m)^\.param\s+(\w+)\s*=\s*\S+\s+\$\s+([\w.]+)\s*$", text))


def fill(text, values):
    """The deck with each named .param set to its value; every name must stand exactly once."""
    for name, value in values.items():
        pattern = rf"(?m)^(\.param\s+{re.escape(name)}\s*=\s*)\S+"
        count = len(re.findall(pattern, text))
        if count != 1:
            raise BenchError(f"the deck has {count} .param lines for {name}, not one")
        text = re.sub(pattern, lambda match: f"{match[1]}{value:.9g}", text)
    return text


def deck_text(path, values, header, netlist):
    body = read(path).split("\n", 1)
    return f"{body[0]}\n.include \"{header}\"\n.include \"{netlist}\"\n{fill(body[1], values)}"


ERROR = re.compile(r"(?im)^\s*(?:error|fatal)\b.*|timestep too small.*|simulation\(s\) aborted|no such vector.*"
                   r"|undefined parameter.*|unable to open.*")


def run_ngspice(folder, name, text, timeout):
    """Run one deck in the folder on one thread; its output goes to NAME.log, which is returned."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=timeout)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice did not finish {name}.sp in {timeout} s") from None
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    errors = ERROR.findall(output)
    if done.returncode != 0 or errors:
        raise BenchError(f"{name}.sp: ngspice exited {done.returncode}: {'; '.join(errors[:2]) or output[-300:]}")
    return output


# spectra

def spectrum(path, columns):
    """Frequency and each density column of a wrdata table of a noise analysis, checked."""
    rows = numeric_rows(read(path).splitlines(), ("frequency", *columns), path)
    if any(not all(math.isfinite(value) for value in row) or min(row[1:]) < 0 for row in rows):
        raise PostError(f"{path}: a density is negative or not finite")
    if any(b[0] <= a[0] for a, b in zip(rows, rows[1:])) or rows and rows[0][0] <= 0:
        raise PostError(f"{path}: the frequencies do not rise from above zero")
    return rows


def check_sweep(rows, band, points, path):
    if len(rows) != points:
        raise PostError(f"{path}: {len(rows)} frequencies where the sweep has {points}")
    low, high = band
    if not (math.isclose(rows[0][0], low, rel_tol=1e-4) and math.isclose(rows[-1][0], high, rel_tol=1e-4)):
        raise PostError(f"{path}: the sweep runs from {rows[0][0]:g} to {rows[-1][0]:g} Hz, not {low:g} to {high:g} Hz")


def band_power(points, low=None, high=None):
    """Integral of density^2 over frequency, trapezoidal in log frequency, between low and high if given."""
    if low is not None or high is not None:
        low = points[0][0] if low is None else low
        high = points[-1][0] if high is None else high
        if not points[0][0] <= low < high <= points[-1][0]:
            raise PostError(f"the band {low:g} to {high:g} Hz lies outside the sweep")
        inside = [point for point in points if low < point[0] < high]
        points = [(low, density_at(points, low)), *inside, (high, density_at(points, high))]
    total = 0.0
    for (f0, s0), (f1, s1) in zip(points, points[1:]):
        total += (s0 ** 2 * f0 + s1 ** 2 * f1) / 2 * math.log(f1 / f0)
    return total


def density_at(points, frequency):
    """Density at a frequency inside the sweep, interpolated in log-log."""
    for (f0, s0), (f1, s1) in zip(points, points[1:]):
        if f0 <= frequency <= f1:
            if s0 <= 0 or s1 <= 0:
                return s0 + (s1 - s0) * (frequency - f0) / (f1 - f0)
            share = math.log(frequency / f0) / math.log(f1 / f0)
            return math.exp(math.log(s0) + share * math.log(s1 / s0))
    raise PostError(f"{frequency:g} Hz lies outside the sweep")


def white_power(points, corner=WHITE_FROM_HZ):
    """S(f_w) f_w plus the integral of S from f_w up."""
    return density_at(points, corner) ** 2 * corner + band_power(points, low=corner)


def flicker_power(points, band, corner=WHITE_FROM_HZ):
    """Integral over the band of the input-referred density less its white value at f_w."""
    white = density_at(points, corner) ** 2
    low, high = band
    if not points[0][0] <= low < high <= corner <= points[-1][0]:
        raise PostError(f"the band {low:g} to {high:g} Hz and {corner:g} Hz must lie inside the sweep, in that order")
    inside = [(f, s) for f, s in points if low < f < high]
    squares = [(low, density_at(points, low) ** 2), *((f, s * s) for f, s in inside), (high, density_at(points, high) ** 2)]
    return sum((a - white + b - white) / 2 * (f1 - f0) for (f0, a), (f1, b) in zip(squares, squares[1:]))


def checked_total(power, text, name, path):
    total = scalar(text, name, path) ** 2
    if not total > 0 or abs(power / total - 1) > TOTAL_LIMIT:
        raise PostError(f"{path}: the integrated noise {power:.6e} V^2 and ngspice's {name}^2 {total:.6e} V^2 differ "
                        f"by more than {TOTAL_LIMIT:.0%}")


def static_figures(folder, text):
    """Sampled kT/C of each capacitor and the white and flicker power of each transfer path, in V^2."""
    folder = Path(folder)
    sampled, white, flicker = {}, {}, {}
    for number, name in enumerate(SAMPLE_CAPACITORS, 1):
        path = folder / f"sample_{name}.data"
        rows = spectrum(path, (f"noise{2 * number - 1}.onoise_spectrum",))
        check_sweep(rows, SAMPLE_BAND_HZ, SPECTRUM_POINTS["sample"], path)
        sampled[name] = band_power(rows)
        checked_total(sampled[name], text, f"noise{2 * number}.onoise_total", path)
    for number, name in zip((11, 9), TRANSFER_PATHS):
        path = folder / f"transfer_{name}.data"
        rows = spectrum(path, (f"noise{number}.onoise_spectrum", f"noise{number}.inoise_spectrum"))
        check_sweep(rows, TRANSFER_BAND_HZ, SPECTRUM_POINTS["transfer"], path)
        output = [(row[0], row[1]) for row in rows]
        checked_total(band_power(output), text, f"noise{number + 1}.onoise_total", path)
        white[name] = white_power(output)
        flicker[name] = [(row[0], row[2]) for row in rows]
    return sampled, white, flicker


def worst(values):
    """Name and value of the largest entry."""
    if not values:
        raise PostError("nothing to take the largest of")
    name = max(values, key=lambda key: values[key])
    return name, values[name]


# clocked record

def records(path):
    return rows(read(path), path, CLOCKED_COLUMNS)


def path_of(phase):
    return "c1" if phase % 2 == 0 else "c2"


def phase_samples(rows, phases, path):
    """Output increment of each phase, and the differential input and reference noise at each phase's end."""
    count = FIRST_QUIET - 1 + phases
    ends = [None] + [at(rows, 1, k * PHASE_S + READ_S, path) for k in range(1, count + 1)]
    steps = [None, None] + [after - before for before, after in zip(ends[1:], ends[2:])]
    sampled = [at(rows, 4, k * PHASE_S, path) - at(rows, 5, k * PHASE_S, path) for k in range(count + 1)]
    reference = [at(rows, 6, k * PHASE_S, path) - at(rows, 7, k * PHASE_S, path) for k in range(count + 1)]
    return steps, sampled, reference


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting; a singular system fails."""
    size = len(vector)
    rows = [list(matrix[k]) + [vector[k]] for k in range(size)]
    scale = max(abs(value) for row in matrix for value in row) or 1.0
    for column in range(size):
        pivot = max(range(column, size), key=lambda k: abs(rows[k][column]))
        if abs(rows[pivot][column]) <= 1e-12 * scale:
            raise PostError("the fit is singular: the noise sources did not move")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for k in range(size):
            if k != column:
                share = rows[k][column] / rows[column][column]
                rows[k] = [a - share * b for a, b in zip(rows[k], rows[column])]
    return [rows[k][size] / rows[k][k] for k in range(size)]


def inverse(matrix):
    size = len(matrix)
    columns = [solve(matrix, [1.0 if k == j else 0.0 for k in range(size)]) for j in range(size)]
    return [[columns[j][k] for j in range(size)] for k in range(size)]


def fit(steps, sampled, reference, quiet):
    """Least squares of dy_k = c_path + b_u n_u(t_k-1) - b_y n_y(t_k) over the quiet phases.

    Returns the coefficients {c1, c2, b_u, b_y}, their covariance and the residuals."""
    names = ("c1", "c2", "b_u", "b_y")
    design = [[1.0 if path_of(k) == "c1" else 0.0, 1.0 if path_of(k) == "c2" else 0.0, sampled[k - 1], -reference[k]]
              for k in quiet]
    targets = [steps[k] for k in quiet]
    if len(quiet) <= len(names):
        raise PostError(f"{len(quiet)} quiet phases are too few for a fit of {len(names)} coefficients")
    normal = [[sum(row[i] * row[j] for row in design) for j in range(4)] for i in range(4)]
    moment = [sum(row[i] * target for row, target in zip(design, targets)) for i in range(4)]
    solution = solve(normal, moment)
    residuals = [target - sum(a * b for a, b in zip(row, solution)) for row, target in zip(design, targets)]
    variance = sum(r * r for r in residuals) / (len(quiet) - len(names))
    covariance = [[variance * value for value in row] for row in inverse(normal)]
    return dict(zip(names, solution)), covariance, residuals


def path_offsets(steps, quiet):
    """Mean increment of each path over the quiet phases."""
    offsets = {}
    for name in TRANSFER_PATHS:
        chosen = [steps[k] for k in quiet if path_of(k) == name]
        if not chosen:
            raise PostError(f"no quiet phase of path {name}")
        offsets[name] = sum(chosen) / len(chosen)
    return offsets


def path_gains(steps, sampled, reference, coefficients, vref):
    """Gain of each path from its two steps of (u - y), with the noise that the fit found taken out."""
    found = {}
    for phase, (name, step) in GAIN_PHASES.items():
        rise = steps[phase]
        if coefficients is not None:
            rise -= coefficients["b_u"] * sampled[phase - 1] - coefficients["b_y"] * reference[phase]
        found.setdefault(name, {})[step] = rise
    gains = {}
    for name, rises in found.items():
        if set(rises) != {1, -1}:
            raise PostError(f"path {name} needs one step of each sign")
        gains[name] = (rises[1] - rises[-1]) / (2 * vref)
    return gains


def in_band_fft(values, rate, band):
    """In-band power of a white sequence from a Hann-windowed DFT of the bins in band, and the bin count."""
    count = len(values)
    low, high = band
    first = max(1, math.ceil(low * count / rate))
    last = math.floor(high * count / rate)
    bins = range(first, last + 1)
    if len(bins) < FFT_MIN_BINS:
        return None, len(bins)
    window = [math.sin(math.pi * n / count) ** 2 for n in range(count)]
    weighted = [w * v for w, v in zip(window, values)]
    total = 0.0
    for m in bins:
        turn = -2j * math.pi * m / count
        total += abs(sum(value * cmath.exp(turn * n) for n, value in enumerate(weighted))) ** 2
    return 2 * total / (count * sum(w * w for w in window)), len(bins)


def noise_figures(steps, sampled, reference, phases, sigma_in, sigma_ref, osr, vref, band, rate):
    """Figures of the quiet phases; sigma_in and sigma_ref are the injected rms of one side."""
    quiet = list(range(FIRST_QUIET, FIRST_QUIET + phases))
    injected = sigma_in > 0 or sigma_ref > 0
    figures = {}
    offsets = path_offsets(steps, quiet)
    spread = [steps[k] - offsets[path_of(k)] for k in quiet]
    if injected:
        coefficients, covariance, residuals = fit(steps, sampled, reference, quiet)
    else:
        coefficients, covariance, residuals = None, None, spread
    gains = path_gains(steps, sampled, reference, coefficients, vref)
    gain = sum(gains.values()) / len(gains)
    if not gain > 0:
        raise PostError(f"the integrator's gain is {gain:g}, not positive")
    scale = gain * gain * osr

    variance_u, variance_y = 2 * sigma_in ** 2, 2 * sigma_ref ** 2
    raw = sum(value * value for value in spread) / (phases - 2)
    figures.update(gain=gain, gains=gains, offsets=offsets, raw=math.sqrt(raw / scale),
                   raw_scatter=100 / math.sqrt(2 * (phases - 2)),
                   residual=math.sqrt(sum(r * r for r in residuals) / len(residuals)))
    if injected:
        b_u, b_y = coefficients["b_u"], coefficients["b_y"]
        power = (b_u ** 2 * variance_u + b_y ** 2 * variance_y) / scale
        slope = (2 * b_u * variance_u / scale, 2 * b_y * variance_y / scale)
        spread_power = sum(slope[i] * slope[j] * covariance[2 + i][2 + j] for i in range(2) for j in range(2))
        figures.update(white=math.sqrt(power), b_u=b_u, b_y=b_y,
                       scatter=100 * math.sqrt(max(spread_power, 0.0)) / (2 * power))
    sequence = [value / gain for value in spread]
    fft_power, bins = in_band_fft(sequence, rate, band)
    figures["fft_bins"] = bins
    if fft_power is not None:
        figures["fft"] = math.sqrt(fft_power)
        figures["fft_scatter"] = 100 * math.sqrt(HANN_POWER_SPREAD / bins) / 2
    return figures


def operating_failures(rows, vcm, target, instants, path):
    failures = []
    for instant in instants:
        vocm = at(rows, 2, instant, path)
        xcm = at(rows, 3, instant, path)
        if abs(vocm - vcm) > CM_LIMIT_V:
            failures.append(f"at {instant * 1e9:g} ns the output common mode is {vocm:.4f} V, "
                            f"{abs(vocm - vcm) * 1e3:.1f} mV from vcm")
        if abs(xcm - target) > CM_LIMIT_V:
            failures.append(f"at {instant * 1e9:g} ns the summing nodes are at {xcm:.4f} V, "
                            f"{abs(xcm - target) * 1e3:.1f} mV from {target:g} V")
    return failures


# the bench

def environment_number(name, default=None):
    text = os.environ.get(name)
    if text is None or text == "":
        if default is None:
            raise BenchError(f"{name} is not set")
        return default
    if not re.fullmatch(NUMBER, text.strip()):
        raise BenchError(f"{name} = {text!r} is not a number")
    return float(text)


def load_plan(path=PLAN):
    try:
        return json.loads(read(path))
    except json.JSONDecodeError as error:
        raise BenchError(f"{path}: not JSON ({error})") from None


def plan_values(record, text):
    return {name: plan_value(record, key) for name, key in plan_params(text).items()}


def plan_band(record):
    band = record.get("design", {}).get("band_hz")
    if not (isinstance(band, list) and len(band) == 2 and all(isinstance(f, (int, float)) for f in band)
            and 0 < band[0] < band[1]):
        raise BenchError(f"{PLAN.name}: design.band_hz = {band!r} is not a rising pair of frequencies")
    return float(band[0]), float(band[1])


def built(record):
    """C1's capacitance and a1 as built, from the array's unit counts."""
    unit = plan_value(record, "caparray.unit.c_ff") * 1e-15
    c1 = plan_value(record, "caparray.capacitors.c1p.active")
    feedback = plan_value(record, "caparray.capacitors.cfbp.active")
    if not (unit > 0 and c1 > 0 and feedback > 0):
        raise BenchError("the plan record's capacitor counts or unit are not positive")
    return c1 * unit, c1 / feedback


def static_phases(folder, header, netlist, record):
    text = read(STATIC_DECK)
    output = run_ngspice(folder, "static", deck_text(STATIC_DECK, plan_values(record, text), header, netlist),
                         STATIC_TIMEOUT_S)
    return output, static_figures(folder, output)


def injection(sampled, white):
    """rms of each input's and each reference's trnoise: the worst capacitor's kT/C, the worst path's transfer."""
    sample_name, sample_power = worst(sampled)
    transfer_name, transfer_power = worst(white)
    return {"sigma_in": math.sqrt(sample_power), "sigma_ref": math.sqrt(transfer_power / 2),
            "sample_from": sample_name, "transfer_from": transfer_name}


def clocked_phases(folder, header, netlist, record, sigma_in, sigma_ref, phases, cmc_start):
    text = read(CLOCKED_DECK)
    values = plan_values(record, text) | {"sigma_in": sigma_in, "sigma_ref": sigma_ref, "phases": phases,
                                          "cmc_start": cmc_start}
    output = run_ngspice(folder, "clocked", deck_text(CLOCKED_DECK, values, header, netlist),
                         CLOCKED_TIMEOUT_S + PHASE_TIMEOUT_S * (FIRST_QUIET - 1 + phases))
    log = Path(folder) / "clocked.log"
    data = Path(folder) / "noise.data"
    return scalar(output, "vcm_v", log), scalar(output, "x_target_v", log), records(data), data


def checked_phases(phases, noise_scale):
    if phases != int(phases) or phases < MIN_PHASES:
        raise BenchError(f"noise_phases = {phases:g}; it must be a whole number of at least {MIN_PHASES}")
    if noise_scale < 0:
        raise BenchError(f"noise_scale = {noise_scale:g} is negative")
    return int(phases)


def report(static, clocked, record, temperature_c, phases, noise_scale):
    """The lines to print, from the static figures (text, sampled, white, flicker) and the clocked record
    (vcm, target, rows, path); a failed check prints the noise figures as FAILED_UV."""
    static_text, (sampled, white, flicker) = static
    vcm, target, rows, data = clocked
    osr = plan_value(record, "design.osr")
    vref = plan_value(record, "design.vref_v")
    band = plan_band(record)
    capacitance, a1 = built(record)
    lines, failures = [], []

    # static phases
    expected = BOLTZMANN * (temperature_c + ZERO_CELSIUS) / capacitance
    for name, power in sampled.items():
        lines.append(f"noise: sampled kT/C of {name} {math.sqrt(power) * 1e6:.3f} uV, "
                     f"{power / expected - 1:+.2%} off kT/C in power")
        if abs(power / expected - 1) > SAMPLE_LIMIT:
            failures.append(f"the sampled noise of {name} is {power / expected - 1:+.1%} off kT/C in power")
    for name in TRANSFER_PATHS:
        lines.append(f"noise: transfer through {name}, white noise across the capacitors "
                     f"{math.sqrt(white[name]) * 1e6:.3f} uV")
    for path in ("2", "1"):
        vocm = scalar(static_text, f"vocm_{path}", "static.log")
        if abs(vocm - vcm) > CM_LIMIT_V:
            failures.append(f"the transfer fixture of path {path} puts the output common mode at {vocm:.4f} V, "
                            f"{abs(vocm - vcm) * 1e3:.1f} mV from vcm")
    flicker_powers = {name: flicker_power(flicker[name], band) for name in TRANSFER_PATHS}
    flicker_name, flicker_band = worst(flicker_powers)
    lines.append(f"noise: flicker in band from the transfer through {flicker_name}")
    for name, power in flicker_powers.items():
        if power < 0:
            failures.append(f"the input-referred noise of the transfer through {name} lies under its value at "
                            f"{WHITE_FROM_HZ:g} Hz in band, so its flicker part is negative")
    chosen = injection(sampled, white)
    sigma_in, sigma_ref = chosen["sigma_in"] * noise_scale, chosen["sigma_ref"] * noise_scale
    lines.append(f"noise: injected {sigma_in * 1e6:.3f} uV on each input ({chosen['sample_from']}) and "
                 f"{sigma_ref * 1e6:.3f} uV on each reference ({chosen['transfer_from']}), "
                 f"{noise_scale:g} times the static figures")

    # clocked record
    count = FIRST_QUIET - 1 + phases
    failures += operating_failures(rows, vcm, target, (WARM_UP_PHASES * PHASE_S - 1e-9, count * PHASE_S - 1e-9), data)
    steps, sampled_noise, reference_noise = phase_samples(rows, phases, data)
    figures = noise_figures(steps, sampled_noise, reference_noise, phases, sigma_in, sigma_ref, osr, vref, band,
                            1 / PHASE_S)
    for name, gain in figures["gains"].items():
        lines.append(f"noise: {name} gain {gain:.6f}, offset {figures['offsets'][name] * 1e6:+.3f} uV a phase")
        if abs(gain / a1 - 1) > GAIN_LIMIT:
            failures.append(f"{name}'s gain {gain:.5f} is not a1 = {a1:g} within {GAIN_LIMIT:.0%}, so the bench did not "
                            "apply its steps")
    nominal = figures["gain"] * math.sqrt(2 * chosen["sigma_in"] ** 2 + 2 * chosen["sigma_ref"] ** 2)
    floor = 100 * figures["residual"] / nominal
    lines.append(f"noise: fit residual {figures['residual'] * 1e6:.4f} uV rms a phase, {floor:.3f}% of the "
                 f"nominal increment {nominal * 1e6:.3f} uV")
    if "white" in figures:
        for name, label in (("b_u", "input"), ("b_y", "reference")):
            lines.append(f"noise: {label} noise reaches the output with gain {figures[name]:.6f}")
            if abs(figures[name] / figures["gain"] - 1) > NOISE_GAIN_LIMIT:
                failures.append(f"the {label} noise reaches the output with {figures[name]:.5f}, not the gain "
                                f"{figures['gain']:.5f} within {NOISE_GAIN_LIMIT:.0%}")

    flicker_uv = math.sqrt(max(flicker_band, 0.0)) * 1e6
    printed = {"gain": figures["gain"], "ktc_uv": math.sqrt(sampled["c1p"]) * 1e6,
               "ktc_expected_uv": math.sqrt(expected) * 1e6, "vn_flicker_uv": flicker_uv,
               "vn_raw_uv": figures["raw"] * 1e6, "vn_raw_scatter_pct": figures["raw_scatter"],
               "vn_floor_pct": floor}
    if "white" in figures:
        printed |= {"vn_white_uv": figures["white"] * 1e6, "vn_scatter_pct": figures["scatter"],
                    "vn_inband_uv": math.hypot(figures["white"] * 1e6, flicker_uv)}
    if "fft" in figures:
        printed |= {"vn_fft_uv": figures["fft"] * 1e6, "vn_fft_scatter_pct": figures["fft_scatter"]}
    if failures:
        lines += [f"noise: check FAILED: {failure}" for failure in failures]
        lines.append(f"noise: the noise figures are printed as {FAILED_UV:g} uV")
        printed |= {name: FAILED_UV for name in ("vn_white_uv", "vn_inband_uv", "vn_raw_uv", "vn_fft_uv")
                    if name in printed}
    lines += [f"{name} = {value:.6g}" for name, value in printed.items()]
    return lines


def measure(folder, header, netlist, temperature_c, phases=DEFAULT_PHASES, noise_scale=1.0, record=None):
    record = load_plan() if record is None else record
    phases = checked_phases(phases, noise_scale)
    start = time.monotonic()
    static_text, figures = static_phases(folder, header, netlist, record)
    middle = time.monotonic()
    chosen = injection(figures[0], figures[1])
    clocked = clocked_phases(folder, header, netlist, record, chosen["sigma_in"] * noise_scale,
                             chosen["sigma_ref"] * noise_scale, phases, scalar(static_text, "cmc_2", "static.log"))
    timing = (f"noise: the static deck took {middle - start:.1f} s, the clocked deck {time.monotonic() - middle:.1f} s "
              f"for {len(clocked[2])} points")
    return [timing] + report((static_text, figures), clocked, record, temperature_c, phases, noise_scale)


def main(argv):
    if len(argv) != 1:
        print(f"usage: {argv[0]}, with signoff's SIGNOFF_DIR, _HEADER, _NETLIST and _TEMP set", file=sys.stderr)
        return 2
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        for name, value in (("SIGNOFF_DIR", folder), ("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
            if not value:
                raise BenchError(f"{name} is not set")
        for path in (header, netlist):
            if not Path(path).is_file():
                raise BenchError(f"{path}: no such file")
        lines = measure(folder, header, netlist, environment_number("SIGNOFF_TEMP"),
                        environment_number("SIGNOFF_NOISE_PHASES", DEFAULT_PHASES),
                        environment_number("SIGNOFF_NOISE_SCALE", 1.0))
    except (BenchError, PostError) as failure:
        print(f"noise bench: {failure}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
