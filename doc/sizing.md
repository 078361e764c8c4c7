# Sizing of the integrator

The first integrator is sized in one pass by `polnyq size specs/integrator.toml`. The OTA is a fully differential folded cascode with a pfet input pair, and its thermal noise factor sets how large the sampling capacitors must be. The capacitors in turn load the OTA, so the tool sizes the OTA for the spec's unit counts, takes gamma_nf and the flicker noise from the sized devices, sizes Cs from kT/C with that noise, and repeats until the counts stop moving. The feedback capacitor follows from the state-scaled loop coefficient, CFB = Cs / a1 with a1 = 1/5 as built (polnyq architecture, section "State scaling").

Every value the command prints carries the name of the equation that made it and the inputs that went in, so a figure in its table can be recomputed by hand. The command exits with 1 and a `size FAIL` line naming the row, the corner and the shortfall when settling, gain, swing, the folding pole, phase margin, supply current, saturation headroom or noise is missed at the final counts, and with a `size MISMATCH` line when the spec's unit counts differ from the sized ones. It exits with 0 and `size PASS` otherwise, as it does now. `polnyq size specs/integrator.toml --noise` also runs the ngspice comparisons of kT/C described below.

## The OTA

Every transistor is drawn from fingers of 10 um, the width of the device tables, so the tables hold exactly and a mirror ratio is a finger count. The bias generator sinks `ibias` (10 uA) in one nfet finger of L = 4 um, and every other finger of that family at the same gate voltage carries 10 uA as well. Note that this fixes the folding sinks at 1 uA/um, which is gm/Id 5.8 to 8.4 over the corners. We use L = 4 um there because a 2 um sink at that density would sit at gm/Id 9.2 (against 6.8 at tt) and add about a quarter more channel noise (gamma gm), and its flicker would come from a quarter of the gate area. One pfet finger (L = 2 um) fed from an nfet mirror does the same for the tail and the top sources.

| device | role | fingers x W/L (um) | drain | gate | source | bulk |
|---|---|---|---|---|---|---|
| m0 | tail | 32 x 10/2 | tail | vbp | vdd | vdd |
| m1p, m1n | input pair | 50 x 10/0.5 | foldp, foldn | inn, inp | tail | tail |
| m2p, m2n | folding sinks | 40 x 10/4 | foldp, foldn | ibias | vss | vss |
| m3p, m3n | nfet cascodes | 78 x 10/1 | outp, outn | vcn | foldp, foldn | vss |
| m4p, m4n | pfet cascodes | 64 x 10/1 | outp, outn | vcp | topp, topn | vdd |
| m5p, m5n | top sources | 24 x 10/2 | topp, topn | cmc | vdd | vdd |
| mb0 | reference, diode | 1 x 10/4 | ibias | ibias | vss | vss |
| mb1, mb2 | vbp branch | 1 x 10/4, 1 x 10/2 diode | vbp | ibias, vbp | vss, vdd | vss, vdd |
| mb3, mb4 | vcn branch | 4 x 10/2, 1 x 10/4 diode | vcn | vbp, vcn | vdd, vss | vdd, vss |
| mb5, mb6 | vcp branch | 4 x 10/4, 1 x 10/2 diode | vcp | ibias, vcp | vss, vdd | vss, vdd |
| mb7, mb8 | cmref branch | 1 x 10/4, 1 x 10/2 diode | cmref | ibias, cmref | vss, vdd | vss, vdd |

The pair sits in its own n-well tied to the tail node, so it has no body effect. Every other pfet has its well at vdd and every nfet its bulk at vss, and the cascodes see that body bias in the Vds tables. The CMFB drives the top sources' gates through `cmc`. `cmref` is the gate voltage of a replica of the top sources at their current density, so a switched-capacitor CMFB refreshed against vcm and cmref holds the outputs at vcm. The tail gets 32 fingers (320 uA) and the sinks ceil(1.25 x 32) = 40 (400 uA), which keeps I_fold at 1.25 I_tail, so the side that takes the whole tail while slewing never cuts off. The top sources carry the rest, 240 uA.

The tool picks the number of tail fingers by bisection, as the fewest for which the step model settles both steps within 0.8 of the 40 ns row at every sign-off corner, and then checks every other row at that count. The pair gets the fewest fingers that hold gm/Id at 14 or more at every corner (50, set at ss_3v0). For each cascode the tool tries diode feeds of 1 to 6 unit currents and diode lengths of 1, 2 and 4 um, and keeps the most cascode fingers that put the cascode's source within 10 mV of Vdsat of the device below it plus 0.15 V at tt. More fingers give a lower Vdsat and so more swing, at the cost of capacitance at the folding node.

### Summing-node common mode

The summing nodes sit at the sampled common mode plus CM(ref) - CM(in), so they move 2 cm_tolerance (200 mV) either way. With the nodes centred on vcm (1.5 V) the tail keeps -54 mV of Vds - Vdsat at the slow-cold crossing, so the pfet pair cannot work at vcm and the integrator uses the `vcmx` port. The tool picks vcmx on a 50 mV grid for the most pair and tail headroom over every corner and both crossings with the nodes anywhere in vcmx +- 200 mV. It chose 0.7 V, which leaves at least 734 mV (the tail at ss_3v0_cold).

