# Supply rejection over the switching band

## 1 Design

The output stage is M7, a PMOS current source on PBIAS, against M6, an NMOS driver on N1. PBIAS
comes from the diode MPO in `cicro_bias`, referred to VDD, so at low frequency M7's gate follows
its source and the loop removes what is left. Above the loop's crossover (1.9 to 3.7 MHz) the
loop no longer helps, and every path from VDD to OUT shows at the output directly. A buck
converter on the same chip switches from 1 to 10 MHz, so the rejection is held over 10 Hz to
10 MHz by the project row `supply_rejection_band` (at least 26 dB at every corner). The 100 ns
supply steps within the range are held by `supply_step_excursion` (at most 10 mV).

PBIAS is now bypassed to VDD by MCB, a regular-Vt PMOS capacitor of 250/10 um (about 17 pF at tt)
in `cicro_bias`. While HOLD is high, from power-down until FAST, `cicro_pdsw` adds four units
of the PBIAS branch (MPB, a copy of MPO, and MNB, a copy of MNO, each through an NMOS switch on
HOLD), so that PBIAS settles five times faster at its own level and no bias step is left at FAST.

## 2 Failure

On revision de48200 `psrr_wide` gave a least rejection of 8.1 dB at 7.9 MHz at tt and 7.1 dB at
6.3 MHz at ss_cold (OTA extracted, other blocks on schematic transistors). The 100 kHz figure of
the stretch row (58.8 to 73.5 dB) falls on a notch between 100 and 130 kHz and says little about
the band. The design note on READY on supply steps gives the transient consequence.

## 3 Cause

The paths were separated by AC runs at tt with the source on VDD alone and VREF on its own
source, in scratch decks that split the supply of each block into its own source, or locked
PBIAS to VDD with a 1 F capacitor. The table below gives the rejection that each path alone
leaves. The first three rows use the extracted OTA, and the pair-body row uses the OTA's
schematic with the bodies of M1 and M2 on their own source.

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
moved by 0.25 of the supply (-11.9 dB), against 0.039 at DC. M7 turns that into output
current, and N1 followed the supply to -7.4 dB because the loop tried to take it back.
NBIAS moved by -19.4 dB at 7.1 MHz, which changes MNO's current and adds to the lag. The
monitor's two tails and pull-ups hang on PBIAS as well. With their own supply moving alone they
left 31.0 dB at 7.1 MHz, so they are part of the PBIAS lag, not a separate path to the output.

With PBIAS locked, about 22 dB remain, and nearly all of it comes from the input pair's bodies,
which sit at VDD (design note on the pair's headroom at ff_hot). The n-well moves the pair's
channels and drains, the current enters N1, and the Miller loop turns it into a flat output
share of about C/Cc above the crossover. Nothing in the bias or switches block can remove this
path. It has the opposite sign to the current that a lagging PBIAS makes in M7.

## 4 Fix

A bypass that locked PBIAS completely would leave the 22 dB of the pair bodies. A bypass of
finite size leaves PBIAS lagging by a small amount, and that lag offsets the pair-body current in
the band. A sweep of ideal capacitors from PBIAS to VDD (scratch deck on de48200) gave a least
rejection at the four corners as below, and capacitance to VSS on PBIAS made it worse at every
size.

| PBIAS to VDD | tt (dB) | ss_cold (dB) | ss_hot (dB) | ff_hot (dB) |
|---|---|---|---|---|
| 10 pF | 23.1 | 20.0 | 22.9 | 23.7 |
| 17 pF | 31.3 | 26.3 | 30.2 | 32.8 |
| 20 pF | 31.0 | 28.8 | 28.5 | 32.6 |
| 26 pF | 28.2 | 27.9 | 26.6 | 28.8 |
| 100 pF | 23.4 | 23.4 | 22.9 | 23.1 |
| 1 F (locked) | 22.1 | 22.2 | not run | not run |

The margin over 26 dB therefore rests on a balance of two paths, of MCB's inversion capacitance
against the pair's junction and body capacitance over Cc. Any change of Cc, M6, M7 or the pair
moves it, and `supply_rejection_band` must be run again after every change of the OTA. The size
of MCB was set with the wake-up aid in place, whose gates and switches add to PBIAS: 220, 250 and
280 um gave a least rejection of 26.3, 27.1 and 26.4 dB at the worst corner.

MCB alone cost the wake-up its rows. `wake` at ss_cold with a 300 um MCB and no aid gave a wake
time of 2.19 us, an overshoot of 20.5 mV and READY 1.008 mV from final, because MNO alone needed
about 1 us to take the bypass's charge. The design note on the PBIAS bypass and the wake-up gives
the run. The aid in `cicro_pdsw` restores it.

The cause of the remaining 22 dB floor lies in the OTA. A scratch deck of the OTA's schematic
with the pair's n-well fed from VDD through 1 MOhm and held to VSS by 10 pF (ideal elements, a
probe and not a design) gave a least rejection of 41.2 dB at tt and 38.1 dB at ss_hot with PBIAS
locked, and 33.5 and 32.2 dB with 100 pF from PBIAS to VDD. With that well, the offsetting lag is
gone, and 20 pF gives only 22.3 dB at tt, so a filtered well needs PBIAS held far more firmly, for
example by an RC filter referred to VDD between MPO and the gates of M5 and M7.

## 5 Results

The table below gives the runs of this branch, `signoff sim signoff/cicro.toml BENCH --corner
CORNER`, with the OTA extracted and every other analog block on schematic transistors.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Least rejection 10 Hz to 10 MHz (dB), `psrr_wide` | 28.5 | 27.8 | 27.1 | 29.7 |
| Where it falls (MHz) | 10 | 2.24 | 10 | 10 |
| Rejection at 100 kHz (dB), `psrr` | 68.5 | 58.8 | 71.2 | 73.5 |
| Step excursion (mV), `supply_step_core` | 5.39 | 7.71 | 4.99 | 4.38 |
| Output noise at 100 kHz (nV/rtHz), `noise` | 31.67 | 30.50 | 39.16 | 34.26 |
| Integrated noise 10 Hz to 100 kHz (uVrms), `noise` | 18.61 | 16.07 | 21.34 | 21.98 |
| Phase margin, 2 pF (deg), `loop` | 80.4 | 81.9 | 80.6 | 76.7 |
| Phase margin, 10 pF (deg), `loop` | 76.3 | 78.1 | 76.9 | 71.8 |

The noise and the phase margin stay close to the datasheet's figures of revision ad22f3b
(30.5 to 39.2 nV/rtHz, 71.4 to 81.6 degrees). The area added is about 3800 um2 (MCB
2500 um2 of gate with its diffusion and well, MNB 480 um2 of gate, MPB and the two switches),
before any MIM is placed over it.
