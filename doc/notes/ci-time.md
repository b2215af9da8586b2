# Sign-off run time

## 1 Design

CI runs `signoff run` on both configurations with 8 cores. Most rows are short, and the whole
run is set by its longest single simulation, because one ngspice run uses one thread. The
longest runs are the transients of the whole macro with the routed sequencer on transistors.
Their time step is held at 0.5 ns (design note on the flop time step), and the sequencer holds
about nine tenths of the transistors.

## 2 Failure

After the routed sequencer replaced the Yosys mapping, the row `powerup_slow_ready`, a 100 us
supply ramp from 0 V at ss_cold, ran for 58 to 61 minutes, and a whole CI run took 64 minutes
against the 30 minutes aimed at.

## 3 Fix

Three steps were taken. Each 100 us run below is `signoff sim signoff/cicro.toml powerup_slow
--corner ss_cold -j 1` with the other workers of the machine running beside it.

| Step | 100 us ramp at ss_cold | READY from final |
|---|---|---|
| Before, default sparse solver, three clkbuf_16 in the clock tree | 61 min (CI run of a74a465) | 0.0921 mV |
| KLU in every transient deck with the sequencer | 52 min | 0.0921 mV |
| KLU and a clock tree of clkbuf_2 | 42 min | 0.0921 mV |

KLU gave the same waveforms within 1 uV on a 1 us window of `wake` and took 0.6 of the time
there, but only 0.85 on the slow ramp. The smaller clock tree left the stock flow's slack at
8.44 ns (setup) and 0.308 ns (hold) and the `wake` figures within 0.1 ns. Larger time steps
were tried on the 1 us `wake` window and rejected: 1 ns and 2 ns moved the output by 0.65 and
1.7 mV against the 0.5 ns run, and a reltol of 1e-3 moved it by 35 mV.

A 42-minute run still exceeds the aim, so the row in CI now ramps the supply to 0.6 V in
2 us and from there to the corner's supply in 25 us, about 41 mV/us at ss_cold. That ramp
still tests what the row is for. At ss_cold the power-on reset fell at 1.164 V (15.8 us), so
the sequencer's count alone would have ended at 18.0 us (1.253 V), while the output came
within 1 mV of its final value only at 19.75 us (1.324 V). READY rose at 24.04 us (1.499 V),
0.0036 mV from final, after the monitor's GOOD and the settling count. The run took 17 minutes.
A plain 20 us ramp from 0 V was tried first and rejected, because there the reset fell at
1.236 V and the count alone would have ended after the output had settled, so the monitor was
not needed. The 100 us ramp from 0 V stays in `make powerup-slow` at all four corners.

## 4 Shorter slow ramp

A later review timed the 25 us version of the row at 32.1 minutes on an otherwise idle machine
of the same kind, so the row still set the wall time of CI. Much of its record was spent where
nothing is judged: the climb from 0.6 to 0.9 V, below the reset's level detector, and 10 us of
flat supply after the ramp. The row now rises to 0.9 V in 2 us, ramps on at the same 41 mV/us
(17.6 us to 1.62 V), and ends 3 us after the ramp. Both versions were run at ss_cold on the
circuits of revision de48200 with this bench, by `signoff sim signoff/cicro.toml powerup_slow
--corner ss_cold -j 1`, each with other simulations on the machine.

| Version | Record | Time points | Wall time | Reset falls at | Within 1 mV at | READY at | READY from final |
|---|---|---|---|---|---|---|---|
| 0.6 V, 25 us ramp, 10 us after | 37 us | 107076 | 16.0 min | 1.164 V | 1.324 V | 1.499 V | 0.0036 mV |
| 0.9 V, 17.6 us ramp, 3 us after | 22.6 us | 70151 | 14.7 min | 1.167 V | 1.324 V | 1.499 V | 0.0038 mV |

The reset falls 6.5 us into the new ramp, so the level detector and the reset's delay act on the
slow part, and the count alone would have ended 1.6 us before the output was within 1 mV, so
the monitor is still needed. The new run has 0.66 of the time points of the old one. Its wall
time fell less than that, because the machine carried more load during it, so the two wall
times are not a clean comparison.

## 5 Run order with the trim

