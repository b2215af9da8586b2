# CICRO error and noise model

## 1 Model

The model in `model/cicro_model.py` predicts the buffer's output noise spectrum, its output
error before and after trim over mismatch, and its phase margin into any RC load. It takes every
parameter from block simulations at the corner being judged, and it is compared with the whole
buffer on transistors in the same run.

The OTA, together with its bias, power-down switches and supply monitor, is a two-port in
inverse-hybrid (g) parameters, as in "Load-independent characterization of trade-off fronts for
operational amplifiers", Section III.A. Its input port is INN, with INP held at the reference
through the 1 kOhm source as in the buffer, and a second forward term carries the gain from the
reference. The gain into a load ZL is Av = g21 / (1 + g22 / ZL) (equation 4 of that section).
The feedback network is a passive two-port in impedance parameters between TOP and MID. It is the
divider together with the output trim at code 0 (trim pins on VSS), as in the buffer, so the
ladder's 108 kOhm and its wiring capacitance are part of the ratio, the tap impedance and the tap
noise.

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

The trim's law L(s) is the open tap ratio of the divider with the trim at signed code s, from -64
to +63. The model bench takes it from its own nominal block run, and the mismatch draws take its
mean over the block samples. A draw i with ratio r_i at code 0 has the ratio
r_i(s) = r_i + L(s) - L(0) at code s, which keeps the law's steps and moves it by the draw's own
deviation. Its output Vout_i(s) follows from the equation above with r_i(s) in place of the
ratio, and its error after trim is Vout_i(s*) - 1 V at the code s* that brings the output nearest
1.000 V. The search covers all 128 codes and takes the first of two equal codes in signed order,
as the trim bench does. The errors before and after trim come from the same draws.

The law leaves out the ladder's load on the output. The ladder's current from the output changes
with the code, and the buffer's closed-loop output resistance (11 Ohm at tt, from the two-ports)
turns that change into an output shift. A DC sweep of `trim_law.sp` at tt with the current of
the TOP source printed gave 102.2 uA at code 0 and 105.1 uA at codes -1 and +1, divider
included, which is a shift of about -0.03 mV. At codes other than 0 the trim bench's output
therefore sits 0.03 to 0.05 mV below the model's, as section 3 shows.

## 2 Block runs

The runner `model/run_model.py` writes four decks from `model/decks/` into the run folder and
runs each in ngspice. It refuses a missing, empty, garbled or non-finite result, an ngspice
error in the log, a reference current below 1 uA, and a trim law that does not hold 128 codes
from CODE 0 to 127 with ratios between 0 and 1, with a message and a non-zero exit. The decks
are listed in the table below.

| Deck | Circuit | Analyses |
|---|---|---|
| `blocks.sp` | OTA with bias, switches and monitor, the buffer's load (divider and trim at code 0) with the tap open, INN from a servo through 1 GOhm and held by 1 F | `.op`, three AC drives (INN, REF, output current), `.noise` referred to REF |
| `blocks.sp` | divider and trim at code 0, tap open and both ends held | ratio, `.noise` at the open tap, admittance matrix |
| `trim_law.sp` | divider and trim, tap open, TOP at 1.000 V, trim pins driven through 1 kOhm from the code as in the trim bench | DC sweep of CODE from 0 to 127 (codes -64 to +63), tap ratio at each code |
| `buffer_noise.sp` | `cicro_core` with the 1 kOhm source, 10 pF and 50 kOhm, trim at code 0 | `.noise` from 10 Hz to 1 MHz |
| `buffer_loop.sp` | the loop gain bench's circuit at 2 pF and 50 kOhm, trim at code 0 | Middlebrook's voltage and current injections |

The trim ladder on the OTA's output in `blocks.sp` draws its own current, so it moves the
offset that the servo finds (0.021 mV without it and 0.033 mV with it at tt). With the ladder
in neither place, the model's error at the nominal point missed the buffer's by 0.044 mV at tt.

The servo is bench equipment in the block deck and no part of the macro. It is a behavioural
source that drives INN to 0.5 V + 0.2 V tanh(500 (V(OUT) - 1 V)), a gain of 100 that holds
the output within a few tens of microvolts of 1.000 V, and the runner corrects the remainder
through A0. Its swing is bounded because a linear servo of gain 1000 let 10 of 60 mismatch
samples at tt settle with the output near 0 V and INN near -950 V. The runner refuses a run in
which the output is more than 0.1 mV from 1.000 V.

