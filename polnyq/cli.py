"""polnyq command line."""

import argparse
import sys
from pathlib import Path

CELLS = ("caparray",)


def command_plan(args):
    from polnyq import plan
    plan.write(args.spec, args.output)


def command_netlist(args):
    from polnyq import netlist, plan
    record = plan.read(args.plan)
    out = Path(args.output)
    out.mkdir(parents=True, exist_ok=True)
    for cell in CELLS:
        (out / f"{cell}.spice").write_text(getattr(netlist, cell)(record))


def command_layout(args):
    from polnyq import plan
    from polnyq.layout import caparray
    record = plan.read(args.plan)
    out = Path(args.output)
    out.mkdir(parents=True, exist_ok=True)
    caparray.build(record["caparray"], out / "caparray.gds")


def command_merge(args):
    from polnyq.layout.merge import merge
    merge(args.output, args.parts, top=args.top)


def command_check_rings(args):
    from polnyq.checks import rings
    return rings.run(args.gds, args.cell)


def command_caps(args):
    from polnyq import capacitance
    return capacitance.report(args.netlist, args.plan)


def command_loop(args):
    from polnyq.loop import command
    return command.run(args)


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

    sub = commands.add_parser("layout", help="write each cell's GDS")
    sub.add_argument("plan")
    sub.add_argument("-o", "--output", default="build/gds")
    sub.set_defaults(run=command_layout)

    sub = commands.add_parser("merge", help="merge cell GDS files into one library")
    sub.add_argument("output")
    sub.add_argument("parts", nargs="+")
    sub.add_argument("--top", help="add a top cell holding every merged cell")
    sub.set_defaults(run=command_merge)

    sub = commands.add_parser("check-rings", help="fail when an active MIM unit lacks a neighbour on a side")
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

    args = parser.parse_args(argv)
    try:
        return args.run(args) or 0
    except (ValueError, FileNotFoundError, RuntimeError) as error:
        print(f"polnyq {args.command}: {error}", file=sys.stderr)
        return 2