The trim added a row over 30 seeds at each corner, 124 short runs, and its rows were written
ahead of the brown-out rows. Runs are queued in the order of their rows, so in the CI run of
revision ba0b2ee on a clean clone the two brown-out runs started 924 s into the buffer's sign-off,
behind the trim's runs, and ended at 1776 s. The spec check took 1778 s and the whole of CI
2050 s (34.2 min), past the aim of 30 minutes. The brown-out rows now follow the slow ramp's
row. In the CI run of revision b60d1cc the brown-out runs started at 52 s and ended at 962 s, the
slow ramp ended at 1014 s, the spec check took 1112 s, the faults 177 s and the whole of CI
1371 s (22.9 min), each on an otherwise idle machine with 8 cores. No row or bench changed.

## 6 Every block extracted

With all six analog blocks drawn and simulated as extracted, the first whole CI run (revision
bc83058, `.ci/run` on a clean clone with an empty HOME, 8 cores, nothing else running) took
45.4 minutes of wall time and 297.5 minutes of CPU time (user 293.8, system 3.7), against the
30 minutes and 200 CPU-minutes aimed at. The extracted core holds about 540 devices where the
schematics held about 290, because every finger and every dummy is a device, and under the
kit's mismatch models each sampled run pays for each instance. The run time of each bench's
runs in the buffer's sign-off, summed over its runs (each run's wall time with eight runs at
once), is listed below.

| Bench | Runs | Summed (min) | Longest run (min) |
|---|---|---|---|
| trim | 124 | 63.1 | 1.4 |
| powerup | 4 | 48.5 | 13.4 |
| brownout | 2 | 37.6 | 18.9 |
| wake | 6 | 36.6 | 6.6 |
| uvlo | 60 | 30.2 | 0.7 |
| powerup_slow | 1 | 23.2 | 23.2 |
| supply | 3 | 14.6 | 5.3 |
| startup | 64 | 6.0 | 0.1 |
| dip | 36 | 4.5 | 0.2 |
| every other bench | 155 | 6.6 | 0.9 |

The planted faults added 526 s of wall time, most of it the 30 trim sweeps of the fault on the
trim's crossed bits, which the drawn trim no longer let through to the simulation.

The steps below were taken without easing any row.

| Step | Before | After |
|---|---|---|
| The trimmed error and the range take the code by bisection (ten operating points), the step rows keep the sweep of 128 codes | 124 sweeps | 30 sweeps and 124 searches, a search under a third of a sweep's time |
| The trim's crossed bits are planted in its layout script and caught by LVS in the divider's configuration | 30 sweeps | none |
| The monitor's bench starts at 0.9 V and keeps the 100 us ramp's slope up and down, with KLU | 200 us record | 96 us at tt |
| The wake-up record ends 1.8 us after READY | 5.5 us | 4.5 us |
| The power-up record ends 2.6 us after the latest READY | 12 us | 9.5 us |

At ss_hot the bisection found the same code as the sweep on each of 8 seeds and on the nominal
part, and at tt the monitor's rising trip was 1.4463 V with both records. The output moved by at most 3 uV
(wake-up) and 15 uV (power-up, ff_hot) over the cut part of each record.

The bias was then redrawn in 43 devices instead of 168 (design note on the reference layout),
the trim sweep held to a tolerance of 1e-5 (design note on the trim sweep tolerance), and the
monitor redrawn for its fall detection. The whole CI run of revision 83f5642 on a clean clone
with an empty HOME, 8 cores and nothing else running took 25.1 minutes of wall time and 175.7
minutes of CPU time (user 172.8, system 2.9). The buffer's sign-off took 1295 s for its rows
and 70 s for its faults, and its runs summed to 165 minutes, led by brownout (two runs of up to
17.6 minutes), the four powerup runs (31 minutes) and powerup_slow (18 minutes). On a machine of 2 cores the
same CPU time is about 88 minutes of wall time, within CI's 120 minutes.

## 7 A slower machine

The CI run of revision 8aa6e4d (`.ci/run` on a clean clone with an empty HOME, 8 cores of a
2.0 GHz AMD EPYC under KVM, nothing else running) failed after 69.3 minutes of wall time and
506.1 minutes of CPU time (user 501.6, system 4.5): both brown-out runs ran past their
40-minute time-out. Alone, with the time-out doubled, they took 33.9 minutes (tt) and 35.4 minutes
(ss_cold) and met their rows at 0.870 and 0.705 mV, as in the sign-off of revision 83f5642. The
circuits and benches were those of the green CI run of revision a4d985e, which took 150.5
CPU-minutes on the earlier machine. The runs of each bench in the failed run, summed (each run's
wall time with eight runs at once), are listed below.