### Figures at every corner

Each corner's operating point is solved from the Vds tables with the output common mode held at vcm. `polnyq size specs/integrator.toml` printed, at the final counts (10, 10 and 50 units):

| corner | gm1 (mS) | DC gain (dB) | swing (Vpp) | f_fold / f_cl | phase margin (deg) | settling 1 V (ns) | settling 1.7 V (ns) | linear (ns) | supply (mA) | least headroom (mV) | gamma_nf |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.600 | 76.6 | 3.11 | 5.2 | 79.1 | 23.3 | 27.0 | 18.6 | 0.892 | 168 (sink) | 2.230 |
| tt_3v0 | 2.572 | 75.9 | 3.01 | 5.3 | 79.2 | 23.6 | 27.4 | 18.8 | 0.891 | 164 (source) | 2.250 |
| tt_3v6 | 2.623 | 77.0 | 3.12 | 5.1 | 78.9 | 23.0 | 26.7 | 18.4 | 0.893 | 169 (sink) | 2.212 |
| ss_3v0 | 2.269 | 75.2 | 2.76 | 5.5 | 79.7 | 27.8 | 31.9 | 22.2 | 0.893 | 180 (sink) | 2.240 |
| ss_3v6 | 2.311 | 76.5 | 2.85 | 5.3 | 79.4 | 27.2 | 31.2 | 21.7 | 0.894 | 185 (sink) | 2.204 |
| ff_3v0 | 3.055 | 76.5 | 3.31 | 5.1 | 78.8 | 19.4 | 22.9 | 15.2 | 0.885 | 143 (source) | 2.248 |
| ff_3v6 | 3.121 | 77.6 | 3.44 | 4.9 | 78.5 | 18.9 | 22.4 | 14.8 | 0.887 | 147 (sink) | 2.206 |
| ss_3v0_cold (crossing) | 2.998 | 77.2 | 3.29 | 5.1 | 78.9 | 23.4 | 27.9 | 16.8 | 0.882 | 127 (sink) | 2.262 |
| ff_3v0_hot (crossing) | 2.310 | 74.2 | 2.77 | 5.3 | 79.4 | 23.4 | 26.6 | 20.1 | 0.896 | 184 (source) | 2.228 |

The gain keeps 9 dB over the 66 dB row at the worst corner. Gain boosting is not built, and the tool reports a dc_gain miss at any corner under 70 dB (4 dB over the row), which none is. The swing is the peak-to-peak differential output over which the incremental differential gain stays within 6 dB of its value at zero output, with each side's cascodes looked up at their own Vds. Note that the CMFB holds the two outputs' small-signal swings equal and opposite, so the gain is 2 gm1 (R_p || R_n) rather than the mean of the two sides, and it falls by 6 dB once the weaker side is down to a quarter of its resistance. The mean gave 3.95 V at tt_3v6 where the swing bench reads 3.13 V. The settling times come from the step model below at the corner's MIM value (13.7% more unit capacitance at ss, 12.7% less at ff), and the linear figure is ln(2000) tau alone. The supply counts 2 I_fold, the four bias branches and ibias itself.

### Step model

`polnyq/sizing/step.py` integrates the half circuit of one side in the integration phase in the time domain. The bottom plate of Cs steps by (u - y)/2 through two dump-path switches, each min(300 ohm, 0.41 ns / Cs), which is 220 ohm at 10 units. The summing node carries Cp and CFB, the output carries CL, the CMFB's capacitors (ota.ccm), the cascodes' own capacitance and the output resistance. The pair's current is (I_tail/2) tanh(2 gm1 v_x / I_tail), so it slews at I_tail/2 a side, and it reaches the output through the folding node's pole. CFB couples the summing node's jump into the output the wrong way at the dump (the kick), which the nodal equations show by themselves. The settling time is the last instant at which the output is more than 0.05% of its own step from its final value. For the 1.7 V step at ss_3v0 the model needs 31.9 ns, against 22.2 ns of linear settling alone.

### Noise budget

The input-referred in-band row is 25 uV from 20 Hz to 156.25 kHz. The OTA's flicker noise comes from the pair, the sinks and the top sources, each referred to the input by (gm_i / gm1)^2, and is at most 5.28 uV (ss_3v0). It must stay within flicker_share (20%) of the row's power, 11.18 uV. The white part may then take what the row leaves, less a margin for the scatter of the noise bench's short form, which reads the white part from about 200 phase samples with about 5% rms scatter. We keep twice that, 10% (noise.scatter_margin), so the white target is sqrt(25^2 - 5.28^2) / 1.1 = 22.21 uV.

