# PLL: pump current and loop filter

The PLL multiplies the 10 MHz reference by 16 to 160 MHz, and a divider by 32 (not built yet) gives the modulator its 5 MHz master clock. The VCO will be an XSPICE `d_osc` with a table of 100 MHz/V from 0.5 V (60 MHz) to 2.5 V (260 MHz), so the loop locks with the control voltage at 1.5 V. This release sizes the pump current and the third-order passive loop filter, builds the filter as the cell `loopfilter`, and holds the sizing against a linear loop in ngspice. The PFD, the pump's transistors, the VCO and the lock bench come next.

## Filter

| port | role |
|---|---|
| cp | pump output |
| vctl | VCO control |
| vss | ground, and the resistors' substrate |

R1 and C1 in series take the pump node to ground, C2 sits across them, and R3 with C3 add a pole at ten times the crossover. The capacitors are whole `sky130_fd_pr__cap_mim_m3_1` units with their bottom plates on vss (20 um units for C1, 5 um units for C2 and C3), and both resistors are `sky130_fd_pr__res_xhigh_po` at 0.69 um width.

## Sizing

`polnyq pll specs/pll.toml` solves the whole third-order network, C3 included, for three conditions at the 500 kHz crossover: unity loop gain, the continuous margin, and the phase peak at the crossover. The PFD samples once a reference period, which costs wc T_ref / 2 = 9 degrees, so the 60 degrees of the spec are met as 69 degrees of continuous margin. R3 C3 is fixed at 1/(10 wc) and C3 at half of C2. The capacitance grows with the pump current, so the tool steps the current down from 100 uA by 1 uA until the drawn filter holds 50 pF or less. At 15 uA it would need 51.2 pF, so it lands at 14 uA.

| element | device | count or length | value at tt |
|---|---|---|---|
| Icp | | | 14 uA |
| C1 | 20 x 20 um MIM | 58 units | 47.10 pF |
| C2 | 5 x 5 um MIM | 9 units | 477 fF |
| C3 | 5 x 5 um MIM | 5 units | 265 fF |
| R1 | xhigh_po, w = 0.69 um | l = 11.505 um | 36.26 kohm |
| R3 | xhigh_po, w = 0.69 um | l = 40.57 um | 127.9 kohm |

The unit values and the resistances at each corner come from tables/passives.csv, which `polnyq passives` measures in ngspice with the same model files that signoff takes for each corner. The ss corners raise R by 15% and C by 12 to 16% (the small units more), and the ff corners lower R by 15% and C by 11 to 14%. Note that ngspice does not apply the kit's temperature coefficient to the resistor body, because the body is written as an expression ("ngspice does not apply tc1, tc2 to resistors with equation for r" in the SkyWater PDK's issue tracker). The R at 85 C and -40 C therefore holds the sheet skew alone, in the table and in every signoff run alike.

Above the zero the loop gain follows R1, so the high-R corners raise the crossover although C rises too.

| corner | crossover, sizing (kHz) | crossover, pll_loop (kHz) | margin, sizing (deg) | margin, pll_loop (deg) | sampled margin, pll_loop (deg) | lock from 0 V, event-driven (us) | linear (us) |
|---|---|---|---|---|---|---|---|
| tt, tt_3v0, tt_3v6 | 499.7 | 499.6 | 68.67 | 68.61 | 59.62 | 10.5 | 7.3 |
| ss_3v0, ss_3v6 | 560.8 | 560.7 | 66.73 | 66.65 | 56.56 | 13.2 | 9.8 |
| ff_3v0, ff_3v6 | 437.4 | 437.3 | 67.23 | 67.19 | 59.33 | 8.2 | 4.7 |

The sizing's figures are from `polnyq pll specs/pll.toml` at commit 6cf0bc2, and the pll_loop figures from `signoff run signoff/pll.toml` on the schematic in the clean-clone CI run of that commit, with the filter above. The spec asks for a crossover from 400 to 600 kHz and at least 55 degrees of sampled margin at every corner.

## Lock time

From a filter at 0 V the VCO sits at its flat lower end of 60 MHz, and the divided clock at 3.75 MHz runs far below the reference, so acquisition sets the lock time. `polnyq pll` runs an event-driven model of the loop (`polnyq/sizing/lock.py`): a tri-state PFD with its 1 ns reset delay, an ideal pump of Icp that pushes no current above VDD or below 0 V, the filter solved exactly between events and the VCO table integrated in 0.25 ns steps. A cycle is locked when the divided edge lies within 2% of the reference period of its reference edge, and the lock time is the start of the last unbroken run of at least 20 locked cycles in the 24 us record. The linear model from the same start misses acquisition and gives 30 to 45% less. The lock bench, which will hold the prediction, comes with the VCO.

## pll_loop bench

`benches/pll_loop.sp` drives the filter's kit devices with an AC pump current of Icp/(2 pi) per radian of phase error. The VCO is a current of 2 pi Kvco (vctl - 1.5 V) into a 1 F capacitor, whose voltage is the phase, divided by 16. A series voltage source breaks the loop at the pump's input, which draws no current, so L = -v(div)/v(pfdin) holds exactly. A 1e9 H inductor from a 1.5 V source holds vctl at the lock point at DC and changes nothing above 1 kHz. The post script checks the operating point (vctl and cp within 50 mV of 1.5 V), reads the crossover and the phase margin from one AC sweep, and prints `crossover_khz`, `pm_deg` and `pm_sampled_deg` (the margin less 180 fc / fref degrees) for the rows loop_crossover and loop_margin. The filter has no layout yet, so both rows stand in signoff/pending and their schematic items gate.
