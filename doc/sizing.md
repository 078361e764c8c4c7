# Sizing of the capacitors

The sampling capacitors of the first integrator are set by thermal noise. Every sample that C1 or C2 takes carries kT/Cs from the sampling phase and kT/Cs from the transfer phase on each side, and the OTA adds its own thermal noise while it settles. We size Cs so that the white part of the in-band noise is 17 uV at 85 C, the hottest temperature of the specification. The feedback capacitor then follows from the state-scaled loop coefficient, CFB = Cs / a1 with a1 = 1/5 as built (polnyq architecture, section "State scaling").

`polnyq size specs/integrator.toml` does this. Every value it prints carries the name of the equation that made it and the inputs that went in, so a figure in the table can be recomputed by hand. `polnyq size specs/integrator.toml --noise` also runs the ngspice comparisons of kT/C described below.

## Noise budget

The white part of the input-referred in-band noise is the white_noise equation below. It counts 4 k T / Cs per differential sample, raised by the OTA's share, which depends on beta and CL_eff of one side in the integration phase, and only 1/OSR of it falls in band. The in-band row of the specification is 25 uV from 20 Hz to 156.25 kHz. We leave at most 20% of that power to the input pair's flicker noise, and size the white part for 17 uV so that the rest covers the scatter of the transient noise figure.

The budget lives in the spec, in two tables next to the loop and the capacitors:

| key | value | meaning |
|---|---|---|
| noise.inband | 25 uV | the in-band row |
| noise.white | 17 uV | target of the white part at operating.temp_max |
| noise.flicker_share | 0.2 | largest share of the in-band power left to flicker |
| ota.cl | 1.5 pF | next stage's load on each output |
| ota.cp | 1.2 pF | summing-node parasitic, the input pair's Cgg included |
| ota.gamma_nf | 2.0 | thermal noise factor of the OTA |

gamma_nf is our estimate until the OTA is sized. A folded cascode adds the noise of its folding sources and sinks to that of the input pair, n_f = 1 + gm_fold / gm1 + gm_sink / gm1. The planned currents are 240 uA in each folding source (1.2 times a 200 uA tail) and 140 uA in each sink, against gm1 = 1.4 mS. The swing budget leaves those devices about 0.25 V of saturation voltage, which puts them near gm/Id = 8. Then n_f comes to about 3, and with gamma = 2/3 we get gamma_nf = 2. The table below also prints the largest gamma_nf that a set of unit counts tolerates, so the effect of a different figure can be read off directly.

The spec loader rejects a budget it cannot size. A noise target must be positive, the white part must leave the flicker share of the in-band power free, the OSR must be at least 1, and both temperatures must lie within -40 C to 100 C. The kit gives each device's voltage range in the "Device Details" section of the SkyWater SKY130 PDK documentation but no temperature range for its SPICE models. Its own characterised corners, the Liberty views of the kit's cell, I/O and SRAM libraries, run from -40 C (ff_n40C, ss_n40C) to 100 C (ss_100C, ff_100C, tt_100C), so we take that as the kit's range.

## Equations

Each name below is the one that the table prints.

| name | equation |
|---|---|
| kelvin | `T = temp_max + 273.15 K` |
| flicker_allowance | `v_flicker = sqrt(flicker_share) v_inband` |
| cs_from_white | `Cs is the smallest root of white_noise(Cs) = v_white with CFB = Cs / a1_built` |
| mim_unit | `C_unit = 2 fF/um^2 (W + 0.15 um)(L + 0.15 um)` |
| whole_units | `n_Cs = ceil(Cs / C_unit)` |
| even_units | `n_C1 = n_C2 = 2 ceil(n_Cs / 2)` |
| feedback_units | `n_CFB = 2 round(n_C1 / (2 a1_built))` |
| built | `C = n C_unit` |
| coefficient | `a1 = n_C1 / n_CFB` |
| beta | `beta = CFB / (CFB + Cs + Cp)` |
| cl_eff | `CL_eff = CL + CFB (1 - beta)` |
| white_noise | `v_white = sqrt((4 k T / Cs) (1 + gamma_nf beta Cs / (2 CL_eff)) / OSR)` |
| ktc | `v_ktc = sqrt(k T / Cs)` |
| inband | `v_band = sqrt(v_white^2 + v_flicker^2)` |
| noise_factor_limit | `gamma_nf_max = (v_white^2 OSR Cs / (4 k T) - 1) 2 CL_eff / (beta Cs)` |

Because CFB grows with Cs, beta and CL_eff move with Cs too, so cs_from_white has no closed form. The tool steps along a log grid from 1 fF to 10 nF until the noise meets the target and then finds the root in that step. With gamma_nf = 0 the root is the textbook 4 k T / (OSR v_white^2), which is 2.139 pF at 85 C and 17 uV, and the tests hold the tool to it.

Note that the MIM unit count is rounded up twice. whole_units gives the fewest units that reach Cs, and even_units makes the count even because the common-centroid array places C1 and C2 in pairs. CFB is then rounded to the nearest even count, and coefficient gives the a1 that the counts actually build.

## Sized capacitors

