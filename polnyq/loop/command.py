"""polnyq loop: the loop study of a modulator spec, printed, checked and plotted."""

import csv
import io
import math
import sys
from fractions import Fraction
from pathlib import Path

from polnyq import spec as specs
from polnyq.loop import diagram, limits, plots, study, toolbox
from polnyq.loop.diagram import LoopError
from polnyq.loop.simulate import mismatch

TABLE_HEADER = ("osr", "conventional_delta0", "conventional_delta", "modified_delta0",
                "modified_delta")


def osr_list(text):
    values = []
    for part in text.split(","):
        part = part.strip()
        if not part.isdigit() or int(part) < 1:
            raise LoopError(f"--osr takes whole numbers separated by commas, such as 16,32,64; "
                            f"{part!r} is not one")
        values.append(int(part))
    return tuple(sorted(set(values)))


def fraction_text(value):
    value = Fraction(value)
    return str(value.numerator) if value.denominator == 1 else f"{value.numerator}/{value.denominator}"


def describe(loops, spec):
    ntf, stf = diagram.transfer(loops.table)
    built_ntf, _ = diagram.transfer(loops.built)
    conventional_ntf, _ = diagram.transfer(loops.conventional)
    if (built_ntf - ntf).simplify() != 0:
        raise LoopError("the state scaling changed the NTF; a1_built must only rescale the first state")
    coefficients = ", ".join(fraction_text(stage.gain) for stage in loops.table.stages)
    lines = [f"loop {loops.table.name} from {spec.path}, coefficients ({coefficients}), "
             f"built with a1 = {fraction_text(loops.built.stages[0].gain)} and the next stage's "
             f"input weight {fraction_text(loops.built.stages[1].gain)}"]
    for name, expression in (("NTF", ntf), ("STF", stf), ("conventional NTF", conventional_ntf)):
        numerator, denominator = diagram.in_z_inverse(expression)
        lines.append(f"  {name} = {numerator}" + ("" if denominator == "1" else f" / ({denominator})"))
    return lines


def table_lines(rows, delta, setup, fs):
    frequency = setup.bin / setup.points * fs
    lines = [f"SQNR (dB), single bit, half-scale sine at {frequency / 1e3:.2f} kHz, Hann window, "
             f"{setup.records} record{'s' if setup.records > 1 else ''} of {setup.points} points",
             f"{'osr':>6} {'conv d=0':>10} {'conv d=' + format(delta, '.2%'):>14} "
             f"{'type2 d=0':>10} {'type2 d=' + format(delta, '.2%'):>15} {'conv loss':>10} "
             f"{'type2 loss':>10}"]
    for row in rows:
        lines.append(f"{row.osr:>6} {row.conventional:>10.1f} {row.conventional_delta:>14.1f} "
                     f"{row.modified:>10.1f} {row.modified_delta:>15.1f} "
                     f"{row.conventional_loss:>10.2f} {row.modified_loss:>10.2f}")
    return lines


def table_csv(rows):
    buffer = io.StringIO()
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(TABLE_HEADER)
    for row in rows:
        writer.writerow([row.osr] + [f"{value:.2f}" for value in
                                     (row.conventional, row.conventional_delta, row.modified,
                                      row.modified_delta)])
    return buffer.getvalue()


