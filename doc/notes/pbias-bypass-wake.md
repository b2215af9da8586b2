# PBIAS bypass and the wake-up

## 1 Design

MCB holds PGATE, the gates of M5 and M7, to VDD behind the PBIAS filter in `cicro_pdsw` (design
note on supply rejection over the switching band). In power-down MC1 holds PBIAS and MC5 holds
PGATE at VDD, so MCB holds no charge. When EN rises, PGATE must fall by M7's source-gate voltage
(0.9 to 1.3 V), and MNO, which sinks the PBIAS branch's 12.5 uA at tt, must take MCB's
inversion charge as well as the gates of M5 and M7.

While SHORT is high (HOLD, or GOOD low), MSG shorts the filter's series arm and MPB and MNB, four
units of MPO and of MNO, join the PBIAS branch through MSP and MSN. The branch then runs at five
times its current with the same current density in its diodes, so PBIAS and PGATE settle about
five times faster and at the level they will keep. FAST clears HOLD, SHORT falls, the switches
open, and PGATE is already where M7 needs it. In power-down NBIAS is held at VSS and PBIAS at
VDD, so the aid draws no current then.

## 2 Failure

`signoff sim signoff/cicro.toml wake --corner ss_cold` with a 300/10 um MCB on PBIAS and nothing
else changed (the branch of the first repair before the aid, OTA extracted, routed sequencer)
missed two rows.

| Figure | Limit | Result |
|---|---|---|
| Wake time | 3 us | 2.19 us |
| Overshoot | 10 mV | 20.5 mV |
| Output from final when READY rises | 1 mV | 1.008 mV |

After a dip to 0 V with EN high HOLD is not set, so in the first repair the aid did not act and
PBIAS recovered through MNO alone. `brownout` then gave READY 0.275 mV (tt) and 0.497 mV
(ss_cold) from final, against 0.004 and 0.006 mV before the bypass.

## 3 Cause

PBIAS was still falling when FAST released the output hold, so M7's current kept rising after
the loop had taken over. The loop carried the output past its final value and back, and READY,
which rises after a fixed count, came before the output had returned within 1 mV. At ss_cold MNO
sinks 8.8 uA (1.25 units of the 7.05 uA branch), and MCB's gate area at 1.27 V of source-gate
voltage holds an estimated 10 pC.

Behind the filter the same charge is slower still to recover without help, because whatever is
left at FAST then settles through the series arm's 18 us time constant. A scratch copy of this
branch's `wake` run at ss_cold with MSP and MSN held open left the output at 0.38 V when READY
rose at 2.19 us.

## 4 Fix

The aid and the bypass of the filter are driven by SHORT, a NAND of HOLDB and GOOD in
`cicro_pdsw`, so they act from power-down until FAST and again while the monitor reads a
brown-out. GOOD is low in power-down, because the monitor's outputs are held with EN low, so
SHORT is then defined and the NAND draws no current. MNB's gate adds an estimated 4 pF to NBIAS.

## 5 Results

The table below gives `wake` on this branch, one run a corner, OTA extracted, routed sequencer
on transistors, with the figures of the first repair and of revision ad22f3b before any bypass.

| Corner | Wake time (us) | Overshoot (mV) | READY distance (mV) | First repair, wake time / overshoot |
|---|---|---|---|---|
| tt | 0.950 | 0.00002 | 0.0007 | 1.067 us / 2.34 mV |
| ss_cold | 1.130 | 0.00006 | 0.0018 | 1.151 us / 1.51 mV |
| ss_hot | 1.029 | 0.00006 | 0.0016 | 1.160 us / 2.59 mV |
| ff_hot | 0.810 | 0.00007 | 0.0021 | 1.011 us / 3.94 mV |

Before any bypass (datasheet, revision ad22f3b) the wake time was 0.72 to 0.95 us and the
overshoot 0.02 mV at the most. The output moved by 1 to 3 uV between READY and the end of each
run, 3.3 us later, as PGATE finished settling through the filter.

The `brownout` runs at tt and ss_cold on this branch are given below, with the first repair's.

| Figure | First repair, tt | First repair, ss_cold | This branch, tt | This branch, ss_cold |
|---|---|---|---|---|
| Output from final when READY returns, worst | 0.275 mV | 0.497 mV | 0.021 mV | 0.029 mV |
| Output from final when READY falls, dip to 1.0 V | 2.45 mV | 5.00 mV | 0.66 mV | 0.94 mV |
| Same, dip to 0 V | 7.13 mV | 15.1 mV | 1.19 mV | 2.36 mV |
| Time READY stood high with the output outside 1 mV | 681 ns | 531 ns | 607 ns | 217 ns |
| Spread of the three final values | not recorded | not recorded | 0.113 mV | 0.151 mV |

After the dip to 0 V the output settled 0.12 mV (tt) to 0.15 mV (ss_cold) below its value before
the dip, and crept back by about 0.01 mV/us. GOOD rises at 1.49 to 1.51 V while the supply is
still ramping back, so SHORT falls before PBIAS has settled, and the rest reaches PGATE through
the filter's time constant. This is far inside the 1 mV of `brownout_ready`.
