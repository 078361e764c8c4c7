# CI budget

CI must end within 60 minutes, and CI machines have two cores. We keep 20% of that as slack, so the build, the tests and the whole sign-off must fit in 48 minutes of wall time, which is 96 core-minutes when both cores are busy. Every ngspice run uses one thread (`set num_threads=1` in signoff's `[spice] init` and in polnyq's own runner), so two runs share the two cores without a spare thread each.

## Cost of a timepoint

The benches of the integrator are clocked transients, so their cost is the number of timepoints times the cost of one. The stand-in for settling is the loop-gain fixture (the OTA with the capacitor array in the integration phase) with a 0.5 V step on each reference at 1 ns, run for 40 ns with a 10 ps step limit, which gives 4014 points. `studies/bench_cost/measure.py` builds it from signoff's own loopgain deck at tt.

| netlist | extracted resistors in `ota` | wall for 4014 points (s) | ms a point |
|---|---|---|---|
| first layout, single-row tap contacts | 33,561 | 142.3 | 35.4 |
| present layout | 7,794 | 54.0 | 13.5 |
| schematic | | 12.0 | 3.0 |

All three were run on two cores (`taskset -c 0,1`), two runs at a time, on 2026-12-23. The present layout takes 4.5 times the schematic's cost a point, against the aim of 2.5 times, and the aim of under 8,000 resistors is met.

Most of the first layout's resistors came from its tap rings. Magic merges a group of contact cuts into one contact area only where the group is at least two cuts wide at the least spacing, and it kept every licon of the rings' single rows apart, about eight resistors a cut. The attempts, each extracted by `signoff extract` and timed on the same stand-in (up to six runs at a time on an eight-core machine, so the times compare roughly with one another but not with the table above):

| attempt | resistors | ms a point | kept |
|---|---|---|---|
| first layout (single licon row every 0.68 um) | 33,561 | 34 | |
| single row at the least pitch, 0.34 um | 40,598 | | no |
| single row every 2 um | 18,912 | | no |
| single row every 5 um | 12,711 | | no, too few contacts for a guard ring |
| one licon per ring piece, mcon and via1 on every fourth gate | 6,679 | 17 | no, no guard ring left |
| two rows of licons at the least pitch, 0.76 um tap | 8,626 | 17 | yes |
| the same, mcon and via1 on every fourth gate | 6,788 | 15 | no, first transient step failed |
| the same, mcon and via1 on every second gate | 7,794 | 14 | yes |
| two-row ring licons with one mcon or one via1 a strip, one via2 a crossing or one cut a ring tie (seven variants) | 6,612 to 8,695 | 14 to 15 | no, the first transient step failed without the shunt below on five of the seven |

Under signoff's HSPICE mode some of these netlists left the first transient step after the operating point without a solution ("timestep too small" at 1e-14 s), and so did the present layout's signoff deck once. A 1 Tohm shunt from every node (`rshunt=1e12` in `[spice] options`) removed it in every case tried, and it moved the dc_gain figures by at most 0.0001 dB at every corner (the swing bench changed in the same step, so its figure was not compared). Strip contacts and riser vias hardly changed the resistor count that signoff's extraction writes, so they keep their full arrays.

What is left is not in the resistors. A straight line through the first layout and the present one gives about 0.8 us a point for each resistor and still about 9 ms a point with none, so the rest lies in the extracted devices' own terminal nodes and the coupling capacitors, which the layout style cannot remove. The whole integrator adds the switches and the CMFB, which we estimate at 1.5 times the OTA's cost, about 20 ms a point.

## Benches that exist, one corner

`studies/bench_cost/measure.py build/signoff/integrator/spec build/signoff/integrator.sim.loopgain/spec --corner tt`, under `taskset -c 0,1`, two runs at a time, on 2026-12-23, rerunning signoff's own decks of the present layout:

| run (tt) | points | wall (s) | CPU (s) | gmin-stepping notices |
|---|---|---|---|---|
| loopgain (AC points) | 323 | 12.2 | 12.2 | 4 |
| swing (ramp timepoints) | 494 | 12.1 | 12.1 | 1 |
| settling stand-in, extracted | 4014 | 54.0 | 54.0 | 1 |
| settling stand-in, schematic | 4014 | 12.0 | 12.0 | 0 |

