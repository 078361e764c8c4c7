# The first integrator

The integrator is fully differential and double-sampled. Each side has two sampling capacitors, C1 and C2 (10 units, 1.862 pF), and one feedback capacitor CFB (50 units). In phase 1, C1 samples the input against vcmx while C2 dumps its charge, input minus reference, into CFB. In phase 2 the roles swap, so the output takes a new step on both phases, 10 MHz in all. Each dump moves the differential output by a1 (u - y) with a1 = 1/5, where u is the differential input that the capacitor sampled and y the differential reference of the phase in which it dumps. The bench chooses the reference as the single-bit feedback.

The sampling is bottom-plate. Each capacitor's top plate switches between vcmx and its summing node on an early phase (phi1e, phi2e), which opens 3 ns before the phase that drives its bottom-plate switches, so the charge that a top-plate switch leaves behind does not depend on the signal. The summing nodes xp and xn are the OTA's inn and inp, and CFB runs from xp to outp and from xn to outn. The OTA cell also holds the wide-swing bias generator, which makes every bias voltage and `cmref` from the 10 uA on `ibias` (doc/sizing.md). doc/layout.md gives the floorplan of the block.

| capacitor | samples (top to vcmx, bottom to the input) | dumps (top to the summing node, bottom to the reference) |
|---|---|---|
| C1 | phi1e, phi1 | phi2e, phi2 |
| C2 | phi2e, phi2 | phi1e, phi1 |

The switches are CMOS transmission gates of 10 um / 0.5 um fingers, sized by `polnyq plan` (doc/sizing.md, section "Switches"). The two switches of each dump path (top plate to the summing node, bottom plate to the reference) are `switch_dump` (4 + 14 fingers, at most 208 ohm at ss, 3.0 V over the signal window), so that two of them in series with Cs take 0.78 ns of time constant. The input and vcmx switches are `switch_sample` (3 + 10 fingers, at most 289 ohm).

## Common-mode feedback

The CMFB is its own cell (`cmfb`). Each side has two capacitors of one MIM unit (186 fF). In phase 1 capacitor a sits between its output and `cmc` while capacitor b is charged to vcm - cmref, and in phase 2 they swap. `cmref` is the OTA's replica of the top sources' gate voltage at their own current density, so when a freshly charged pair of capacitors is switched in, the OTA's common-mode loop drives the outputs back to where `cmc` again equals its own balance point, and the output common mode lands on vcm plus the replica's error. This takes one phase, because the OTA restores `cmc` within the phase and the fresh capacitors carry exactly vcm - cmref. The CMFB draws no static current, and its one unit a side loads each output by less than the 0.3 pF (`ota.ccm`) that the sizing and the step model assume. Its switches are `switch_cmfb` (1 + 1 fingers), whose refresh time constant through two of them is under 1 ns.

## Ports

| port | dir | description |
|---|---|---|
| inp, inn | in | differential input, centred on vcm within 100 mV |
| refp, refn | in | DAC reference, selected by the bench, centred on vcm within 100 mV |
| outp, outn | out | differential output |
| vcm | in | output common mode, 1.5 V |
| vcmx | in | top-plate reset, 0.7 V, chosen by `polnyq size` for the pfet pair's headroom |
| ibias | in | 10 uA reference, sunk by the OTA's bias generator |
| phi1, phi1b, phi2, phi2b, phi1e, phi1eb, phi2e, phi2eb | in | non-overlapping clocks and complements, full swing |
| vdd, vss | supply | 3.0 to 3.6 V |
| xp, xn | inner | summing nodes, labelled in the top cell for the benches |

Charge balance puts the summing nodes at vcmx + CM(ref) - CM(in), so between 0.5 and 0.9 V.

## Settling bench

`benches/settling.sp` drives the eight phases from the bench with a 5 MHz master clock, 1 ns edges and 3 ns between one phase's fall and the other's rise, the early phases falling 3 ns before their own. It loads each output with the next stage's 1.5 pF. The reference takes the opposite sign on every phase (1 V differential), and the input is zero until phase 4, in which it samples +0.7 V and then -0.7 V in phase 5. The dumps of phases 1 to 4 are therefore 1 V steps of (u - y) of alternate sign, and those of phases 5 and 6 the 1.7 V steps of full scale plus Vref.

