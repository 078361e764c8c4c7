"""polnyq size: sampling and feedback capacitors with their equations, and kT/C against .noise."""

from polnyq import spec as specs
from polnyq.sizing import capacitors, ktc, trace


def run(args):
    spec = specs.load(args.spec)
    sizing = capacitors.size(spec)
    print(f"Capacitors of {args.spec}, white noise sized at {spec.temp_max:g} C")
    print()
    print(trace.table(sizing.results))
    print()
    print("Equations:")
    print(trace.equations_text(sizing.results))
    print()

    found = capacitors.mismatches(sizing)
    for line in found:
        print(f"size MISMATCH: {line}")
    if not found:
        print("size: the spec's unit counts match the sizing")
    status = 1 if found else 0

    if args.noise:
        capacitance = sizing.capacitance["sized"]["cs"]
        result = ktc.study(spec, capacitance)
        print()
        print(ktc.report(result, trace.quantity_text(capacitance, "F")))
        print("noise PASS" if result.passed else "noise FAIL")
        if not result.passed:
            status = 1
    return status
