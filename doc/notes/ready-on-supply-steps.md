# READY on supply steps within the range

## 1 Design

READY is high while the sequencer's READY state holds and GOOD from `cicro_uvlo` is high. GOOD
compares levels (a tap of VDD with VREF, and VREF with 0.18 VDD), so it does not change while
the supply moves within 1.62 to 1.98 V.

## 2 Failure

The `supply_step` bench, the `wake` bench with supply steps after READY, was run at tt
(`signoff sim signoff/cicro.toml supply_step`, revision 5f12bda, extracted OTA) with the
steps 1.8 to 1.98 V, 1.98 to 1.62 V and 1.62 to 1.8 V, each in 100 ns. The output left its 1 mV band on every step, by +13.2 mV, -37.8 mV and
+14.5 mV, and came back within 0.29 to 0.38 us, while READY and GOOD stayed high. The steady
change was at most 0.19 mV, in line with the 65.6 dB of DC supply rejection at tt.

## 3 Cause

The excursion is the buffer's supply rejection at high frequency, which fell to about 8 dB
near 7 MHz on revision 5f12bda, and it scales with the slope of the step. A level monitor cannot see it. This is
the first of the two effects that hold the `brownout_ready_fall` row open.

## 4 Fix

The supply rejection above the crossover was raised in the bias and switches blocks (design note
on supply rejection over the switching band). PBIAS is bypassed to VDD by MCB, and a wake-up aid
in `cicro_pdsw` keeps the wake-up within its rows. The project row `supply_step_excursion` now
holds the largest output excursion on 100 ns steps within the range at 10 mV. It runs
`supply_step_core`, the core with EN and FAST held high through kit inverters. That is the state
while READY is high, because the sequencer's clock is stopped there and its outputs are static.
The steps go from the corner supply to 1.98 V, to 1.62 V and back, so the ss corners see a
0.36 V rise first and ff_hot none.

## 5 Results

The table below gives `supply_step_core` at the four corners (`signoff sim signoff/cicro.toml
supply_step_core --corner CORNER`, OTA extracted, other blocks on schematic transistors), on
revision de48200 at tt and on this branch.

| Corner | Rise (mV) | Fall (mV) | Largest (mV) |
|---|---|---|---|
| tt, de48200 | +24.1 | -37.9 | 37.9 |
| tt | +2.10 | -5.39 | 5.39 |
| ss_cold | +4.61 | -7.71 | 7.71 |
| ss_hot | +3.52 | -4.99 | 4.99 |
| ff_hot | +3.30 | -4.38 | 4.38 |

The macro with the routed sequencer, `supply_step` at tt on this branch, gave the same rise and
fall (+2.10 and -5.39 mV) with READY and GOOD high throughout, in 221 s against 6 s for the core.
The output came back within 0.001 mV of its starting value at the end of each run. GOOD stayed
high in every run. The output still leaves its 1 mV band on every step with READY high, so a
consumer that needs 1 mV through supply steps of 100 ns must filter the reference.