The three AC drives give v(OUT) in terms of v(INN), v(REF) and the current into the OTA's
output, so g21, the gain from REF and g22 follow exactly from a 3 by 3 solve at each frequency,
with the buffer's own load in place. Every run saves the fitted noise parameters and the
two-ports in `model_blocks.npz`, and the offset, ratio, gain and trim law in `model_blocks.json`,
in its folder. The `model_blocks` bench runs `blocks.sp` and `trim_law.sp` alone, for mismatch
samples.

## 3 Results

The two rows of the specification on the model were met at every corner in `signoff sim
signoff/cicro.toml model --corner CORNER -j 1`, run by `make model-sweeps` on revision ea43dd9
(extracted OTA, every other block on schematic transistors). Every figure of this section comes
from that run. Its trim had leg PMOS of 8 um, which revision 515c632 widened to 40 um, and the
sweeps were not run again after that change. Its summary and plots were made again over the same runs by `model/sweeps.py` of
revision e7edf44, which gave the same plots and averages the seed-by-seed difference after trim
over the seeds with the same code other than 0. The figures of the model rows are given in the
table below.

| Corner | Noise at 100 kHz, model | Noise at 100 kHz, ngspice | Difference | Phase margin, model | Phase margin, ngspice | Difference |
|---|---|---|---|---|---|---|
| tt | 30.04 nV/rtHz | 30.01 nV/rtHz | 0.13 % | 82.072 deg | 82.074 deg | 0.0018 deg |
| ss_cold | 29.12 nV/rtHz | 29.04 nV/rtHz | 0.28 % | 82.891 deg | 82.896 deg | 0.0048 deg |
| ss_hot | 36.92 nV/rtHz | 36.84 nV/rtHz | 0.21 % | 82.523 deg | 82.525 deg | 0.0016 deg |
| ff_hot | 31.67 nV/rtHz | 31.66 nV/rtHz | 0.046 % | 79.451 deg | 79.451 deg | 0.0005 deg |

On revision 04f5bd9, where the buffer had the trim and the model's divider did not, the same
bench at tt gave 0.34 % and 0.32 deg (82.40 deg from the model against 82.07 deg).

Without mismatch, the same runs put the model's output error (`vout_err_model_mv`) against the
buffer's operating point (`vout_err_ngspice_mv`) as given in the table below. Both rest on the
OTA's systematic offset alone, and they agree within 1 uV.

| Corner | OTA offset | Output error, model | Output error, buffer |
|---|---|---|---|
| tt | 0.033 mV | -0.0862 mV | -0.0856 mV |
| ss_cold | 0.274 mV | -0.5036 mV | -0.5035 mV |
| ss_hot | -0.094 mV | 0.1423 mV | 0.1428 mV |
| ff_hot | -0.337 mV | 0.6357 mV | 0.6353 mV |

The model bench also prints the trim's steps and range at the nominal point, from the law and
the nominal offset. They are compared with the nominal run of the trim bench in the table below.

| Corner | Largest step, model | Largest step, bench | Least step, model | Least step, bench | Range, model | Range, bench |
|---|---|---|---|---|---|---|
| tt | 0.362 mV | 0.381 mV | 0.255 mV | 0.288 mV | -21.45 to +22.15 mV | -21.44 to +22.11 mV |
| ss_cold | 0.373 mV | 0.385 mV | 0.129 mV | 0.169 mV | -21.57 to +22.40 mV | -21.46 to +22.35 mV |
| ss_hot | 0.367 mV | 0.387 mV | 0.269 mV | 0.301 mV | -21.69 to +22.40 mV | -21.69 to +22.36 mV |
| ff_hot | 0.357 mV | 0.383 mV | 0.269 mV | 0.290 mV | -21.16 to +21.82 mV | -21.16 to +21.78 mV |

