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
pull-up on their output, so a comparator starved of headroom reads not good. A third input,
a supply-slope detector, was tried in sections 5 and 6 and not kept.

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

## 4 Open case, attempt 1

READY falls when the monitor trips, but on these ramps the output leaves its 1 mV band first.
In the 26 us version the output moved by more than 1 mV within 20 ns of the start of each
supply fall (a PSRR transient of 5.5 mV at 0.9 V/us), and by 1 mV of steady error near 1.43 V
of supply at 0.4 V/us, while GOOD fell at 1.355 V and 1.320 V. READY fell with the output
1.97 mV and 6.07 mV from its final value. The faster falls of the 17 us version made it 5.1 and
18.5 mV at tt, and 8.4 and 64.5 mV at ss_cold. A supply monitor that compares levels cannot see the first of these, and the second
needs a falling trip above about 1.45 V, which the 1.30 to 1.55 V range of the rising trip
leaves no room for with the present hysteresis. The `brownout_ready_fall` row holds this case.

## 5 Attempt 2, supply-slope detector

The first millivolt of error comes from the output stage. M7's gate PBIAS lags a falling supply,
so M7's source-gate voltage shrinks and the loop must make up its current through N1 and the
Miller capacitor. A scratch deck of the core alone (EN and FAST high, VDD falling from 1.8 V
at 0.8 V/us, tt) put the output 1 mV off after 12 ns, with 9 mV of supply lost, and 6.4 mV
off after 50 ns. A detector must therefore react to the slope of the supply, not its level.

A third input was added to GOOD's NOR in `cicro_uvlo`. Two MIM capacitors (3.6 pF) couple VDD
into the source node of four common-gate NMOS, biased at 12.6 uA from PBIAS through a
replica. A falling supply adds C dV/dt to their current, a PMOS mirror carries it to a node
that replica sinks and a small threshold current hold low, and two inverters turn it into
SLOPE, which pulls GOOD low. The detector draws about 28 uA at tt and is off in power-down.

The runs `signoff sim signoff/cicro.toml brownout --corner tt` and `--corner ss_cold` (OTA
extracted, the other analog blocks on schematic transistors, routed sequencer) gave the
figures below.

| Figure | tt | ss_cold |
|---|---|---|
| Output from final when READY falls, dip to 1.0 V | 1.75 mV | 2.64 mV |
| Same, dip to 0 V | 1.74 mV | 2.93 mV |
| Time READY stood high with the output outside 1 mV | 7.7 ns | 18 ns |

This is far below attempt 1, but the threshold current (0.7 uA against 12.6 uA mirrored by
short devices) was of the order of the mismatch. In the `uvlo` mismatch run at tt (30 seeds)
eight of the 29 samples that raised GOOD lost it above 1.5 V on the bench's 7.5 mV/us fall,
and in one GOOD never rose, so `supply_monitor_trip` had no value. A scratch deck with a
slope that grows linearly put the trip slope at 0.02 to 0.51 V/us over eight seeds. The
change was not kept.

## 6 Attempt 3, matched detector and PBIAS bypass

The detector was drawn again with long devices (mirror PMOS 6/1.5, cascodes 10/1, sinks
2/4) and a threshold of 0.5 uA. Eight seeds of the growing-slope deck put its trip at 0.23 to
0.45 V/us, 0.34 V/us without mismatch. The larger devices slow it, so the output stage was
given time as well: sixteen PMOS capacitors of 10 by 10 um tie PBIAS to VDD in `cicro_bias`,
so that M5 and M7 keep their gate voltage against a falling supply. In the scratch deck of
the core (schematic transistors), the output then stays within 1 mV for 44 ns at tt and
41 ns at ss_cold on the slower falls, and for 18 and 14.5 ns on the falls to 0 V.

The same two runs on this revision gave the figures below, with those of attempt 1 (the same
runs on the revision before) for comparison.

| Figure | Attempt 1, tt | Attempt 1, ss_cold | Attempt 3, tt | Attempt 3, ss_cold |
|---|---|---|---|---|
| Output from final when READY falls, dip to 1.0 V | 3.68 mV | 8.20 mV | 0.59 mV | 0.87 mV |
| Same, dip to 0 V | 13.1 mV | 65.1 mV | 1.01 mV | 1.42 mV |
| Time READY stood high with the output outside 1 mV | 868 ns | 659 ns | 0.26 ns | 7.2 ns |
| Output from final when READY returns, worst | 0.004 mV | 0.006 mV | 0.018 mV | 0.043 mV |

The falls to 0 V (1.8 V/us at tt, 1.62 V/us at ss_cold) still miss by a few tenths of a
millivolt. At these rates the output is 1 mV off about 15 ns (ss_cold) to 18 ns (tt) after
the fall begins, and the detector needs about 20 ns from the start of the fall to pull
GOOD low. A faster detector needs a smaller threshold or smaller devices, and attempt 2 showed
that either lets mismatch trip it on slow supply changes. More bypass would slow the wake-up
further.

