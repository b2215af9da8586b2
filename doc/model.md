# CICRO error and noise model

## 1 Model

The model in `model/cicro_model.py` predicts the buffer's output noise spectrum, its output error
before trim over mismatch, and its phase margin into any RC load. It takes every parameter from
block simulations at the corner being judged, and it is compared with the whole buffer on
transistors in the same run.

The OTA, together with its bias, power-down switches and supply monitor, is a two-port in
inverse-hybrid (g) parameters, as in "Load-independent characterization of trade-off fronts for
operational amplifiers", Section III.A. Its input port is INN, with INP held at the reference
through the 1 kOhm source as in the buffer, and a second forward term carries the gain from the
reference. The gain into a load ZL is Av = g21 / (1 + g22 / ZL) (equation 4 of that section).
The divider is a passive two-port in impedance parameters between TOP and MID.

The loop is broken where the loop gain bench breaks it, between the tap MID and INN. The loop
gain is T = -Av(ZL) beta, where ZL is the external load in parallel with the divider, whose tap
carries INN's impedance, and beta = (z21 / z11) Zin / (Zin + Zth) is the tap ratio loaded by
INN's impedance Zin behind the tap's Thevenin impedance Zth. The pair's gate (about 2 pF at
2.4 MHz) on the tap's 2.5 kOhm puts a pole near 33 MHz in beta, worth about 4 deg at the
crossover.

