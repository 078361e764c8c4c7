"""The folded-cascode OTA and its bias generator, sized from the device tables at every corner."""

import functools
import math
from dataclasses import dataclass, field, replace

import numpy as np
from scipy.optimize import brentq

from polnyq import devices
from polnyq.layout import rules
from polnyq.sizing import capacitors, flicker, step
from polnyq.sizing.capacitors import network
from polnyq.sizing.trace import Equation, Input, Result
from polnyq.spec import read_toml

NFET = "nfet_g5v0d10v5"
PFET = "pfet_g5v0d10v5"
FINGER_UM = devices.WIDTH_UM

# topology
FOLD_RATIO_MIN = 1.2
FOLD_RATIO = 1.25
PAIR_GM_ID = 14.0
LENGTHS = {"pair": 0.5, "tail": 2.0, "sink": 4.0, "source": 2.0, "ncascode": 1.0, "pcascode": 1.0}
# cascode bias diodes: feed in unit currents and length, chosen at tt
DIODE_FEEDS = (1, 2, 3, 4, 5, 6)
DIODE_LENGTHS = (1.0, 2.0, 4.0)
TAIL_FINGERS = range(16, 65, 2)

# design margins
SATURATION_MARGIN_V = 0.05
CASCODE_MARGIN_V = 0.15
CASCODE_TOLERANCE_V = 0.01
SETTLING_MARGIN = 0.8
GAIN_MARGIN_DB = 4.0
POLE_RATIO_MIN = 4.0
PHASE_MARGIN_MIN_DEG = 65.0
SUPPLY_MARGIN = 0.9
VCMX_STEP_V = 0.05
SWING_POINTS = 241
UNIT_ITERATIONS = 6

# The tables' cgs and cgd are BSIM4's intrinsic parts without the gate overlap, so we add it back.
# The figures are the gate-drain capacitance in saturation from a 1 MHz AC run of a 10 um finger at tt.
OVERLAP_F_PER_UM = {"nfet_g5v0d10v5": 0.30e-15, "pfet_g5v0d10v5": 0.21e-15}

# dump-path switch: time constant with Cs, capped at the switch row
DUMP_TAU_S = 0.41e-9
R_SWITCH_MAX = 300.0

# the kit's MIM model at its cap corners: area capacitance (F/um2) and edge growth (um)
MIM_CORNER = {"nominal": (2.0e-15, 0.15), "high": (2.23e-15, 0.245), "low": (1.78e-15, 0.055)}

# rows of the limits file that the sizing predicts, with the scale from their unit to SI
PREDICTED_ROWS = {"dc_gain": ("min", 1.0), "swing": ("min", 1.0), "settling": ("max", 1e-9),
                  "settling_full": ("max", 1e-9), "supply_current": ("max", 1e-3)}
STEPS_V = (1.0, 1.7)

EQUATIONS = {equation.name: equation for equation in (
    Equation("unit_current", "I_u = ibias, one finger of each family carries it"),
    Equation("tail_current", "I_tail = N_tail I_u"),
    Equation("fold_fingers", "N_fold = ceil(1.25 N_tail), so I_fold = N_fold I_u >= 1.2 I_tail"),
    Equation("top_current", "I_top = I_fold - I_tail / 2"),
    Equation("pair_fingers", "N_pair = ceil((I_tail / 2) / (J(gm/Id = 14) W_f)) at the corner of least gm/Id"),
    Equation("finger_width", "W = N W_f"),
    Equation("cascode_fingers", "N_casc: the most fingers with V_fold = v_cn - V_gs,casc(V_sb = V_fold) within 10 mV "
                                "of V_dsat,sink + 0.15 V (and the same below the top sources)"),
    Equation("supply", "I_dd = 2 I_fold + sum(I_branch) + ibias"),
    Equation("gm", "gm = (gm/Id) Id at the operating point"),
    Equation("noise_factor", "gamma_nf = (g1 gm1 + g_sink gm_sink + g_src gm_src) / gm1, largest over corners"),
    Equation("flicker_inband", "v_f^2 = 2 sum_i (gm_i / gm1)^2 int(flicker_1k,i / (W L)_i (1 kHz / f)^a_i, band)"),
    Equation("dc_gain", "A = gm1 (R_up || R_down), R_down = ro3 + (1 + gm3' ro3)(ro1 || ro2), "
                        "R_up = ro4 + (1 + gm4' ro4) ro5, gm' = gm + gmb"),
    Equation("swing", "vod range with 2 gm1 (R(vcm + vod/2) || R(vcm - vod/2)) >= A / 2, the CMFB holding the common mode"),
    Equation("fold_pole", "f_fold = gm3' / (2 pi (W1 (cgd1 + cdb1) + W2 (cgd2 + cdb2) + W3 (cgs3 + csb3))), "
                          "cgd and cgs with their overlap"),
    Equation("closed_loop", "f_cl = beta gm1 / (2 pi CL_eff)"),
    Equation("dump_switch", "R_sw = min(300 ohm, 0.41 ns / Cs)"),
    Equation("step_model", "large-signal half circuit (tanh pair, I_tail/2 slew, kick, 2 R_sw, folding pole)"),
    Equation("linear_settling", "t_lin = ln(2000) CL_eff / (beta gm1)"),
    Equation("headroom", "min(Vds - Vdsat) over the pair, tail, sinks, cascodes and top sources"),
    Equation("vcmx_choice", "vcmx on a 50 mV grid maximising the least pair and tail headroom over "
                            "x_cm = vcmx +- 2 cm_tolerance, corners and crossings"),
)}


class OtaError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str           # NFET or PFET
    role: str
    length_um: float
    fingers: int
    drain: str
    gate: str
    source: str
    bulk: str

    @property
    def width_um(self):
        return self.fingers * FINGER_UM


@dataclass(frozen=True)
class Topology:
    unit: float         # A, ibias
    tail: int           # fingers
    fold: int
    pair: float
    ncascode: int
    pcascode: int
    vcn_feed: int
    vcn_length: float
    vcp_feed: int
    vcp_length: float
    vcmx: float = 0.0

    @property
    def top(self):
        return self.fold - self.tail // 2

    @property
    def i_tail(self):
        return self.tail * self.unit

    @property
    def i_fold(self):
        return self.fold * self.unit

    @property
    def i_top(self):
        return self.top * self.unit


