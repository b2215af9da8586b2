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

## 2 Cause

At ss_hot the NMOS mirror M3 and M4 gave half of the output noise power at 100 kHz and the pair
a quarter, from the per-device noise vectors of the `noise` bench's deck at ss_hot. Both terms
fall as the square root of the tail current, because the pair runs near weak inversion and the
mirror's overdrive is tied to M5's. The 40 uA tail left no room for either.

## 3 Fix

The tail was raised to 50 uA in the sizing case (tests/cases/ota_spec.json) and the OTA was
sized again by `make sizing`. The PBIAS branch of the reference (MNO) now carries 12.5 uA, the
unit of M5 (four units) and M7 (25 units), so the output stage keeps its 312 uA. Cc grew to
9.97 pF (nine 23.38 um MIM units) to keep the pole ratio of 3, and the area line of the sizing
(8000 um2) now binds. The layout was redrawn from its size table.

The same bench after the change (`signoff run signoff/cicro_ota.toml`, extracted OTA) gave the
figures below.

| Corner | Input noise before (nV/rtHz) | Input noise now (nV/rtHz) |
|---|---|---|
| tt | 15.37 | 13.93 |
| ss_cold | 14.99 | 13.63 |
| ss_hot | 18.97 | 17.27 |
| ff_hot | 16.36 | 14.97 |

The buffer's output noise at 100 kHz fell from 42.2 to 39.2 nV/rtHz at ss_hot (`signoff sim
signoff/cicro.toml noise`, extracted OTA), a margin of 13 % to the specification's 45 nV/rtHz.
The supply current rises by about 12.5 uA.
