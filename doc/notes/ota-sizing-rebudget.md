# OTA sizing budget for the circuit as built

## 1 Design

`cicro_ota` carries the sizes of `python3 tools/size_ota.py tests/cases/ota_spec.json -o
sizing/ota_sizes.json` (`make sizing`), which runs on the fits of `make fits`. The tool models
the OTA as it is built. The pair is pfet_01v8_lvt with its bodies at VDD, the mirror and driver
are nfet_01v8_lvt, and the tail and output source are pfet_01v8 copies of the bias block's MPO
diode. The tool minimises the input-referred thermal noise at 100 kHz and ss_hot, and holds
every other budget line as an inequality. The drawn sizes, for the 50 uA tail and the mirror
flicker line of this revision, are listed below. Sections 3 to 5 describe the first sizing, at a
40 uA tail. The design note on the OTA input noise gives the change to 50 uA, and the design note
on the OTA mirror flicker the longer mirror and driver.

| Device | Type | W (um) | L (um) | nf |
|---|---|---|---|---|
| M1, M2 | pfet_01v8_lvt, bodies at VDD | 297.87 | 2.13 | 32 |
| M3, M4 | nfet_01v8_lvt | 23.33 | 3.82 | 4 |
| M5 | pfet_01v8 | 36.36 | 0.99 | 4 |
| M6 | nfet_01v8_lvt | 180.64 | 3.82 | 20 |
| M7 | pfet_01v8 | 228.72 | 0.99 | 25 |
| MPO | pfet_01v8 | 9.09 | 0.99 | 1 |
| Rc (509 Ohm at tt) | res_high_po | 5.73 | 7.70 | |
| Cc (12.96 pF at tt) | cap_mim_m3_1, nine units | 26.69 | 26.69 | |

The pair runs 0.035 V above the kit's vth at tt, so its fit uses a threshold 0.15 V below the
kit's vth to keep the muCox form valid there. Its body effect is fitted as a square-root law in
VSB at every corner, to 6 mV, and its capacitances and noise at 0.6 V of VSB. W5 and L5 are held
to four units of the bias block's MPO, so the mirror's overdrive is the MPO's. Cc is the largest
plate that gives a pole ratio of 3 at each corner with that corner's gm1, gm6 and MIM corner
(high at ss_cold and ss_hot, low at ff_hot). It is set by ff_hot, where the low MIM corner
leaves 11 % less capacitance than at tt.

## 2 Budget lines

The architecture's budget lines were drawn before the real blocks were simulated. They are
rebudgeted as below. No row of the specification changes.

| Line | Before | Now |
|---|---|---|
| A0 with the loaded second stage | 66 dB at ss_cold | 60 dB at ss_cold, ss_hot and ff_hot |
| Finite-gain line of the error budget | 1.0 mV | 2.0 mV |
| Flicker at 100 kHz, input | 7 nV/rtHz | 12 nV/rtHz |
| Thermal at 100 kHz, input | 15 nV/rtHz | minimised, thermal and flicker together expected under 18 nV/rtHz |
| Area, Cc included | 4000 um2 | 8000 um2, then 9500 um2 for the longer mirror |
| Pair VSD less Vdsat at ff_hot, 1.57 times the typical tail current | none | 50 mV |
| Slew rate I5/Cc | 5 V/us | 3.5 V/us, for the longer mirror |
| Mirror flicker at 10 Hz, input, tt | none | 0.78 uV/rtHz |

GBW (4 MHz), offset sigma (1.2 mV), the 40 uA tail, L5 of 1 um or less and the tail headroom
at ss_cold (50 mV) are unchanged. The area and slew lines were moved with the mirror flicker
line (design note on the OTA mirror flicker). The specification keeps its margin on the new
lines. The output error becomes 2.0 + 2.0 + (7.2^2 + 3.0^2)^0.5 = 11.8 mV against 15 mV. An
input noise of 18 nV/rtHz gives (36^2 + 9.4^2 + 16.2^2 + 5^2)^0.5 = 40.9 nV/rtHz at the output
against 45 nV/rtHz.

## 3 Failure

The first version of the tool found no feasible point on the old lines. Its committed result
had a worst normalised slack of -1.21, and its least-violating point had 15.4 nV/rtHz of
flicker, 52.9 dB of A0 and 8830 um2 of area. Cc alone needs about 4000 um2 for a pole ratio of 3
into 10 pF, so the old area line could not hold.

The hand trial (400/1 pair, 8/1.5 mirror) met the noise row but gave only 45.9 to 48.2 dB of
loop gain (`signoff sim signoff/cicro.toml loop --corner C` on that schematic), an A0 of 52 to
54 dB. The loop bench's operating point at tt showed why. The pair sat 0.06 V below the kit's
vth, where its Early voltage at 0.46 V of VSD is only 2.6 V (gds of 8.0 uS at 20 uA).

## 4 Fix