gamma_nf sums each device's channel noise, gamma_i gm_i, over the pair, the sink and the top source of one side, each gamma read from the tables at the device's own bias, and divides by gm1. It is at most 2.250 (tt_3v0). The sinks bring most of it (gamma near 1.5 at L = 4 um against about 0.5 for the pfets), which is why they are long and run at low gm/Id. With gamma_nf = 2.25 kT/C sizing asks for 1.704 pF, which 10 units cover, so the spec now holds 10, 10 and 50 units and the array was rebuilt from them. The white noise at those counts is 21.43 uV and the in-band noise 22.07 uV, or 24.2 uV with the 10% margin taken on the white part.

The budget lives in the spec:

| key | value | meaning |
|---|---|---|
| noise.inband | 25 uV | the in-band row |
| noise.flicker_share | 0.2 | largest share of the in-band power left to the OTA's flicker |
| noise.scatter_margin | 0.1 | the white part is held this far under what the row leaves |
| ota.cl | 1.5 pF | next stage's load on each output |
| ota.cp | 1.2 pF | summing-node parasitic, the input pair's Cgg included |
| ota.ccm | 0.3 pF | the switched-capacitor CMFB's capacitors on each output |
| ota.ibias | 10 uA | bias reference, sunk by the OTA |

The spec loader rejects a budget it cannot size. The in-band target must be positive, the flicker share and the margin must lie from 0 up to but not including 1, the OSR must be at least 1, and both temperatures must lie within -40 C to 100 C. The kit gives each device's voltage range in the "Device Details" section of the SkyWater SKY130 PDK documentation but no temperature range for its SPICE models. Its own characterised corners, the Liberty views of the kit's cell, I/O and SRAM libraries, run from -40 C (ff_n40C, ss_n40C) to 100 C (ss_100C, ff_100C, tt_100C), so we take that as the kit's range.

### Input pair W halved

The planted fault of a later issue halves the pair's W at fixed current. At the slowest corner (ss_3v0) the tool predicts:

| case | gm1 (mS) | settling 1 V (ns) | settling 1.7 V (ns) | gamma_nf | white (uV) | flicker (uV) | in band (uV) |
|---|---|---|---|---|---|---|---|
| nominal | 2.269 | 27.8 | 31.9 | 2.240 | 21.42 | 5.28 | 22.06 |
| W/2 | 1.996 | 30.2 | 34.1 | 2.540 | 22.00 | 6.70 | 23.00 |

gm1 falls by 12% because the pair is in moderate inversion, and neither the 40 ns settling rows nor the 25 uV noise row is predicted to fail. No margin is taken from the design for it. The planted fault (tests/faults/input_w_halved.patch, 24 of 50 fingers a device) read 35.4 and 39.5 ns on the extracted block at ss_3v0, 4 to 5 ns over the model as the nominal design is, so it is not caught (doc/integrator.md). For noise the sizing predicts 23.0 uV in band against 25 uV, so the fault has no entry for the noise row. One run of the noise bench on the fault's extracted block at ss_3v0 (`signoff sim signoff/integrator.toml noise --corner ss_3v0` in a patched copy, 2026-12-24) read 18.84 uV against 17.87 uV without the fault, with the flicker part up from 4.76 to 6.26 uV (predicted 5.28 to 6.70 uV), so the noise row does not catch it either.

## Predictions against ngspice

Each figure that the sizing predicts is held against an ngspice run of the generated schematic (build/netlist/ota.spice) in the tests, and the benches run at every corner through signoff.

| figure | run | predicted | ngspice | test limit |
|---|---|---|---|---|
| drain currents of the pair, tail, sinks, cascodes and sources | `tests/test_ota_ngspice.py`, .op at tt and ss_3v0 | | within 0.2% | 5% |
| gm of the same devices | same | | within 1.8% (nfet cascode at tt) | 10% |
| supply current | same | 0.892 mA (tt) | within 0.1% | 10% |
| DC gain at tt | `tests/test_ota_predictions.py`, loopgain bench | 76.6 dB | 76.7 dB | 3 dB |
| DC gain at ss_3v0, the least | same | 75.2 dB | 75.0 dB | 3 dB |
| swing at tt_3v0 | same, swing bench | 3.01 V | 3.02 V | 10% |
| settling of the 1 V step at ss_3v0 | same, transient of the loop-gain fixture, 10 ps reference step | 25.7 ns | 25.2 ns | 30% |
| settling of the 1.7 V step at ss_3v0 | same | 29.4 ns | 28.8 ns | 30% |
| settling of the 1 V step at ss_3v0, whole integrator | `polnyq predictions` after signoff, settling bench on the extracted block | 27.8 ns | 31.9 ns | 30% |
| settling of the 1.7 V step at ss_3v0, whole integrator | same | 31.9 ns | 36.2 ns | 30% |
| supply current at ss_3v0, whole integrator | same | 0.893 mA | 0.891 mA | 10% |

The whole integrator's figures come from signoff's run of 2026-12-24 and doc/integrator.md gives every corner. The transient of the OTA fixture uses the nominal MIM, because the ss section of the kit's library does, so its times are shorter than the 27.8 and 31.9 ns that the sizing predicts with the high-cap MIM of the ss sign-off corners. Its summing nodes start at vcmx through the servo inductors, which are open on this time scale, and the tolerances are tightened (reltol 1e-6) to resolve 0.05% of a 0.2 V step.