def run(args):
    if args.bench:
        return run_bench(args)
    if args.spec is None:
        raise LoopError("give a spec file, such as specs/integrator.toml, or --bench")
    if args.bench_runs is not None:
        raise LoopError("--bench-runs belongs to --bench --against")
    spec = specs.load(args.spec)
    loops = study.from_spec(spec)
    delta = mismatch(study.DELTA if args.delta is None else args.delta)
    table_osrs = osr_list(args.osr) if args.osr else study.TABLE_OSRS
    folding_osrs = study.FOLDING_OSRS
    setup = study.setup(table_osrs + folding_osrs + (spec.osr,),
                        study.POINTS if args.points is None else args.points,
                        study.RECORDS if args.records is None else args.records)
    rows = study.folding_table(loops, setup, table_osrs, delta)

    if args.csv:
        if args.against:
            raise LoopError("--csv prints the SQNR table alone; drop --against or --csv")
        sys.stdout.write(table_csv(rows))
        return 0

    out = [*describe(loops, spec), ""]
    out += table_lines(rows, delta, setup, spec.fs)
    print("\n".join(out), flush=True)

    # multibit folding curves and the linear model
    tables = {bits: study.folding_table(loops, setup, folding_osrs, delta, bits)
              for bits in study.FOLDING_BITS}
    curves = {}
    for bits, table in tables.items():
        curves[("conventional", bits)] = [row.conventional_delta for row in table]
        curves[("modified", bits)] = [row.modified_delta for row in table]
    frequency = setup.bin / setup.points
    linear = {"shaped": [], "folded": []}
    for osr in folding_osrs:
        model = study.linear_model(loops.conventional, osr, 5, delta, study.HALF_SCALE, frequency)
        linear["shaped"].append(model["shaped"])
        linear["folded"].append(model["folded"])
    out = ["", f"SQNR (dB) at delta {delta:.2%}, 1, 3 and 5 bit quantizers with an ideal DAC"]
    labels = sorted(curves)
    names = [f"{'conv' if label == 'conventional' else 'type2'} {bits}b" for label, bits in labels]
    out.append(f"{'osr':>6} " + " ".join(f"{name:>9}" for name in names)
               + f" {'5b shaped':>10} {'5b folded':>10}")
    for index, osr in enumerate(folding_osrs):
        out.append(f"{osr:>6} " + " ".join(f"{curves[key][index]:>9.1f}" for key in labels)
                   + f" {linear['shaped'][index]:>10.1f} {linear['folded'][index]:>10.1f}")

    worst = {bits: max(table, key=lambda row: row.modified_loss) for bits, table in tables.items()}
    out.append("type II loss against delta 0, largest over the sweep (printed, not checked): "
               + ", ".join(f"{bits} bit {row.modified_loss:.2f} dB at OSR {row.osr}"
                           for bits, row in worst.items()))

    comparisons = study.linear_comparison(loops, setup, study.LINEAR_OSRS, 5, delta)
    out += ["", f"5-bit SQNR (dB) at delta {delta:.2%}: simulated against equation (2) plus (9)",
            f"{'loop':>13} {'osr':>5} {'simulated':>10} {'predicted':>10} {'difference':>11}"]
    for row in comparisons:
        out.append(f"{row.label:>13} {row.osr:>5} {row.simulated:>10.1f} {row.predicted:>10.1f} "
                   f"{row.error:>+11.2f}")
    print("\n".join(out), flush=True)

    # states, stability and scaling
    full_scale = spec.full_scale
    out = ["", f"state swings (V differential, Vref = {spec.vref:g} V), single bit, delta 0, "
               f"worst of {len(study.STATE_FREQUENCY_FRACTIONS)} sines up to the band edge at OSR {spec.osr}",
           f"{'loop':>10} {'input':>12} {'state':>6} {'peak':>7} {'99.9%':>7}"]
    swings = {}
    for label, loop in (("Table I", loops.table), ("built", loops.built)):
        for amplitude in (study.HALF_SCALE, full_scale):
            result = study.state_swings(loop, amplitude, spec.vref, spec.osr, setup.points)
            swings[(label, amplitude)] = result
            for item in result:
                out.append(f"{label:>10} {amplitude:>8.2f} Vref {item.state:>6} {item.peak:>7.3f} "
                           f"{item.percentile:>7.3f}")
    differ = study.same_bitstream(loops.table, loops.built, full_scale, setup)
    out.append(f"built and Table I loops: " + ("same bitstream" if differ is None else
                                                f"bitstreams differ from sample {differ}"))
    amplitude, trail = study.stable_amplitude(loops.built, spec.osr, setup)
    out.append(f"largest stable amplitude: {amplitude:.4f} of Vref (SQNR at OSR {spec.osr} within "
               f"{study.OVERLOAD_DROP_DB:g} dB of the half-scale SQNR moved with amplitude, "
               f"{len(trail) - 2} bisection steps from {study.HALF_SCALE:g} to 1)")

    # the modified loop's multibit losses up to OSR 2048 are printed, not checked, because they
    # scatter by more than the 0.5 dB limit when only the settling length changes
    verdicts = limits.folding(rows)
    for bits in (3, 5):
        verdicts += [limits.Verdict(f"{verdict.name}_{bits}bit", verdict.passed, verdict.text)
                     for verdict in limits.conventional_folding(tables[bits])]
    verdicts += limits.linear_model(comparisons)
    verdicts += limits.first_state(swings[("built", full_scale)][0].peak, full_scale)
    verdicts += limits.full_scale(full_scale, amplitude)
    if differ is not None:
        verdicts.append(limits.Verdict("scaling", False, f"bitstreams differ from sample {differ}"))

    if args.against:
        second, agreements = toolbox.second_simulation(loops, setup)
        out += ["", *second_lines(second, agreements)]
        verdicts += limits.second_simulation(second)
    out += ["", "checks"] + ["  " + verdict.line() for verdict in verdicts]

    # plots
    folder = Path(args.plots)
    written = [
        plots.folding_table(rows, delta, folder / "sqnr_osr.png"),
        plots.multibit(folding_osrs, curves, linear, delta, folder / "sqnr_multibit.png"),
        plots.ntf(loops.conventional, "Conventional loop, NTF = (1 - z^-1)^2",
                  folder / "ntf_conventional.png"),
        plots.ntf(loops.built, f"Type II loop {loops.table.name}", folder / "ntf_type2.png"),
    ]
    out += ["", "plots: " + ", ".join(str(path) for path in written)]
    print("\n".join(out), flush=True)
    return 0 if all(verdict.passed for verdict in verdicts) else 1