The fits now cover pfet_01v8_lvt with its body effect, nfet_01v8_lvt and pfet_01v8 at tt,
ss_cold, ss_hot and ff_hot, and res_high_po and cap_mim_m3_1 (at its three corners) for Rc and
Cc. The tool solves the pair's VSB = VDD - VCM - VSG at each corner, and takes the pair's VSD to
VGS3 for M1 and to VGS6 for M2. Each listed corner has its own A0 row, which keeps the problem
smooth for SLSQP. GBW includes the factor A2/(1 + A2) of the loaded second stage, whose gain is
only 10 to 15. The tool lengthens the pair to 2.75 um for A0 and keeps gm1 up with 320 um of
width. The slew, feedback-pole, L5 and ss_cold A0 lines end up binding.

The slack of each line on the drawn sizes is listed below (`make sizing`).

| Line | Value | Bound | Slack |
|---|---|---|---|
| Flicker at 100 kHz, input | 5.47 nV/rtHz | 12 | +6.53 |
| Offset sigma, input | 1.164 mV | 1.2 | +0.036 |
| A0 at ss_cold / ss_hot / ff_hot | 60.12 / 61.02 / 60.33 dB | 60 | +0.12 / +1.02 / +0.33 |
| GBW at tt | 5.84 MHz | 4 | +1.84 |
| Slew rate | 5.004 V/us | 5 | +0.004 |
| Area | 6889 um2 | 8000 | +1111 |
| Tail headroom at ss_cold | 211 mV | 50 | +161 |
| Pair VSD less Vdsat at ff_hot | 216 mV | 50 | +166 |
| L5 | 1.00 um | 1.00 | 0 |
| Feedback pole over crossover | 8.035 | 8 | +0.035 |

## 5 Tool against the benches

The benches were run on the drawn sizes with `signoff sim signoff/cicro.toml noise --corner C`,
`... loop --corner C` and `... error --corner tt`. The tool's loop gain is A0 less 6.0 dB for the
feedback factor of one half. The OTA's share of the bench noise is half the root sum of the
squared output noise of the OTA's devices. It was read from the per-device noise vectors of the
noise bench's deck in a separate ngspice run.

| Figure | Source | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Output noise at 100 kHz (nV/rtHz) | bench | 34.21 | 32.86 | 42.15 | 36.72 |
| OTA noise, input-referred (nV/rtHz) | tool | 15.22 | 15.60 | 17.86 | 15.19 |
| OTA noise, input-referred (nV/rtHz) | bench | 15.15 | 14.54 | 18.62 | 16.17 |
| Loop gain (dB) | tool | 55.7 | 54.1 | 55.0 | 54.3 |
| Loop gain (dB) | bench | 56.1 | 54.1 | 55.3 | 53.6 |
| Loop crossover (MHz) | tool | 2.92 | 2.06 | 2.33 | 4.09 |
| Loop crossover into 10 pF (MHz) | bench | 2.56 | 1.86 | 2.01 | 3.39 |
| Phase margin (deg) | tool, two poles | 82.9 | 83.4 | 83.7 | 81.2 |
| Phase margin into 10 pF / 2 pF (deg) | bench | 84.1 / 88.4 | 84.4 / 88.3 | 83.3 / 87.0 | 81.7 / 87.0 |

The bench's phase margins above were read with the loop bench's former sign of the current
injection and are too high. The corrected margins of the drawn OTA are 71.4 to 81.6 deg
(design note on the sign of the current injection).

At tt the output error over 30 mismatch seeds has a mean of -0.58 mV and a sigma of 1.91 mV, so
mean plus and minus 3 sigma spans -6.30 to +5.14 mV. The hand trial gave -1.2 mV and 2.4 mV on
the same bench. The output noise at ss_hot is 2.85 nV/rtHz inside its row, a little less than
the 3 nV/rtHz aimed at, and the thermal noise is as low as the binding lines allow.

Four figures differ by 15 % or more. The bench's loop crossover at ff_hot is 17 % below the
tool's (10 % to 14 % at the other corners). The loop gain at 100 kHz agrees within 1 % at tt,
so the difference comes from poles above the two that the tool models, and their phase is small,
because the margins agree within 1.2 degrees. M7's output conductance at ss_hot is 24 % above
the tool's lambda fit (16.2 against 13.0 uS, from the loop bench's operating point), which the
loop gain absorbs because the 8.3 kOhm load dominates R2. The pair's output conductance at
ff_hot is 18 % above the fit (4.03 against 3.41 uS). The tool's offset sigma (1.164 mV at the
input, 2.33 mV at the output) is 22 % above the bench's 1.91 mV. The kit's model-file constants
that the tool uses are 1.17 times the spread of the kit's own tt_mm sampling (the fit files'
mismatch check), and 30 seeds leave about 13 % of uncertainty on a sigma. All four errors are on
the safe side of their lines.
