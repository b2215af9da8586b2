# Supply rejection over the switching band

## 1 Design

The output stage is M7, a PMOS current source, against M6, an NMOS driver on N1. Above the
loop's crossover (1.5 to 2.9 MHz) the loop no longer helps, and every path from VDD to OUT shows
at the output directly. A buck converter on the same chip switches from 1 to 10 MHz, so the
rejection is held over 10 Hz to 10 MHz by the project row `supply_rejection_band` (at least
26 dB at every corner, aim 40 dB). The 100 ns supply steps within the range are held by
`supply_step_excursion` (at most 10 mV).

The gates of M5 and M7 are on PGATE, a filtered copy of PBIAS referred to VDD. The filter is in
`cicro_pdsw` and contains the parts below.

| Part | Size | Purpose |
|---|---|---|
| RF1 to RF4 | res_high_po, 0.35/257 um each, 1 MOhm in all | series arm from PBIAS to PGATE |
| MCB | pfet_01v8, 250/10 um, about 17 pF | shunt arm from PGATE to VDD |
| MSG | nfet_01v8, 4/0.5 um | shorts the series arm while SHORT is high |
| MC5 | pfet_01v8, 1/1 um | clamps PGATE to VDD while EN is low |

With the gate capacitance of M5 and M7 (about 1.5 pF) the corner is near 9 kHz. PBIAS keeps the
bias block's own loads to VSS (the drains of MNO and of the start-up, the wire) and the monitor's
tails, and none of them is on PGATE. Above the corner PGATE is a capacitive divider between
VDD and what it sees to VSS, and that is M7's gate-drain overlap to OUT and a few femtofarads of
junctions and wire. The resistors must therefore be drawn in an n-well on VDD and PGATE must be
routed over VDD, so that their capacitance is to VDD as the schematic assumes (20 fF of the
estimated wire to VDD, 5 fF to VSS).

SHORT is HOLD or not GOOD. From power-down until FAST, and again while the supply monitor
reads a brown-out, MSG shorts the series arm and the wake-up aid (design note on the PBIAS
bypass and the wake-up) charges MCB at five times the PBIAS branch's current. In normal
operation SHORT is low, and PGATE follows PBIAS only below the corner, where the loop has
more than 40 dB of gain.

## 2 Failure