`polnyq size specs/integrator.toml` prints:

| quantity | value | unit | equation | inputs |
|---|---|---|---|---|
| T, hottest | 358.15 | K | kelvin | temp_max = 85 C |
| flicker allowance | 11.18 | uV | flicker_allowance | flicker_share = 0.2, v_inband = 25 uV |
| Cs for the white target | 3.228 | pF | cs_from_white | v_white = 17 uV, T = 358.15 K, OSR = 32, gamma_nf = 2, CL = 1.5 pF, Cp = 1.2 pF, a1_built = 0.2 |
| MIM unit | 186.2 | fF | mim_unit | W = 9.5 um, L = 9.5 um |
| Cs units, whole | 18 |  | whole_units | Cs = 3.228 pF, C_unit = 186.2 fF |
| C1 and C2 units | 18 |  | even_units | n_Cs = 18 |
| CFB units | 90 |  | feedback_units | n_C1 = 18, a1_built = 0.2 |
| Cs, sized 18 units | 3.352 | pF | built | n = 18, C_unit = 186.2 fF |
| CFB, sized 90 units | 16.76 | pF | built | n = 90, C_unit = 186.2 fF |
| a1, sized counts | 0.2 |  | coefficient | n_C1 = 18, n_CFB = 90 |
| beta, sized counts | 0.7864 |  | beta | CFB = 16.76 pF, Cs = 3.352 pF, Cp = 1.2 pF |
| CL_eff, sized counts | 5.08 | pF | cl_eff | CL = 1.5 pF, CFB = 16.76 pF, beta = 0.7864 |
| white noise, sized counts | 16.73 | uV | white_noise | T = 358.15 K, Cs = 3.352 pF, OSR = 32, gamma_nf = 2, beta = 0.7864, CL_eff = 5.08 pF |
| kT/C of one Cs, sized counts | 38.41 | uV | ktc | T = 358.15 K, Cs = 3.352 pF |
| in-band noise, sized counts | 20.13 | uV | inband | v_white = 16.73 uV, v_flicker = 11.18 uV |
| largest gamma_nf, sized counts | 2.187 |  | noise_factor_limit | v_white = 17 uV, OSR = 32, Cs = 3.352 pF, T = 358.15 K, CL_eff = 5.08 pF, beta = 0.7864 |
| Cs, spec's 12 units | 2.235 | pF | built | n = 12, C_unit = 186.2 fF |
| CFB, spec's 60 units | 11.17 | pF | built | n = 60, C_unit = 186.2 fF |
| a1, spec's counts | 0.2 |  | coefficient | n_C1 = 12, n_CFB = 60 |
| beta, spec's counts | 0.7649 |  | beta | CFB = 11.17 pF, Cs = 2.235 pF, Cp = 1.2 pF |
| CL_eff, spec's counts | 4.127 | pF | cl_eff | CL = 1.5 pF, CFB = 11.17 pF, beta = 0.7649 |
| white noise, spec's counts | 19.78 | uV | white_noise | T = 358.15 K, Cs = 2.235 pF, OSR = 32, gamma_nf = 2, beta = 0.7649, CL_eff = 4.127 pF |
| kT/C of one Cs, spec's counts | 47.04 | uV | ktc | T = 358.15 K, Cs = 2.235 pF |
| in-band noise, spec's counts | 22.72 | uV | inband | v_white = 19.78 uV, v_flicker = 11.18 uV |
| largest gamma_nf, spec's counts | 0.2172 |  | noise_factor_limit | v_white = 17 uV, OSR = 32, Cs = 2.235 pF, T = 358.15 K, CL_eff = 4.127 pF, beta = 0.7649 |

The sizing asks for 18 units in each of C1 and C2 and 90 in CFB, while the spec and the array built from it have 12, 12 and 60. The command prints a `size MISMATCH` line for each of the three counts and exits with status 1. The array keeps the spec's counts, because those are what the plan record, the netlist and the layout are built from.

The mismatch comes from the OTA term. kT/C alone needs 2.139 pF, which 12 units (2.235 pF) cover. With the OTA's noise on top, the spec's counts hold the 17 uV target only up to gamma_nf = 0.217, and at our estimate of 2 they give 19.78 uV. With flicker at its full allowance that is 22.72 uV in band, still under the 25 uV row but with less left for the scatter of the transient figure than the budget intends. Note that the 2.3 pF of the polnyq architecture (section "Noise budget") matches the white_noise equation only for gamma_nf near 1/3.

## kT/C against .noise