`signoff sim signoff/integrator.toml loopgain --schematic` and the same for swing gave, at the seven corners:

| corner | DC gain predicted (dB) | DC gain bench (dB) | phase margin predicted (deg) | phase margin bench (deg) | unity gain bench (MHz) | swing predicted (V) | swing bench (V) |
|---|---|---|---|---|---|---|---|
| tt | 76.6 | 76.7 | 79.1 | 82.4 | 64.4 | 3.11 | 3.12 |
| tt_3v0 | 75.9 | 76.0 | 79.2 | 82.5 | 63.5 | 3.01 | 3.02 |
| tt_3v6 | 77.0 | 77.2 | 78.9 | 82.3 | 65.1 | 3.12 | 3.13 |
| ss_3v0 | 75.2 | 75.0 | 79.7 | 83.4 | 53.7 | 2.76 | 2.79 |
| ss_3v6 | 76.5 | 76.6 | 79.4 | 83.1 | 56.1 | 2.85 | 2.88 |
| ff_3v0 | 76.5 | 76.9 | 78.8 | 81.8 | 77.6 | 3.31 | 3.29 |
| ff_3v6 | 77.6 | 78.1 | 78.5 | 81.6 | 79.7 | 3.44 | 3.42 |

The predicted phase margin is the two-pole estimate 90 - atan(f_cl / f_fold), and it reads 3 to 4 degrees under the bench, which we have not traced further. The bench's loop gain sits 3.3 to 3.9 dB under its DC gain. The network's beta with the pair's gate capacitance gives 2.5 dB, and the 1 dB left over is not traced yet (a listed test case in `tests/test_benches.py`).

The same transient as the settling test was run once at every corner outside the tests, with the nominal MIM. The table holds both steps against the model at the same MIM, and the supply current of the operating point against the prediction:

| corner | 1 V step, model (ns) | 1 V step, transient (ns) | 1.7 V step, model (ns) | 1.7 V step, transient (ns) | supply, predicted (mA) | supply, .op (mA) |
|---|---|---|---|---|---|---|
| tt | 23.3 | 22.7 | 27.0 | 26.3 | 0.892 | 0.892 |
| tt_3v0 | 23.6 | 23.0 | 27.4 | 26.7 | 0.891 | 0.891 |
| tt_3v6 | 23.0 | 22.4 | 26.7 | 26.0 | 0.893 | 0.893 |
| ss_3v0 | 25.7 | 25.2 | 29.4 | 28.8 | 0.893 | 0.894 |
| ss_3v6 | 25.1 | 24.6 | 28.7 | 28.1 | 0.894 | 0.896 |
| ff_3v0 | 21.2 | 20.8 | 25.1 | 24.6 | 0.885 | 0.888 |
| ff_3v6 | 20.6 | 19.7 | 24.5 | 23.2 | 0.887 | 0.893 |

At ff the transient with reltol 1e-6 stopped with "timestep too small" at node ibias just after the 10 ps edge, so the ff rows were run with reltol 1e-5. The model reads 2 to 6% long everywhere.

## Switches

Every switch is a CMOS transmission gate of 10 um fingers at L = 0.5 um. The nfet's fingers take the phase on `on` with their bulk at vss, and the pfet's take its complement on `onb` with their well at vdd. There are three gates, each a cell of its own. The sampling switches (`switch_sample`) connect the bottom plates to the inputs and the top plates to vcmx. The dump switches (`switch_dump`) connect the bottom plates to the references and the top plates to the summing nodes, so two of them sit in series with Cs while it dumps. The CMFB's switches (`switch_cmfb`) swap its capacitors between the outputs and the refresh sources.

A gate is weakest at ss and the lowest supply, 3.0 V. Its nfet fades towards the top of the window, and its pfet, whose well sits up to 2.5 V above its source, fades towards the bottom. The tool sweeps one finger of each device at ss and 3.0 V over the signal window at -40 C, 27 C and 85 C, and reads each finger's resistance from its current with 1 mV across it (drain and source at v +- 0.5 mV). The window runs from 0.5 V (the summing nodes at vcmx - 2 cm_tolerance) to 2.1 V (the positive reference plus cm_tolerance) in 10 mV steps. For each gate the tool then takes the fewest fingers in all whose worst on-resistance over the window and the three temperatures stays within the gate's limit, and among equal totals the lowest worst. `polnyq plan` refuses to build when a gate needs more than 40 fingers of a device.

| gate | limit | value | reason |
|---|---|---|---|
| dump | dump_switch of the OTA sizing, min(300 ohm, 0.41 ns / Cs) | 220.1 ohm | the step model settles with two of them in the dump path |
| sample | 300 ohm | 300 ohm | the switch requirement of the plan, at ss, 3.0 V and every temperature |
| cmfb | 0.25 T_phase / (2 C_cm ln 2000) | 8.83 kohm | the CMFB capacitor (one 186.2 fF unit) must settle to 0.05% through two switches in a quarter of the 100 ns phase |