The output noise density is the power sum of three terms: the OTA's input-referred noise and the
source's 4kTR, both through the closed-loop gain from the reference, and the divider's open tap
noise, through the tap's loading and the closed-loop gain from INN. The OTA's noise is fitted as
S(f) = Sw + Kf / f^a + Kh (f / 1 MHz)^2. The first two terms are the first stage's thermal and
flicker noise ("A Computationally Efficient Technique for the Optimization of Two Stage CMOS
Operational Amplifiers", Section 2, equations 16 and 17), and the last is the output stage's
noise referred back through the first stage's falling gain.

The output error follows from the OTA's input offset Vos at 1.000 V of output, the divider's
ratio and the OTA's loaded DC gain A0: Vout = (1 + A0 (0.5 - Vos)) / (1 + A0 ratio). The offset
reaches the output times the noise gain of two, a ratio error moves the output by 0.5 V over the
ratio, and A0 ratio is the loop gain that the two see. The offset is taken from the OTA alone,
with the buffer's load on its output and INN set by a servo, so the buffer's own feedback plays
no part in it and the model's output error is a prediction from the blocks. The two blocks
mismatch independently, so the model draws the offset and the ratio from normal distributions
with the mean and sigma of their own mismatch runs.

## 2 Block runs

The runner `model/run_model.py` writes three decks from `model/decks/` into the run folder and
runs each in ngspice. It refuses a missing, empty, garbled or non-finite result, an ngspice
error in the log, and a reference current below 1 uA, with a message and a non-zero exit. The
decks are listed in the table below.

| Deck | Circuit | Analyses |
|---|---|---|
| `blocks.sp` | OTA with bias, switches and monitor, the buffer's load with the divider's tap open, INN from a servo through 1 GOhm and held by 1 F | `.op`, three AC drives (INN, REF, output current), `.noise` referred to REF |
| `blocks.sp` | divider alone, tap open and both ends held | ratio, `.noise` at the open tap, admittance matrix |
| `buffer_noise.sp` | `cicro_core` with the 1 kOhm source, 10 pF and 50 kOhm | `.noise` from 10 Hz to 1 MHz |
| `buffer_loop.sp` | the loop gain bench's circuit at 2 pF and 50 kOhm | Middlebrook's voltage and current injections |

The servo is bench equipment in the block deck and no part of the macro. It is a behavioural
source that drives INN to 0.5 V + 0.2 V tanh(500 (V(OUT) - 1 V)), a gain of 100 that holds
the output within a few tens of microvolts of 1.000 V, and the runner corrects the remainder
through A0. Its swing is bounded because a linear servo of gain 1000 let 10 of 60 mismatch
samples at tt settle with the output near 0 V and INN near -950 V. The runner refuses a run in
which the output is more than 0.1 mV from 1.000 V.

The three AC drives give v(OUT) in terms of v(INN), v(REF) and the current into the OTA's
output, so g21, the gain from REF and g22 follow exactly from a 3 by 3 solve at each frequency,
with the buffer's own load in place. Every run saves the fitted noise parameters and the
two-ports in `model_blocks.npz` and `model_blocks.json` in its folder. The `model_blocks` bench
runs `blocks.sp` alone, for mismatch samples.

## 3 Results

The two rows of the specification on the model were met at every corner in `signoff sim
signoff/cicro.toml model --corner CORNER -j 1`, run by `make model-sweeps` on revision db2fffd,
which took the offset from the servo (extracted OTA of revision de48200, every other block on
schematic transistors). The figures of this section come from that run. After the mirror was
lengthened and the supply paths were filtered, the signoff run of revision b23a2b2 gave a noise
difference of 0.046 to 0.28 % and a phase-margin difference of 0.0047 deg at the most, and the
sweeps were not run again. The figures of db2fffd are given in the table below.

| Corner | Noise at 100 kHz, model | Noise at 100 kHz, ngspice | Difference | Phase margin, model | Phase margin, ngspice | Difference |
|---|---|---|---|---|---|---|
| tt | 31.82 nV/rtHz | 31.68 nV/rtHz | 0.44 % | 80.030 deg | 80.031 deg | 0.0011 deg |
| ss_cold | 30.68 nV/rtHz | 30.51 nV/rtHz | 0.54 % | 81.574 deg | 81.578 deg | 0.0042 deg |
| ss_hot | 39.35 nV/rtHz | 39.17 nV/rtHz | 0.46 % | 80.298 deg | 80.299 deg | 0.0008 deg |
| ff_hot | 34.38 nV/rtHz | 34.26 nV/rtHz | 0.36 % | 76.344 deg | 76.344 deg | 0.0004 deg |

At 10 pF and 50 kOhm the model gave 75.96, 77.85, 76.64 and 71.40 deg at tt, ss_cold, ss_hot
and ff_hot, against 75.96, 77.86, 76.64 and 71.41 deg from the loop gain bench. The phase
margins above are those of the corrected loop gain bench (design note on the sign of the
current injection).

Without mismatch, the same runs put the model's output error (`vout_err_model_mv`) against the
buffer's operating point (`vout_err_ngspice_mv`) as given in the table below. Both rest on the
OTA's systematic offset alone, which the model takes from the servo run and the buffer shows
through its feedback, and they agree within 1 uV.

| Corner | OTA offset | Output error, model | Output error, buffer |
|---|---|---|---|
| tt | 0.004 mV | -0.0083 mV | -0.0083 mV |
| ss_cold | 0.236 mV | -0.470 mV | -0.470 mV |
| ss_hot | -0.142 mV | 0.283 mV | 0.283 mV |
| ff_hot | -0.399 mV | 0.796 mV | 0.796 mV |

The output error over mismatch was taken from 100 mismatch samples of the blocks at each corner
and 2000 draws of the model, and compared with 30 seeds of the `error` bench, in the same run of
`make model-sweeps`. The figures are given in the table below.

| Corner | OTA offset sigma | Ratio sigma | A0 | Model mean | Model sigma | Error bench mean | Error bench sigma |
|---|---|---|---|---|---|---|---|
| tt | 1.00 mV | 0.074 % | 62.1 dB | 0.11 mV | 2.13 mV | 0.05 mV | 1.92 mV |
| ss_cold | 1.10 mV | 0.074 % | 60.2 dB | -0.36 mV | 2.31 mV | -0.41 mV | 2.07 mV |
| ss_hot | 0.97 mV | 0.073 % | 61.0 dB | 0.40 mV | 2.06 mV | 0.34 mV | 1.88 mV |
| ff_hot | 0.90 mV | 0.073 % | 59.0 dB | 0.92 mV | 1.93 mV | 0.86 mV | 1.79 mV |

At tt the model predicts -6.27 to 6.49 mV as mean minus and plus 3 sigma, and the error bench
gives -5.70 to 5.80 mV. Of the model's sigma, 2.00 mV comes from the offset and 0.74 mV from
the ratio. The sigma of 30 seeds is known to about 13 %, so the model agrees with the error
bench within that. The error bench draws the same 30 seeds at every corner, so its four sigmas
are not independent, and their common shortfall of about 10 % against the model is one draw.

The plots in `doc/plots/` were made by the same run: `model_noise_spectrum.png` (model against
the buffer's `.noise`), `model_output_error.png` (model draws against the error bench) and
`model_pm_load.png` (the model's phase margin from 0.5 to 50 pF with 5 kOhm to an open load).
Every figure in them comes from the model on extracted-OTA block runs, except the `.noise` dots
and the error bench's histograms, which are the buffer on transistors. The least margin of that
sweep is 52.7 deg at ff_hot into 50 pF with no resistive load, outside the loads of the
specification.

## 4 Planted fault

`tests/faults/divider_pins_swapped.patch` swaps the divider's first two pins in `cicro_core`, so
the buffer becomes a follower at 0.5 V while the model's blocks stay as drawn. At tt the
`model_noise` figure rose from 0.44 % to 86.2 % (31.82 nV/rtHz from the model against 17.08
nV/rtHz from the buffer), and at ss_cold from 0.53 % to 87.8 %, in `signoff sim
signoff/cicro.toml model` on a patched copy. The same run at tt with the servo in the block deck
gave 86.2 % again, and the model's output error stayed at -0.008 mV while the buffer's fell to
-499.9 mV. The `model_load` figure does not move, because the model's loop reference wires the
blocks leaf by leaf as the loop gain bench does.