def second_lines(rows, agreements):
    lines = ["SQNR (dB) at delta 0, single bit, polnyq against pydsm's simulateDSM on the NTF "
             "(the Toolbox takes STF = 1)",
             f"{'loop':>13} {'osr':>5} {'polnyq':>8} {'pydsm':>8} {'difference':>11}"]
    for row in rows:
        lines.append(f"{row.label:>13} {row.osr:>5} {row.polnyq:>8.2f} {row.pydsm:>8.2f} "
                     f"{row.difference:>+11.2f}")
    lines.append("bitstreams against polnyq's, samples equal from the start (of the whole run)")
    for item in agreements:
        lines.append(f"  {item.label}: {item.ntf_form} with the NTF, {item.abcd_form} with the "
                     f"ABCD matrix of the same diagram (of {item.samples})")
    return lines


def run_bench(args):
    if args.spec is not None:
        spec = specs.load(args.spec)
        loop = study.from_spec(spec).built
    else:
        loop = diagram.named("type2_2dc1nyq", diagram.TABLE_I["type2_2dc1nyq"])
    samples = study.BENCH_SAMPLES if args.bench_samples is None else args.bench_samples
    if args.against:
        return run_against(loop, samples, args)
    if args.bench_runs is not None:
        raise LoopError("--bench-runs belongs to --bench --against")
    members = study.BENCH_MEMBERS if args.bench_members is None else args.bench_members
    single, ensemble = study.bench(loop, samples, members)
    print(f"bench {loop.name}, single bit, {samples} samples, one thread")
    print(f"  one run:                  {single / 1e6:8.2f} Msamples/s")
    print(f"  ensemble of {members} deltas:   {ensemble / 1e6:8.2f} Msamples/s aggregate")
    if not math.isfinite(single) or not math.isfinite(ensemble):
        return 1
    return 0


def run_against(loop, samples, args):
    if args.bench_members is not None:
        raise LoopError("--bench-members has no meaning with --against, which runs one delta-free loop")
    runs = toolbox.BENCH_RUNS if args.bench_runs is None else args.bench_runs
    speed = toolbox.bench(loop, study.bench_input(samples), runs)
    print(f"bench {loop.name}, single bit, delta 0, {speed.samples} samples, median of "
          f"{speed.runs} runs, each simulator in turn on core {speed.core} of {speed.cores}")
    print(f"  {'simulator':<30} {'Msamples/s':>10} {'polnyq faster by':>17}")
    print(f"  {'polnyq':<30} {speed.polnyq / 1e6:>10.2f} {1:>17.1f}")
    for name, rate in (("pydsm simulateDSM, NTF", speed.ntf_form),
                       ("pydsm simulateDSM, ABCD", speed.abcd_form)):
        print(f"  {name:<30} {rate / 1e6:>10.2f} {speed.polnyq / rate:>17.1f}")
    print("  polnyq and the ABCD form gave " + ("the same bitstream" if speed.same_bitstream
                                                else "different bitstreams"))
    return 0
