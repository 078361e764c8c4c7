# Loop model

The first integrator serves a double-sampling type II 2@DC+1@Nyq loop, taken from "An Approach to Tackle Quantization Noise Folding in Double-Sampling ΣΔ Modulation A/D Converters" (Rombouts, Raman and Weyten). Double sampling updates the integrator on both clock phases, so fs is twice the 5 MHz master clock. When C1 and C2 differ, the first integrator's gain alternates between 1 + delta and 1 - delta from sample to sample (section II-A, equation 3). That modulation folds quantization noise from fs/2 into the band, where a conventional loop has its largest NTF. The type II loop puts an NTF zero at fs/2 (section III-C), so the folded noise is shaped away. `polnyq.loop` derives the loop's NTF and STF, simulates it, and checks the claims we build on.

## Block diagram

The text copy of the paper has no figures, so the type II diagram (Fig. 11) is rebuilt from Table I. The loop has delaying integrators, then a resonator whose feedback passes an extra digital delay:

```
          +-----------------+   x1        +------------------+   x2     +---+
 u --->(+)| a1 z^-1/(1-z^-1)|---->(+)---->| a2 z^-1/(1-z^-2) |--------->| Q |---+---> y
        ^-+-----------------+      ^-     +------------------+          +---+   |
        |                          |                                            |
        |                          +------------ z^-1 <-------------------------+
        +-----------------------------------------------------------------------+
```

Each block's input is its coefficient times (previous state minus feedback). The 4@DC+1@Nyq loop has three integrators (1/16, 1/8, 1/4) ahead of the resonator. The conventional second-order loop has two delaying integrators with coefficients (1/2, 2), which gives NTF = (1 - z^-1)^2 exactly, so the same loop serves the multibit cases.

We build the loop with a1 = 1/5 and give the resonator a weight of 2 on x1, while its feedback weight stays 1. This halves x1 and leaves the quantizer input unchanged (review finding 8). In general `diagram.scale_state` multiplies a state's input weights by k and divides the next stage's weight on it by k.

## Derivation

Write the quantizer input as V = A U - B Y and the quantizer as Y = V + E. Then NTF = 1/(1 + B) and STF = A/(1 + B). For the rebuilt diagram

    A = a1 a2 z^-2 / ((1 - z^-1)(1 - z^-2))
    B = a1 a2 z^-2 / ((1 - z^-1)(1 - z^-2)) + a2 z^-2 / (1 - z^-2)

Multiplying by D = (1 - z^-1)(1 - z^-2) = (1 - z^-1)^2 (1 + z^-1) gives

    NTF = (1 - z^-1)^2 (1 + z^-1) / (1 - z^-1 + (a1 a2 + a2 - 1) z^-2 + (1 - a2) z^-3)

The NTF zeros are the poles of the loop filter, a double zero at z = 1 and one at z = -1. With a2 = 1 the z^-3 term vanishes, and a1 = 2/5 gives Table I's denominator 1 - z^-1 + (2/5) z^-2 and STF = (2/5) z^-2 over it. sympy repeats this from the diagram (`diagram.transfer`), and the tests hold both rows of Table I exactly, including 1 - 3 z^-1 + (13/4) z^-2 - (752/512) z^-3 + (113/512) z^-4 and STF z^-4/512 for the fourth-order row.

A loop is refused when y reaches the quantizer input without a delay, which shows up as B(z) not vanishing as z goes to infinity. Without the digital delay in the resonator's feedback the loop can still be built, but near z = -1 that feedback turns positive, as section III-C warns. An NTF pole then sits at |z| = 1.50 (against 0.63 with the delay).

The 2@DC+1@Nyq NTF has an in-band gain of about 5 (1 - z^-1)^2, so the single-bit type II loop gives about 12 dB less SQNR than the conventional loop at OSR 32. Figs. 6 and 7 of the paper are redrawn in `build/loop/ntf_conventional.png` and `build/loop/ntf_type2.png` by `polnyq loop specs/integrator.toml`. The conventional |NTF(-z)| is 4 at DC, while the type II |NTF(-z)| has a zero at DC.

## Simulation

