# Start-up latch of cicro_bias on a slow supply ramp

## 1 Design

The start-up of `cicro_bias` is a latch on the node IDLE, which is high until the reference runs.
START is EN and IDLE (a NAND and an inverter). While START is high, MS1 pulls PREF, the gate line of the core's lvt mirror, into NBIAS,
which turns both branches on and charges the NMOS gates. MNE, a quarter-size copy of the MN1
diode, then sinks more current than the long keeper MPE, so IDLE falls. The NAND output STARTB
rises, MPE turns off and IDLE stays low with no current flowing. MPR sets IDLE high again while
EN is low. On a supply ramp EN follows VDD, so nothing resets the latch and IDLE must power up
high by itself.

## 2 Failure

Two earlier versions powered up in the released state on the 100 us ramp of the `startup` bench.

- The first version used a "done" node that powered up low and was pulled high by a PMOS copy
  of the PBIAS mirror. Below about 0.3 V of supply, the copy's subthreshold current won against
  the NMOS that held the node low. The node went high and released the start-up before the
  reference could run. At tt the reference then started by itself near 1.06 V, but nothing
  made it do so.
- The present latch without CE. IDLE had capacitance to VSS only (the drain junction of MNE and
  wiring), so it came up low and the latch came up released.

The results after the ramp at ss, -40 C, 1.62 V and the high resistor corner are listed below.

| Version | iref_ua after the ramp | START during the ramp |
|---|---|---|
| Present latch without CE | 0.00077 | never high |
| Present latch with CE | 6.95 | high from 0.8 V of supply until the reference runs near 1.1 V |

The same latch without CE passed on a 10 ms ramp, because MPE's leakage then had time to lift
IDLE. A slow ramp alone is not enough to show that the start-up works.

## 3 Fix

CE, an 8 um by 8 um cap_mim_m3_1 of about 130 fF, couples IDLE to VDD, so IDLE follows the ramp.
STARTB then stays low and MPE holds IDLE high until MNE takes over. A 3 um by 3 um capacitor was
already enough at ss, -40 C. The larger one leaves room for the wire load on IDLE, which is
estimated at 5 fF. Ramps of 2 us, 100 us, 1 ms and 10 ms all start at ss, -40 C and at ff,
125 C.

The latch releases only when MNE wins against MPE. The currents below were simulated with IDLE at
VDD, MPE fully on and NBIAS at its operating point. MNE must stay well above MPE at every corner.

| Corner | MNE (uA) | MPE (uA) | Ratio |
|---|---|---|---|
| tt, 1.8 V, 27 C | 3.05 | 0.54 | 5.6 |
| ss, 1.62 V, -40 C | 2.07 | 0.31 | 6.6 |
| ss, 1.62 V, 125 C | 2.92 | 0.30 | 9.7 |
| ff, 1.98 V, 125 C | 4.53 | 0.83 | 5.4 |
| ff, 1.98 V, -40 C | 3.35 | 0.96 | 3.5 |
| sf, 1.62 V, -40 C | 2.38 | 0.30 | 8.0 |

A first sizing (MNE 12/0.5, MPE 0.42/8) gave a ratio of 1.2 at tt, which mismatch could
overturn and leave MS1 on. MNE became 24/1 and MPE 0.42/20.

## 4 Supply dip with EN high

A dip that stops the reference without firing the power-on reset leaves EN high, so the latch
is not rearmed. The `dip` bench holds EN high and takes the supply from the corner's VDD to a
set level for 5 us, with edges of 0.5 us and of 20 us. The reference restarted after every dip,
as the table below gives (`signoff sim signoff/cicro.toml dip --corner tt,ss_cold,ff_hot`,
schematic). The lowest current is the least during and after the dip, over both edge lengths.

| Dip to (V) | Lowest current, tt (uA) | Lowest current, ss_cold (uA) | Lowest current, ff_hot (uA) | Current 30 us after, every case (uA) |
|---|---|---|---|---|
| 1.2 | 7.68 | 5.16 | 12.1 | as before the dip |
| 1.0 | 6.80 | 4.28 | 10.9 | as before the dip |
| 0.8 | 5.53 | 1.91 | 9.86 | as before the dip |
| 0.6 | 1.98 | 0.095 | 6.55 | as before the dip |
| 0.4 | 0.100 | 0.012 | 1.43 | as before the dip |
| 0 | 0.0014 | 0.0028 | 0.0008 | as before the dip |

The currents before and after are 10.32 uA (tt), 7.05 uA (ss_cold) and 15.46 uA (ff_hot). START
rose above 1 V only on the fast return from 0 V. In every other case it stayed below 13 mV and
the reference grew back from its residual current. With the NMOS pair in weak inversion the loop
gain near zero current is about K = 8, so the zero-current state is not a stable one, and any
leakage seeds the restart. CE couples IDLE to VDD, so a fast return from 0 V fires the start-up
as on a first ramp.
