# Layout of the integrator's cells

Every cell is drawn with klayout.db from the plan record by `polnyq layout`, and each passes signoff's DRC (the kit's KLayout deck and Magic's full rules), LVS and extraction. The pictures are made by `make pictures` (polnyq/layout/render.py) from the GDS of the same build.

| caparray | ota | cmfb |
|---|---|---|
| ![caparray](caparray.png) | ![ota](ota.png) | ![cmfb](cmfb.png) |

## caparray

C1, C2 and CFB of both sides in a common-centroid pattern inside a ring of dummy units tied to vss. Top plates go to the summing nodes on met4, bottom plates to the switch side on met3 and met2. README gives the pattern, and the extracted capacitors are compared with the hand calculation by `polnyq caps`.

## ota

The OTA is eight finger arrays stacked about one vertical axis, nfets at the bottom and pfets at the top, so that every differential net has its mirror image across the axis. Every transistor is a row of 10 um fingers of the kit's 3.3 V devices, all under hvi.

| array (bottom to top) | devices | type, L (um) | rows x fingers a row | pattern of each row | ring and well | ring outline (um) |
|---|---|---|---|---|---|---|
| bias_n | mb0, mb1, mb4, mb5, mb7 | nfet, 4 | 1 x 8 | one island a device (1, 1, 1, 4, 1 fingers) | p+ to vss | 65.2 x 14.2 |
| sink | m2p (A), m2n (B) | nfet, 4 | 4 x 20 | ABBAABBAAB, then its complement, complement, itself | p+ to vss | 100.8 x 54.6 |
| ncascode | m3p (A), m3n (B) | nfet, 1 | 2 x 78 | A half, B half / B half, A half (cross-quad) | p+ to vss | 120.4 x 27.7 |
| pair | m1p (A), m1n (B) | pfet, 0.5 | 1 x 100 | ABBA repeated over 50 units | n+ to tail, own n-well | 99.8 x 14.2 |
| tail | m0 | pfet, 2 | 1 x 32 | one device | n+ to vdd | 86.2 x 14.2 |
| pcascode | m4p (A), m4n (B) | pfet, 1 | 2 x 64 | A half, B half / B half, A half (cross-quad) | n+ to vdd | 100.1 x 27.7 |
| source | m5p (A), m5n (B) | pfet, 2 | 2 x 24 | ABBAABBAABBA, then its complement | n+ to vdd | 66.6 x 27.7 |
| bias_p | mb2, mb3, mb6, mb8 | pfet, 2 | 1 x 7 | one island a device (1, 4, 1, 1 fingers) | n+ to vdd | 32.3 x 14.8 |

A unit of the shared-source arrays is two fingers around one drain strip, so the sources are shared between units. Each device's centroid lies on the array's centre, except in the pair. Its 25 units a side cannot be placed with equal centroids in one row, and m1p's centroid sits 0.076 um left of m1n's (0.04 of a unit pitch). The cascodes of the two sides share no strip, so each side is split into two halves, placed crosswise in two rows with an empty gate slot between them.

### A finger row

Inside an island the fingers share 0.45 um source and drain strips, and an island ends in a 0.33 um strip. Between islands one gate slot is left empty and holds a floating field poly, so the poly pitch never breaks. Every strip carries a licon column, li, an mcon column and a met1 strip, which drops through via1 onto the met2 track of its net. The tracks run along the row over the diffusion, one for each net of the row. Every gate is contacted at one end only, 0.4 um past the diffusion, through licon under npc, li and mcon to a met1 bus with a met2 channel over it. The mcon and the via1 onto the bus sit on every second gate only, so the li bar carries the gates in between (about 150 ohm at most, on a net that carries no DC current). In the pair the A fingers are contacted at the top and the B fingers at the bottom. A further gate net on the same side gets its own channel, reached by a met1 stub from its island's bus.

Each row ends in a dummy finger at both ends, whose gate and both strips are tied to the row's end strip by li. It is off (vgs = 0), and LVS drops it as a shorted dummy. The loopgain and swing benches leave such devices (vgs and vds within 1 mV of zero) out of their saturation check and print how many they left out (28).

