# OTA mirror flicker at low frequency

## 1 Design

The OTA's NMOS mirror (M3, M4) makes nearly all of the buffer's output noise at 10 Hz, because
nfet_01v8_lvt has a far larger flicker constant than the lvt pair and its flicker falls as
1/f^1.2 rather than 1/f. The sizing tool now holds the mirror's input-referred flicker at 10 Hz
under a bound of its own, next to the thermal objective and the flicker line at 100 kHz. The
term is carried down from the Nf fitted at 100 kHz by the fitted exponent:

    S = 2 Nf(Vov3, L3) / (W3 L3 f0) (f0 / f)^1.2 (gm3 / gm1)^2,  f0 = 100 kHz, f = 10 Hz

At a fixed overdrive and current W3 grows with L3 and gm3 stays, so the term falls as
Nf(L3) / L3^2, about L3^-1.7 with the fitted Nf. L6 equals L3 and M6 keeps M3's current density,
so M6 lengthens with the mirror and its gate adds to N1, and the closed-form Cc grows with it.

## 2 Failure

The integrated output noise from 10 Hz to 100 kHz missed the 18 uVrms stretch row at tt,
ss_hot and ff_hot. The `noise` bench of revision de48200 on the extracted OTA (`signoff sim
signoff/cicro.toml noise --corner C`, run again on this branch with the bench's new device
shares before the OTA was changed) gave the figures below.

| Corner | Integrated (uVrms) | At 10 Hz (uV/rtHz) | Mirror at 10 Hz (uV/rtHz) | Pair at 10 Hz (uV/rtHz) | At 100 kHz (nV/rtHz) |
|---|---|---|---|---|---|
| tt | 18.61 | 2.44 | 2.43 | 0.229 | 31.68 |
| ss_cold | 16.07 | 2.00 | 1.99 | 0.220 | 30.51 |
| ss_hot | 21.34 | 2.71 | 2.70 | 0.245 | 39.17 |
| ff_hot | 21.98 | 2.99 | 2.97 | 0.235 | 34.26 |

The open-items list had put the miss on the input pair. The pair makes less than 1 % of the
noise power at 10 Hz.

## 3 Cause

The mirror was 13.86/2.42 um, 34 um2 a device beside a pair of 905 um2 a device. The tool's only
flicker line was taken at 100 kHz, where the mirror's share looks small, and carried to low
frequency as 1/f it underestimates the NMOS flicker at 10 Hz by (10^4)^0.2, a factor of 6.3 in
power. The tool's term of section 1, with the exponent, gives 2.41 uV/rtHz at the output at tt
for the old sizes, against 2.43 from the bench. The hot corners run higher than the tool's
typical Nf (1.21 times its figure at ss_hot and 1.47 times at ff_hot), and ss_cold lower.

## 4 Fix

The bound is 0.78 uV/rtHz at the input at 10 Hz and tt, taken from the integrated row with
margin at ss_hot, where the thermal floor is highest. At the bias block's MPO overdrive the
mirror reaches it only near L3 = 3.8 um. The tail, M7 and the mirror keep that overdrive,
because M5 and M7 are copies of the MPO diode, which belongs to the bias block. W5 and L5 are
therefore held to four MPO units in the sizing case. A lower overdrive would reach the bound
with a shorter mirror (the tool found L3 = 2.6 um at 0.11 V), but it needs an MPO of 17.39/1.00 um.

The longer M6 raises N1's capacitance from 1.56 to 3.88 pF in the tool, and Cc from 9.97 to
12.96 pF for the pole ratio of 3. Two budget lines of the sizing case were moved, and no row of
the specification.

| Line | Before | Now | Reason |
|---|---|---|---|
| Mirror flicker at 10 Hz, input, tt | none | 0.78 uV/rtHz | integrated noise at ss_hot |
| Slew rate I5/Cc | 5 V/us | 3.5 V/us | the wake-up starts from the M6 diode hold, 0.24 to 0.33 V below the final output, and the wake row is measured |
| Area, devices, diffusions and Cc | 8000 um2 | 9500 um2 | the longer mirror and M6 and the larger Cc |

