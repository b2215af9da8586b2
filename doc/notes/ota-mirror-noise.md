# OTA mirror noise left out of the thermal budget

## 1 Failure

The thermal line of the noise budget counts only the input pair (gm1 of 200 uS or more). A
first cut with a 120/2 pair and an 8/1.5 nfet_01v8_lvt mirror gave 52.2 nV/rtHz at ss, 1.62 V,
125 C (`signoff sim signoff/cicro.toml noise --corner ss_hot`). The per-device breakdown of the
same run gave 28.9 and 28.1 nV/rtHz from M4 and M3 against 19.1 from each pair device, because
the mirror ran at about the pair's transconductance.

## 2 Fix

The mirror's current noise reaches the input through gm3/gm1, and the headroom at ff_hot limits
the mirror's overdrive, so the pair's transconductance was raised instead: a 400/1 pair in weak
inversion lowered the same run to 39.9 nV/rtHz once its bodies had moved to VDD. The sizing
tool's objective includes M3 and M4.

This note is about the thermal noise at 100 kHz. The mirror's flicker at low frequency, which
makes nearly all of the output noise at 10 Hz, is in the design note on the OTA mirror flicker.