| phase | 0 | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|---|
| dump of (u - y) (V) | none | +1 | -1 | +1 | -1 | +1.7 | -1.7 |
| role | start | warm-up | warm-up, operating point checked at its end | 1 V rising | 1 V falling | 1.7 V rising | 1.7 V falling |

The summing nodes and `cmc` have no DC path, so the run starts from `.ic` at the charge-balance point: the summing nodes at vcmx + CM(ref) - CM(in), the outputs at vcm with the differential output at the low level of the steps, and `cmc` at vdd - 1.33 V, within 40 mV of the predicted `cmref` at every sign-off corner. The first CMFB swap removes what is left of that error. The three phases of warm-up count in the bench's time. At the end of phase 2 the post script (`benches/settling_post.py`) checks that the output common mode lies within 50 mV of vcm and the summing nodes within 50 mV of their target, and otherwise prints every settling time as 1000 ns, so the rows fail. It also fails a run whose steps do not have the ratio 1.7, go the wrong way, or still move by half the settling band over the last 20 ns of a phase. The transient runs with reltol = 1e-5, which resolves the 100 uV band of the 1 V step.

| figure | meaning |
|---|---|
| t_settle_ns | the longer of the two 1 V steps, from the 50% point of the phase's rising edge until the differential output stays within 0.05% of its step, the step taken as the output at 93 ns (just before the early phase opens) less the output at the edge |
| t_settle_full_ns | the same for the two 1.7 V steps |
| vocm_err_mv | the largest distance of the output common mode from vcm at the ends of phases 2 to 6 |
| idd_ma | the larger mean current from vdd over the two master periods from 300 to 700 ns, ibias included |

The rows `settling_cm` and `settling_full_cm` of signoff/integrator.toml hold the same 40 ns with the input common mode at vcm + cm_shift and the reference's at vcm - cm_shift, cm_shift = -0.1 and +0.1 V, which moves the summing nodes to 0.9 and 0.5 V (the summing-node case of the design review).

`signoff sim signoff/integrator.toml settling --schematic` gave, on the schematic of 2026-12-24:

| corner | t_settle_ns | t_settle_full_ns | vocm_err_mv | idd_ma | t_settle_ns at cm_shift -0.1 / +0.1 | t_settle_full_ns at cm_shift -0.1 / +0.1 |
|---|---|---|---|---|---|---|
| tt | 18.9 | 22.8 | 0.6 | 0.892 | 19.3 / 18.7 | 23.2 / 22.6 |
| tt_3v0 | 19.7 | 23.6 | 2.4 | 0.891 | 20.0 / 19.5 | 23.9 / 23.4 |
| tt_3v6 | 18.4 | 22.2 | 1.7 | 0.893 | 18.7 / 18.1 | 22.5 / 22.0 |
| ss_3v0 | 24.3 | 28.5 | 4.2 | 0.894 | 24.8 / 24.0 | 29.0 / 28.1 |
| ss_3v6 | 22.2 | 26.2 | 4.4 | 0.898 | 22.8 / 21.7 | 26.7 / 25.6 |
| ff_3v0 | 15.6 | 19.3 | 3.6 | 0.888 | 15.9 / 15.4 | 19.6 / 19.1 |
| ff_3v6 | 14.5 | 18.0 | 5.2 | 0.890 | 14.7 / 14.1 | 18.3 / 17.8 |

`signoff run signoff/integrator.toml` gave, on the extracted integrator (1,217 devices, 14,733 wiring resistors) on 2026-12-24:

| corner | t_settle_ns | t_settle_full_ns | vocm_err_mv | idd_ma | t_settle_ns at cm_shift -0.1 / +0.1 | t_settle_full_ns at cm_shift -0.1 / +0.1 |
|---|---|---|---|---|---|---|
| tt | 25.8 | 29.9 | 20.2 | 0.889 | 26.0 / 25.5 | 30.1 / 29.6 |
| tt_3v0 | 26.5 | 30.6 | 22.3 | 0.888 | 26.7 / 26.4 | 30.9 / 30.5 |
| tt_3v6 | 25.0 | 29.1 | 18.4 | 0.890 | 25.2 / 24.9 | 29.3 / 28.9 |
| ss_3v0 | 31.9 | 36.2 | 20.0 | 0.891 | 32.3 / 31.6 | 36.7 / 35.8 |
| ss_3v6 | 29.3 | 33.5 | 16.6 | 0.895 | 29.9 / 28.8 | 34.1 / 32.9 |
| ff_3v0 | 21.6 | 25.5 | 27.1 | 0.884 | 21.7 / 21.4 | 25.7 / 25.4 |
| ff_3v6 | 20.3 | 24.2 | 22.7 | 0.886 | 20.5 / 20.1 | 24.3 / 24.0 |