The model's least step is the one from code -1 to code 0, where the sign bit changes, at every
corner. So is the bench's, except at ff_hot, where its least step is from -64 to -63 and the step
into code 0 is 0.310 mV. The bench's step from -1 to 0 is 0.03 to 0.04 mV larger than the
model's, and its step from 0 to +1 is smaller by as much, because the ladder's load on the output
(section 1) lifts the bench's output at code 0 against its neighbours. The bench's largest steps
are 0.01 to 0.03 mV above the model's.

The output error before trim was taken from 100 mismatch samples of the blocks at each corner
and 2000 draws of the model, and compared with 30 seeds of the `error` bench. The figures are
given in the table below.

| Corner | OTA offset sigma | Ratio sigma | A0 | Model mean | Model sigma | Error bench mean | Error bench sigma |
|---|---|---|---|---|---|---|---|
| tt | 0.77 mV | 0.081 % | 62.0 dB | -0.12 mV | 1.72 mV | -0.16 mV | 1.30 mV |
| ss_cold | 0.82 mV | 0.081 % | 60.0 dB | -0.55 mV | 1.82 mV | -0.58 mV | 1.40 mV |
| ss_hot | 0.76 mV | 0.079 % | 61.3 dB | 0.11 mV | 1.69 mV | 0.08 mV | 1.28 mV |
| ff_hot | 0.72 mV | 0.080 % | 59.7 dB | 0.61 mV | 1.64 mV | 0.58 mV | 1.24 mV |

The means agree within 0.04 mV, but the model's sigma is 30 to 32 % above the error bench's at
every corner, more than the 13 % to which the sigma of 30 seeds is known. On those 30 seeds at tt
the tap voltage and the output of the error bench give an offset sigma of 0.63 mV and a ratio
sigma of 0.064 %. Of the 100 block samples, the first, second and third 30 give 0.88, 0.71 and
0.69 mV and 0.087, 0.073 and 0.077 %. The error bench draws the same 30 seeds at every corner,
so its four sigmas are one draw, and this run does not tell a low draw from a model that is too
wide. The trim bench draws the same seeds for the same devices, and its errors before trim agree
with the error bench's within 3 uV.

The output error after trim came from the same draws and was compared with `trimmed_err_mv` of
30 seeds of the `trim` bench. `model/sweeps.py` also feeds the model's search with each trim
seed's own error before trim, at the law's ratio at code 0, and counts the seeds on which it finds
the bench's code. The figures are given in the table below, where the difference is the bench's
error after trim minus the model's, averaged over the seeds with the same code other than 0.

| Corner | Model mean | Model sigma | Trim bench mean | Trim bench sigma | Same code | Difference |
|---|---|---|---|---|---|---|
| tt | -0.001 mV | 0.100 mV | -0.008 mV | 0.081 mV | 29 of 30 | -0.039 mV |
| ss_cold | -0.001 mV | 0.101 mV | 0.011 mV | 0.111 mV | 23 of 30 | -0.047 mV |
| ss_hot | 0.001 mV | 0.097 mV | -0.001 mV | 0.106 mV | 23 of 30 | -0.033 mV |
| ff_hot | 0.001 mV | 0.098 mV | 0.016 mV | 0.102 mV | 26 of 30 | -0.051 mV |

An error after trim that is spread evenly over one step of 0.345 mV has a sigma of 0.100 mV,
which the model gives. The sigma of 30 such seeds is known to about 8 %, and the trim bench's
sigmas lie 19 % below to 10 % above the model's. The difference is the ladder's load of
section 1. It moves the bench's output at every code other than 0 by the same amount, so it
barely changes the distribution, but on the seeds where two codes are almost equally near
1.000 V it makes the bench and the model pick neighbouring codes.

The plots in `doc/plots/` were made by the same run: `model_noise_spectrum.png` (model against
the buffer's `.noise`), `model_output_error.png` (model draws against the error bench),
`model_trimmed_error.png` (model draws against the trim bench, after trim) and
`model_pm_load.png` (the model's phase margin from 0.5 to 50 pF with 5 kOhm to an open load).
Every figure in them comes from the model on extracted-OTA block runs, except the `.noise` dots
and the benches' histograms, which are the buffer on transistors. The least margin of that sweep
is 57.3 deg at ff_hot into 50 pF with no resistive load, outside the loads of the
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
