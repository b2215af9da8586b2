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

The supply rejection above the crossover was raised at its two causes (design note on supply
rejection over the switching band). The gates of M5 and M7 sit on PGATE, which `cicro_pdsw`
filters from PBIAS through 1 MOhm and a PMOS capacitor to VDD, and the input pair's well is fed
from VDD through 15 kOhm and held to VSS inside the OTA. The project row `supply_step_excursion`
holds the largest output excursion on 100 ns steps within the range at 10 mV. It runs
`supply_step_core`, the core with EN and FAST held high through kit inverters. That is the state
while READY is high, because the sequencer's clock is stopped there and its outputs are static.
The steps go from the corner supply to 1.98 V, to 1.62 V and back, so the ss corners see a
0.36 V rise first and ff_hot none.

## 5 Results

The table below gives `supply_step_core` at the four corners in the signoff run of revision
b23a2b2 (OTA extracted, other blocks on schematic transistors), beside revision de48200 at tt.

| Corner | Rise (mV) | Fall (mV) | Largest (mV) |
|---|---|---|---|
| tt, de48200 | +24.1 | -37.9 | 37.9 |
| tt | +2.27 | -1.62 | 2.27 |
| ss_cold | +2.40 | -2.37 | 2.40 |
| ss_hot | +2.53 | -2.54 | 2.54 |
| ff_hot | +2.34 | -2.18 | 2.34 |

A first repair, MCB alone on PBIAS, gave 4.4 to 7.7 mV on the OTA before its resize, and the
macro with the routed sequencer (`supply_step` at tt on that repair) gave the same rise and fall
as the core (+2.10 and -5.39 mV) with READY and GOOD high throughout, in 221 s against 6 s for
the core. GOOD stayed high in every run. The output still leaves its 1 mV band on every step
with READY high, so a consumer that needs 1 mV through supply steps of 100 ns must filter the
reference.