def netlist_devices(t):
    """Every transistor of the OTA and its bias generator, with its nets."""
    lengths = LENGTHS
    found = [
        Device("m0", PFET, "tail", lengths["tail"], t.tail, "tail", "vbp", "vdd", "vdd"),
        Device("m1p", PFET, "pair", lengths["pair"], t.pair, "foldp", "inn", "tail", "tail"),
        Device("m1n", PFET, "pair", lengths["pair"], t.pair, "foldn", "inp", "tail", "tail"),
        Device("m2p", NFET, "sink", lengths["sink"], t.fold, "foldp", "ibias", "vss", "vss"),
        Device("m2n", NFET, "sink", lengths["sink"], t.fold, "foldn", "ibias", "vss", "vss"),
        Device("m3p", NFET, "ncascode", lengths["ncascode"], t.ncascode, "outp", "vcn", "foldp", "vss"),
        Device("m3n", NFET, "ncascode", lengths["ncascode"], t.ncascode, "outn", "vcn", "foldn", "vss"),
        Device("m4p", PFET, "pcascode", lengths["pcascode"], t.pcascode, "outp", "vcp", "topp", "vdd"),
        Device("m4n", PFET, "pcascode", lengths["pcascode"], t.pcascode, "outn", "vcp", "topn", "vdd"),
        Device("m5p", PFET, "source", lengths["source"], t.top, "topp", "cmc", "vdd", "vdd"),
        Device("m5n", PFET, "source", lengths["source"], t.top, "topn", "cmc", "vdd", "vdd"),
        # bias generator
        Device("mb0", NFET, "bias_reference", lengths["sink"], 1, "ibias", "ibias", "vss", "vss"),
        Device("mb1", NFET, "bias_mirror", lengths["sink"], 1, "vbp", "ibias", "vss", "vss"),
        Device("mb2", PFET, "bias_diode", lengths["source"], 1, "vbp", "vbp", "vdd", "vdd"),
        Device("mb3", PFET, "bias_mirror", lengths["source"], t.vcn_feed, "vcn", "vbp", "vdd", "vdd"),
        Device("mb4", NFET, "vcn_diode", t.vcn_length, 1, "vcn", "vcn", "vss", "vss"),
        Device("mb5", NFET, "bias_mirror", lengths["sink"], t.vcp_feed, "vcp", "ibias", "vss", "vss"),
        Device("mb6", PFET, "vcp_diode", t.vcp_length, 1, "vcp", "vcp", "vdd", "vdd"),
        Device("mb7", NFET, "bias_mirror", lengths["sink"], 1, "cmref", "ibias", "vss", "vss"),
        Device("mb8", PFET, "bias_diode", lengths["source"], 1, "cmref", "cmref", "vdd", "vdd"),
    ]
    return found


# corners

@dataclass(frozen=True)
class CornerCase:
    name: str
    process: str
    vdd: float
    temp: float
    cap: str
    crossing: bool


def corner_cases(limits=devices.LIMITS):
    """Sign-off corners with their MIM corner from the limits file, then the crossings.

    A crossing keeps the MIM corner of its process, since only the temperature crosses.
    """
    data = read_toml(limits, OtaError, "limits file")
    caps = {str(entry.get("name")): str(entry.get("cap", "nominal")) for entry in data.get("corner", [])}
    by_process = {}
    for entry in data.get("corner", []):
        by_process.setdefault(str(entry.get("process")), str(entry.get("cap", "nominal")))
    cases = []
    for name, corner in devices.all_corners(limits).items():
        crossing = name in devices.CROSSINGS
        cap = by_process.get(corner.process, "nominal") if crossing else caps.get(name, "nominal")
        if cap not in MIM_CORNER:
            raise OtaError(f"{limits}: corner {name} has cap = {cap!r}, expected high, low or none")
        cases.append(CornerCase(name, corner.process, corner.vdd, corner.temp, cap, crossing))
    return cases


@functools.cache
def signoff_rows(limits=devices.LIMITS):
    """The bound of each predicted row, in SI units, from the limits file."""
    data = read_toml(limits, OtaError, "limits file")
    found = {}
    for entry in data.get("spec", []):
        name = entry.get("name")
        if name in PREDICTED_ROWS:
            bound, scale = PREDICTED_ROWS[name]
            if not isinstance(entry.get(bound), (int, float)):
                raise OtaError(f"{limits}: row {name} has no number for {bound}")
            found[name] = entry[bound] * scale
    missing = [name for name in PREDICTED_ROWS if name not in found]
    if missing:
        raise OtaError(f"{limits}: no [[spec]] row named {', '.join(missing)}")
    return found


def mim_unit(width_um, length_um, cap):
    area, growth = MIM_CORNER[cap]
    return area * (width_um + growth) * (length_um + growth)


class Tables:
    """Both device tables of one corner, read once."""

    def __init__(self, corner, directory=devices.TABLES, limits=devices.LIMITS):
        self.corner = corner
        self.vds = {kind: devices.load_vds(kind, corner.name, directory, limits) for kind in (NFET, PFET)}
        self.flat = {kind: devices.load(kind, corner.name, directory, limits) for kind in (NFET, PFET)}
        self.cache = {}

    def bias(self, t):
        """Bias voltages and branch currents of the generator, once per topology."""
        key = (t.unit, t.vcn_feed, t.vcn_length, t.vcp_feed, t.vcp_length)
        if key not in self.cache:
            self.cache[key] = generator(t, self)
        return self.cache[key]

    def at(self, kind, length, vsb, vds, id_w):
        return self.vds[kind].at(length, vsb, vds, id_w)

    def at_vgs(self, kind, length, vsb, vds, vgs):
        return self.vds[kind].at_vgs(length, vsb, vds, vgs)

    def noise(self, kind, length, id_w):
        return self.flat[kind].at_id_w(length, id_w)

    def diode_vgs(self, kind, length, current, fingers=1):
        """Gate voltage of a diode-connected device of the given fingers carrying current."""
        id_w = current / (fingers * FINGER_UM)
        table = self.vds[kind]
        vgs_grid = table.gates

        def excess(vgs):
            return math.log(table.at_vgs(length, 0.0, min(vgs, table.drains[-1]), vgs)["id_w_a_um"] / id_w)

        low, high = vgs_grid[0] + 1e-6, min(vgs_grid[-1], table.drains[-1]) - 1e-6
        if excess(low) > 0 or excess(high) < 0:
            raise OtaError(f"{table.path}: a {kind} diode of L = {length:g} um at {current * 1e6:.3g} uA "
                           f"in {fingers} fingers lies outside the table")
        return brentq(excess, low, high, xtol=1e-7)

    def vgs_at(self, kind, length, vsb, vds, id_w):
        return self.at(kind, length, vsb, vds, id_w)["vgs_v"]