`simulate.simulate` runs a loop sample by sample in units of Vref. The quantizer has 2^b levels from -1 to 1 with an ideal DAC. The first stage's input-minus-feedback term is scaled by 1 + (-1)^n delta, as in equation (3). The kernels are compiled with numba and run on one thread. `simulate_ensemble` runs many deltas on the same input with the members side by side in the inner loop, and gives the same bitstream as single runs.

Two tests compare the simulator with the symbolic loop. With a 5-bit quantizer, y equals STF applied to u plus NTF applied to the quantizer error (y minus the last state) to within 1e-9, for the conventional, Table I, built and fourth-order loops. The first state's increments also match equation (3) sample by sample.

## SQNR against OSR

Every SQNR is taken from a half-scale sine at bin 31 of a 262144-point record (1.18 kHz at fs = 10 MHz), so that the sine stays in band up to OSR 2048. The loop first runs 4096 settling samples, and the Hann-windowed power spectra of 16 consecutive records are averaged. The sine's three bins are refilled with the mean of their neighbours before the in-band noise is summed. An OSR that leaves fewer than 8 bins in band is refused.

We average 16 long records because the modified loop's loss against delta = 0 is a small difference of two noisy figures. With one record of 65536 points (`polnyq loop specs/integrator.toml --points 65536 --records 1`) that loss moved between -0.72 and +0.18 dB over the table's OSRs. With 16 records of 262144 points, eight runs that differed only in their settling length gave a largest loss between 0.05 and 0.31 dB over OSR 16 to 256.

Single-bit loops (`polnyq loop specs/integrator.toml`, first table):

| OSR | conventional, delta 0 | conventional, delta 0.1% | type II, delta 0 | type II, delta 0.1% | conventional loss | type II loss |
|---|---|---|---|---|---|---|
| 16 | 40.1 | 40.0 | 27.7 | 27.7 | 0.05 | -0.08 |
| 32 | 55.2 | 54.6 | 42.9 | 42.9 | 0.56 | 0.01 |
| 64 | 70.1 | 65.9 | 58.2 | 58.3 | 4.17 | -0.07 |
| 128 | 85.0 | 70.5 | 73.3 | 73.2 | 14.43 | 0.05 |
| 256 | 100.0 | 73.6 | 88.1 | 87.9 | 26.34 | 0.11 |

All figures are in dB. The conventional loop loses 4.2, 14.4 and 26.3 dB at OSR 64, 128 and 256, and the type II loop loses at most 0.11 dB. `polnyq loop specs/integrator.toml --csv` prints the same table as CSV. The plot is `build/loop/sqnr_osr.png`.

Multibit loops at delta = 0.1% (`polnyq loop specs/integrator.toml`, second table), with the 5-bit linear model of the conventional loop for the shaped noise alone (equation 2) and the folded noise alone (equation 9):

| OSR | conv. 1 bit | conv. 3 bit | conv. 5 bit | type II 1 bit | type II 3 bit | type II 5 bit | 5 bit shaped | 5 bit folded |
|---|---|---|---|---|---|---|---|---|
| 16 | 40.0 | 59.7 | 72.7 | 27.7 | 45.4 | 58.6 | 72.9 | 85.6 |
| 32 | 54.6 | 72.3 | 85.2 | 42.9 | 60.2 | 73.5 | 87.9 | 88.6 |
| 64 | 65.9 | 78.4 | 91.3 | 58.3 | 75.2 | 87.5 | 103.0 | 91.6 |
| 128 | 70.5 | 81.7 | 94.7 | 73.2 | 89.9 | 101.9 | 118.0 | 94.6 |
| 256 | 73.6 | 84.8 | 97.7 | 87.9 | 103.0 | 118.1 | 133.1 | 97.6 |
| 512 | 76.7 | 87.8 | 100.7 | 102.6 | 118.5 | 131.1 | 148.1 | 100.6 |
| 1024 | 79.8 | 90.9 | 103.6 | 117.7 | 129.6 | 145.6 | 163.2 | 103.6 |
| 2048 | 83.2 | 93.7 | 106.5 | 133.9 | 149.8 | 164.2 | 178.2 | 106.6 |