| row | limit | worst | where | margin |
|---|---|---|---|---|
| settling | 40 ns | 31.9 ns | ss_3v0 | 20% |
| settling_full | 40 ns | 36.2 ns | ss_3v0 | 9% |
| output_cm | 50 mV | 27.1 mV | ff_3v0 | 46% |
| supply_current | 1.2 mA | 0.895 mA | ss_3v6 | 25% |
| settling_cm | 40 ns | 32.3 ns | ss_3v0, cm_shift -0.1 | 19% |
| settling_full_cm | 40 ns | 36.7 ns | ss_3v0, cm_shift -0.1 | 8% |

Extraction adds 6 to 8 ns to every step, mostly from the summing nodes' wiring (about 1 pF each in all, of which 0.6 pF lies inside the array) and the outputs' (1.4 pF each), which lower beta and load the OTA. The summing-node case costs at most 0.6 ns. The output common mode is the row that moves most. On the schematic it stays within 5 mV, while on the extracted block it alternates with the phase, about +5 to +12 mV at the end of the phases in which capacitor b serves and -15 to -20 mV where capacitor a serves, and it is still drifting by a few millivolts in the last 60 ns of a phase. We have not traced this further. It keeps 46% of its row.

### The step model against the bench

`polnyq predictions`, which `.ci/run` runs after signoff, compares the sizing's step model and supply current with signoff's figures of the extracted block. It holds ss_3v0 within 30% for settling and 10% for the supply and records the other corners:

| corner | 1 V step, model / bench (ns) | 1.7 V step, model / bench (ns) | supply, predicted / bench (mA) |
|---|---|---|---|
| tt | 23.3 / 25.8 | 27.0 / 29.9 | 0.892 / 0.889 |
| tt_3v0 | 23.6 / 26.5 | 27.4 / 30.6 | 0.891 / 0.888 |
| tt_3v6 | 23.0 / 25.0 | 26.7 / 29.1 | 0.893 / 0.890 |
| ss_3v0 | 27.8 / 31.9 | 31.9 / 36.2 | 0.893 / 0.891 |
| ss_3v6 | 27.2 / 29.3 | 31.2 / 33.5 | 0.894 / 0.895 |
| ff_3v0 | 19.4 / 21.6 | 22.9 / 25.5 | 0.885 / 0.884 |
| ff_3v6 | 18.9 / 20.3 | 22.4 / 24.2 | 0.887 / 0.886 |

The model reads 7 to 13% short on the extracted block and 12 to 31% long on the schematic, because it carries the budget's Cp and load but none of the extracted wiring. The supply agrees within 0.4% at every corner.

### The input pair's W halved

The planted fault tests/faults/input_w_halved.patch leaves each pair device 24 of its 50 fingers at the same tail current. The sizing predicts 30.2 and 34.1 ns at ss_3v0 for the exact half (doc/sizing.md). One run of the settling bench on the fault's extracted block at ss_3v0 (`signoff sim signoff/integrator.toml settling --corner ss_3v0` in a patched copy) read 35.4 and 39.5 ns, and 39.8 ns for the 1.7 V step with cm_shift = -0.1, so every row still holds by a few hundred picoseconds and the fault is not caught. Its `[[fault]]` entry is aimed at settling_full and runs only with `--release`, where it fails the release as signoff/pending says.

`tests/test_settling_bench.py` runs the bench on the schematic at tt and again without the `.ic` line, where the operating-point check must fail (the output common mode then sits at 3.2 V). `tests/test_settling_post.py` holds the post script to exponential records whose settling time is tau ln 2000, with the slower step of each pair in both orders, the common-mode checks just inside and just past 50 mV, and missing and garbled files.

## Delta bench

Double sampling works only while the two paths have the same gain. The paper's equation (3) scales the first integrator's input term by 1 + (-1)^n delta, and `benches/delta.sp` measures delta = (g_odd - g_even)/(g_odd + g_even) on the extracted block, with C1's transfers as the odd ones. The run starts 10 ns before C1's sampling phase ends, so the operating point holds C1 sampled and C2 just transferred, and every phase of the record is a whole transfer. The input is held at zero and the reference is set before each phase:

