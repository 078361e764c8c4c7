"""polnyq size: the OTA and the capacitors closed together, then the switches, each value with its equation."""

import math

from polnyq import plan
from polnyq import spec as specs
from polnyq.layout import rules
from polnyq.sizing import capacitors, ktc, ota, switches, trace


def corner_table(sizing):
    lines = ["| corner | gm1 (mS) | DC gain (dB) | swing (Vpp) | f_fold / f_cl | phase margin (deg) | settling 1 V (ns) "
             "| settling 1.7 V (ns) | linear (ns) | supply (mA) | least headroom (mV) | pair, tail headroom (mV) "
             "| gamma_nf |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for item in sizing.figures:
        name = f"{item.corner} (crossing)" if item.crossing else item.corner
        lines.append(f"| {name} | {item.gm1 * 1e3:.3f} | {item.gain_db:.1f} | {item.swing:.2f} | "
                     f"{item.pole_ratio:.1f} | {item.phase_margin:.1f} | {item.settle[0] * 1e9:.1f} | {item.settle[1] * 1e9:.1f} | "
                     f"{item.linear * 1e9:.1f} | {item.supply * 1e3:.3f} | {item.headroom * 1e3:.0f} "
                     f"({item.headroom_device}) | {item.pair_headroom * 1e3:.0f}, {item.tail_headroom * 1e3:.0f} | "
                     f"{item.gamma_nf:.3f} |")
    return "\n".join(lines)


def device_table(sizing):
    lines = ["| device | role | type | fingers | W (um) | L (um) | drain | gate | source | bulk |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for device in sizing.devices:
        lines.append(f"| {device.name} | {device.role.replace('_', ' ')} | {device.kind} | {device.fingers} | "
                     f"{device.width_um:g} | {device.length_um:g} | {device.drain} | {device.gate} | "
                     f"{device.source} | {device.bulk} |")
    return "\n".join(lines)


def half_width_table(sizing):
    lines = ["| case | corner | gm1 (mS) | settling 1 V (ns) | settling 1.7 V (ns) | gamma_nf | white (uV) "
             "| flicker (uV) | in band (uV) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in sizing.half_width:
        lines.append(f"| {row['case']} | {row['corner']} | {row['gm1'] * 1e3:.3f} | {row['settle'][0] * 1e9:.1f} | "
                     f"{row['settle'][1] * 1e9:.1f} | {row['gamma_nf']:.3f} | {row['white'] * 1e6:.2f} | "
                     f"{row['flicker'] * 1e6:.2f} | {row['band'] * 1e6:.2f} |")
    return "\n".join(lines)


def switch_table(sizing, vdd):
    """On-resistance of each gate at the window's ends, mid-rail and its worst point, at every temperature."""
    volts = sizing.sweeps[0].volts
    low, mid, high = volts[0], vdd / 2, volts[-1]
    lines = [f"| switch | fingers (n + p) | limit (ohm) | T (C) | {low:g} V (ohm) | {mid:g} V, mid-rail (ohm) "
             f"| worst point (V) | at the worst point (ohm) | {high:g} V (ohm) | largest at T (ohm) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for name, gate in sizing.gates.items():
        for sweep in sizing.sweeps:
            ohm = switches.on_resistance(sweep, gate.nfet, gate.pfet)
            largest = max(range(len(ohm)), key=ohm.__getitem__)
            values = [switches.at(sweep, ohm, v) for v in (low, mid, gate.worst_v, high)]
            lines.append(f"| switch_{name} | {gate.nfet} + {gate.pfet} | {gate.limit_ohm:.1f} | {sweep.temp_c:g} | "
                         f"{values[0]:.1f} | {values[1]:.1f} | {gate.worst_v:g} | {values[2]:.1f} | "
                         f"{values[3]:.1f} | {ohm[largest]:.1f} ({sweep.volts[largest]:g} V) |")
    return "\n".join(lines)


def size_switches(spec, sizing):
    """The switch sizing at the plan's Cs and CMFB capacitor, keeping a class that misses its limit."""
    unit = rules.mim_capacitance(spec.unit_w_um, spec.unit_l_um)
    cs = plan.build_caparray(spec)["capacitors"]["c1p"]["active"] * unit
    return switches.size(spec, sizing.topology.vcmx, cs, plan.build_cmfb(spec)["c_f"], strict=False)


def run(args):
    spec = specs.load(args.spec)
    sizing = ota.size(spec)
    caps = sizing.capacitors
    rounds = len(sizing.history)
    print(f"OTA and capacitors of {args.spec}, closed in {rounds} round{'s' if rounds > 1 else ''}")
    print()
    print(trace.table(sizing.results + caps.results))
    print()
    print("Devices:")
    print(device_table(sizing))
    print()
    print("Every corner, the crossings included (settling from the step model, swing from the Vds tables):")
    print(corner_table(sizing))
    print()
    print("Input pair W halved at fixed current, at the slowest corner:")
    print(half_width_table(sizing))
    print()
    vcmx = sizing.topology.vcmx
    if math.isclose(vcmx, spec.vcm):
        print(f"vcmx: not used; the pair and tail keep {sizing.headroom_at_vcm * 1e3:.0f} mV at vcm")
    else:
        print(f"vcmx = {vcmx:g} V: with the summing nodes at vcm the least pair or tail headroom is "
              f"{sizing.headroom_at_vcm * 1e3:.0f} mV; at vcmx it is "
              f"{min(min(item.pair_headroom, item.tail_headroom) for item in sizing.figures) * 1e3:.0f} mV")
    print()
    gates = size_switches(spec, sizing)
    print(f"Switches, at {switches.PROCESS} and {spec.vdd_min:g} V over the window:")
    print(trace.table(gates.results))
    print()
    print(switch_table(gates, spec.vdd_min))
    print()
    print("Equations:")
    print(trace.equations_text(sizing.results + caps.results + gates.results))
    print()

    status = 0
    for miss in sizing.misses:
        print(f"size FAIL: {miss.row} at {miss.corner}: {miss.text}")
        status = 1
    for gate in gates.misses:
        print(f"size FAIL: switch_{gate.name}: {gate.worst_ohm:.1f} ohm at {gate.worst_v:g} V, {gate.worst_temp_c:g} C "
              f"with {gate.nfet} + {gate.pfet} fingers, over its limit of {gate.limit_ohm:.1f} ohm")
        status = 1
    if not gates.misses:
        print("size: every switch holds its on-resistance limit over the window")
    found = capacitors.mismatches(caps)
    for line in found:
        print(f"size MISMATCH: {line}")
        status = 1
    if not found:
        print("size: the spec's unit counts match the sizing")
    if status == 0:
        print("size PASS: noise, settling, gain, swing and supply current are met at the final counts")

    if args.noise:
        capacitance = caps.capacitance["sized"]["cs"]
        result = ktc.study(spec, capacitance)
        print()
        print(ktc.report(result, trace.quantity_text(capacitance, "F")))
        print("noise PASS" if result.passed else "noise FAIL")
        if not result.passed:
            status = 1
    return status