# operating point

def generator(t, tables):
    vdd = tables.corner.vdd
    vds_n, vds_p = tables.vds[NFET].drains, tables.vds[PFET].drains
    vbn = tables.diode_vgs(NFET, LENGTHS["sink"], t.unit)
    vsg_bp = tables.diode_vgs(PFET, LENGTHS["source"], mirrored(tables, NFET, LENGTHS["sink"], vbn,
                                                                 clamp(vdd - 1.3, vds_n), 1))
    for _ in range(3):
        i_b1 = mirrored(tables, NFET, LENGTHS["sink"], vbn, clamp(vdd - vsg_bp, vds_n), 1)
        vsg_bp = tables.diode_vgs(PFET, LENGTHS["source"], i_b1)
    vcn = tables.diode_vgs(NFET, t.vcn_length, t.unit * t.vcn_feed)
    for _ in range(3):
        i_cn = mirrored(tables, PFET, LENGTHS["source"], vsg_bp, clamp(vdd - vcn, vds_p), t.vcn_feed)
        vcn = tables.diode_vgs(NFET, t.vcn_length, i_cn)
    vsg_cp = tables.diode_vgs(PFET, t.vcp_length, t.unit * t.vcp_feed)
    for _ in range(3):
        i_cp = mirrored(tables, NFET, LENGTHS["sink"], vbn, clamp(vdd - vsg_cp, vds_n), t.vcp_feed)
        vsg_cp = tables.diode_vgs(PFET, t.vcp_length, i_cp)
    vsg_ref = tables.diode_vgs(PFET, LENGTHS["source"], t.unit)
    for _ in range(3):
        i_ref = mirrored(tables, NFET, LENGTHS["sink"], vbn, clamp(vdd - vsg_ref, vds_n), 1)
        vsg_ref = tables.diode_vgs(PFET, LENGTHS["source"], i_ref)
    vcp = vdd - vsg_cp
    return vbn, vsg_bp, vsg_ref, vcn, vcp, i_b1, i_cn, i_cp, i_ref



@dataclass
class OperatingPoint:
    corner: CornerCase
    x_cm: float
    vout: float
    nodes: dict = field(default_factory=dict)
    currents: dict = field(default_factory=dict)
    points: dict = field(default_factory=dict)     # device name -> table dict at its bias
    vds: dict = field(default_factory=dict)
    vsb: dict = field(default_factory=dict)


def mirrored(tables, kind, length, vgs, vds, fingers):
    """Current of a mirror device at the reference's gate voltage and its own Vds."""
    return tables.at_vgs(kind, length, 0.0, vds, vgs)["id_w_a_um"] * fingers * FINGER_UM


def clamp(value, grid):
    return min(max(value, grid[0]), grid[-1])


def operating_point(t, tables, x_cm, vout):
    """Node voltages, currents and each device's table point with the output CM held at vout.

    The CMFB holds the outputs, so the top sources carry I_fold - I_tail / 2 at whatever cmc that takes.
    """
    corner = tables.corner
    vdd = corner.vdd
    nfet, pfet = tables.vds[NFET], tables.vds[PFET]
    vds_n, vds_p = nfet.drains, pfet.drains
    op = OperatingPoint(corner, x_cm, vout)

    vbn, vsg_bp, vsg_ref, vcn, vcp, i_b1, i_cn, i_cp, i_ref = tables.bias(t)

    # main branches, iterated to a fixed point
    v_fold, v_top, v_tail = 0.5, vdd - 0.5, min(vdd - 0.3, x_cm + 1.0)
    for _ in range(30):
        i_sink = mirrored(tables, NFET, LENGTHS["sink"], vbn, clamp(v_fold, vds_n), t.fold)
        i_tail = mirrored(tables, PFET, LENGTHS["tail"], vsg_bp, clamp(vdd - v_tail, vds_p), t.tail)
        i_top = i_sink - i_tail / 2
        if i_top <= 0:
            raise OtaError(f"{corner.name}: the sinks carry less than half the tail")
        vgs3 = tables.vgs_at(NFET, LENGTHS["ncascode"], clamp(v_fold, nfet.bulks),
                             clamp(vout - v_fold, vds_n), i_top / (t.ncascode * FINGER_UM))
        v_fold_new = vcn - vgs3
        vsg4 = tables.vgs_at(PFET, LENGTHS["pcascode"], clamp(vdd - v_top, pfet.bulks),
                             clamp(v_top - vout, vds_p), i_top / (t.pcascode * FINGER_UM))
        v_top_new = vcp + vsg4
        vsg1 = tables.vgs_at(PFET, LENGTHS["pair"], 0.0, clamp(v_tail - v_fold, vds_p),
                             i_tail / 2 / (t.pair * FINGER_UM))
        v_tail_new = x_cm + vsg1
        moved = max(abs(v_fold_new - v_fold), abs(v_top_new - v_top), abs(v_tail_new - v_tail))
        v_fold, v_top, v_tail = v_fold_new, v_top_new, v_tail_new
        if moved < 1e-6:
            break
    else:
        raise OtaError(f"{corner.name}: the operating point did not converge")

    op.nodes = {"vbn": vbn, "vbp": vdd - vsg_bp, "cmref": vdd - vsg_ref, "vcn": vcn, "vcp": vcp,
                "fold": v_fold, "top": v_top, "tail": v_tail, "out": vout, "x": x_cm}
    op.currents = {"tail": i_tail, "sink": i_sink, "top": i_top, "pair": i_tail / 2,
                   "branches": i_b1 + i_cn + i_cp + i_ref, "ibias": t.unit}

    # each main device at its bias
    bias = {
        "pair": (PFET, LENGTHS["pair"], 0.0, v_tail - v_fold, i_tail / 2, t.pair),
        "tail": (PFET, LENGTHS["tail"], 0.0, vdd - v_tail, i_tail, t.tail),
        "sink": (NFET, LENGTHS["sink"], 0.0, v_fold, i_sink, t.fold),
        "ncascode": (NFET, LENGTHS["ncascode"], v_fold, vout - v_fold, i_top, t.ncascode),
        "pcascode": (PFET, LENGTHS["pcascode"], vdd - v_top, v_top - vout, i_top, t.pcascode),
        "source": (PFET, LENGTHS["source"], 0.0, vdd - v_top, i_top, t.top),
    }
    for role, (kind, length, vsb, vds, current, fingers) in bias.items():
        grid = tables.vds[kind]
        op.vds[role] = vds
        op.vsb[role] = vsb
        op.points[role] = tables.at(kind, length, clamp(vsb, grid.bulks), clamp(vds, grid.drains),
                                    current / (fingers * FINGER_UM))
        op.points[role]["current"] = current
        op.points[role]["width_um"] = fingers * FINGER_UM
    return op