The plot is `build/loop/sqnr_multibit.png`, which redraws the data of the paper's Figs. 4 and 13. Section II-B reads 15-bit performance from the 5-bit loop at OSR 32, the 3-bit loop at OSR 256 and the single-bit loop at OSR 2048. A half-scale sine on an ideal 15-bit converter gives 86 dB, and our conventional loops give 85.2, 84.8 and 83.2 dB at those points.

### Second calculation

For the 5-bit loops the simulated SQNR is compared with the linear model: white quantization noise of Delta^2/12 with Delta = 2/31, shaped by |NTF(z)|^2 (equation 2) plus delta^2 times the same noise shaped by |NTF(-z)|^2 (equation 9), both integrated over the band (`polnyq loop specs/integrator.toml`, third table):

| loop | OSR | simulated (dB) | predicted (dB) | difference (dB) |
|---|---|---|---|---|
| conventional | 32 | 85.2 | 85.2 | -0.01 |
| conventional | 256 | 97.7 | 97.6 | +0.12 |
| type II | 32 | 73.5 | 73.9 | -0.45 |
| type II | 256 | 118.1 | 119.1 | -0.96 |

The type II loop sits up to 1 dB under the model. Its quantizer does not overload (the quantizer input peaks at about 0.57) and its error power is Delta^2/12 within 1%, so the cause of the difference has not been found. In the eight settling-length runs above the type II difference at OSR 256 reached -1.46 dB, so the 2 dB limit has about 0.5 dB of margin there.

### Second simulation with pydsm

pydsm, the Python port of Schreier's Delta-Sigma Toolbox, gives the single-bit SQNR a second, independent simulation. `polnyq loop specs/integrator.toml --against pydsm` runs its `simulateDSM` on the same half-scale sine, with the same records, window and settling samples, and prints its SQNR beside ours. The Toolbox takes the NTF as zeros, poles and a gain, and realises it with STF = 1. We hand it the exact roots of our sympy NTF, and refuse an NTF whose gain at z = infinity is not 1, because the Toolbox would drop that gain without a word. The NTFs themselves agree within 1e-9 relative at 64 frequencies from DC to fs/2 when pydsm's `evalTF` is compared with our factored sympy expression (tests/test_loop_toolbox.py).

At delta = 0 (`polnyq loop specs/integrator.toml --against pydsm`):

| loop | OSR | polnyq (dB) | pydsm, NTF form (dB) | difference (dB) |
|---|---|---|---|---|
| conventional | 32 | 55.17 | 55.09 | -0.08 |
| conventional | 64 | 70.08 | 70.19 | +0.11 |
| conventional | 128 | 84.96 | 85.13 | +0.18 |
| type II | 32 | 42.91 | 42.95 | +0.04 |
| type II | 64 | 58.21 | 58.22 | +0.02 |
| type II | 128 | 73.28 | 73.05 | -0.24 |

The check allows 0.5 dB. The bitstreams of the NTF form differ from ours from the first sample, because with STF = 1 the input reaches the quantizer directly, where ours passes two delays. So the command also hands `simulateDSM` the ABCD matrix of our own block diagram (`toolbox.abcd`), with the integrator and resonator states and the delayed quantizer output as states. That form gives our bitstream sample for sample over all 4198400 samples of both loops, and in the tests over 266240 samples of the conventional, Table I and built loops. For the fourth-order loop the two agree for 47412 samples only. While the bitstreams agree, the rounding difference of the two operation orders grows through the open integrator chain (1e-16 at sample 10, 1e-4 at sample 47000) until a decision flips.

`simulateDSM` has no path mismatch, so the delta columns of the tables above have no second simulation. They rest on our simulator alone, with the equation (3) check of the first state.

## States, scaling and full scale

States are reported in V differential (Vref = 1 V) as the peak and the 99.9th percentile of |x|, the worst over four sines from 1/64 of the band edge to the band edge at OSR 32 (`polnyq loop specs/integrator.toml`, fourth table, single bit, delta = 0):