| name | equation |
|---|---|
| switch_window | `v from min(vcmx - 2 cm_tol, vcm - vref/2 - cm_tol) to max(vcmx + 2 cm_tol, vcm + vref/2 + cm_tol)` |
| switch_finger | `r_f(v, T) = 1 mV / I of one 10 um finger with drain and source at v +- 0.5 mV, ss, vdd_min` |
| tgate | `R_on(v, T) = 1 / (N_n / r_n(v, T) + N_p / r_p(v, T))` |
| tgate_fingers | `fewest N_n + N_p with max R_on over the window and T_min, 27 C, T_max <= R_max` |
| sample_switch | `R_max = 300 ohm` |
| cmfb_switch | `R_max = share T_phase / (2 C_cm ln(1 / 0.0005)), T_phase = 1 / fs` |

`polnyq size specs/integrator.toml` prints the sizing with the rest and exits with 1 and a `size FAIL: switch_...` line when a gate misses its limit. It printed:

| switch | fingers (n + p) | limit (ohm) | T (C) | 0.5 V (ohm) | 1.5 V, mid-rail (ohm) | worst point (V) | at the worst point (ohm) | 2.1 V (ohm) | largest at T (ohm) |
|---|---|---|---|---|---|---|---|---|---|
| switch_dump | 4 + 14 | 220.1 | -40 | 57.3 | 188.9 | 1.66 | 208.4 | 93.1 | 208.4 (1.66 V) |
| switch_dump | 4 + 14 | 220.1 | 27 | 73.2 | 172.8 | 1.66 | 174.6 | 108.2 | 175.1 (1.69 V) |
| switch_dump | 4 + 14 | 220.1 | 85 | 88.6 | 166.3 | 1.66 | 164.7 | 119.3 | 170.5 (1.35 V) |
| switch_sample | 3 + 10 | 300.0 | -40 | 76.3 | 253.8 | 1.67 | 288.5 | 130.4 | 288.5 (1.67 V) |
| switch_sample | 3 + 10 | 300.0 | 27 | 97.6 | 234.1 | 1.67 | 241.3 | 151.5 | 242.7 (1.71 V) |
| switch_sample | 3 + 10 | 300.0 | 85 | 118.1 | 226.3 | 1.67 | 227.3 | 167.0 | 229.2 (1.37 V) |
| switch_cmfb | 1 + 1 | 8830.0 | -40 | 229.0 | 851.9 | 1.75 | 2431.6 | 1303.6 | 2431.6 (1.75 V) |
| switch_cmfb | 1 + 1 | 8830.0 | 27 | 292.8 | 900.7 | 1.75 | 1906.0 | 1515.4 | 2121.6 (1.82 V) |
| switch_cmfb | 1 + 1 | 8830.0 | 85 | 354.4 | 945.8 | 1.75 | 1645.0 | 1669.2 | 2024.3 (1.88 V) |

Every gate is worst when cold, a little above mid-rail, where one nfet finger and one pfet finger have about the same resistance. At mid-rail and -40 C the pfet is nearly off (16.7 kohm a finger against 1.14 kohm for the nfet), which is why the gates need about three times as many pfet fingers. Sweeps at -20, 0 and 50 C as well gave a worst that falls steadily with temperature (208.4, 193.9, 184.0, 174.6, 170.6 and 170.5 ohm for the dump gate), so the three temperatures hold it. A 50 mV grid read the dump gate's worst 0.6% low, because the peak falls between its points.

Note that 1/gds of a finger is not its on-resistance. The kit's model places the diffusion resistance outside the BSIM element, so 1/gds reads an on nfet finger about 12 ohm low and an on pfet finger about 42 ohm low. Sized from 1/gds the dump gate came out as 4 + 13 at a predicted 218.6 ohm, and the built gate measured 220.8 ohm, over its limit. The switch on-resistances of the section "kT/C against .noise" come from 1/gds and read low for the same reason.

The CMFB's switches also see the outputs, which can swing to about 2.19 V at ss_3v0 (2.76 Vpp), a little past the window. Above 2.1 V the 1 + 1 gate only gets stronger, because its pfet carries it there, so the window covers them.

`tests/test_switches.py` builds the generated sampling and dump gates as netlisted (build/netlist/switch_sample.spice with 3 + 10 separate kit devices, and switch_dump.spice with 4 + 14) and measures them in ngspice at ss and 3.0 V, with 1 mV across the whole gate. It holds the sizing to the measurement within 5% at mid-rail, at the worst point and at each temperature's own worst.

| gate | T (C) | v (V) | sizing (ohm) | whole gate (ohm) |
|---|---|---|---|---|
| switch_sample | -40 | 1.5 | 253.8 | 254.0 |
| switch_sample | -40 | 1.67 | 288.5 | 288.7 |
| switch_sample | 85 | 1.5 | 226.3 | 226.3 |
| switch_sample | 85 | 1.37 | 229.2 | 229.3 |
| switch_dump | -40 | 1.5 | 188.9 | 189.0 |
| switch_dump | -40 | 1.66 | 208.4 | 208.6 |
| switch_dump | 85 | 1.5 | 166.3 | 166.3 |
| switch_dump | 85 | 1.35 | 170.5 | 170.6 |