The regular nfet_01v8 was weighed for the mirror. In a scratch run at tt (13.86/2.42 um at
25 uA, 0.6 V of drain), its gate-referred flicker at 10 Hz was 1.62 uV/rtHz against 1.83 for
nfet_01v8_lvt, 23 % less power, but its VGS was 0.730 V against 0.620 V. The 110 mV would come
off the pair's VSD at ff_hot, where the input pair was once in triode (design note on the pair
in triode at ff_hot), so the mirror stays lvt.

The drawn sizes (`make sizing`) are listed below.

| Device | Before (W/L um, nf) | Now (W/L um, nf) |
|---|---|---|
| M1, M2 | 340.26/2.66, 36 | 297.87/2.13, 32 |
| M3, M4 | 13.86/2.42, 2 | 23.33/3.82, 4 |
| M5 | 36.36/0.99, 4 | 36.36/0.99, 4 |
| M6 | 106.66/2.42, 12 | 180.64/3.82, 20 |
| M7 | 227.34/0.99, 25 | 228.72/0.99, 25 |
| Rc | 5.73/7.77 (513 Ohm) | 5.73/7.70 (509 Ohm) |
| Cc | nine 23.38 um units, 9.97 pF | nine 26.69 um units, 12.96 pF |

The tool's slacks on the drawn sizes are: mirror flicker 0.778 against 0.78 uV/rtHz, A0
60.13 / 60.96 / 60.34 dB at ss_cold / ss_hot / ff_hot against 60, slew 3.83 against 3.5 V/us,
area 9488 against 9500 um2, offset sigma 0.811 against 1.2 mV, GBW 4.46 against 4 MHz, tail
headroom at ss_cold 207 against 50 mV, pair saturation at ff_hot 230 against 50 mV, and the
feedback pole 14.5 times the crossover against 8. The pair uses its fingers in a multiple of
four, the units of its common centroid.

## 5 Results

The OTA was redrawn (design note on the OTA layout) and every figure below is from the
extracted OTA with the other blocks on their schematics, on this branch. Noise and loop come
from `signoff sim signoff/cicro.toml noise` and `loop` at each corner, wake from `wake` with the
routed sequencer on transistors, and the OTA's own row from `signoff run
signoff/cicro_ota.toml`.

| Corner | Integrated (uVrms) | At 100 kHz (nV/rtHz) | Mirror / pair at 10 Hz (uV/rtHz) | Phase margin 2 / 10 pF (deg) | Wake (us) | OTA input noise (nV/rtHz) |
|---|---|---|---|---|---|---|
| tt | 13.96 | 30.79 | 1.504 / 0.278 | 82.0 / 78.4 | 0.943 | 13.43 |
| ss_cold | 12.78 | 30.59 | 1.257 / 0.269 | 82.9 / 79.7 | 1.103 | 13.68 |
| ss_hot | 16.20 | 38.01 | 1.650 / 0.296 | 82.5 / 79.3 | 1.009 | 16.61 |
| ff_hot | 15.65 | 32.25 | 1.797 / 0.286 | 79.2 / 74.8 | 0.802 | 13.79 |

The output error over 30 mismatch seeds (`error --samples 30`) spans -4.81 to +4.46 mV as mean
and 3 sigma at tt and -5.73 to +4.40 mV at ss_cold, against the specification's 15 mV. The
tail's VSD less Vdsat at ss_cold is 202 mV and the pair's at ff_hot 223 mV on the nearer half
(M2), from `loop_devices` on the schematic OTA, whose device names the extraction does not
keep.

The integrated stretch row is met at every corner, with 10 % margin at ss_hot. The mirror
still makes 95 to 97 % of the noise power at 10 Hz, and the pair 2.5 to 4.4 %. The wake-up
overshoot is 0.0015 mV at the most (ff_hot) and READY rises with the output within 2.1e-6 mV of
final. The supply current at tt is 421.2 uA (`supply`) and the model's noise agrees with the
transistors within 0.57 % at tt (`model`). The power-down current at ff_hot is 0.194 uA
(`powerdown`, clock running).
