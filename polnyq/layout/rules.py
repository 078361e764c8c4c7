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
