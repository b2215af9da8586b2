# OTA input pair on a filtered well

## 1 Design

The bodies of M1 and M2, and the dummies beside them, sit in an n-well of their own, NW, inside
`cicro_ota`. NW is fed from VDD through R2, a res_high_po of 0.35 by 36.23 um, and held to VSS
by M8, an nfet_01v8 of 160/8 um in eight fingers used as a capacitor. M5 and M7 keep their
bodies at VDD in their own well. No current flows in R2 apart from the well's leakage, so the DC
level of NW stays at VDD and the pair keeps the body bias that sets its headroom at ff_hot
(design note on the input pair in triode at ff, 1.98 V, 125 C).

The two devices are listed below.

| Device | Size | Value at tt | Role |
|---|---|---|---|
| R2 | res_high_po, 0.35 by 36.23 um, snake of four legs | 38 kOhm with its heads | feed from VDD |
| M8 | nfet_01v8, 160/8 um, nf = 8 | 10.1 pF at 1.8 V | well to VSS |

The filter's pole is near 420 kHz and its time constant about 0.4 us. The well's ripple is 2 to
3 dB below the supply's at 300 kHz, 9 to 11 dB below at 1 MHz and 29 to 31 dB below at 10 MHz
(the probe of section 5, extracted OTA, four corners). M8's gate sits at VDD, deep in inversion
at every supply, so its value barely moves. An NMOS capacitor holds 7.9 fF/um2 against about
2 fF/um2 for a MIM, so it was preferred.

## 2 Failure

With the resized OTA (design note on the OTA mirror flicker), `signoff sim signoff/cicro.toml
psrr_wide --corner C` on revision 49584e7, OTA extracted, gave a least rejection from 10 Hz to
10 MHz of 24.5 dB at tt, 22.2 dB at ss_cold, 23.9 dB at ss_hot and 25.0 dB at ff_hot, against
the project row's 26 dB. With PBIAS locked to VDD by an ideal 1 F in a scratch copy of the same
runs, 26.2 to 26.8 dB remained, with the least at 10 MHz.

The first two filters, 200 kOhm and then 100 kOhm with the same capacitor, made READY rise
while the output was still moving after the 5 us supply ramp of `powerup`. The table below
gives the runs (OTA extracted, routed sequencer on transistors). The scratch copy of `powerup`
adds probes on CS and NW and is otherwise the same deck.

| Filter | Run | Corner | NW below VDD when READY rose (V) | READY from final (mV) |
|---|---|---|---|---|
| 200 kOhm, 10 pF | scratch copy, revision 12651a9 | tt | 0.4 | 0.544 |
| 100 kOhm, 10 pF | `powerup`, revision e24769f | tt | not probed | 0.456 |
| 100 kOhm, 10 pF | `powerup`, revision e24769f | ss_cold | 0.10 (scratch copy) | 0.290 |
| pair bodies on VDD, 100 kOhm netlist otherwise | scratch copy | ss_cold | none | 0.003 |

The row's limit is 1 mV.

## 3 Cause

The pair's well was at VDD. Supply ripple on the well moves the pair's channels through the body
effect and reaches N1 and N2 through the drain junctions. The mirror's pole and the unequal loads
of N1 and N2 leave part of this as a differential current into N1, and above the loop's
crossover the Miller loop carries it to the output as a flat share of about C/Cc. Nothing
outside the OTA can remove this path.

A filtered well lags a fast supply change by its time constant, and the output follows the
well's lag at about 3 mV per volt (0.29 mV at 0.10 V in the ss_cold run above). EN rises during
the 5 us ramp, and READY follows the end of the ramp by only 0.34 us at ff_hot and 1.64 us at
ss_cold, so the well must settle within that time. The brown-out dips recover in 1 us, with
the same settling count.

## 4 Fix

The well is filtered inside the OTA, and its time constant is set by the supply's transients.
The figures that set R and C are listed below.