| phase | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|
| path | C1 | C2 | C1 | C2 | C1 | C2 | C1 |
| u - y (V) | -1 | +1 | -1 | 0 | +1 | -1 | +1 |
| role | warm-up | measured | measured | measured | measured | measured | measured |

The output toggles between -0.1 and +0.1 V differential. The zero step of phase 4 swaps the two paths' directions, so each path moves both ways over the same range, and a least-squares fit of each path's three increments against (u - y) gives its gain with its offset (charge injection, OTA offset) taken out. Without that, a 200 uV difference of offsets between the paths would read as delta = 1e-3. With a 3-level walk (0, +-0.2 V) instead, one path always moves towards zero and the other away from it, and the OTA's finite gain then reads as delta = 1e-4 on a matched schematic, so the toggle is used. The first transfer after the operating point is about 25 uV off the later ones, which is why phase 1 is a warm-up. The three master periods after it are the record.

The increments must resolve 20 uV on 0.2 V. The deck runs with reltol = 1e-4, abstol = 1e-14 and vntol = 1e-8, and `tests/test_delta_bench.py` proves it on the matched schematic, which must read abs(delta) under 5e-5. At tt the matched schematic read:

| reltol | step limit | points | delta |
|---|---|---|---|
| 1e-3 | 10 ns | 435 | -2.9e-4 |
| 1e-4 (used) | 10 ns | 731 | -0.9e-5 |
| 1e-4 | 30 ns | 700 | -5.2e-5 |
| 1e-5 | 10 ns | 1,302 | -1.1e-5 |
| 1e-6 | 10 ns | 2,447 | -1.1e-5 |

The extracted block at tt read -8.3e-5 at reltol 1e-4 and -8.4e-5 at 1e-5, and failed to converge at 1e-6. The post script (`benches/delta_post.py`) checks the output common mode and the summing nodes at the end of every measured phase (50 mV), but not after phase 1, where the first CMFB swaps still pull the output common mode up to 50 mV low (42 mV in the worst of the 40 samples, -25 mV at most later), each path's gain against a1 (25%) and the zero step (1% of a step), and prints delta = 1 and sqnr_db = 0 when a check fails. It then runs the behavioural type II loop of `polnyq.loop` with the measured delta (half-scale sine, Hann window over 2^16 samples, OSR 32) and prints sqnr_db, the stretch row. Because it imports the loop model, signoff must find the project's venv first on PATH, which `.ci/run` and `make signoff` arrange.

The locked row runs 40 fixed-seed samples at tt, with the kit's MIM and transistor mismatch. `signoff run signoff/integrator.toml` on branch issue12 on 2026-12-24 gave:

| figure | value |
|---|---|
| delta, mean of 40 samples | -8.76e-5 |
| delta, sigma | 7.66e-5 |
| mean - 3 sigma, mean + 3 sigma | -3.17e-4, +1.42e-4 (row: -3e-3 to +3e-3) |
| delta, least and greatest sample | -2.58e-4, +4.4e-5 |
| offset of C1's transfers less C2's, mean and sigma | 217 uV, 26 uV |
| sqnr_db, least and greatest sample | 42.60, 43.19 dB (stretch row: at least 40) |

The mean of -8.8e-5 is the layout's own. The C1 and C2 top-plate nets differ by 4.8 fF (p) and 7.0 fF (n) of wiring (doc/layout.md), and the mismatch of ten MIM units a capacitor, about 0.05% a unit, accounts for most of the sigma. The paths' offsets differ by about 217 uV a transfer, which is a tone at half the sampling rate and folds no noise, so it stays out of delta.

With one C1 unit of a side turned into an in-place dummy (`capacitors.in_place_dummies`), the unit counts give delta = (n_C1p + n_C1n - n_C2p - n_C2n)/(n_C1p + n_C1n + n_C2p + n_C2n) = -1/39, and with one unit on each side -1/(2 n_C1 - 1) = -1/19. `tests/test_delta_bench.py` holds the schematic within 10% of both (it read -2.59% against -2.56% for one side). The planted fault tests/faults/c1_unit_removed.patch marks one unit of C1p in the spec, and its `[[fault]]` entry must fail spec:delta.

`make mc-draw SEED=N` runs the 40 samples again with another draw of the kit's mismatch (`signoff sim ... --seed N`) and prints how many samples fall outside the row's bounds. It is a score outside CI, never a gate.