The loopgain run's time goes mostly into its three operating points, each solved from scratch in HSPICE mode. The first layout's loopgain run took 51.9 s under the same conditions, and its swing bench, one AC operating point every 0.2 V, took minutes a corner and once 15 minutes.

## The whole CI today

A clean clone of commit 6e7e42b ran `bash .ci/run` with CI=true and an empty HOME under `taskset -c 0,1` on 2026-12-23:

| step | wall (s) |
|---|---|
| venv and packages | 77 |
| `make test` (build, then 855 tests and 7 listed misses) | 546 |
| `signoff run signoff/integrator.toml` | 145 |
| whole run | 768 |

The run used 15.9 core-minutes, because pytest runs on one core. In signoff's run the spec group took 100 s for loopgain and swing at seven corners, and each swing corner printed at most one gmin-stepping notice (one at tt, tt_3v0 and ff_3v6, none at the others). A clean clone of the next commit (11ea291, which adds only this file, the review rows and a test file) took 86 s for the signoff run and 622 s in all on eight cores. The first layout's signoff run took 898 s on eight cores in an earlier CI, 9.5 minutes of it one swing operating point.

## The planned benches

The clocked benches give about two timepoints a nanosecond. A master-clock period is 200 ns.

| run | runs | points a run | points | CPU-min at 13.5 ms | CPU-min at 20 ms |
|---|---|---|---|---|---|
| settling, warm-up and two steps (3 periods) | 7 | 1,200 | 8,400 | 1.9 | 2.8 |
| noise, short form, 200 increments (100 periods) | 7 | 40,000 | 280,000 | 63.0 | 93.3 |
| delta, 3 periods from the charge-balance point | 40 | 1,200 | 48,000 | 10.8 | 16.0 |
| fault c1_unit_removed, the delta row again | 40 | 1,200 | 48,000 | 10.8 | 16.0 |
| fault input_w_halved, the settling row again | 7 | 1,200 | 8,400 | 1.9 | 2.8 |
| sum | | | 392,800 | 88.4 | 130.9 |

The two spec faults also rebuild and re-extract a copy of the project, about a minute each. The PLL's sign-off run has no deck yet. Its lock record is fixed at the 20 us row plus 20 reference cycles (2 us) plus margin, about 25 us, and it runs at seven corners and again for each of the two PFD faults, nine runs. With the PFD and pump on the schematic (about 60 transistors) and the XSPICE VCO, which lowers trtol to 1, we estimate 4 points a nanosecond at 1 ms a point, 100 s a run and 15 CPU-minutes in all. That figure is an estimate and must be measured when the lock bench lands.

## Verdict

After today's 12.8 minutes, 35 minutes of the 48 are left, about 70 core-minutes. The rebuilds of the two spec faults take about 2 and the PLL about 15 (estimated), which leaves 53 core-minutes for the integrator's clocked benches.

| noise record | cost a point | core-minutes needed | against 53 |
|---|---|---|---|
| 200 increments | 13.5 ms (the OTA and array, measured) | 88.4 | 35 over |
| 200 increments | 20 ms (the whole integrator, estimated) | 130.9 | 78 over |
| 100 increments | 13.5 ms | 56.9 | 4 over |
| 100 increments | 20 ms | 84.3 | 31 over |

So the budget does not close. With 100 increments it closes at 12.7 ms a point on the whole integrator, which needs the switches and the CMFB to cost almost nothing beyond the OTA, so it will not close on the layout alone either. What would close it, in the order we would take it:

1. The noise short form runs 100 increments a corner (7% rms scatter), and the white-noise target of the sizing is lowered to cover the larger scatter. The design gets stronger and the noise row stays as it is.
2. The W-halved fault is aimed at the settling row (8,400 points), never at the noise row (280,000 at 200 increments).
3. The tests run on both cores. They take 546 s on one core today, and halving that gives back about 4.5 minutes of wall time, which at 100 increments covers a whole integrator at about 14.8 ms a point.
4. The whole integrator's cost a point is measured as soon as it is extracted, in this file's first table, before its benches are given their records.

The settling, noise and delta benches take their records from the table above: settling 3 master-clock periods a corner (a warm-up and the two steps), noise 100 increments (50 periods) a corner, delta 3 periods a sample from the charge-balance point. Where the measured cost a point of the whole integrator leaves the sums open, the issue that builds the bench says by how much.