| Concern | Bound | This design |
|---|---|---|
| Band | well ripple below the supply's above the loop's crossover | pole near 420 kHz, -10 dB at 1 MHz, -30 dB at 10 MHz |
| Transients | well nearly settled when READY rises, 0.34 to 1.64 us after the ramp | time constant 0.4 us |
| Forward bias | CS never above NW by a meaningful amount | 0.7 mV at the most on the 5 us ramp, and CS at least 0.34 V below NW in the 100 ns steps (section 5) |
| DC drop | leakage times R | the pair's junctions leak 0.43 nA at ff_hot in the schematic, and an estimated 15 nA for the well's own junction to the substrate gives 0.6 mV |
| Noise | R2's thermal noise reaches the pair only through the body | 0.04 to 0.07 nV/rtHz of 30.8 to 38.0 at the output (section 5) |
| Area | within the cell's outline | drawn in the free area above the tail row, 0.37 % more cell area |

An ideal probe (scratch deck, extracted OTA, PBIAS locked, ideal R and C on the well) showed
that the least rejection falls by about 1 dB as the pole moves from 16 to 320 kHz and by
3.5 dB at 1.8 MHz, because the band's least lies at 6 to 10 MHz. The 420 kHz pole keeps most
of the gain, and a slower well would cost the READY rows more than it adds to the band.

Latch-up was weighed as well. The pair's p+ sources are fed from CS, whose current is limited
by M5 to the tail current, so a transient forward bias cannot hold a parasitic thyristor on.
The pair's well keeps its own n+ ring, and it carries no current in normal operation.

## 5 Results

The scratch probe held PBIAS to VDD with an ideal 1 F and ran the `psrr_wide` deck on the
extracted OTA at each corner, before (revision 49584e7, well at VDD) and after (this branch). It
is not committed.

| Corner | Before, least (dB) | After, least (dB) | After, at (MHz) |
|---|---|---|---|
| tt | 26.8 | 39.5 | 7.1 |
| ss_cold | 26.2 | 39.5 | 5.6 |
| ss_hot | 26.4 | 36.8 | 6.0 |
| ff_hot | 26.8 | 37.6 | 7.9 |

The figures below are from this branch, with the OTA extracted and every other block on its
schematic (`signoff sim signoff/cicro.toml BENCH --corner C`). The real PBIAS still lags VDD, and
the earlier balance between that lag and the pair's well current is gone, so the rejection and
the step excursion on the real circuit are lower than on revision 49584e7 until PBIAS is held
firmly to VDD over the band.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Least rejection 10 Hz to 10 MHz (dB), `psrr_wide` | 20.7 | 19.3 | 20.0 | 20.7 |
| Where it falls (MHz) | 3.16 | 2.37 | 2.66 | 4.22 |
| Step excursion (mV), `supply_step_core` | 18.0 | 20.7 | 19.7 | 17.2 |
| CS above NW in the steps, most (V), scratch copy of `supply_step_core` | -0.50 | -0.34 | -0.55 | -0.68 |
| Output noise at 100 kHz (nV/rtHz), `noise` | 30.79 | 30.57 | 38.00 | 32.24 |
| R2's share at 100 kHz (nV/rtHz), `noise` | 0.041 | not run | 0.067 | 0.036 |
| Integrated noise 10 Hz to 100 kHz (uVrms), `noise` | 13.96 | 12.77 | 16.20 | 15.65 |
| Phase margin, 2 pF (deg), `loop` | 82.3 | 83.2 | 82.8 | 79.7 |
| Phase margin, 10 pF (deg), `loop` | 78.8 | 80.1 | 79.6 | 75.3 |
| OTA input noise (nV/rtHz), `signoff run signoff/cicro_ota.toml` | 13.43 | 13.67 | 16.60 | 13.79 |

R2's share was read from the noise vectors of the same runs, and its integrated share is 0.007
to 0.013 uVrms. The noise and the margins equal those of the OTA before the well was filtered
(design note on the OTA layout) within 0.02 nV/rtHz and 0.5 degrees. The tail's VSD less Vdsat
at ss_cold is 202 mV and M2's at ff_hot 223 mV, as before (`loop_devices --schematic`, 200 kOhm
revision, which does not change the DC level of NW).