The two agree within 0.1% over the whole window. A gate with twice the fingers reads 50% low, and one finger of either device more or less moves the worst point by 7 to 9%, so the 5% limit catches each. Exchanged counts (10 + 3) read only 1.8% low at the worst point, where the two devices' fingers are about equal, but 65% low at mid-rail, which is why the test compares both.

## Equations

Each name below is the one that the table prints.

| name | equation |
|---|---|
| unit_current | `I_u = ibias, one finger of each family carries it` |
| tail_current | `I_tail = N_tail I_u` |
| fold_fingers | `N_fold = ceil(1.25 N_tail), so I_fold = N_fold I_u >= 1.2 I_tail` |
| top_current | `I_top = I_fold - I_tail / 2` |
| pair_fingers | `N_pair = ceil((I_tail / 2) / (J(gm/Id = 14) W_f)) at the corner of least gm/Id` |
| finger_width | `W = N W_f` |
| cascode_fingers | `N_casc: the most fingers with V_fold = v_cn - V_gs,casc(V_sb = V_fold) within 10 mV of V_dsat,sink + 0.15 V (and the same below the top sources)` |
| supply | `I_dd = 2 I_fold + sum(I_branch) + ibias` |
| gm | `gm = (gm/Id) Id at the operating point` |
| noise_factor | `gamma_nf = (g1 gm1 + g_sink gm_sink + g_src gm_src) / gm1, largest over corners` |
| flicker_inband | `v_f^2 = 2 sum_i (gm_i / gm1)^2 int(flicker_1k,i / (W L)_i (1 kHz / f)^a_i, band)` |
| dc_gain | `A = gm1 (R_up || R_down), R_down = ro3 + (1 + gm3' ro3)(ro1 || ro2), R_up = ro4 + (1 + gm4' ro4) ro5, gm' = gm + gmb` |
| swing | `vod range with 2 gm1 (R(vcm + vod/2) || R(vcm - vod/2)) >= A / 2, the CMFB holding the common mode` |
| fold_pole | `f_fold = gm3' / (2 pi (W1 (cgd1 + cdb1) + W2 (cgd2 + cdb2) + W3 (cgs3 + csb3))), cgd and cgs with their overlap` |
| closed_loop | `f_cl = beta gm1 / (2 pi CL_eff)` |
| dump_switch | `R_sw = min(300 ohm, 0.41 ns / Cs)` |
| step_model | `large-signal half circuit (tanh pair, I_tail/2 slew, kick, 2 R_sw, folding pole)` |
| linear_settling | `t_lin = ln(2000) CL_eff / (beta gm1)` |
| headroom | `min(Vds - Vdsat) over the pair, tail, sinks, cascodes and top sources` |
| vcmx_choice | `vcmx on a 50 mV grid maximising the least pair and tail headroom over x_cm = vcmx +- 2 cm_tolerance, corners and crossings` |
| kelvin | `T = temp_max + 273.15 K` |
| white_target | `v_white = sqrt(v_inband^2 - v_flicker^2) / (1 + scatter_margin)` |
| cs_from_white | `Cs is the smallest root of white_noise(Cs) = v_white with CFB = Cs / a1_built` |
| mim_unit | `C_unit = 2 fF/um^2 (W + 0.15 um)(L + 0.15 um)` |
| whole_units | `n_Cs = ceil(Cs / C_unit)` |
| even_units | `n_C1 = n_C2 = 2 ceil(n_Cs / 2)` |
| feedback_units | `n_CFB = 2 round(n_C1 / (2 a1_built))` |
| built | `C = n C_unit` |
| coefficient | `a1 = n_C1 / n_CFB` |
| beta | `beta = CFB / (CFB + Cs + Cp)` |
| cl_eff | `CL_eff = CL + C_cm + CFB (1 - beta)` |
| white_noise | `v_white = sqrt((4 k T / Cs) (1 + gamma_nf beta Cs / (2 CL_eff)) / OSR)` |
| ktc | `v_ktc = sqrt(k T / Cs)` |
| inband | `v_band = sqrt(v_white^2 + v_flicker^2)` |
| noise_factor_limit | `gamma_nf_max = (v_white^2 OSR Cs / (4 k T) - 1) 2 CL_eff / (beta Cs)` |

Because CFB grows with Cs, beta and CL_eff move with Cs too, so cs_from_white has no closed form. The tool steps along a log grid from 1 fF to 10 nF until the noise meets the target and then finds the root in that step. With gamma_nf = 0, no flicker and no margin the root is the textbook 4 k T / (OSR v_white^2), which is 0.989 pF at 85 C and 25 uV, and the tests hold the tool to it.

Note that the MIM unit count is rounded up twice. whole_units gives the fewest units that reach Cs, and even_units makes the count even because the common-centroid array places C1 and C2 in pairs. CFB is then rounded to the nearest even count, and coefficient gives the a1 that the counts actually build.

## kT/C against .noise