| Bench | Runs | Summed (min) | Longest run (min) |
|---|---|---|---|
| powerup | 4 | 89.3 | 23.8 |
| wake | 6 | 81.8 | 15.0 |
| brownout | 2 | 80 (timed out) | 40 |
| trim | 154 | 61.4 | 3.0 |
| powerup_slow | 1 | 54.9 | 54.9 |
| supply | 3 | 39.8 | 13.6 |
| uvlo | 60 | 32.5 | 0.7 |
| startup | 64 | 14.9 | 0.3 |
| dip | 36 | 12.8 | 0.4 |
| every other bench | 155 | 14.3 | 2.3 |

Each trial below was run by `signoff sim` (or by ngspice on a run folder of the failed run, with
the sign-off's start-up file) on copies of the project, with other runs on the machine.

| Trial | Result | Kept |
|---|---|---|
| Device bypass (`bypass=1`) in the macro benches | wake at tt: READY 0.457 mV from final against 0.0007 mV, overshoot 0.509 against 0.020 mV | no |
| Charge tolerance 1e-13 in the macro benches | wake at tt in 0.43 of the CPU time with its figures within 1 ns and 4 uV, but the flops miscounted: at ss_cold READY rose after 50 clock edges, not 44 (2.487 against 2.187 us), and after the 5 us ramp at ff_hot 0.35 us early, with the output 0.599 mV from final against 0.154 mV | no |
| Steps of up to 2 ns in place of 0.5 ns, Gear | 0.86 of the Newton iterations on the first 1 us of wake at tt, and the output up to 0.58 mV off during the charge | no |
| Trim sweep with six classic gmin steps and no plain Newton start | 9,425 iterations against 71,745 on one seed at tt, with the same figures within 1e-7 mV, but on another seed gmin stepping failed and source stepping ran past 10 minutes against 130 s | no |
| Trim bench without the plain Newton start (`noopiter`), and dynamic gmin stepping of up to a hundredfold a step (`gminfactor=100`) | 11,104 iterations against 71,745 on the seed above; at tt over 30 seeds the 61 runs took 18 CPU-minutes, and trim_step (0.39463 mV), trim_monotonic (0.29095 mV), trimmed_error (-0.30816 and +0.29865 mV) and trimmed_error at ss_cold (+0.33661 mV) read as in the failed run | yes |
| Monitor bench with steps of up to 50 ns in place of 20 ns | 0.38 of the CPU time; trips within 0.6 mV on five seeds; at ss_cold over 30 seeds the row read 1.4867 V against 1.4868 V | yes |
| The wake runs at the trim ends print the supply current | the supply bench's deck, so two runs of it fewer | yes |

The trim sweep is slow because the sign-off runs ngspice in its HSPICE compatibility mode, in
which a DC sweep solves each point from scratch: a sweep of a source that the circuit does not
depend on went to gmin stepping at every point. Plain Newton iteration from zero does not
converge on the core within its 100 iterations, so each of the 128 codes took about 560
iterations, where the same deck outside that mode, which starts each point from the last,
took 13.

The bench time-outs were raised to at least twice the longest run above. The CI run of revision
0005648 on a clean clone with an empty HOME, on the same machine with nothing else running,
passed in 55.7 minutes of wall time and 390.1 minutes of CPU time (user 386.3, system 3.8). Its
changed benches summed as below; the other benches' runs were unchanged, and took 2 to 17% less
time with less load beside them.

| Bench | Runs | Summed (min) | Longest run (min) |
|---|---|---|---|
| brownout | 2 | 81.7 | 42.8 |
| trim | 154 | 28.1 | 1.1 |
| supply | 1 | 11.9 | 11.9 |
| uvlo | 60 | 14.1 | 0.3 |

Every figure of that run equals the failed run's within one part in a million, except the
monitor's trip (1.48665 against 1.48679 V at ss_cold, mean plus 3 sigma) and the brown-out rows,
which the failed run did not measure: READY returned 0.122 mV (tt) and 0.092 mV (ss_cold) from
final and fell 0.870 and 0.705 mV from final. A second CI run on revision 5d9c36c, which changed
only these notes and the open items, gave the same figures in 63.8 minutes of wall time and
442.5 minutes of CPU time (user 438.1, system 4.4), on the same machine with nothing else
running: its speed varies by about an eighth from run to run.

The CPU time stays far above the 200 minutes aimed at on this machine, so a machine of 2 such
cores would take about 195 to 221 minutes, past CI's 120. The macro transients with the sequencer on
transistors took 292 of the 368 summed minutes, and no faster ngspice setting kept the flops'
counts; the aim is listed as unmet in the open items.