On revision de48200 `psrr_wide` gave a least rejection of 8.1 dB at 7.9 MHz at tt and 7.1 dB at
6.3 MHz at ss_cold (OTA extracted, other blocks on schematic transistors). The first repair,
MCB on PBIAS itself, met the rows by 1 to 4 dB (section 4). After the OTA was resized for the
mirror's flicker, both rows failed again. The runs `signoff sim signoff/cicro.toml psrr_wide
supply_step_core --corner CORNER` on revision 49584e7 (OTA extracted) gave the figures below.

| Corner | Least rejection (dB) | At (MHz) | Step excursion (mV) |
|---|---|---|---|
| tt | 24.5 | 2.82 | 11.9 |
| ss_cold | 22.2 | 2.24 | 14.8 |
| ss_hot | 23.9 | 2.37 | 11.9 |
| ff_hot | 25.0 | 3.55 | 11.0 |

## 3 Cause

The paths were first separated on de48200 by AC runs at tt with the source on VDD alone and
VREF on its own source, in scratch decks that split the supply of each block into its own
source, or locked PBIAS to VDD with a 1 F capacitor. The table below gives the rejection that
each path alone leaves. The first three rows use the extracted OTA, and the pair-body row uses
the OTA's schematic with the bodies of M1 and M2 on their own source.

| Path | 1 MHz (dB) | 3.2 MHz (dB) | 7.1 MHz (dB) | 10 MHz (dB) |
|---|---|---|---|---|
| Whole circuit, de48200 | 29.8 | 13.1 | 8.1 | 8.6 |
| PBIAS locked to VDD, everything else as built | 33.6 | 25.5 | 22.6 | 22.1 |
| Switches block supply alone | 93.7 | 76.0 | 67.8 | 65.9 |
| Pair bodies alone, PBIAS locked | 32.9 | 24.7 | 22.0 | 21.8 |
| Everything outside the OTA, PBIAS locked | 54.7 | 46.6 | 44.2 | 44.3 |

PBIAS lags VDD because the diode MPO drives it against its load to VSS (the drains of MNO and of
the start-up, M7's and M5's gate-drain overlap, and the estimated wire load), while M5's and M7's
gate-source capacitance is the only part tied to VDD. At 7.1 MHz the source-gate voltage of M7
moved by 0.25 of the supply (-11.9 dB), against 0.039 at DC. M7 turns that into output current.
NBIAS moved by -19.4 dB at 7.1 MHz, which changes MNO's current and adds to the lag. The
monitor's two tails and pull-ups hang on PBIAS as well.

The second path is the input pair's n-well, which sits at VDD (design note on the pair's
headroom at ff_hot). The well moves the pair's channels and drains, the current enters N1, and
the Miller loop turns it into a flat output share of about C/Cc above the crossover. It has the
opposite sign to the current that a lagging PBIAS makes in M7.

The first repair rested on a balance of the two paths, and the resized OTA (larger Cc and pair)
moved it. On 49584e7 the PBIAS node lagged VDD by -24 to -25 dB from 1 to 3 MHz.

## 4 Fix

### 4.1 First repair, a bypass in balance

A bypass of finite size leaves PBIAS lagging by a small amount, and on de48200 that lag offset
the pair-body current in the band. A sweep of ideal capacitors from PBIAS to VDD (scratch deck
on de48200) gave a least rejection at the four corners as below.

| PBIAS to VDD | tt (dB) | ss_cold (dB) | ss_hot (dB) | ff_hot (dB) |
|---|---|---|---|---|
| 10 pF | 23.1 | 20.0 | 22.9 | 23.7 |
| 17 pF | 31.3 | 26.3 | 30.2 | 32.8 |
| 20 pF | 31.0 | 28.8 | 28.5 | 32.6 |
| 26 pF | 28.2 | 27.9 | 26.6 | 28.8 |
| 100 pF | 23.4 | 23.4 | 22.9 | 23.1 |
| 1 F (locked) | 22.1 | 22.2 | not run | not run |

MCB, 250/10 um on PBIAS, met both rows on that OTA by 1.1 to 3.7 dB, and any change of Cc, M6,
M7 or the pair could move the balance. A scratch deck of the OTA's schematic with the pair's
n-well fed from VDD through 1 MOhm and held to VSS by 10 pF (ideal elements, a probe and not a
design) gave 41.2 dB at tt and 38.1 dB at ss_hot with PBIAS locked, and 33.5 and 32.2 dB with
100 pF from PBIAS to VDD. A quiet well therefore needs PBIAS held far more firmly than a bypass
on the bias node can.

### 4.2 PBIAS filter

Each path is now repaired at its cause. The pair's well is the OTA's own part. In the bias and
switches blocks the series arm of section 1 takes PGATE off PBIAS, so that the loads to VSS on
PBIAS no longer divide the supply onto the gates. MCB moved from `cicro_bias` onto PGATE.

The path was judged alone with the same probe on the OTA's schematic (pair bodies on an ideal
1 MOhm from VDD and 10 pF to VSS), on revision 49584e7 and on this branch, in scratch decks made
from the `psrr_wide` runs of `signoff sim ... --schematic`. The table below gives the least
rejection from 10 Hz to 10 MHz.

| Case, pair well on the probe | tt (dB) | ss_cold (dB) | ss_hot (dB) | ff_hot (dB) |
|---|---|---|---|---|
| 49584e7, MCB on PBIAS | 20.8 | 19.4 | 20.2 | 20.9 |
| This branch, PBIAS filter | 38.2 | 38.4 | 35.8 | 36.0 |
| This branch, PGATE locked by 1 F | 40.5 | 41.2 | 37.6 | 37.9 |
| PBIAS and PGATE both locked by 1 F | 41.1 | 41.4 | 37.9 | 38.8 |

In the filter case PGATE followed VDD to within -48 dB at 100 kHz and -52 dB or better from
0.3 to 10 MHz at every corner, against -24 dB on 49584e7. The same probe in a copy of this
branch's `supply_step_core` (OTA schematic) gave a largest excursion of 2.44, 2.44, 2.96 and
2.94 mV at tt, ss_cold, ss_hot and ff_hot, against 4.92 to 6.82 mV with the well at VDD.

The last 2 dB to the locked case are the divider of MCB against the VSS side of PGATE. A second
MCB would return about 1 dB and double the wake-up charge, so it was not fitted. The gap between the last two rows comes from
what still moves with PBIAS (the monitor's tails and the bias block's own nodes), and was not
separated further.

The corner was set by noise and area rather than rejection. With 250 kOhm in the series arm
the probe gave 0.2 to 0.4 dB less than with 1 MOhm, and the resistor's own noise reaches PGATE
filtered by the same RC, so the longer arm is the quieter. At 100 kHz the noise at the gates
fell from 74 to 99 nV/rtHz on PBIAS (49584e7) to 11 to 17 nV/rtHz on PGATE.

The wake-up aid stays. With its switches held open, `wake` at ss_cold (scratch copy of this
branch's run) left the output at 0.38 V when READY rose, because MNO alone had not discharged
MCB by FAST and the rest then crawled through the 18 us time constant of the filter.

## 5 Results

The table below gives the runs of this branch, `signoff sim signoff/cicro.toml BENCH --corner
CORNER`, with the OTA extracted and every other analog block on schematic transistors. The
pair's well is still at VDD here, so the rejection rows are met by the filter alone.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Least rejection 10 Hz to 10 MHz (dB), `psrr_wide` | 27.4 | 26.6 | 26.8 | 27.6 |
| Where it falls (MHz) | 10 | 10 | 10 | 10 |
| Largest PGATE lag from 0.3 to 10 MHz (dB), `psrr_wide` | -48.9 | -48.8 | -48.3 | -48.8 |
| Rejection at 100 kHz (dB), `psrr` | 58.8 | 57.1 | 57.3 | 61.8 |
| Step excursion (mV), `supply_step_core` | 5.62 | 6.03 | 6.57 | 4.77 |
| Output noise at 100 kHz (nV/rtHz), `noise` | 30.07 | 29.12 | 36.92 | 31.73 |
| Integrated noise 10 Hz to 100 kHz (uVrms), `noise` | 13.89 | 12.63 | 16.10 | 15.60 |
| Phase margin, 2 pF (deg), `loop` | 82.3 | 83.2 | 82.8 | 79.7 |
| Phase margin, 10 pF (deg), `loop` | 78.8 | 80.1 | 79.6 | 75.3 |

The noise at 100 kHz fell by 0.5 to 1.4 nV/rtHz against 49584e7 (30.79, 30.57, 38.00 and 32.24
nV/rtHz in a scratch copy of the same run with that revision's blocks), and the integrated
noise by 0.05 to 0.15 uVrms.

The other rows touched by the change were run on this branch in the same way. Their figures
are given below.

| Row or figure | Run | Result |
|---|---|---|
| `supply_current` | `supply`, tt | 418.3 uA |
| `powerdown_current` | `powerdown`, ff_hot | 0.204 uA, of which the core draws 0.112 uA |
| `output_error` | `error`, tt, 30 seeds | -4.81 to +4.46 mV (mean and 3 sigma) |
| `bias_startup` | `startup`, four corners | 7.05 to 15.46 uA |
| `bias_startup_mismatch` | `startup`, four corners, 30 seeds each | 6.29 uA at the least (ss_cold) |
| `dip_restart` | `dip`, tt, ss_cold and ff_hot | 7.05 uA at the least |
| `powerup_ready` | `powerup`, four corners | 0.010 to 0.048 mV |
| `supply_monitor_trip` | `uvlo`, tt and ss_cold, 30 seeds each | 1.393 to 1.491 V (mean and 3 sigma) |
| `model_noise`, `model_load` | `model`, tt | 0.12 %, 0.0011 deg |
| OTA input noise at 100 kHz | `ota_noise` of `signoff/cicro_ota.toml`, tt | 13.0 nV/rtHz |
| PD during READY | `pd_ready`, tt | READY falls 0.81 ns and the output is below 1 mV 122 ns after PD |
| PD during the wake-up | `wake_pd`, tt | READY at most 0.2 uV while cut, and high 2.185 us after the release with the output at 0.99995 V |

## 6 Results with the pair's well filtered

The pair's well was filtered inside the OTA at the same time (design note on the OTA input pair
on a filtered well), and its resistor was then cut to 15 kOhm so that the well follows a supply
ramp or dip by the time READY rises. With both repairs, the signoff run of revision b23a2b2 (OTA
extracted, other blocks on schematic transistors, routed sequencer) gave the figures below.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Least rejection 10 Hz to 10 MHz (dB), `psrr_wide` | 34.7 | 34.5 | 33.0 | 33.2 |
| Where it falls (MHz) | 6.3 | 5.0 | 5.6 | 7.9 |
| Rejection at 100 kHz (dB), `psrr` | 59.3 | 57.7 | 57.9 | 62.2 |
| Step excursion, rise and fall (mV), `supply_step_core` | +2.27, -1.62 | +2.40, -2.37 | +2.53, -2.54 | +2.34, -2.18 |
| Output noise at 100 kHz (nV/rtHz), `noise` | 30.07 | 29.12 | 36.92 | 31.73 |
| Phase margin, 2 pF and 10 pF (deg), `loop` | 82.4, 78.9 | 83.3, 80.2 | 82.9, 79.7 | 79.8, 75.3 |
| Wake time (us) and overshoot (mV), `wake` | 0.946, 0.015 | 1.122, 0.006 | 1.021, 0.017 | 0.807, 0.027 |

The supply current at tt is 418.3 uA and the power-down current at ff_hot 0.204 uA. The least
rejection stays short of the 40 dB aim by 5 to 7 dB. The probe of section 4.2, with both gate
lines locked and the well ideal, reached only 37.9 to 41.4 dB, so what remains lies in the output
stage itself. M7's drain junction to its well at VDD is the likely path, but it was not separated.