The noise bench injects kT/C as trnoise sized from .noise, so the .noise figure of a sampler must equal kT/C. We check that on three networks, each driven from an ideal source at the input and read at the capacitor. The capacitor is an ideal C of the sized value (3.352 pF, 18 units), not the kit's MIM model, so that the prediction kT/Cs is exact. All three run at 85 C, the temperature that the sizing uses.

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
| rc | 300 ohm and ideal Cs | 85 | 300.0 | 1.58e+04 to 1.58e+12 | 38.41 | 38.40 | -0.01% | 2% | PASS |
| tg_ron | switches replaced by 1/gds, ideal Cs | 85 | 234.8 | 2.02e+04 to 2.02e+12 | 38.41 | 38.40 | -0.01% | 5% | PASS |
| tg_raw | nfet and pfet switches on, ideal Cs | 85 | 234.8 | 1.58e+04 to 1.58e+12 | 38.41 | 33.88 | -22.17% | recorded | recorded |
| nfet_raw | sky130_fd_pr__nfet_g5v0d10v5 alone, on, ideal Cs | 85 | 379.0 | 1.58e+04 to 1.58e+12 | 38.41 | 33.52 | -23.83% | recorded | recorded |
| pfet_raw | sky130_fd_pr__pfet_g5v0d10v5 alone, on, ideal Cs | 85 | 616.9 | 1.58e+04 to 1.58e+12 | 38.41 | 34.82 | -17.81% | recorded | recorded |

| switch at | nfet (ohm) | pfet (ohm) | parallel (ohm) |
|---|---|---|---|
| -40 C | 297.6 | 2078.7 | 260.3 |
| 85 C | 379.0 | 616.9 | 234.8 |

The RC and the resistor-replaced gate read kT/C to 0.01%, which is the part of the single-pole spectrum that lies outside the sweep. The gate with its devices in place reads 22% low in power, the nfet alone 24% and the pfet alone 18%. The kit's thermal channel noise at zero drain-source voltage is therefore below 4 k T gds, and trnoise sized from such a run would make the integrator look quieter than it is. This is why the noise bench sizes the injected kT/C from .noise with each on-switch replaced by its on-resistance (Design review of the plan, finding 3). The review's 43.1 uV for 2.23 pF is kT/C at 27 C, and at 85 C the same capacitor gives 47.04 uV.

The worst on-resistance is at -40 C, where the pfet is nearly off at mid-rail and the nfet carries the gate.

## Device tables

The OTA is sized from tables of the kit's 3.3 V transistors, `sky130_fd_pr__nfet_g5v0d10v5` and `sky130_fd_pr__pfet_g5v0d10v5`, which ngspice sweeps at the seven corners of `signoff/integrator.limits.toml`. `make tables` (`polnyq tables`) rebuilds them into `tables/DEVICE.CORNER.csv`. Each table holds a 10 um wide finger at L of 0.5, 1, 2 and 4 um, with the gate stepped from 0.2 to 2.2 V in 50 mV steps, the drain held at vdd/2 and the bulk tied to the source. Voltages and currents of the pfet are given as magnitudes. Each device and corner is one ngspice run in its own folder, with at most four runs at a time. The whole build is 14 runs and took 15 to 21 s on an 8-core machine shared with other jobs, or 69 s on two cores.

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

The per-width columns are exact only for 10 um fingers. Other widths fall in other model bins, and at W = 100 um gds/W differs by 24%, so the OTA will be drawn from 10 um fingers. The loader refuses a missing, garbled or truncated table. It names the file and line, and it checks each table's header against the corner in the limits file. `tests/test_devices.py` compares a table point with a direct ngspice operating point (within 1%, they agree to the table's six digits) and re-sweeps one table against the committed file.

## Input pair and flicker noise

The input pair's flicker noise adds 2 integral(S_vg(f), 20 Hz, 156.25 kHz) to the in-band noise, with S_vg(f) = flicker_1k / (W L) (1 kHz / f)^flicker_slope for one device. We give it the flicker_allowance of the noise budget, 11.18 uV. Each input device carries 100 uA and must reach gm/Id = 14 (gm1 = 1.4 mS) at every corner. For each length we take the larger of the area that meets the allowance and the area that reaches gm/Id = 14, at the worst corner, and then keep the length with the least gate capacitance. `polnyq flicker specs/integrator.toml` prints the study:

| device | L (um) | W (um) | W L (um2) | set by | flicker (uV) | Cgg (fF) |
|---|---|---|---|---|---|---|
| nfet_g5v0d10v5 | 1 | 258.5 | 258.5 | gm/Id | 9.34 | 666 |
| pfet_g5v0d10v5 | 0.5 | 312.2 | 156.1 | gm/Id | 4.04 | 319 |

The pfet pair is used because its flicker density is about 8.5 times lower per gate area, which the kit's model parameters also show. Held to flicker alone, the nfet needs 185.5 um2 (478 fF) against 28.4 um2 (65 fF) for the pfet. `tests/test_flicker.py` compares a table-based figure with ngspice `.noise` of a 312/0.5 um pfet at ss_3v6, which agree within 2.2% in power (4.04 against 4.00 uV for the pair). Note that only the input pair is counted here. With a pfet pair the nfet sinks of the folded cascode add flicker of their own, which the OTA sizing must still budget.

## Tests

`tests/test_sizing.py` holds the sizing to hand figures (the textbook Cs with gamma_nf = 0, a fixed-point iteration of the noise equation, the plan's unit capacitance) and tries each limit just inside and just outside. It runs the ngspice comparisons once for the whole module, which takes about 12 s with two runs at a time. `tests/test_spec.py` covers the new keys, including a negative noise target, an OSR of 0 and temperatures just outside the kit's range.
