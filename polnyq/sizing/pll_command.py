"""polnyq pll: pump current and loop filter, each value with its equation, then the corners and the lock time."""

from polnyq import passives
from polnyq import spec as specs
from polnyq.sizing import lock, pll, trace


def loop_of(spec, design, values, vdd):
    return lock.Loop(fref=spec.fref, divider=spec.divider, icp=design.icp, reset_delay=spec.reset_delay,
                     c1=values.c1, c2=values.c2, c3=values.c3, r1=values.r1, r3=values.r3, vco=spec.vco, vdd=vdd)


def device_table(spec, design):
    lines = ["| element | device | count or length | size | value at tt |", "|---|---|---|---|---|"]
    for name in ("c1", "c2", "c3"):
        side = spec.units_um[name]
        lines.append(f"| {name.upper()} | sky130_fd_pr__cap_mim_m3_1 | {design.units[name]} units | "
                     f"{side:g} x {side:g} um | {trace.quantity_text(getattr(design.nominal, name), 'F')} |")
    for name in ("r1", "r3"):
        lines.append(f"| {name.upper()} | sky130_fd_pr__res_xhigh_po | l = {design.lengths_um[name]:g} um | "
                     f"w = {spec.resistor_width_um:g} um | "
                     f"{trace.quantity_text(getattr(design.nominal, name), 'ohm')} |")
    return "\n".join(lines)


def corner_table(rows, locks):
    lines = ["| corner | C1 (pF) | C2 (fF) | C3 (fF) | R1 (kohm) | R3 (kohm) | crossover (kHz) | continuous margin (deg) "
             "| sampled margin (deg) | lock from 0 V (us) | linear lock (us) |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for (corner, values, result), (event, linear) in zip(rows, locks):
        event_text = f"{event.lock_time * 1e6:.2f}" if event.locked else f"no lock ({event.lock_time * 1e6:g})"
        linear_text = f"{linear.lock_time * 1e6:.2f}" if linear.locked else "no lock"
        lines.append(f"| {corner} | {values.c1 * 1e12:.2f} | {values.c2 * 1e15:.0f} | {values.c3 * 1e15:.0f} | "
                     f"{values.r1 / 1e3:.2f} | {values.r3 / 1e3:.2f} | {result.crossover / 1e3:.1f} | "
                     f"{result.margin:.2f} | {result.sampled:.2f} | {event_text} | {linear_text} |")
    return "\n".join(lines)


def run(args):
    spec = specs.load_pll(args.spec)
    table = passives.load(args.table or passives.TABLE, args.limits or passives.LIMITS)
    corners = table.corners
    try:
        design = pll.size(spec, table)
    except pll.SizingError as problem:
        print(f"pll FAIL: {args.spec}: {problem}")
        return 1

    print(f"Pump current and loop filter of {args.spec}")
    print()
    print(trace.table(design.results))
    print()
    print("Devices:")
    print(device_table(spec, design))
    print()

    rows = pll.corner_figures(spec, table, design, list(corners))
    locks = []
    for corner, values, _ in rows:
        loop = loop_of(spec, design, values, corners[corner].vdd)
        locks.append((lock.simulate(loop, spec.record, vctl0=0.0, tolerance=spec.tolerance, hold=spec.hold),
                      lock.linear(loop, spec.record, vctl0=0.0, tolerance=spec.tolerance, hold=spec.hold)))
    print(f"Every corner's R and C skew (lock from a filter at 0 V, event-driven model, {spec.record * 1e6:g} us "
          f"record; the linear model runs from the same start):")
    print(corner_table(rows, locks))
    print()
    print("Equations:")
    print(trace.equations_text(design.results))
    print()

    status = 0
    for line in pll.misses(spec, rows):
        print(f"pll FAIL: {line}")
        status = 1
    for (corner, _, _), (event, _) in zip(rows, locks):
        if event.out_of_range:
            print(f"pll FAIL: the control voltage leaves the VCO table's range at {corner}")
            status = 1
        if not event.locked:
            print(f"pll FAIL: the event-driven model does not lock at {corner} within {spec.record * 1e6:g} us")
            status = 1
    if status == 0:
        print(f"pll PASS: {design.icp * 1e6:g} uA, {design.nominal.total * 1e12:.2f} pF, crossover and sampled margin "
              f"within the spec's range at every corner, lock at every corner")
    return status