The noise bench injects kT/C as trnoise sized from .noise, so the .noise figure of a sampler must equal kT/C. We check that on three networks, each driven from an ideal source at the input and read at the capacitor. The capacitor is an ideal C of the sized value (1.862 pF, 10 units), not the kit's MIM model, so that the prediction kT/Cs is exact. All three run at 85 C, the temperature that the sizing uses.

| case | network | limit on the noise power |
|---|---|---|
| rc | 300 ohm resistor and Cs | within 2% of kT/C |
| tg_ron | the transmission gate with each device replaced by 1/gds from its operating point, and Cs | within 5% of kT/C |
| tg_raw | the transmission gate with both devices on, and Cs | recorded |
| nfet_raw, pfet_raw | one device of the gate alone, on, and Cs | recorded |

The transmission gate is one sky130_fd_pr__nfet_g5v0d10v5 of W/L = 30/0.5 um and one sky130_fd_pr__pfet_g5v0d10v5 of 90/0.5 um, with the gates at vdd and vss and the input at vcm (1.5 V). The devices use the ss models at the lowest supply of 3.0 V, where the switch is weakest. Its parallel on-resistance must stay at or under 300 ohm at both ends of the temperature range, and the run checks that too. Each deck is one ngspice run in batch mode on one thread in a folder of its own, with at most two runs at a time.

The .noise sweep spans four decades each side of the RC corner at 50 points per decade, which is past 1000 times the corner on both sides for every case. The tool integrates the output density in log frequency by the trapezoid rule and holds its own integral to within 1% of ngspice's onoise_total, so a spectrum that was not read whole fails the run. A garbled or short spectrum, a missing print, a failed or timed-out ngspice and a missing model library all fail it as well.

`polnyq size specs/integrator.toml --noise` prints:

| case | network | T (C) | R (ohm) | sweep (Hz) | kT/C (uV) | .noise (uV) | power error | limit | result |
|---|---|---|---|---|---|---|---|---|---|
| rc | 300 ohm and ideal Cs | 85 | 300.0 | 2.85e+04 to 2.85e+12 | 51.53 | 51.52 | -0.01% | 2% | PASS |
| tg_ron | switches replaced by 1/gds, ideal Cs | 85 | 234.8 | 3.64e+04 to 3.64e+12 | 51.53 | 51.52 | -0.01% | 5% | PASS |
| tg_raw | nfet and pfet switches on, ideal Cs | 85 | 234.8 | 2.85e+04 to 2.85e+12 | 51.53 | 45.24 | -22.90% | recorded | recorded |
| nfet_raw | sky130_fd_pr__nfet_g5v0d10v5 alone, on, ideal Cs | 85 | 379.0 | 2.85e+04 to 2.85e+12 | 51.53 | 44.88 | -24.13% | recorded | recorded |
| pfet_raw | sky130_fd_pr__pfet_g5v0d10v5 alone, on, ideal Cs | 85 | 616.9 | 2.85e+04 to 2.85e+12 | 51.53 | 46.51 | -18.51% | recorded | recorded |

| switch at | nfet (ohm) | pfet (ohm) | parallel (ohm) |
|---|---|---|---|
| -40 C | 297.6 | 2078.7 | 260.3 |
| 85 C | 379.0 | 616.9 | 234.8 |

The RC and the resistor-replaced gate read kT/C to 0.01%, which is the part of the single-pole spectrum that lies outside the sweep. The gate with its devices in place reads 23% low in power, the nfet alone 24% and the pfet alone 19%. The kit's thermal channel noise at zero drain-source voltage is therefore below 4 k T gds, and trnoise sized from such a run would make the integrator look quieter than it is. This is why the noise bench sizes the injected kT/C from .noise with each on-switch replaced by its on-resistance (Design review of the plan, finding 3). The review's 43.1 uV for 2.23 pF is kT/C at 27 C, and at 85 C the same capacitor gives 47.04 uV.

The worst on-resistance is at -40 C, where the pfet is nearly off at mid-rail and the nfet carries the gate.

## Device tables

The OTA is sized from tables of the kit's 3.3 V transistors, `sky130_fd_pr__nfet_g5v0d10v5` and `sky130_fd_pr__pfet_g5v0d10v5`, which ngspice sweeps at the seven corners of `signoff/integrator.limits.toml` and at two crossing corners at 3.0 V, ss at -40 C (`ss_3v0_cold`) and ff at 85 C (`ff_3v0_hot`). `make tables` (`polnyq tables`) rebuilds them into tables/. Each device and corner has two tables, both for a 10 um finger at L of 0.5, 1, 2 and 4 um:

- `DEVICE.CORNER.csv` steps the gate from 0.2 to 2.2 V in 50 mV steps with the drain at vdd/2 and the bulk at the source, and gives the noise columns.
- `DEVICE.CORNER.vds.csv` steps the gate from 0.3 to 2.3 V in 0.1 V steps at Vds from 0.05 to 2.0 V (12 values) and source-to-bulk bias of 0, 0.4 and 0.8 V, with the nfet's bulk below its source and the pfet's above. It gives the operating-point columns and the capacitances, with each finger's junction drawn as half of a 0.58 um strip shared with its neighbour (ad = as = 2.9 um2, pd = ps = 0.58 um).

