# Output overshoot on the release of PD

## 1 Design

While EN is low the switches hold PBIAS at VDD and N1, NBIAS and OUT at VSS. When EN rises, the
reference starts and PBIAS settles, but the output does not yet regulate. A latch in
`cicro_pdsw` keeps HOLD high from power-down until FAST rises. While HOLD is high, MD ties N1 to
OUT, so M6 runs as a diode on M7's current and OUT waits at M6's gate voltage (0.66 to 0.74 V).
FAST clears the latch, MD opens and the first stage takes N1 from its operating point. The
output then slews on at I5/Cc with M6 already conducting, and it reaches its final value within
the FAST interval without overshoot. The latch stays released until EN falls, so FAST can end
without moving the output.

MD is the output's fast-charge device. It lets M7 charge OUT at full current during the bias
interval, with N1 and Cc at the voltages the loop will need.

## 2 Failure

In the first circuit, EN released every clamp at once and the start-up kick MS2 pulled PBIAS to
about 0.07 V. M7 then drove several milliamperes into OUT while N1 still had to rise from VSS,
so M6 conducted late. The `wake` runs peaked at 1.41 V (tt), 1.23 V (ss_cold), 1.30 V (ss_hot)
and 1.58 V (ff_hot) about 0.1 us after PD fell. The FAST legs, switched copies of M5 and M7,
moved the settled output by 50 to 75 mV when they turned on and again when they turned off.

## 3 Cause

The output stage is class A. Once OUT has reached its final value with M6 off, N1 must still
rise by a threshold, and through Cc that lifts OUT further. The loop regulates without overshoot
only if M6 conducts before OUT arrives. Each change of bias current at a FAST edge was a load step
that the loop had to absorb.

## 4 Fix

The changes below were made.

| Block | Change | Reason |
|---|---|---|
| `cicro_pdsw` | latch MH1 to MH6, set by EN low and cleared by FAST, with CH from HOLDB to VDD | holds the output until the bias has settled, and powers up released when EN is already high |
| `cicro_pdsw` | MD, 2/0.15 um NMOS from OUT to N1, gate HOLD | M6 as a diode on M7, so N1 waits at its operating point |
| `cicro_pdsw` | FAST legs MF1 to MF4 and the FAST inverter removed, port CS removed | no bias step at the FAST edges |
| `cicro_bias` | PBIAS kick MS2 removed | MNO, driven by the NBIAS kick, settles PBIAS within about 0.15 us |

With the kick gone the PBIAS line also loses the gates of MF2 and MF4, about half its load. The
sequencer's counts are unchanged (BIAS_CYCLES 10, FAST_CYCLES 12, SETTLE_CYCLES 20).

## 5 Results

The table below gives the `wake` runs that closed the case, one `signoff sim` run a corner, with
the 40 uA tail, schematic transistors and the sequencer's mapped netlist. Section 6 gives the
runs after the 50 uA tail. The precharge peak is the highest output before
FAST rises.

| Corner | Wake time (us) | Overshoot (mV) | Output error (mV) | READY distance (mV) | Precharge level and peak (V) |
|---|---|---|---|---|---|
| tt | 0.830 | 0.0013 | -0.084 | 8.0e-7 | 0.663, 0.827 |
| ss_cold | 0.948 | 1.1e-6 | -0.569 | 1.4e-7 | 0.718, 0.725 |
| ss_hot | 0.874 | 4.8e-5 | 0.236 | 1.1e-6 | 0.737, 0.867 |
| ff_hot | 0.717 | 0.0089 | 0.725 | 2.4e-6 | 0.697, 0.952 |

The output rises monotonically from the precharge level to its final value at every corner, with
no undershoot after FAST and no step when FAST ends. The precharge peak comes from the PBIAS
undershoot that follows the NBIAS kick, and it stays below the final value. A scratch core deck
with EN and FAST from kit inverters showed the same shape at ff with -40 C, ff_hot at 1.62 V and
ss_cold at 1.98 V, with no sample above the final value.

## 6 Second failure, after the 50 uA tail

With the OTA sized for a 50 uA tail, MNO grew to 1.25 units of MN1 for the 12.5 uA PBIAS unit.
The `wake` run at ff_hot then overshot by 56.8 mV: the held output peaked at 1.058 V 0.11 us
after PD fell. A core deck with EN and FAST from kit inverters (EN at 0.1 us, FAST at 0.75 us)
showed the cause. The start-up's MS1 (1/0.15 um) drove NBIAS to 0.645 V against its final
0.477 V, the larger MNO then pulled PBIAS to 0.59 V, and M7's current spike lifted OUT above the
M6 diode's level before N1 could follow.

MS1 was made 0.42/1 um. The same deck then gave the precharge peaks below, with the reference
at its final current before 0.7 us at every corner.

| MS1 (um) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 1/0.15 | 0.916 V | 0.765 V | 0.931 V | 1.049 V |
| 0.42/1 | 0.744 V | 0.750 V | 0.789 V | 0.816 V |

`startup` with 30 seeds at the four corners and `dip` at tt, ss_cold and ff_hot still met their
rows (6.29 uA and 7.05 uA at the least), and `wake` at ff_hot gave 0.020 mV of overshoot.

## 7 Operating point of the hold latch

The small-signal benches drove FAST low, the level that follows wake-up, and the latch then
has two stable states in `.op`. The OTA noise bench found the held state at ss_cold, ss_hot and
ff_hot (535 to 1670 nV/rtHz), while the buffer's benches happened to find the released one.
Every `.op` bench now drives FAST high, which clears the latch, so the operating point is the
released state that the macro keeps after every wake-up.