The output error over 30 mismatch seeds at tt (`error --samples 30`) spans -4.18 to +4.83 mV
as mean and 3 sigma, against the specification's 15 mV. The power-down current at ff_hot is
0.204 uA (`powerdown`, clock running).

The transient rows on this branch are listed below, with the routed sequencer on transistors.
The scratch copy of `powerup` is the same deck with probes on CS and NW.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| READY from final after a 5 us ramp (mV), `powerup` | 0.155 | 0.033 | 0.142 | 0.603 |
| CS above NW during the ramp, most (mV), scratch copy | not run | 0.7 | not run | not run |
| NW below VDD when EN rises (V), scratch copy | not run | 0.16 | not run | not run |
| READY from final after a brown-out (mV), `brownout` | 0.632 | 0.766 | not run | not run |

A scratch copy of each run with the pair's bodies moved back to VDD, the netlist otherwise the
same, separates the well's share. After the ramp at ff_hot, where READY rises only 0.34 us after
the ramp ends, it gave 0.213 mV against 0.603 mV with the filtered well (0.003 mV against
0.290 mV at ss_cold in the 100 kOhm netlist), so the well still costs 0.39 mV of the row's
1 mV at ff_hot. After the brown-out at ss_cold it gave 0.902 mV, worst after the dip to 0 V,
against 0.766 mV with the filtered well. The well moves the worst case from that dip
(0.902 to 0.766 mV) to the dip to 1.0 V (0.039 to 0.391 mV). The output's distance when READY
falls, a row that stays open, is 24.7 mV at ss_cold against 21.7 mV with the bodies on VDD.

The wake-up and the supply current were run on revision e24769f (100 kOhm), where the supply was
steady and the smaller resistor can only shorten the well's recovery. The wake time is 1.03 to
1.25 us, the overshoot 0.93 to 4.21 mV and READY rises 0.015 to 0.044 mV from final (`wake`,
four corners). The supply current at tt is 421.1 uA (`supply`).

## 6 Resistor cut to 15 kOhm

With the PBIAS filter of `cicro_pdsw` merged (design note on supply rejection over the switching
band), the 38 kOhm well set the READY rows. The signoff run of revision 6da9883 (OTA extracted)
gave READY 0.76 mV (tt) and 0.82 mV (ss_cold) from final after the brown-out, and 0.48 mV after
the 5 us ramp at ff_hot, because GOOD rises while the supply is still climbing and the well then
lags it by the ramp rate times its time constant. The output follows the well at about 3 mV/V.

A scratch worktree of that revision with R2 shortened to 14.3 um (schematic OTA, `signoff sim
... --schematic`) was run against the same revision's schematic, with the results below.

| Figure | 38 kOhm | 15 kOhm |
|---|---|---|
| Least rejection 10 Hz to 10 MHz, four corners (dB), `psrr_wide` | 35.1 to 37.3 | 34.1 to 35.9 |
| READY after the 5 us ramp at ff_hot (mV), `powerup` | 0.449 | 0.211 |
| READY after the brown-out, tt and ss_cold (mV), `brownout` | not run | 0.111 and 0.101 |

The well now costs about 1 dB of rejection and no longer shows in the READY rows. R2 is drawn as
two legs of 9.2 um, which the extraction reads as 0.35 by 14.37 um, 15.3 kOhm at tt, so the
time constant is 0.15 us and the pole near 1 MHz. The signoff run of revision b23a2b2 (OTA
extracted, other blocks on schematic transistors) gave the figures below.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Least rejection 10 Hz to 10 MHz (dB), `psrr_wide` | 34.7 | 34.5 | 33.0 | 33.2 |
| Step excursion (mV), `supply_step_core` | 2.27 | 2.40 | 2.54 | 2.34 |
| READY from final after a 5 us ramp (mV), `powerup` | 0.024 | 0.011 | 0.020 | 0.229 |
| READY from final after a brown-out (mV), `brownout` | 0.131 | 0.122 | not run | not run |

The DC drop across R2 is now about 0.2 mV for the estimated 15 nA of well leakage at ff_hot.
`signoff run signoff/cicro_ota.toml` on b23a2b2 ends SIGNOFF PASS with an area of 23873 um2.