Each row sits in its own cell of a tap-ring ladder: a closed p+ tap ring for nfets, an n+ tap ring inside the n-well for pfets, with a tap bar between rows. The bars keep every diffusion within 15 um of a tap (LU.2 and LU.3), which one ring around a four-row array would not. The ring's tap is 0.76 um wide and carries two rows of licons at the least pitch along its whole length, under li, and it is tied to its net where a riser of that net crosses a bar. Magic reads two such rows as one contact area, while it keeps every cut of a single row apart, and the single-row ring of the first layout (0.41 um, a licon every 0.68 um) gave the extracted OTA about 25,000 of its 33,561 resistors (doc/ci_budget.md has the attempts and the cost a timepoint). The pair's well and ring are its own, tied to tail. Arrays are 3 um apart, which holds the 2 um between 3.3 V n-wells (nwell.8) and the 0.76 um from a diffusion in an n-well to a p+ tap (difftap.20).

`polnyq check-rings build/gds/ota.gds ota` finds 587 transistors (559 fingers and 28 dummies), each inside a closed tap ring of its type. The planted fault tests/faults/guard_ring_removed.patch removes the pair's ring and the check then names 102 gates.

### Risers and ports

The arrays are joined by vertical met3 risers that cross every array. Each shared net has a riser on both sides of the axis, and each differential net has its p net on the left and its n net on the right. From the axis outwards the risers carry vcp, vbp, vcn, cmref, ibias, vdd, vss, cmc, tail, fold, top, out and in, 0.8 um wide (2 um for vdd and vss) with 0.5 um between them. A riser drops through via2 onto every track and channel of its net that it crosses.

| port | metal | edge |
|---|---|---|
| inp, inn, outp, outn, cmc, vdd | met3 pin and label | top |
| ibias, cmref, vss | met3 pin and label | bottom |

### Figures

