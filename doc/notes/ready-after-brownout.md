# READY after a brown-out and without VREF

## 1 Design

READY is driven by the sequencer. The supply monitor `cicro_uvlo` gives GOOD, and GOOD low
clears the sequencer's flop good_seen at once, which drops READY and opens the clock gate.
good_seen returns at the first clock edge with GOOD high, and every edge with good_seen low
in the settling or READY phase sends the counter back to the start of the settling count.
READY therefore returns only 20 cycles (1 us) after GOOD. A dip deep enough to fire the
power-on reset clears the whole sequencer, and the wake-up starts over.

GOOD is the NOR of two comparators on one res_high_po string. The first holds GOOD low until
the sense tap (10 of 28 units) passes VREF. The second holds it low while VREF is below the tap
TV (5 of 28 units), 0.18 VDD or 0.32 V at 1.8 V. Both have a tail of about 2 uA from PBIAS and a weak
pull-up on their output, so a comparator starved of headroom reads not good.

## 2 Failure

With READY gated in `cicro_uvlo` by the monitor alone, a dip of the supply below the falling
trip and back brought READY back as soon as the monitor passed, with no settling count, and
READY could stand high while VREF was absent, because the monitor compares the supply with
VREF and passes at once with VREF at 0 V.

## 3 Fix

The design above. The `brownout` bench runs the macro with the sequencer on transistors: PD
falls with VREF at 0 V, VREF rises late, and the supply dips to 1.0 V and then to 0 V. Its
results at tt are given below. The first version of the bench (dips falling in 2 us and
holding 1 us, 26 us of simulated time) took 22 minutes, so the dips were shortened to 1 us
falls and 0.5 us holds, 17 us in all, which took 14 minutes at tt and at ss_cold.

| Figure | 26 us, tt | 17 us, tt | 17 us, ss_cold |
|---|---|---|---|
| READY with VREF at 0 V | 19 nV | 19 nV | 8 nV |
| Output from final when READY returns after VREF | 0.025 mV | 0.003 mV | 0.006 mV |
| Same, after the dip to 1.0 V | 0.42 mV | 0.001 mV | 0.0004 mV |
| Same, after the dip to 0 V | 0.003 mV | 0.003 mV | 0.0002 mV |
| Spread of the three final values | 0.025 mV | 0.003 mV | 0.005 mV |
| Output from final when READY falls, dip to 1.0 V | 1.97 mV | 5.1 mV | 8.4 mV |
| Output from final when READY falls, dip to 0 V | 6.07 mV | 18.5 mV | 64.5 mV |
| Time READY stood high with the output outside 1 mV | 919 ns | 868 ns | 660 ns |

The dip to 0 V restarted the reference in every run. In the 17 us version the power-on reset
did not fire at either corner (RST at most 1.1 mV after the dip), so the sequencer came back from
whatever state its flops took. READY still returned only after GOOD and the settling count,
because GOOD holds good_seen clear while the supply is below the trip.

## 4 Open case

READY falls when the monitor trips, but on these ramps the output leaves its 1 mV band first.
In the 26 us version the output moved by more than 1 mV within 20 ns of the start of each
supply fall (a PSRR transient of 5.5 mV at 0.9 V/us), and by 1 mV of steady error near 1.43 V
of supply at 0.4 V/us, while GOOD fell at 1.355 V and 1.320 V. READY fell with the output
1.97 mV and 6.07 mV from its final value. The faster falls of the 17 us version made it 5.1 and
18.5 mV at tt, and 8.4 and 64.5 mV at ss_cold. A supply monitor that compares levels cannot see the first of these, and the second
needs a falling trip above about 1.45 V, which the 1.30 to 1.55 V range of the rising trip
leaves no room for with the present hysteresis. The `brownout_ready_fall` row holds this case.
