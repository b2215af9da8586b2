# OTA input noise at ss_hot above the sizing budget

## 1 Failure

The OTA's own row, input-referred noise at 100 kHz of at most 18 nV/rtHz (the thermal and
flicker total that the sizing budget expects), is missed at ss_hot. `signoff sim
signoff/cicro_ota.toml ota_noise --corner tt,ss_cold,ss_hot,ff_hot -j 1` on the extracted OTA
gave the figures below.

| Corner | Input noise (nV/rtHz) | Gain at 100 kHz (dB) |
|---|---|---|
| tt | 15.37 | 35.0 |
| ss_cold | 14.99 | 32.0 |
| ss_hot | 18.97 | 32.9 |
| ff_hot | 16.36 | 37.7 |

The same bench on the schematic OTA (`--schematic`, ss_hot) gave 18.94 nV/rtHz, so the layout
adds only 0.03 nV/rtHz. The source resistor and the DC path of the bench are noiseless
(`noisy=0`). With the source resistor left noisy the figure rose to 19.54 nV/rtHz, the 4.7
nV/rtHz of 1 kOhm at 125 C, which shows that `noisy=0` takes effect. The figure still holds
the noise that PBIAS and the power-down switches bring to the OTA's nodes.

## 2 Fix

None in the layout. The buffer's output noise row holds with 42.2 nV/rtHz at ss_hot against
45 nV/rtHz. The OTA's sizing must take the 18 nV/rtHz line at 125 C and the high resistor
corner, and the row stays in `signoff/pending` until it does.