Voltages and currents of the pfet are given as magnitudes. Each device and corner is one ngspice run of each sweep in its own folder, with at most three runs at a time. The whole build is 36 runs and took 51 s on an 8-core machine shared with other jobs. The Vds tables are about 340 kB each; 0.15 and 0.25 V were left out of their Vds grid to keep them there with all four lengths.

| column | meaning |
|---|---|
| id_w_a_um | drain current per um of width |
| gm_id_1_v | gm/Id |
| ic | inversion coefficient, Id/Ispec, with IC = 2 where gm/Id has fallen to half its weak-inversion peak |
| gds_w_s_um, gm_gds | output conductance per um, intrinsic gain |
| cgg_w_f_um | total gate capacitance per um, from one AC point at 1 MHz |
| gamma | thermal noise factor, from the channel noise S_id = 4 k T gamma gm |
| flicker_1k_v2um2_hz | gate-referred flicker density at 1 kHz times W L |
| flicker_slope | exponent of the flicker density between 1 kHz and 100 kHz |
| gmb_w_s_um, vdsat_v, vth_v | body transconductance per um, saturation and threshold voltage (Vds tables) |
| cgs_w_f_um, cgd_w_f_um, cdb_w_f_um, csb_w_f_um | BSIM4's intrinsic gate capacitances and the junction capacitances per um (Vds tables) |

Note that BSIM4 reports cgs and cgd without the gate overlap. The sizing adds it back, 0.30 fF/um for the nfet and 0.21 fF/um for the pfet, which a 1 MHz AC run of a 10 um finger at tt gave for the gate-drain capacitance in saturation. The per-width columns are exact only for 10 um fingers. Other widths fall in other model bins, and at W = 100 um gds/W differs by 24%, so every device of the OTA is drawn from 10 um fingers. The loader refuses a missing, garbled or truncated table. It names the file and line, and it checks each table's header against its corner. `tests/test_devices.py` compares a table point with a direct ngspice operating point and re-sweeps one table against the committed file, and `tests/test_vds_tables.py` holds off-grid points of the Vds tables to direct operating points (within 5% in Id and gm and 10% in gds).

## Input pair and flicker noise

The input pair's flicker noise adds 2 integral(S_vg(f), 20 Hz, 156.25 kHz) to the in-band noise, with S_vg(f) = flicker_1k / (W L) (1 kHz / f)^flicker_slope for one device. The study gives the pair the whole flicker share of the budget, 11.18 uV. Each input device carries 100 uA and must reach gm/Id = 14 (gm1 = 1.4 mS) at every corner. For each length we take the larger of the area that meets the allowance and the area that reaches gm/Id = 14, at the worst corner, and then keep the length with the least gate capacitance. `polnyq flicker specs/integrator.toml` prints the study:

| device | L (um) | W (um) | W L (um2) | set by | flicker (uV) | Cgg (fF) |
|---|---|---|---|---|---|---|
| nfet_g5v0d10v5 | 1 | 258.5 | 258.5 | gm/Id | 9.34 | 666 |
| pfet_g5v0d10v5 | 0.5 | 312.2 | 156.1 | gm/Id | 4.04 | 319 |

The pfet pair is used because its flicker density is about 8.5 times lower per gate area, which the kit's model parameters also show. Held to flicker alone, the nfet needs 185.5 um2 (478 fF) against 28.4 um2 (65 fF) for the pfet. `tests/test_flicker.py` compares a table-based figure with ngspice `.noise` of a 312/0.5 um pfet at ss_3v6, which agree within 2.2% in power (4.04 against 4.00 uV for the pair). Note that the study counts only the input pair and runs it at 100 uA. The OTA as sized runs the pair at 160 uA in 500/0.5 um and counts the nfet sinks and the top sources as well, 5.28 uV in all at the worst corner (section "Noise budget").

## Tests

`tests/test_sizing.py` holds the capacitor sizing to hand figures (the textbook Cs with gamma_nf = 0, a fixed-point iteration of the noise equation, the plan's unit capacitance, the white target from the row) and tries each limit just inside and just outside. It runs the ngspice comparisons of kT/C once for the whole module, which takes about 12 s with two runs at a time. `tests/test_ota.py` tries every row that the OTA sizing checks just inside and just past its limit, I_fold at 1.19 and 1.2 I_tail, the worst corner with unequal figures in both orders, a missing and a garbled table, and the command's report and exit code. `tests/test_ota_ngspice.py` and `tests/test_ota_predictions.py` make the ngspice runs of the section "Predictions against ngspice". `tests/test_switches.py` tries the switch sizing on made-up sweeps (a limit just inside and just past, the worst point in both orders of temperature and voltage, a window that misses mid-rail, a garbled, short or misaligned sweep, a non-positive conductance, a missing ngspice or model library) and makes the ngspice runs of the section "Switches". `tests/test_spec.py` covers the spec's keys, including a missing key, a negative noise target, an OSR of 0 and temperatures just outside the kit's range.
