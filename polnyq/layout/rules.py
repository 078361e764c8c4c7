"""SKY130 layers and design rules used by polnyq's cells, in nm."""

# layers (GDS layer, datatype)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
LI_LABEL = (67, 5)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
MET2_PIN = (69, 16)
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_LABEL = (70, 5)
MET3_PIN = (70, 16)
VIA3 = (70, 44)
MET4 = (71, 20)
MET4_LABEL = (71, 5)
MET4_PIN = (71, 16)
CAPM = (89, 44)
NWELL = (64, 20)
HVI = (75, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)

PIN_LAYERS = {MET2: (MET2_PIN, MET2_LABEL), MET3: (MET3_PIN, MET3_LABEL), MET4: (MET4_PIN, MET4_LABEL)}
MET1_LABEL = (68, 5)

# 3.3 V devices (g5v0d10v5) and their taps
GATE_L_MIN = 500         # poly.1b, thick-oxide gate length
DIFF_MV_SPACE = 300      # difftap.15a
NDIFF_PTAP_SPACE = 370   # difftap.15b
WELL_DIFF_PTAP_SPACE = 760  # difftap.20, diffusion in an n-well to a p+ tap
NDIFF_NWELL_SPACE = 340  # difftap.9
NWELL_MV_ENCLOSURE = 330  # difftap.17 and difftap.19
NWELL_MV_SPACE = 2000    # nwell.8, wells under hvi
DIFF_GATE_OVERHANG = 250  # poly.7
POLY_GATE_OVERHANG = 130  # poly.8
POLY_SPACE = 210         # poly.2
POLY_DIFF_SPACE = 75     # poly.4
LICON_SIZE = 170         # licon.1
LICON_SPACE = 170        # licon.2
LICON_GATE_SPACE = 55    # licon.11
LICON_DIFF_ENCLOSURE = 60   # licon.5c, one direction (40 all round)
LICON_TAP_ENCLOSURE = 120   # licon.7, one direction
LICON_POLY_ENCLOSURE = 80   # licon.8a, one direction (50 all round)
POLY_LICON_PDIFF_SPACE = 235  # licon.9 with psdm.5a
NPC_ENCLOSURE = 100      # licon.15, npc around a poly contact
NPC_SPACE = 270          # npc.2
IMPLANT_ENCLOSURE = 125  # nsd.5a and psd.5a, implant around diffusion
IMPLANT_WIDTH = 380      # nsdm.2 and psdm.2

# local interconnect, met1 and via1
LI_WIDTH = 170           # li.1
LI_SPACE = 170           # li.3
LI_LICON_ENCLOSURE = 80  # li.5, one direction
MCON_SIZE = 170          # ct.1
MCON_SPACE = 190         # ct.2
MET1_MCON_ENCLOSURE = 30     # ct.4 all round
MET1_MCON_END = 60           # met1.5, one direction
MET1_1 = 140             # met1.1 width
MET1_2 = 140             # met1.2 spacing
VIA1_SIZE = 150          # via.1a
VIA1_SPACE = 170         # via.2
MET1_VIA1_ENCLOSURE = 55     # via.4a
MET1_VIA1_END = 85           # via.5a, one direction
MET2_VIA1_ENCLOSURE = 55     # met2.4
MET2_VIA1_END = 85           # met2.5, one direction
MET2_VIA2_ENCLOSURE = 40     # via2.4
MET2_VIA2_END = 85           # via2.4a, one direction

# MIM capacitor (cap_mim_m3_1)
CAPM_1 = 1000            # capm.1 min width
CAPM_2A = 840            # capm.2a min spacing
CAPM_2B = 1200           # capm.2b min spacing, different bottom plates
CAPM_3 = 140             # capm.3 met3 enclosure of capm
CAPM_4 = 140             # capm.4 capm enclosure of via3
CAPM_5 = 140             # capm.5 spacing capm to via3 on met3
CAPM_6 = 40000           # capm.6 max capm length or width (deck sizes by 20 um each way)
CAPM_8 = 140             # capm.8 spacing capm to via2
CAPM_11 = 1340           # capm.11 met3 not under the capm to capm, as Magic's rules hold it

# vias and metals
VIA2_1 = 200             # via2.1a size
VIA2_2 = 200             # via2.2 spacing
VIA2_4 = 65              # via2.4 met2 enclosure
MET3_4 = 65              # met3.4 met3 enclosure of via2
VIA3_1 = 200             # via3.1 size
VIA3_2 = 200             # via3.2 spacing
VIA3_4 = 60              # via3.4 met3 enclosure
VIA3_5 = 65              # via3.5 met4 enclosure
MET2_1 = 140             # met2.1 width
MET2_2 = 140             # met2.2 spacing
MET3_1 = 300             # met3.1 width
MET3_2 = 300             # met3.2 spacing
MET3_WIDE_SPACING = 400  # met3 spacing next to a wire wider than 3 um
MET4_1 = 300             # met4.1 width
MET4_2 = 300             # met4.2 spacing
MET4_WIDE_SPACING = 400  # met4 spacing next to a wire wider than 3 um

# MIM capacitance of the kit's model at the nominal corner
MIM_AREA_F_PER_UM2 = 2e-15
MIM_GROWTH_UM = 0.15


def mim_capacitance(width_um, length_um):
    """Kit model at the nominal corner: C = Ca (W + dW)(L + dW)."""
    return MIM_AREA_F_PER_UM2 * (width_um + MIM_GROWTH_UM) * (length_um + MIM_GROWTH_UM)

# manufacturing grid
GRID = 5


def grid_nm(size_um):
    """A size in um as whole nm, or None when it is not a number on the manufacturing grid."""
    if isinstance(size_um, bool) or not isinstance(size_um, (int, float)):
        return None
    size_nm = size_um * 1000
    try:
        steps = round(size_nm / GRID)
    except (OverflowError, ValueError):
        return None

    # Unit conversions leave float error (9.5 um arrives as 9499.999999999998 nm), so we allow
    # a relative 1e-12 of it. A size written even a picometre off the grid is still refused.
    if abs(size_nm - steps * GRID) > 1e-12 * abs(size_nm):
        return None
    return steps * GRID
