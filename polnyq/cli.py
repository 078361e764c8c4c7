"""polnyq command line."""

import argparse
import sys
from pathlib import Path

CELLS = ("caparray", "ota", "cmfb", "integrator")


def command_plan(args):
    from polnyq import plan, pll_plan
    if pll_plan.is_pll(args.spec):
        pll_plan.write(args.spec, args.output)
    else:
        plan.write(args.spec, args.output)


def command_netlist(args):
    from polnyq import netlist, plan
    record = plan.read(args.plan)
    out = Path(args.output)
    out.mkdir(parents=True, exist_ok=True)
    if record.get("kind") == "pll":
        (out / "loopfilter.spice").write_text(netlist.loopfilter(record))
        return
    for cell in CELLS:
        (out / f"{cell}.spice").write_text(getattr(netlist, cell)(record))
    for cell, text in netlist.switch_cells(record).items():
        (out / f"{cell}.spice").write_text(text)


def command_layout(args):
    from polnyq import plan
    from polnyq.layout import caparray, cmfb, integrator, ota, switch
    record = plan.read(args.plan)
    out = Path(args.output)
    out.mkdir(parents=True, exist_ok=True)
    caparray.build(record["caparray"], out / "caparray.gds")
    ota.build(record["ota"], out / "ota.gds")
    for cell, entry in record["integrator"]["switch_cells"].items():
        switch.build(entry, out / f"{cell}.gds")
    cmfb.build(record["cmfb"], record["integrator"]["switch_cells"], out / "cmfb.gds")
    integrator.build(record, out, out / "integrator.gds")


def command_check_rings(args):
    from polnyq.checks import rings
    return rings.run(args.gds, args.cell)


def command_caps(args):
    from polnyq import capacitance
    return capacitance.report(args.netlist, args.plan)


def command_loop(args):
    from polnyq.loop import command
    return command.run(args)


def command_tables(args):
    from polnyq import devices
    return devices.report(args.output, args.jobs)


def command_passives(args):
    from polnyq import passives
    return passives.report(args.output)


def command_size(args):
    from polnyq.sizing import command
    return command.run(args)


def command_predictions(args):
    from polnyq import predictions
    return predictions.run(args.values, args.plan)


def command_mc_count(args):
    from polnyq import draw
    return draw.run(args.folder, args.seed, args.limits)


def command_pll(args):
    from polnyq.sizing import pll_command
    return pll_command.run(args)


def command_flicker(args):
    from polnyq.sizing import flicker
    return flicker.main([args.spec, "--tables", args.tables])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="polnyq", description="SC modulator front-end sizing and array compiler")
    commands = parser.add_subparsers(dest="command", required=True)

    sub = commands.add_parser("plan", help="write the plan record from a spec")
    sub.add_argument("spec")
    sub.add_argument("-o", "--output", default="build/plan/integrator.json")
    sub.set_defaults(run=command_plan)

    sub = commands.add_parser("netlist", help="write each cell's SPICE subcircuit")
    sub.add_argument("plan")
    sub.add_argument("-o", "--output", default="build/netlist")
    sub.set_defaults(run=command_netlist)

    sub = commands.add_parser("layout", help="write each cell's GDS, then the integrator's from them")
    sub.add_argument("plan")
    sub.add_argument("-o", "--output", default="build/gds")
    sub.set_defaults(run=command_layout)

    sub = commands.add_parser("check-rings", help="fail when an active MIM unit lacks a neighbour on a side, or a transistor lacks a closed tap ring of its type")
    sub.add_argument("gds")
    sub.add_argument("cell")
    sub.set_defaults(run=command_check_rings)

    from polnyq.loop.arguments import add_parser as add_loop_parser
    sub = add_loop_parser(commands)
    sub.set_defaults(run=command_loop)

    sub = commands.add_parser("caps", help="port capacitances of an extracted caparray against the hand calculation")
    sub.add_argument("netlist")
    sub.add_argument("--plan", default="build/plan/integrator.json")
    sub.set_defaults(run=command_caps)

    sub = commands.add_parser("tables", help="sweep the 3.3 V devices in ngspice and write their gm/Id tables")
    sub.add_argument("-o", "--output", default="tables")
    sub.add_argument("-j", "--jobs", type=int, default=4, help="ngspice runs at once (at most 4)")
    sub.set_defaults(run=command_tables)

    sub = commands.add_parser("passives", help="measure the PLL loop filter's poly resistor and MIM unit in ngspice at every PLL corner")
    sub.add_argument("-o", "--output", default="tables")
    sub.set_defaults(run=command_passives)

    sub = commands.add_parser("size", help="size Cs and CFB from kT/C, each value with its equation")
    sub.add_argument("spec")
    sub.add_argument("--noise", action="store_true", help="also compare kT/C with ngspice .noise")
    sub.set_defaults(run=command_size)

    sub = commands.add_parser("flicker", help="input pair area and device type from the flicker budget")
    sub.add_argument("spec")
    sub.add_argument("--tables", default="tables")
    sub.set_defaults(run=command_flicker)

    sub = commands.add_parser("predictions", help="settling and supply predictions against signoff's measured figures")
    sub.add_argument("values", nargs="?", default="build/signoff/integrator/spec/values.csv")
    sub.add_argument("--plan", default="build/plan/integrator.json")
    sub.set_defaults(run=command_predictions)

    sub = commands.add_parser("mc-count", help="samples of a new-seed delta draw that fall outside the delta row")
    sub.add_argument("folder", help="the --out folder of signoff sim")
    sub.add_argument("--seed", required=True)
    sub.add_argument("--limits", default="signoff/integrator.limits.toml")
    sub.set_defaults(run=command_mc_count)

    sub = commands.add_parser("pll", help="size the PLL's pump current and loop filter, with corners and lock time")
    sub.add_argument("spec")
    sub.add_argument("--table", help="passive device table (default tables/passives.csv)")
    sub.add_argument("--limits", help="limits file whose corners are sized (default signoff/pll.limits.toml)")
    sub.set_defaults(run=command_pll)

    args = parser.parse_args(argv)
    try:
        return args.run(args) or 0
    except (ValueError, FileNotFoundError, RuntimeError) as error:
        print(f"polnyq {args.command}: {error}", file=sys.stderr)
        return 2