def headroom(op):
    """Least Vds - Vdsat over the main devices, with the device that sets it."""
    found = {role: op.vds[role] - op.points[role]["vdsat_v"] for role in op.points}
    role = min(found, key=found.get)
    return found[role], role


# small signal

def conductances(point):
    width = point["width_um"]
    gm = point["gm_id_1_v"] * point["current"]
    return gm, point["gds_w_s_um"] * width, point["gmb_w_s_um"] * width


def output_resistance(op):
    gm1, gds1, _ = conductances(op.points["pair"])
    _, gds2, _ = conductances(op.points["sink"])
    gm3, gds3, gmb3 = conductances(op.points["ncascode"])
    gm4, gds4, gmb4 = conductances(op.points["pcascode"])
    _, gds5, _ = conductances(op.points["source"])
    ro3, ro4, ro5 = 1 / gds3, 1 / gds4, 1 / gds5
    below = 1 / (gds1 + gds2)
    down = ro3 + (1 + (gm3 + gmb3) * ro3) * below
    up = ro4 + (1 + (gm4 + gmb4) * ro4) * ro5
    return up * down / (up + down), up, down


def side_resistance(tables, base, vout):
    """One side's output resistance with its output at vout, the other nodes held."""
    op = replace(base, points=dict(base.points), vds=dict(base.vds))
    for role, kind, vds in (("ncascode", NFET, vout - base.nodes["fold"]),
                            ("pcascode", PFET, base.nodes["top"] - vout)):
        grid = tables.vds[kind]
        if vds < grid.drains[0]:
            return 0.0
        point = base.points[role]
        fresh = tables.at(kind, LENGTHS[role], clamp(base.vsb[role], grid.bulks), clamp(vds, grid.drains),
                          point["id_w_a_um"])
        fresh["current"], fresh["width_um"] = point["current"], point["width_um"]
        op.points[role] = fresh
        op.vds[role] = vds
    return output_resistance(op)[0]


def swing(tables, op):
    """Peak-to-peak differential output over which the incremental gain stays within 6 dB."""
    gm1 = conductances(op.points["pair"])[0]
    vcm = op.vout
    reach = min(vcm, tables.corner.vdd - vcm)
    levels = np.linspace(0.0, 2 * reach, SWING_POINTS)
    zero = gm1 * side_resistance(tables, op, vcm)
    ends = []
    for sign in (1, -1):
        previous = (0.0, zero)
        edge = levels[-1]
        for vod in levels[1:]:
            # the CMFB holds the two sides' swings equal and opposite, so their resistances add as in parallel
            high = side_resistance(tables, op, vcm + sign * vod / 2)
            low = side_resistance(tables, op, vcm - sign * vod / 2)
            gain = gm1 * (2 * high * low / (high + low) if high + low > 0 else 0.0)
            if gain < zero / 2:
                (v0, g0), (v1, g1) = previous, (vod, gain)
                edge = v0 + (g0 - zero / 2) / (g0 - g1) * (v1 - v0)
                break
            previous = (vod, gain)
        ends.append(edge)
    return ends[0] + ends[1]


def fold_capacitance(op):
    c = 0.0
    for role, kind, parts in (("pair", PFET, ("cgd_w_f_um", "cdb_w_f_um")), ("sink", NFET, ("cgd_w_f_um", "cdb_w_f_um")),
                              ("ncascode", NFET, ("cgs_w_f_um", "csb_w_f_um"))):
        point = op.points[role]
        c += point["width_um"] * (sum(abs(point[name]) for name in parts) + OVERLAP_F_PER_UM[kind])
    return c


def output_capacitance(op):
    c = 0.0
    for role, kind in (("ncascode", NFET), ("pcascode", PFET)):
        point = op.points[role]
        c += point["width_um"] * (abs(point["cgd_w_f_um"]) + abs(point["cdb_w_f_um"]) + OVERLAP_F_PER_UM[kind])
    return c


# noise

def noise_factor(op, tables):
    """gamma_nf of one side from the pair, the sink and the top source, each with its own gamma."""
    terms = {}
    for role, kind in (("pair", PFET), ("sink", NFET), ("source", PFET)):
        point = op.points[role]
        gamma = tables.noise(kind, LENGTHS[role], point["id_w_a_um"])["gamma"]
        terms[role] = (gamma, conductances(point)[0])
    gm1 = terms["pair"][1]
    return sum(gamma * gm for gamma, gm in terms.values()) / gm1, terms


def flicker_power(op, tables, low, high):
    """In-band input-referred flicker of the pair, sinks and sources (differential, V^2)."""
    gm1 = conductances(op.points["pair"])[0]
    power = 0.0
    for role, kind in (("pair", PFET), ("sink", NFET), ("source", PFET)):
        point = op.points[role]
        noise = tables.noise(kind, LENGTHS[role], point["id_w_a_um"])
        area = point["width_um"] * LENGTHS[role]
        one = flicker.band_power(noise["flicker_1k_v2um2_hz"] / area, noise["flicker_slope"], low, high)
        gain = 1.0 if role == "pair" else (conductances(point)[0] / gm1) ** 2
        power += 2 * gain * one
    return power


# one corner

@dataclass(frozen=True)
class Load:
    """The integration-phase network of one side at one MIM corner."""
    cs: float
    cfb: float
    cp: float
    cl: float
    ccm: float
    r_switch: float


@dataclass(frozen=True)
class CornerFigures:
    corner: str
    crossing: bool
    gm1: float
    gain_db: float
    swing: float
    fold_pole: float
    closed_loop: float
    settle: tuple           # s, one per step of STEPS_V
    linear: float
    supply: float
    headroom: float
    headroom_device: str
    pair_headroom: float    # least over x_cm at both ends
    tail_headroom: float
    gamma_nf: float
    flicker: float          # V^2 in band
    rout: float
    c_fold: float
    gm_cascode: float
    cgg_pair: float         # F, one input device
    op: OperatingPoint

    @property
    def pole_ratio(self):
        return self.fold_pole / self.closed_loop

    @property
    def phase_margin(self):
        """Two-pole estimate: the loop crosses unity near f_cl, and the folding pole adds its phase."""
        return 90.0 - math.degrees(math.atan(self.closed_loop / self.fold_pole))