| loop | input | state | peak (V) | 99.9% (V) |
|---|---|---|---|---|
| Table I (a1 = 2/5) | 0.5 Vref | x1 | 1.788 | 1.597 |
| Table I (a1 = 2/5) | 0.7 Vref | x1 | 1.878 | 1.624 |
| built (a1 = 1/5) | 0.5 Vref | x1 | 0.894 | 0.799 |
| built (a1 = 1/5) | 0.7 Vref | x1 | 0.939 | 0.812 |
| either | 0.5 Vref | x2 | 3.161 | 2.707 |
| either | 0.7 Vref | x2 | 4.063 | 3.321 |

The built loop gives the Table I loop's bitstream sample for sample, with and without delta, because the scale factor of 1/2 is a power of two and every product is then exact in floating point. At the declared full scale of 0.7 Vref the first state peaks at 0.939 V, within the 1.0 V limit but above the 0.88 V of the plan. At delta = ±0.1% the peak moves by less than 0.2 mV.

The resonator's state x2 reaches 4.06 V at full scale. This does not touch the first integrator, but the resonator of the next release must be scaled down. For a single-bit quantizer only the sign of x2 matters, so its scale is free.

The largest stable amplitude is found by bisection between half scale and Vref, with 10 halvings. An amplitude counts as stable while the SQNR at OSR 32 stays within 6 dB of the half-scale SQNR moved by 20 log10 of the amplitude ratio. The built loop gives 0.8638 of Vref, so the declared full scale of 0.7 has 1.8 dB of headroom. Beyond that the resonator state runs away. At 0.95 of Vref it peaked at 12 V and at Vref at about 200 V.

## Speed

`polnyq loop --bench` times 2^20 samples of the single-bit type II loop and an ensemble of 64 deltas (drawn with seed 3, sigma 0.1%) on the same input, after a warm-up run that compiles the kernels. On this machine, shared with other jobs, one run gave 12 to 40 Msamples/s and the ensemble 78 to 105 Msamples/s aggregate over several runs.

`polnyq loop --bench --against pydsm` sets our simulator beside `simulateDSM` on the same loop and input at delta = 0. The process pins itself to one core for the bench and gives the old affinity back afterwards. Each of five rounds runs polnyq, then `simulateDSM` on the NTF, then `simulateDSM` on the ABCD matrix, and the rates are the medians of the rounds. pydsm runs its default back end (scipy's BLAS); its cblas back end was not timed. Three runs of `polnyq loop --bench --against pydsm specs/integrator.toml` on an 8-core machine with nothing else running (load 0.6) gave:

| run | polnyq (Msamples/s) | pydsm, NTF form | pydsm, ABCD form | polnyq faster than the NTF form by |
|---|---|---|---|---|
| 1 | 42.44 | 1.94 | 1.84 | 21.8 |
| 2 | 49.87 | 2.84 | 2.74 | 17.6 |
| 3 | 50.41 | 2.81 | 2.70 | 17.9 |

So our simulator is about 18 times as fast on one core. The ABCD form gave the same bitstream in every round. No test asserts a time.

## Checks

`polnyq loop specs/integrator.toml` ends with a list of checks and exits with 1 when any fails. The tests recompute the same figures and apply the same limits.

| check | limit |
|---|---|
| conventional single-bit loss at OSR 128, delta 0.1% | at least 3 dB |
| conventional loss from OSR 64 to 128 to 256 | rises at each step |
| type II single-bit loss, OSR 16 to 256 | at most 0.5 dB |
| conventional 3-bit and 5-bit loss, the same two rules | as above |
| 5-bit SQNR against equations (2) plus (9) at OSR 32 and 256 | within 2 dB |
| first state's peak at the declared full scale | at most 1.0 V differential |
| declared full scale | under the largest stable amplitude |
| SQNR of pydsm's `simulateDSM` against ours at delta 0, OSR 32 to 128 (with `--against pydsm`) | within 0.5 dB |

The type II multibit losses up to OSR 2048 are printed but not checked. The 5-bit loop loses 0.63 dB at OSR 1024, where the linear model expects 0.08 dB from folding, and over the eight settling-length runs the largest loss of that sweep moved between 0.05 and 1.23 dB. The test that holds it to 0.5 dB is kept and marked as an expected failure.
