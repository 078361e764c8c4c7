"""The PLL's plan record: the sized pump current and the loop filter's devices."""

from polnyq import passives, plan
from polnyq import spec as specs
from polnyq.sizing import pll

PORTS = ("cp", "vctl", "vss")
# inner node between R1 and C1
INNER = "n1"
NETS = {"c1": (INNER, "vss"), "c2": ("cp", "vss"), "c3": ("vctl", "vss"), "r1": ("cp", INNER), "r3": ("cp", "vctl")}


def is_pll(spec_path):
    return "reference" in specs.read_toml(spec_path)


def build(spec_path, table=None):
    spec = specs.load_pll(spec_path)
    design = pll.size(spec, table or passives.load())
    capacitors = {name: {"units": design.units[name], "side_um": spec.units_um[name], "top": NETS[name][0],
                         "bottom": NETS[name][1]}
                  for name in ("c1", "c2", "c3")}
    resistors = {name: {"w_um": spec.resistor_width_um, "l_um": round(design.lengths_um[name], 3),
                        "ends": list(NETS[name]), "sub": "vss"}
                 for name in ("r1", "r3")}
    return {"kind": "pll", "spec": str(spec_path),
            "pll": {"icp_a": design.icp,
                    "loopfilter": {"ports": list(PORTS), "capacitors": capacitors, "resistors": resistors},
                    "bench": {"icp_a": design.icp, "kvco_hz_v": spec.kvco, "divider": spec.divider,
                              "vctl_v": spec.vctl_lock, "fref_hz": spec.fref}}}


def write(spec_path, out_path):
    return plan.save(build(spec_path), out_path)