def load_at(units, spec, cap):
    unit = mim_unit(spec.unit_w_um, spec.unit_l_um, cap)
    nominal = mim_unit(spec.unit_w_um, spec.unit_l_um, "nominal")
    cs = units["c1"] * unit
    r_switch = min(R_SWITCH_MAX, DUMP_TAU_S / (units["c1"] * nominal))
    return Load(cs, units["cfb"] * unit, spec.cp, spec.cl, spec.ccm, r_switch)


def input_headroom(t, tables, x_cm, vout):
    """Pair and tail Vds - Vdsat at one summing-node common mode."""
    op = operating_point(t, tables, x_cm, vout)
    pair = op.vds["pair"] - op.points["pair"]["vdsat_v"]
    tail = op.vds["tail"] - op.points["tail"]["vdsat_v"]
    return pair, tail


def evaluate(t, tables, spec, units, steps=STEPS_V, full=True):
    corner = tables.corner
    op = operating_point(t, tables, t.vcmx, spec.vcm)
    load = load_at(units, spec, corner.cap)
    gm1, _, _ = conductances(op.points["pair"])
    gm3, _, gmb3 = conductances(op.points["ncascode"])
    rout = output_resistance(op)[0]
    gain = gm1 * rout
    c_fold = fold_capacitance(op)
    cl = load.cl + output_capacitance(op)
    beta, cl_eff = network(load.cs, load.cfb, load.cp, cl + load.ccm)
    closed = beta * gm1 / (2 * math.pi * cl_eff)
    pole = (gm3 + gmb3) / (2 * math.pi * c_fold)
    times = []
    linear = None
    for size in steps:
        case = step.StepCase(cs=load.cs, cfb=load.cfb, cp=load.cp, cl=cl, ccm=load.ccm, r_switch=load.r_switch,
                             gm1=gm1, i_tail=op.currents["tail"], rout=rout, c_fold=c_fold,
                             gm_cascode=gm3 + gmb3, step=size)
        result = step.settle(case)
        times.append(result.t_settle)
        linear = result.t_linear
    supply = 2 * op.currents["sink"] + op.currents["branches"] + op.currents["ibias"]
    room, device = headroom(op)
    ends = [input_headroom(t, tables, t.vcmx + sign * 2 * spec.cm_tolerance, spec.vcm) for sign in (-1, 1)]
    factor, _ = noise_factor(op, tables)
    return CornerFigures(
        corner=corner.name, crossing=corner.crossing, gm1=gm1, gain_db=20 * math.log10(gain),
        swing=swing(tables, op) if full else math.nan, fold_pole=pole, closed_loop=closed, settle=tuple(times), linear=linear,
        supply=supply, headroom=room, headroom_device=device,
        pair_headroom=min(end[0] for end in ends), tail_headroom=min(end[1] for end in ends),
        gamma_nf=factor, flicker=flicker_power(op, tables, spec.band_low, spec.band_edge), rout=rout,
        c_fold=c_fold, gm_cascode=gm3 + gmb3, cgg_pair=pair_gate(tables, op), op=op)


def pair_gate(tables, op):
    point = op.points["pair"]
    return point["width_um"] * tables.noise(PFET, LENGTHS["pair"], point["id_w_a_um"])["cgg_w_f_um"]


# choices

def worst(figures, key, largest=False):
    """The corner figure of least (or greatest) key; the first of equal values."""
    if not figures:
        raise OtaError("no corner figures to choose from")
    pick = max if largest else min
    return pick(figures, key=key)


def pair_fingers(unit_tables, i_tail):
    """Fewest fingers that keep the pair at gm/Id >= 14 at every corner."""
    needed = 0.0
    for tables in unit_tables:
        table = tables.flat[PFET]
        columns = table.length(LENGTHS["pair"])
        peak = devices.weak_inversion_peak(columns["gm_id_1_v"])
        if columns["gm_id_1_v"][peak] < PAIR_GM_ID:
            raise OtaError(f"{table.path}: the pair never reaches gm/Id = {PAIR_GM_ID:g}")
        density = table.at_gm_id(LENGTHS["pair"], PAIR_GM_ID)["id_w_a_um"]
        needed = max(needed, i_tail / 2 / (density * FINGER_UM))
    return math.ceil(needed - 1e-9)


