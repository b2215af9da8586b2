# PBIAS bypass and the wake-up

## 1 Design

MCB in `cicro_bias` bypasses PBIAS to VDD for supply rejection (design note on supply rejection
over the switching band). In power-down MC1 holds PBIAS at VDD, so MCB holds no charge. When EN
rises, PBIAS must fall by M7's source-gate voltage (0.9 to 1.3 V), and MNO, which sinks the
PBIAS branch's 12.5 uA at tt, must take MCB's inversion charge as well as the gates of M5 and M7.

## 2 Failure

`signoff sim signoff/cicro.toml wake --corner ss_cold` with a 300/10 um MCB and nothing else
changed (this branch before the aid, OTA extracted, routed sequencer) missed two rows.

| Figure | Limit | Result |
|---|---|---|
| Wake time | 3 us | 2.19 us |
| Overshoot | 10 mV | 20.5 mV |
| Output from final when READY rises | 1 mV | 1.008 mV |

## 3 Cause

PBIAS was still falling when FAST released the output hold, so M7's current kept rising after
the loop had taken over. The loop carried the output past its final value and back, and READY,
which rises after a fixed count, came before the output had returned within 1 mV. At ss_cold MNO
sinks 8.8 uA (1.25 units of the 7.05 uA branch), and MCB's gate area at 1.27 V of source-gate
voltage holds an estimated 10 pC.

## 4 Fix

While HOLD is high, `cicro_pdsw` connects MPB (four units of MPO) and MNB (four units of MNO) to
PBIAS through two 4/0.5 um NMOS switches. The branch then runs at five times its current with the
same current density in its diodes, so PBIAS settles about five times faster and at the level it
will keep. FAST clears HOLD, the switches open, and PBIAS is already where M7 needs it. In
power-down NBIAS is held at VSS and PBIAS at VDD, so the aid draws no current then. MNB's gate
adds an estimated 4 pF to NBIAS, and with it in place MCB was reduced to 250 um for the rejection
balance.

## 5 Results

The table below gives `wake` on this branch after the fix, one run a corner, OTA extracted,
routed sequencer on transistors.

| Corner | Wake time (us) | Overshoot (mV) | READY distance (mV) |
|---|---|---|---|
| tt | 1.067 | 2.34 | 0.0005 |
| ss_cold | 1.151 | 1.51 | 0.0022 |
| ss_hot | 1.160 | 2.59 | 0.0019 |
| ff_hot | 1.011 | 3.94 | 0.0001 |

The wake time was 0.72 to 0.95 us and the overshoot 0.02 mV at the most before the bypass
(datasheet, revision ad22f3b). The aid does not act after a supply dip that leaves EN high, so
there PBIAS still recovers through MNO alone (design note on READY after a brown-out, attempt 4).
