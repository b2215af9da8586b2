# OTA input pair on a filtered well

## 1 Design

The bodies of M1 and M2, and the dummies beside them, sit in an n-well of their own, NW, inside
`cicro_ota`. NW is fed from VDD through R2, a res_high_po of 0.35 by 196.75 um (about 200 kOhm
at tt), and held to VSS by M8, an nfet_01v8 of 160/8 um in eight fingers used as a capacitor
(10.1 pF at 1.8 V and tt). M5 and M7 keep their bodies at VDD in their own well. No current flows
in R2 apart from the well's leakage, so the DC level of NW stays at VDD and the pair keeps the
body bias that sets its headroom at ff_hot (design note on the input pair in triode at ff,
1.98 V, 125 C).

| Device | Size | Value | Role |
|---|---|---|---|
| R2 | res_high_po, 0.35 by 196.75 um, snake of eight legs | 200 kOhm | feed from VDD |
| M8 | nfet_01v8, 160/8 um, nf = 8 | 10.1 pF | well to VSS |

The filter's pole is near 80 kHz and its time constant is about 2 us. The well's ripple is
13 to 15 dB below the supply's at 300 kHz, 23 to 25 dB below at 1 MHz and 44 to 46 dB below at
10 MHz (AC probe of section 4, extracted OTA, four corners).

## 2 Failure

With the resized OTA (design note on the OTA mirror flicker), `signoff sim signoff/cicro.toml
psrr_wide --corner C` on revision 49584e7, OTA extracted, gave a least rejection from 10 Hz to
10 MHz of 24.5 dB at tt, 22.2 dB at ss_cold, 23.9 dB at ss_hot and 25.0 dB at ff_hot, against
the project row's 26 dB. With PBIAS locked to VDD by an ideal 1 F in a scratch copy of the same
runs, 26.2 to 26.8 dB remained, with the least at 10 MHz.

## 3 Cause

The pair's well was at VDD. Supply ripple on the well moves the pair's channels through the body
effect and reaches N1 and N2 through the drain junctions. The mirror's pole and the unequal loads
of N1 and N2 leave part of this as a differential current into N1, and above the loop's
crossover the Miller loop carries it to the output as a flat share of about C/Cc. Nothing
outside the OTA can remove this path.

## 4 Fix

The well is filtered inside the OTA. The figures that set R and C are listed below.

| Concern | Bound | This design |
|---|---|---|
| Band | well ripple well below the supply's above the loop's crossover | pole near 80 kHz, -23 dB at 1 MHz |
| Power-up | well within reach of a 5 us supply ramp before the tail turns on | time constant 2 us |
| DC drop | leakage times R | the pair's junctions leak 0.43 nA at ff_hot in the schematic; an estimated 15 nA for the well's own junction to the substrate gives 3 mV |
| Noise | R2's thermal noise reaches the pair only through gmb | 0.05 to 0.08 nV/rtHz of 30.8 to 38.0 at the output (section 5) |
| Area | within the cell's outline | drawn in the free area above the tail row, 0.37 % more cell area |

An ideal probe (scratch deck, extracted OTA, PBIAS locked) showed that the band figure changes
by less than 0.6 dB for any pole from 16 to 160 kHz, so the time constant is set by the power-up
ramp rather than by the band. A 1 MOhm and 10 pF filter (10 us) would lag the 5 us ramp by
about 1.3 V when the tail turns on and forward-bias the pair's sources into the well. An NMOS
capacitor was chosen over a MIM, since it holds 7.9 fF/um2 against about 2 fF/um2. Its gate sits
at VDD, deep in inversion at every supply, so its value barely moves with the supply.

Latch-up was weighed as well. The pair's p+ sources are fed from CS, whose current is limited
by M5 to the tail current, so a transient forward bias cannot feed a parasitic thyristor. The
pair's well keeps its own n+ ring, and the well sees no current in normal operation.

## 5 Results

The scratch probe held PBIAS to VDD with an ideal 1 F and ran the `psrr_wide` deck on the
extracted OTA at each corner, before (revision 49584e7, well at VDD) and after (this branch).
It is not committed.

| Corner | Before, least (dB) | After, least (dB) | After, at (MHz) |
|---|---|---|---|
| tt | 26.8 | 40.7 | 8.4 |
| ss_cold | 26.2 | 40.8 | 10 |
| ss_hot | 26.4 | 37.7 | 6.7 |
| ff_hot | 26.8 | 38.6 | 8.4 |

The figures below are from this branch, with the OTA extracted and every other block on its
schematic (`signoff sim signoff/cicro.toml BENCH --corner C`). The real PBIAS still lags VDD, and
the earlier balance between that lag and the pair's well current is gone, so the rejection and
the step excursion on the real circuit are lower than on revision 49584e7 until PBIAS is held
firmly to VDD over the band.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Least rejection 10 Hz to 10 MHz (dB), `psrr_wide` | 20.6 | 19.2 | 20.0 | 20.6 |
| Where it falls (MHz) | 3.16 | 2.37 | 2.66 | 4.22 |
| Step excursion (mV), `supply_step_core` | 18.8 | 21.7 | 20.5 | 17.8 |
| Output noise at 100 kHz (nV/rtHz), `noise` | 30.79 | 30.57 | 38.00 | 32.24 |
| R2's share at 100 kHz (nV/rtHz), `noise` | 0.053 | not run | 0.079 | 0.049 |
| Integrated noise 10 Hz to 100 kHz (uVrms), `noise` | 13.96 | 12.77 | 16.20 | 15.65 |
| Phase margin, 2 pF (deg), `loop` | 82.3 | 83.2 | 82.8 | 79.7 |
| Phase margin, 10 pF (deg), `loop` | 78.8 | 80.1 | 79.6 | 75.3 |
| OTA input noise (nV/rtHz), `signoff run signoff/cicro_ota.toml` | 13.43 | 13.67 | 16.60 | 13.79 |

R2's share was read from the noise vectors of the same runs. Its integrated share is 0.012 to
0.018 uVrms. The tail's VSD less Vdsat at ss_cold is 202 mV and M2's at ff_hot 223 mV, as
before (`loop_devices --schematic`).