def cascode_choice(kind, tables, t, vcm, role):
    """Feed, diode length and cascode fingers that put the cascode's source nearest its target.

    The nfet cascode's source is the folding node, above the sink; the pfet's sits below the top source.
    """
    corner = tables.corner
    vdd = corner.vdd
    grid = tables.vds[kind]
    if kind == NFET:
        below = tables.at(NFET, LENGTHS["sink"], 0.0, 0.5, t.unit / FINGER_UM)
        target = below["vdsat_v"] + CASCODE_MARGIN_V
    else:
        above = tables.at(PFET, LENGTHS["source"], 0.0, 0.5, t.unit / FINGER_UM)
        target = above["vdsat_v"] + CASCODE_MARGIN_V
    most = 4 * t.top

    def source(gate, fingers):
        density = t.i_top / (fingers * FINGER_UM)
        drain = abs(vcm - (target if kind == NFET else vdd - target))
        point = tables.at(kind, LENGTHS[role], clamp(target, grid.bulks), clamp(drain, grid.drains), density)
        return gate - point["vgs_v"]

    # the source rises with the fingers, so bisect for the most fingers within tolerance of the target
    best = None
    for feed in DIODE_FEEDS:
        for length in DIODE_LENGTHS:
            try:
                gate = tables.diode_vgs(kind, length, feed * t.unit)
                low, high = max(1, t.top // 4), most
                if source(gate, low) > target + CASCODE_TOLERANCE_V:
                    continue
                if source(gate, high) <= target + CASCODE_TOLERANCE_V:
                    low = high
                while high - low > 1:
                    middle = (low + high) // 2
                    if source(gate, middle) <= target + CASCODE_TOLERANCE_V:
                        low = middle
                    else:
                        high = middle
                found = source(gate, low)
            except (OtaError, devices.TableError):
                continue
            miss = abs(found - target)
            # within tolerance, the most fingers, for the least Vdsat and so the most swing
            score = (miss > CASCODE_TOLERANCE_V, -low if miss <= CASCODE_TOLERANCE_V else miss, feed)
            if best is None or score < best[0]:
                best = (score, feed, length, low, found, target)
    if best is None:
        raise OtaError(f"{corner.name}: no cascode bias of {kind} reaches its target")
    return best


def check_topology(t):
    """Refuse a topology whose folding sinks cannot carry the whole tail with margin, or an odd tail."""
    if t.tail % 2:
        raise OtaError(f"the tail has {t.tail} fingers, but it must split evenly between the two sides")
    if t.fold < FOLD_RATIO_MIN * t.tail - 1e-9:
        raise OtaError(f"I_fold = {t.fold / t.tail:.3g} I_tail ({t.fold} against {t.tail} fingers) is under "
                       f"{FOLD_RATIO_MIN:g} I_tail, so the branch that takes the whole tail would cut off")
    if t.top < 1:
        raise OtaError(f"the top sources would have {t.top} fingers")
    return t


def design_topology(spec, tables_by_name, tail_fingers):
    unit = spec.ibias
    fold = math.ceil(FOLD_RATIO * tail_fingers - 1e-9)
    pair = pair_fingers(tables_by_name.values(), tail_fingers * unit)
    draft = check_topology(Topology(unit, tail_fingers, fold, pair, 1, 1, 1, 1.0, 1, 1.0))
    nominal = tables_by_name[NOMINAL]
    _, vcn_feed, vcn_length, ncascode, _, _ = cascode_choice(NFET, nominal, draft, spec.vcm, "ncascode")
    _, vcp_feed, vcp_length, pcascode, _, _ = cascode_choice(PFET, nominal, draft, spec.vcm, "pcascode")
    draft = replace(draft, ncascode=ncascode, pcascode=pcascode, vcn_feed=vcn_feed, vcn_length=vcn_length,
                    vcp_feed=vcp_feed, vcp_length=vcp_length)
    return replace(draft, vcmx=choose_vcmx(draft, tables_by_name.values(), spec))


NOMINAL = "tt"


def choose_vcmx(t, all_tables, spec):
    """vcmx on a 50 mV grid with the most room left for the pair and the tail.

    The least headroom rises with vcmx for the pair and falls for the tail, so it has one peak,
    which a ternary search over the grid finds.
    """
    all_tables = list(all_tables)
    span = 2 * spec.cm_tolerance
    memo = {}

    def least(k):
        if k not in memo:
            memo[k] = least_headroom_at(t, all_tables, round(k * VCMX_STEP_V, 6), spec)
        return memo[k]

    low, high = max(1, math.ceil(span / VCMX_STEP_V)), int(round(spec.vcm / VCMX_STEP_V))
    while high - low > 2:
        first, second = low + (high - low) // 3, high - (high - low) // 3
        if least(first) < least(second):
            low = first + 1
        else:
            high = second - 1 if least(first) > least(second) else second
    k = max(range(low, high + 1), key=lambda index: (least(index), index))
    if least(k) == -math.inf:
        raise OtaError("no summing-node common mode keeps the pair and the tail inside the tables")
    return round(k * VCMX_STEP_V, 6)


# the design

@dataclass(frozen=True)
class Miss:
    row: str
    corner: str
    text: str


def misses(figures, spec, rows=None):
    """Every row that the figures miss at the sign-off corners, and headroom misses at every corner."""
    found = []
    rows = signoff_rows() if rows is None else rows
    signoff = [figure for figure in figures if not figure.crossing]
    floor = rows["dc_gain"] + GAIN_MARGIN_DB
    for figure in signoff:
        for size, row, time in zip(STEPS_V, ("settling", "settling_full"), figure.settle):
            limit = SETTLING_MARGIN * rows[row]
            if time > limit:
                found.append(Miss(row, figure.corner,
                                  f"{time * 1e9:.1f} ns for the {size:g} V step, {(time - limit) * 1e9:.1f} ns over "
                                  f"{limit * 1e9:.0f} ns ({SETTLING_MARGIN:g} of the row)"))
        if figure.gain_db < floor:
            found.append(Miss("dc_gain", figure.corner, f"{figure.gain_db:.1f} dB, {floor - figure.gain_db:.1f} dB "
                                                        f"under {floor:g} dB"))
        if not figure.swing >= rows["swing"]:
            found.append(Miss("swing", figure.corner, f"{figure.swing:.2f} V, {rows['swing'] - figure.swing:.2f} V "
                                                      f"under {rows['swing']:g} V"))
        if figure.pole_ratio < POLE_RATIO_MIN:
            found.append(Miss("fold_pole", figure.corner, f"folding pole {figure.pole_ratio:.2f} times the "
                                                          f"closed-loop bandwidth, under {POLE_RATIO_MIN:g}"))
        if figure.phase_margin < PHASE_MARGIN_MIN_DEG:
            found.append(Miss("phase_margin", figure.corner, f"{figure.phase_margin:.1f} degrees, under "
                                                             f"{PHASE_MARGIN_MIN_DEG:g}"))
        supply_limit = SUPPLY_MARGIN * rows["supply_current"]
        if figure.supply > supply_limit:
            found.append(Miss("supply_current", figure.corner, f"{figure.supply * 1e3:.3f} mA, "
                                                               f"{(figure.supply - supply_limit) * 1e6:.0f} uA over "
                                                               f"{supply_limit * 1e3:.3g} mA"))
    for figure in figures:
        for name, room in (("headroom", figure.headroom), ("pair_headroom", figure.pair_headroom),
                           ("tail_headroom", figure.tail_headroom)):
            if room < SATURATION_MARGIN_V:
                found.append(Miss(name, figure.corner, f"{room * 1e3:.0f} mV of Vds - Vdsat, under "
                                                       f"{SATURATION_MARGIN_V * 1e3:.0f} mV"))
    return found


def evaluate_all(t, tables, spec, units):
    return tuple(evaluate(t, tables[name], spec, units) for name in tables)


def screen(spec, tables, units, fingers, rows):
    """A candidate at the sign-off corners without the swing, which takes most of the time."""
    try:
        t = design_topology(spec, tables, fingers)
        figures = tuple(evaluate(t, tables[name], spec, units, full=False) for name in tables
                        if not tables[name].corner.crossing)
    except (OtaError, devices.TableError) as error:
        return None, (), [Miss("design", "-", f"{fingers} tail fingers: {error}")]
    # only settling is monotonic in the tail current, so the other rows wait for the final check
    return t, figures, [miss for miss in misses(figures, spec, rows) if miss.row in ("settling", "settling_full")]


def search(spec, tables, units, rows):
    """Fewest tail fingers that meet every row, by bisection, since more current only settles faster.

    Returns the topology, its figures at every corner and the rows it misses; when no count
    meets them, the largest count tried, with its misses.
    """
    options = list(TAIL_FINGERS)
    low, high = 0, len(options) - 1
    t, figures, found = screen(spec, tables, units, options[high], rows)
    if found:
        full = evaluate_all(t, tables, spec, units) if t is not None else ()
        return t, full, misses(full, spec, rows) if t is not None else found
    while high - low > 1:
        middle = (low + high) // 2
        _, _, trial = screen(spec, tables, units, options[middle], rows)
        if trial:
            low = middle
        else:
            high = middle
    first = options[low]
    _, _, trial = screen(spec, tables, units, first, rows)
    chosen = first if not trial else options[high]
    t = design_topology(spec, tables, chosen)
    figures = evaluate_all(t, tables, spec, units)
    return t, figures, misses(figures, spec, rows)


@dataclass(frozen=True)
class OtaSizing:
    topology: Topology
    devices: tuple
    figures: tuple
    units: dict
    gamma_nf: float
    flicker: float
    capacitors: object
    misses: tuple
    history: tuple
    half_width: tuple
    headroom_at_vcm: float
    results: tuple

    def figure(self, corner):
        for item in self.figures:
            if item.corner == corner:
                return item
        raise KeyError(corner)


def closing_figures(figures):
    """gamma_nf and flicker for the budget: the largest over the sign-off corners."""
    signoff = [figure for figure in figures if not figure.crossing]
    return (max(figure.gamma_nf for figure in signoff),
            math.sqrt(max(figure.flicker for figure in signoff)))


def load_tables(directory=devices.TABLES, limits=devices.LIMITS):
    return {case.name: Tables(case, directory, limits) for case in corner_cases(limits)}


def size(spec, directory=devices.TABLES, limits=devices.LIMITS):
    """Size the OTA and the capacitors together until the unit counts stop moving."""
    tables = load_tables(directory, limits)
    if NOMINAL not in tables:
        raise OtaError(f"{limits}: no corner named {NOMINAL}, which the cascode bias is set at")
    rows = signoff_rows(limits)
    units = dict(spec.units)
    history = []
    for _ in range(UNIT_ITERATIONS):
        t, figures, found = search(spec, tables, units, rows)
        if t is None:
            raise OtaError("; ".join(miss.text for miss in found))
        gamma_nf, v_flicker = closing_figures(figures)
        caps = capacitors.size(spec, gamma_nf, v_flicker)
        history.append((dict(units), t.tail, gamma_nf, v_flicker, dict(caps.units)))
        if caps.units == units:
            break
        units = dict(caps.units)
    else:
        raise OtaError(f"the unit counts did not settle in {UNIT_ITERATIONS} rounds: "
                       + ", ".join(str(entry[0]) for entry in history))

    limit = math.sqrt(spec.flicker_share) * spec.noise_inband
    found = list(found)
    if v_flicker > limit:
        found.append(Miss("flicker", "-", f"{v_flicker * 1e6:.2f} uV, over the flicker share's "
                                          f"{limit * 1e6:.2f} uV"))
    white, target = caps.value("v_white_spec"), caps.value("v_white_target")
    if white > target * (1 + 1e-9):
        found.append(Miss("noise", "-", f"{white * 1e6:.2f} uV of white noise at the spec's unit counts, "
                                        f"{(white - target) * 1e6:.2f} uV over the {target * 1e6:.2f} uV target"))

    half = half_width_case(t, tables, spec, units, figures)
    room = least_headroom_at(t, tables.values(), spec.vcm, spec)
    sizing = OtaSizing(t, tuple(netlist_devices(t)), figures, units, gamma_nf, v_flicker, caps, tuple(found),
                       tuple(history), half, room, ())
    return replace(sizing, results=trace(sizing, spec))


def least_headroom_at(t, all_tables, x_center, spec):
    """The least pair or tail headroom with the summing nodes centred on x_center, over every corner."""
    span = 2 * spec.cm_tolerance
    least = math.inf
    for tables in all_tables:
        for x_cm in (x_center - span, x_center + span):
            try:
                least = min(least, *input_headroom(t, tables, x_cm, spec.vcm))
            except (OtaError, devices.TableError):
                return -math.inf
    return least


def half_width_case(t, tables, spec, units, figures):
    """Settling and noise with the pair's W halved at fixed current, at the slowest corner."""
    signoff = [figure for figure in figures if not figure.crossing]
    slowest = worst(signoff, key=lambda figure: max(figure.settle), largest=True)
    corner = tables[slowest.corner]
    halved = replace(t, pair=t.pair / 2)

    def gate_capacitance(topology):
        width = topology.pair * FINGER_UM
        density = topology.i_tail / 2 / width
        return width * corner.noise(PFET, LENGTHS["pair"], density)["cgg_w_f_um"]

    # the summing-node parasitic loses what the smaller pair no longer brings
    changed = replace(spec, cp=spec.cp - gate_capacitance(t) + gate_capacitance(halved))
    unit = rules.mim_capacitance(spec.unit_w_um, spec.unit_l_um)
    rows = []
    for label, item, case in (("nominal", slowest, spec),
                              ("W/2", evaluate(halved, corner, changed, units, full=False), changed)):
        white = capacitors.white_noise(units["c1"] * unit, units["cfb"] * unit, capacitors.kelvin(spec.temp_max),
                                       case, item.gamma_nf)
        rows.append({"case": label, "corner": slowest.corner, "gm1": item.gm1, "settle": item.settle,
                     "gamma_nf": item.gamma_nf, "white": white, "flicker": math.sqrt(item.flicker),
                     "band": math.hypot(white, math.sqrt(item.flicker)), "cp": case.cp})
    return tuple(rows)


# traced results

def trace(sizing, spec):
    t = sizing.topology
    results = []

    def add(name, quantity, value, unit, equation, *inputs):
        results.append(Result(name, quantity, value, unit, EQUATIONS[equation], tuple(inputs)))
        return value

    # currents
    add("i_unit", "unit current", t.unit, "A", "unit_current", Input("ibias", spec.ibias, "A"))
    add("i_tail", f"tail current, {t.tail} fingers", t.i_tail, "A", "tail_current", Input("N_tail", t.tail),
        Input("I_u", t.unit, "A"))
    add("i_fold", f"folding sink current, {t.fold} fingers", t.i_fold, "A", "fold_fingers",
        Input("N_tail", t.tail), Input("I_u", t.unit, "A"))
    add("fold_ratio", "I_fold / I_tail", t.i_fold / t.i_tail, "", "fold_fingers", Input("N_fold", t.fold),
        Input("N_tail", t.tail))
    add("i_top", f"top source current, {t.top} fingers", t.i_top, "A", "top_current",
        Input("I_fold", t.i_fold, "A"), Input("I_tail", t.i_tail, "A"))
    least = worst([figure for figure in sizing.figures], key=lambda figure: figure.gm1 / (t.i_tail / 2))
    add("pair_fingers", "input pair fingers", t.pair, "", "pair_fingers", Input("I_tail", t.i_tail, "A"),
        Input("gm/Id", PAIR_GM_ID), Input("W_f", FINGER_UM * 1e-6, "m"), Input("corner", least.corner))

    # devices
    for device in sizing.devices:
        add(f"w_{device.name}", f"W of {device.name} ({device.role.replace('_', ' ')}), L = {device.length_um:g} um",
            device.width_um * 1e-6, "m", "finger_width", Input("N", device.fingers),
            Input("W_f", FINGER_UM * 1e-6, "m"))
    nominal = sizing.figure(NOMINAL)
    add("v_fold", f"folding node at {NOMINAL}", nominal.op.nodes["fold"], "V", "cascode_fingers",
        Input("v_cn", nominal.op.nodes["vcn"], "V"), Input("N_casc", t.ncascode),
        Input("feed", t.vcn_feed), Input("L_diode", t.vcn_length * 1e-6, "m"))
    add("v_top", f"top source drain at {NOMINAL}", nominal.op.nodes["top"], "V", "cascode_fingers",
        Input("v_cp", nominal.op.nodes["vcp"], "V"), Input("N_casc", t.pcascode),
        Input("feed", t.vcp_feed), Input("L_diode", t.vcp_length * 1e-6, "m"))
    add("vcmx", "summing-node common mode", t.vcmx, "V", "vcmx_choice",
        Input("cm_tolerance", spec.cm_tolerance, "V"), Input("headroom at vcm", sizing.headroom_at_vcm, "V"))

    # worst corners
    signoff = [figure for figure in sizing.figures if not figure.crossing]
    item = worst(signoff, key=lambda figure: figure.gm1)
    add("gm1", f"gm1, least ({item.corner})", item.gm1, "S", "gm",
        Input("gm/Id", item.op.points["pair"]["gm_id_1_v"]), Input("Id", item.op.currents["pair"], "A"))
    item = worst(signoff, key=lambda figure: figure.gamma_nf, largest=True)
    add("gamma_nf", f"gamma_nf, largest ({item.corner})", item.gamma_nf, "", "noise_factor",
        Input("gm1", item.gm1, "S"), Input("corner", item.corner))
    item = worst(signoff, key=lambda figure: figure.flicker, largest=True)
    add("v_flicker", f"OTA flicker in band, largest ({item.corner})", math.sqrt(item.flicker), "V",
        "flicker_inband", Input("band", spec.band_low, "Hz"), Input("to", spec.band_edge, "Hz"))
    item = worst(signoff, key=lambda figure: figure.gain_db)
    add("dc_gain", f"DC gain, least ({item.corner})", item.gain_db, "dB", "dc_gain",
        Input("gm1", item.gm1, "S"), Input("Rout", item.rout, "ohm"))
    item = worst(signoff, key=lambda figure: figure.swing)
    add("swing", f"differential swing, least ({item.corner})", item.swing, "V", "swing",
        Input("vcm", spec.vcm, "V"), Input("vdd", item.op.corner.vdd, "V"))
    item = worst(signoff, key=lambda figure: figure.pole_ratio)
    add("fold_pole", f"folding pole, least ratio ({item.corner})", item.fold_pole, "Hz", "fold_pole",
        Input("gm3'", item.gm_cascode, "S"), Input("C_fold", item.c_fold, "F"))
    add("closed_loop", f"closed-loop bandwidth ({item.corner})", item.closed_loop, "Hz", "closed_loop",
        Input("gm1", item.gm1, "S"))
    nominal_unit = rules.mim_capacitance(spec.unit_w_um, spec.unit_l_um)
    add("r_switch", "dump-path switch, each", min(R_SWITCH_MAX, DUMP_TAU_S / (sizing.units["c1"] * nominal_unit)),
        "ohm", "dump_switch", Input("Cs", sizing.units["c1"] * nominal_unit, "F"))
    for index, size_v in enumerate(STEPS_V):
        item = worst(signoff, key=lambda figure: figure.settle[index], largest=True)
        add(f"t_settle_{index}", f"settling of the {size_v:g} V step, longest ({item.corner})",
            item.settle[index], "s", "step_model", Input("gm1", item.gm1, "S"),
            Input("I_tail", item.op.currents["tail"], "A"), Input("C_fold", item.c_fold, "F"))
    item = worst(signoff, key=lambda figure: figure.linear, largest=True)
    add("t_linear", f"linear settling alone, longest ({item.corner})", item.linear, "s", "linear_settling",
        Input("gm1", item.gm1, "S"))
    item = worst(signoff, key=lambda figure: figure.supply, largest=True)
    add("supply", f"supply current, largest ({item.corner})", item.supply, "A", "supply",
        Input("I_fold", item.op.currents["sink"], "A"), Input("branches", item.op.currents["branches"], "A"),
        Input("ibias", item.op.currents["ibias"], "A"))
    item = worst(list(sizing.figures), key=lambda figure: figure.headroom)
    add("headroom", f"least Vds - Vdsat ({item.corner}, {item.headroom_device})", item.headroom, "V", "headroom",
        Input("corner", item.corner))
    item = worst(list(sizing.figures), key=lambda figure: min(figure.pair_headroom, figure.tail_headroom))
    add("input_headroom", f"least pair or tail headroom ({item.corner})",
        min(item.pair_headroom, item.tail_headroom), "V", "headroom", Input("vcmx", t.vcmx, "V"))
    return tuple(results)