No binding row was lost with the change. The `uvlo` mismatch run at tt (30 seeds) gave
`supply_monitor_trip` 1.404 to 1.474 V, and every sample lost GOOD at its falling level
(1.377 to 1.425 V), none on the 7.5 mV/us slope. The same run at ss_cold gave 1.419 to
1.484 V, but one of the 30 samples lost GOOD at 1.620 V, as soon as the supply began to
fall, so at ss_cold the threshold of one sample in thirty is below 7.5 mV/us. `wake` at the
four corners met every row, but the PBIAS bypass slows the wake-up. The wake time rose from
0.72 to 0.95 us to 0.79 to 1.42 us and the overshoot from 0.02 mV to 4.3 mV at the most
(ss_cold), against limits of 3 us and 10 mV. On the 5 us ramp of `powerup` READY rose with
the output 0.0004, 0.0022 and 0.081 mV from final at tt, ss_cold and ff_hot, against
0.0002 mV at the most before. The supply current at tt was 447.6 uA, of which the detector
drew about 28 uA. The output error over 30 seeds at ss_cold widened from -6.62 to -8.35 mV.

The change was not kept in the product. A READY that drops on a slow droop of the supply in
one part of thirty would tell the chip that its reference is lost while it is not, and the
row was still missed. The detector, its threshold and the bypass stay in the history of the
project (commit 635f12f) for a later revision, whose threshold must clear the mismatch of its
mirrors at both corners before it can hold READY.

The row stays open, with the level monitor of attempt 1 in the product. The output stage of
this Miller OTA lets the output leave its 1 mV band
within about 15 ns of a supply fall of 1.6 V/us or more, sooner than the slope detectors
tried here can react once their threshold clears their own mismatch.


## 7 Attempt 4, supply rejection of the output stage

The level monitor of attempt 1 stays, and the output's own supply rejection was raised instead
(design note on supply rejection over the switching band). MCB bypasses PBIAS to VDD in
`cicro_bias`, and a wake-up aid in `cicro_pdsw` keeps the wake-up within its rows. The runs
`signoff sim signoff/cicro.toml brownout --corner tt` and `--corner ss_cold` on this revision
(OTA extracted, other analog blocks on schematic transistors, routed sequencer) gave the
figures below.

| Figure | Attempt 1, tt | Attempt 1, ss_cold | Attempt 4, tt | Attempt 4, ss_cold |
|---|---|---|---|---|
| Output from final when READY falls, dip to 1.0 V | 3.68 mV | 8.20 mV | 2.45 mV | 5.00 mV |
| Same, dip to 0 V | 13.1 mV | 65.1 mV | 7.13 mV | 15.1 mV |
| Time READY stood high with the output outside 1 mV | 868 ns | 659 ns | 681 ns | 531 ns |
| Output from final when READY returns, worst | 0.004 mV | 0.006 mV | 0.275 mV | 0.497 mV |

The output now leaves its 1 mV band 47 to 121 ns after a fall begins, at 1.54 to 1.70 V of
supply, against about 20 ns before, and READY falls 171 to 466 ns later, when the monitor trips
at 1.27 to 1.34 V. The row is still missed.

The return of READY moved closer to its limit. After the dip to 0 V the reference restarts with
EN still high, so HOLD is not set and the wake-up aid does not act, and PBIAS recovers through
MNO alone with MCB to charge. READY returned with the output 0.275 mV (tt) and 0.497 mV
(ss_cold) from final, against the 1 mV of `brownout_ready`.

The row now carries `out_of_reach` with the records of the four attempts. A level monitor
cannot be fast enough, a slope detector whose threshold clears its own mismatch is too slow for
a fall of 1.6 V/us, and the output stage's rejection at the 26 dB that the bias and switches
blocks reach still lets a fall of 0.8 V/us move the output by 1 mV.

## 8 Attempt 4, final form

The supply rejection was raised further by filtering the gates of M5 and M7 (PGATE) and the
input pair's well, each at its cause (design note on supply rejection over the switching band).
The least rejection from 10 Hz to 10 MHz is now 33.0 to 34.7 dB. The signoff run of revision
b23a2b2 (OTA extracted, routed sequencer) gave the figures below.

| Figure | tt | ss_cold |
|---|---|---|
| Output from final when READY falls, dip to 1.0 V | 0.447 mV | 0.530 mV |
| Same, dip to 0 V | 0.565 mV | 0.017 mV |
| Output from final when READY returns, worst | 0.131 mV | 0.122 mV |
| Time READY stood high with the output outside 1 mV | 0 ns | 93 ns |

The row `brownout_ready_fall` is met at both corners, and its `out_of_reach` entry was removed.
At ss_cold the output still left its band, by up to 1.16 mV, for 93 ns at the start of the
1.6 V/us fall to 0 V, and was back inside when READY fell 72 ns later. The row judges the output
at the moment READY falls, so that transient is listed among the open items. The final values of
the three READY intervals now spread by 0.11 and 0.15 mV, against 0.003 to 0.025 mV before these repairs, because GOOD
rises while the supply is still climbing and the rest reaches the output through the filters.