The cell is 122.4 um x 221.4 um (ota.area_um2 27,096 from signoff's LVS). Every size lies on the kit's 5 nm grid, which `polnyq layout` checks before it writes the GDS.

Loop figures per corner, predicted by `polnyq size`, on the schematic (`signoff sim signoff/integrator.toml loopgain --schematic`) and on the extracted netlist (`signoff run signoff/integrator.toml`). The schematic runs are of 2026-12-23 on the first layout's tree, whose loopgain bench and schematic are unchanged, and the extracted figures come from the signoff run of the present layout on 2026-12-23 (the first layout read the same figures within 0.1 dB, 0.1 MHz and 0.1 deg):

| corner | DC gain pred / sch / ext (dB) | UGF pred / sch / ext (MHz) | PM pred / sch / ext (deg) |
|---|---|---|---|
| tt | 76.6 / 76.7 / 76.7 | 65.2 / 64.4 / 48.8 | 79.1 / 82.4 / 81.8 |
| tt_3v0 | 75.9 / 76.0 / 76.0 | 64.4 / 63.5 / 48.2 | 79.2 / 82.5 / 81.9 |
| tt_3v6 | 77.0 / 77.2 / 77.2 | 65.9 / 65.1 / 49.4 | 78.9 / 82.3 / 81.7 |
| ss_3v0 | 75.2 / 75.0 / 75.0 | 54.5 / 53.7 / 41.3 | 79.7 / 83.4 / 82.6 |
| ss_3v6 | 76.5 / 76.6 / 76.6 | 55.7 / 56.1 / 43.2 | 79.4 / 83.1 / 82.2 |
| ff_3v0 | 76.5 / 76.9 / 76.9 | 79.6 / 77.6 / 58.1 | 78.8 / 81.8 / 81.5 |
| ff_3v6 | 77.6 / 78.1 / 78.0 | 81.5 / 79.7 / 59.5 | 78.5 / 81.6 / 81.3 |

Swing per corner, predicted, on the schematic and on the extracted netlist. The schematic row comes from `tests/test_swing_ramp.py` (the ramp bench in signoff's HSPICE mode) and the extracted row from the signoff run of the present layout, both of 2026-12-23:

| corner | tt | tt_3v0 | tt_3v6 | ss_3v0 | ss_3v6 | ff_3v0 | ff_3v6 |
|---|---|---|---|---|---|---|---|
| predicted (V) | 3.11 | 3.01 | 3.12 | 2.76 | 2.85 | 3.31 | 3.44 |
| schematic (V) | 3.13 | 3.02 | 3.13 | 2.79 | 2.88 | 3.29 | 3.43 |
| extracted (V) | 3.12 | 3.01 | 3.13 | 2.78 | 2.87 | 3.28 | 3.42 |

The swing bench ramps the servo's target in one slow transient and takes the incremental gain of each 12.5 mV step, because under signoff ngspice runs in its HSPICE mode, where every operating point (each `op`, each `ac` and each point of a `dc` sweep) is solved from scratch. studies/swing_method/README.md gives the method and its comparison with the AC method at 0.05 V steps (within 0.04%). The old bench, an AC point every 0.2 V, read 0.2 to 1.1% lower on the extracted netlist.

The predicted UGF is the sizing's closed-loop bandwidth, which leaves out the extracted wiring. Extraction takes a quarter off the unity-gain frequency at every corner. The extracted caparray adds about 0.6 pF of top-plate wiring to each summing node, which lowers the feedback factor, and each OTA output carried 0.45 pF of wiring in the first layout (not measured again on the present one). The DC gain and the phase margin hardly move.

The bench's `loop_gain_db` at 100 Hz reads about 59 dB on the extracted OTA, against 73 dB on the schematic. In the first layout, where the following was measured, the extracted cell coupled each output to the opposite input by about 9.5 fF (inn to outp, inp to outn), which closed a loop of its own gain (about 4.5 at DC) inside the cell, and the Tian probe at the cell's pins does not break it. With those two capacitors taken out of the tt netlist the probe read 77.9 dB, while UGF (48.98 MHz) and PM (81.9 deg) moved by under 0.3%. No row uses `loop_gain_db`.

The folding node, at tt, from `tests/test_ota_layout.py`. The capacitance is Im(Y)/omega at 10 MHz with both folding nodes driven in antiphase and the outputs held at vcm. The pole is the 3 dB frequency of the short-circuit transconductance.

| figure | sizing | schematic | extracted |
|---|---|---|---|
| folding-node capacitance (pF) | 2.538 | 2.416 | 2.607 |
| folding pole (MHz) | 338.5 | 413.3 | 314.3 |
| gm1 (mS) | 2.600 | 2.561 | 2.534 |

The extracted capacitance is 3% over the sizing's and the pole 7% under it (the test run of 2026-12-23 on the present layout), inside the 30% that the test holds. In the first layout the extracted folding node carried 0.56 pF of wiring capacitance, and Magic gives each shared strip pd = 10.45 um where the schematic has 0.58 um. We have not split the extracted capacitance into these parts.

## Switches

The three transmission gates of the integrator and the CMFB (switch_dump, switch_sample and switch_cmfb) are drawn by polnyq/layout/switch.py from their records under `integrator.switch_cells`. Each cell holds one nfet array and one pfet array of the same finger rows as the ota, side by side on one diffusion line, with the nfet on the left. The nfet sits in a closed p+ ring tied to vss, and the pfet in its own n-well with an n+ ring tied to vdd. Both rows have their a and b tracks at the same heights, so the two tracks run straight across the cell on met2, a out to a pad on the left edge and b out to a pad on the right edge. Every gate is contacted at the top of its row.

The gate nets and the supplies are vertical met3 straps, 0.8 um wide, that run from the bottom edge to the top edge. Each strap drops through via2 onto the gate channel or is tied to both ring bars of its own array. Cells of one kind stacked in a column with no gap therefore join on, onb, vdd and vss by abutment, and the n-wells of two such cells are then 2 um apart (nwell.8). The a and b pads stop short of the top and bottom edges, so they never touch a neighbour's.

Cells of different kinds must not be stacked with no gap, because their straps lie at different x and the seam then breaks the met3 spacing (switch_dump directly on switch_sample leaves 0.025 um and 0.275 um). A gap of at least 0.3 um between them avoids that, and the straps are then joined by the wiring of the cell above. Any two cells can abut side by side, since a and b lie at the same heights in every kind and the a pad of one cell is 0.3 um from the b pad of its neighbour.

The outline is the hvi layer, which reaches 1 um past the nfet ring and the pfet's n-well on every side. The origin is the lower left corner. With n nfet fingers and m pfet fingers, each of width w:

| figure | value (um) |
|---|---|
| width W | 0.95 (n + m) + 13.32 |
| height H | w + 6.88 |
| nfet axis xn | 0.475 n + 3.415 |
| pfet axis xp | 0.95 n + 0.475 m + 9.575 |

The 0.95 um is the finger pitch at L = 0.5 um, and the formulas hold for that length only. Every port is a met3 pin with its label at the pin's centre:

| port | metal | edge | x (um) | y (um) |
|---|---|---|---|---|
| a | met3 | left | 0 to 1.2 | 5.79 to 8.29 |
| b | met3 | right | W - 1.2 to W | 8.59 to 11.09 |
| on | met3 | bottom and top | xn - 1.05 to xn - 0.25 | 0 to H |
| vss | met3 | bottom and top | xn + 0.25 to xn + 1.05 | 0 to H |
| onb | met3 | bottom and top | xp - 1.05 to xp - 0.25 | 0 to H |
| vdd | met3 | bottom and top | xp + 0.25 to xp + 1.05 | 0 to H |

The y ranges of a and b are those of w = 10 um, where they are the a and b tracks of the rows. `switch.pins(record)` returns the same boxes in nm for any record, and a cell that places switches should take its positions from there.

| cell | nfet x fingers | pfet x fingers | W x H (um) | on, vss, onb, vdd strap left edges (um) |
|---|---|---|---|---|
| switch_dump | 4 | 14 | 30.42 x 16.88 | 4.265, 5.565, 18.975, 20.275 |
| switch_sample | 3 | 10 | 25.67 x 16.88 | 3.79, 5.09, 16.125, 17.425 |
| switch_cmfb | 1 | 1 | 15.22 x 16.88 | 2.84, 4.14, 9.95, 11.25 |

All three cells pass signoff's DRC (the KLayout deck and Magic's full rules) and LVS, and `polnyq check-rings` finds every transistor inside a closed ring of its type. The tests also tile two of each kind in a column, side by side with every other kind, and that array passes DRC. The on-resistance is measured by polnyq/checks/ron.py with both ends of the switch held 1 mV apart across the signal window (0.5 to 2.1 V in 10 mV steps) at ss, 3.0 V and -40, 27 and 85 C, with the gates at the rails. The table gives the largest value of each cell.

| cell | devices in LVS | wiring (fF) | on-resistance, sizing / schematic / extracted (ohm) | limit (ohm) |
|---|---|---|---|---|
| switch_dump | 18 | 100.6 | 208.4 / 208.6 / 214.6 | 220.1 |
| switch_sample | 13 | 81.2 | 288.5 / 288.7 / 296.2 | 300.0 |
| switch_cmfb | 2 | 37.9 | 2431.6 / 2431.6 / 2473.1 | 8830.0 |

The extracted wiring adds 1.7 to 2.9% to each cell, and with its wiring resistors shorted an extracted switch reads its schematic's value. Magic puts 585 ohm on every licon to the 3.3 V p+ diffusion (185 ohm on n+) and each 10 um strip has 28 of them, which by hand count makes about half of switch_dump's 6.1 ohm. The met2 tracks, via1 and the diffusion carry the rest. The sizing compares the bare gate with the limit, and the dump gate keeps 5.5 ohm (2.5%) under it after extraction. The first dump gate, 4 + 13 fingers sized from 1/gds, read 226.1 ohm extracted, over the limit. A second met2 track for a and b in the free bands of the diffusion took off only 0.5 ohm there and added 10 fF, so it was not kept. The figures above are from `polnyq/checks/ron.py` on the schematic and on signoff's extraction of 2026-12-24.

## CMFB

The cmfb cell holds the CMFB's four MIM capacitors and their 16 switch_cmfb instances, drawn by polnyq/layout/cmfb.py from the `cmfb` record. The switches stand in a bank of eight columns and two rows. The lower row reaches the bottom plates and the upper row the top plates. Every column is the mirror image of its neighbour, and two neighbours in a row meet on a shared pad. Both switches of a column run on one clock pair, because their straps join by abutment. From the left edge to the centre the columns run on phi2, phi1, phi2 and phi1, and the n side is the mirror image of the p side. The pads at the nine column junctions carry these nets:

| row | junctions 0 to 8, left to right |
|---|---|
| upper (top plates) | cmref, cap_top, cmc, cbp_top, cmref, cbn_top, cmc, can_top, cmref |
| lower (bottom plates) | vcm, cap_bot, outp, cbp_bot, vcm, cbn_bot, outn, can_bot, vcm |

Under the bank the units stand in three rows of eight, one column of units under each column of switches, and every unit but the four active ones is a dummy tied to vss. cap and cbp are the second and third units of the middle row, cbn and can their mirror images. The 5.72 um between two units lies under a junction, and each capacitor's plates rise through the gap beside it straight onto its switches' pads, the bottom plate on met3 onto the lower row and the top plate on met4 over the lower row onto the upper one. The inner dummies of the middle row reach vss through the dummy above them, and the switches' vss straps drop onto the ring's strips.

outp and outn run down on met3 from the lower row through the gap between the two capacitors of their side, and cmc runs down beside each of them on met4 from the upper row. The two cmc lanes are joined on met4 along the bottom edge, over the vss frame. vdd comes down the centre gap on met3 from the nearest vdd strap, and the frame carries a vss pin beside it, which lets both supplies be taken from the ota's side too. Supplies, cmref, vcm and the four clocks are gathered by met4 buses across the cell, the first four over the upper row of switches (above its pads) and the clocks above the bank. The leftmost vertical of each of these nets runs on to its pin at the top edge.

Every port is a pin with its label at the pin's centre, on met3 except the bottom vss pin. x is measured from the cell's left edge. The pins at the bottom edge are 0.65 um tall and those at the top edge 1 um.

| port | metal | edge | x (um) |
|---|---|---|---|
| outp | met3 | bottom | 29.94 to 30.94 |
| cmc | met3 | bottom | 31.44 to 32.44 and 89.32 to 90.32 |
| outn | met3 | bottom | 90.82 to 91.82 |
| vdd | met3 | bottom and top | 60.38 to 61.38 (bottom), 3.17 to 3.97 (top) |
| vss | met2 at the bottom, met3 at the top | bottom and top | 61.88 to 63.38 (bottom), 10.28 to 11.08 (top) |
| cmref | met3 | top | 0.2 to 1.0 |
| vcm | met3 | top | 1.5 to 2.3 |
| phi2b | met3 | top | 4.47 to 5.27 |
| phi2 | met3 | top | 11.58 to 12.38 |
| phi1 | met3 | top | 18.06 to 18.86 |
| phi1b | met3 | top | 25.17 to 25.97 |

The cell is 121.76 um x 77.71 um (cmfb.area_um2 9,462), eight switch widths across, which is 0.6 um narrower than the ota. It can therefore stand over the ota with outp, outn and cmc facing the ota's top edge, whose pins lie 13 to 17 um closer to the axis. The unit columns follow the switch width, and `polnyq layout` refuses a unit that leaves less than 5.08 um between units (the lanes with 1.34 um to every capm, capm.11) or more than the unit's length (check-rings would then see an open edge).

The cell passes signoff's DRC on both decks and LVS (4 MIM capacitors and 32 transistors once the dummy units and dummy fingers, whose terminals are shorted, are dropped), and `polnyq check-rings build/gds/cmfb.gds cmfb` finds 4 active units, 20 dummies and 96 transistors, each inside its ring. Extraction with rc gives cmfb.wiring_fF = 837.5, of which 606 fF lie inside the 16 switch cells. The largest capacitances to other nets, from the extracted netlist:

| net | to vss (fF) | to vdd (fF) | to other nets (fF) |
|---|---|---|---|
| cmc | 30.3 | 13.0 | 2.2 to each output, 1.8 to 2.1 to each clock, 5.6 to 6.0 to each top plate through its switch |
| outp, outn | 8.5 | 6.0 | 5.7 to each bottom plate of its side through its switch |
| each top plate | 9.3 | 4.0 | 9.0 to its own bottom plate, 1.2 to 1.6 to each clock |
| each bottom plate | 10.2 | 3.9 | about 1.4 to each clock |

The 9 fF between the plates of one capacitor adds 5% to its 186 fF, well inside the 0.3 pF (ota.ccm) that the sizing loads each output with.

## Integrator

The integrator cell is assembled by polnyq/layout/integrator.py from the GDS of its cells, which it places as instances, so build/gds/integrator.gds holds the whole hierarchy and the top cell draws only the wiring between them. `polnyq layout` writes the leaf cells first and the integrator from them last.

![integrator](integrator.png)

The capacitor array sits in the middle of the block. The OTA is placed above it, mirrored top to bottom, so that its input, output, cmc and vdd pins face the array's top plates. The eight top-plate switches stand in two rows in the throat between the two, and the eight bottom-plate switches in two rows below the array. The CMFB is placed under them, mirrored the same way, so that its outputs and cmc face up and its clocks, supplies, cmref and vcm face the bottom edge. The p side takes the left half and the n half is its mirror image about the array's centre line, with C1 and C2 exchanged. That is the order of the array's own pins, whose n pins lie 4.2 um further out than the mirror image of the p pins, and the plate tracks take up the difference.

Within a half, the two switches of C2 form the outer column, mirrored so that their a pads face the inner column of C1's switches across a channel that carries the risers of both plates. Each plate track leaves the array's pin, passes under the near row and climbs its riser, so the wiring that the top cell adds to C1 and to C2 of a side differs by under 1 fF. The upper row of each pair is turned upside down, so the gate sides of the two rows face each other and the clocks run over them on met4. The supplies run over the ring sides of the rows and the buses (vcmx, the references and the inputs) over the b pads, each dropping onto the cells' straps and pads through via3.

The summing node starts at CFB's top-plate pin, where a met3 stub climbs to the outer x switch's b pad. A met3 track under the plate tracks takes it to a riser beside the inner x switch, which climbs to the OTA's input. No clock line crosses the summing node or runs beside it. The early clocks come down the outside of the throat from the top edge, where they join the n half's copies over the OTA's far end, and their lowest line stays 3 um above the stub. The main clocks come up from the bottom edge on the left and span both bottom rows.

No metal crosses the array. Four met3 lines run down each side of it: vss next to the array, vdd, the output, and one of the CMFB's nets (cmref on the left, cmc on the right). The OTA's supply current enters on a 3 um met4 track from the left edge at the throat and leaves through a 3 um met4 bar along the top edge. The side lines carry only well and ring ties, and every switch row has a vss and a vdd line of 1.2 um over its ring side.

Every port is a pin at the block's edge, and the summing nodes xp and xn are labels on their met3 risers. The block is 159.82 um x 733.86 um. Positions are from its lower left corner:

| port | metal | edge | x (um) | y (um) |
|---|---|---|---|---|
| inp | met4 | left | 0 to 1 | 99.55 to 100.55 |
| inn | met4 | right | 158.82 to 159.82 | 99.55 to 100.55 |
| refp | met4 | left | 0 to 1 | 114.13 to 115.13 |
| refn | met4 | right | 158.82 to 159.82 | 114.13 to 115.13 |
| outp | met3 | bottom | 1.70 to 2.70 | 0 to 1 |
| outn | met3 | bottom | 157.12 to 158.12 | 0 to 1 |
| vcm | met3 | bottom | 20.53 to 21.33 | 0 to 1 |
| phi1, phi1b, phi2, phi2b | met3 | bottom | 10.00, 11.00, 12.00, 13.00, each 0.6 wide | 0 to 1 |
| phi1e, phi1eb, phi2e, phi2eb | met3 | top | 10.00, 11.00, 12.00, 13.00, each 0.6 wide | 732.86 to 733.86 |
| vcmx | met3 | top | 14.00 to 14.80 | 732.86 to 733.86 |
| ibias | met3 | top | 73.41 to 74.21 | 732.86 to 733.86 |
| vss | met4 | top | 78.41 to 81.41 | 732.86 to 733.86 |
| vdd | met4 | left | 0 to 1 | 500.75 to 503.75 |

The array's p nets are wired at its left pins and the n nets at its right pins. The other pin of each net stays open, since the array joins the two inside.

### Figures

The block covers 117,286 um2 (integrator.area_um2 from signoff's LVS), under the 120,000 um2 of the area row. `signoff run signoff/integrator.toml --only drc,lvs,pex` passes the block with every cell in it, LVS matching 1041 devices and 19 ports, and `polnyq check-rings build/gds/integrator.gds integrator` finds 144 active units, 78 dummy units and 995 transistors, each guarded. The extracted netlist (`signoff extract signoff/integrator.toml integrator`, build/extracted/integrator.spice) holds 1217 devices (222 MIM units, 394 nfets and 601 pfets, dummies included), 14,733 resistors and 2,192 capacitors.

Wiring capacitance of the summing nodes and the outputs in that netlist, summed over every piece of each net:

| net | to vss (fF) | in all (fF) | in the caparray alone (fF) |
|---|---|---|---|
| xp | 107.5 | 1018.3 | 824.6 |
| xn | 151.2 | 1021.9 | 801.2 |
| outp | 185.3 | 1428.2 | 828.7 |
| outn | 202.2 | 1431.0 | 827.6 |

The two summing nodes carry the same wiring to within 4 fF, but they get it in different ways. In the array, xp couples more to the top plates than xn does, and xn's spines are the outermost ones on both sides of the array, so they couple to the vss lines beside it.

The top cell, with the switches' own wiring, adds 89.2 fF to c1p_top and 89.6 fF to c2p_top, 91.7 fF to c1n_top and 92.4 fF to c2n_top, and between 87.2 and 87.4 fF to each bottom plate of C1 and C2. The array itself gives the top plates of C1 and C2 unequal wiring, 4.8 fF apart on the p side and 7.0 fF on the n side in its own extraction, and the top cell leaves that difference as it is.
