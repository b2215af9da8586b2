# PMOS leakage at the fast corner in cicro_bias

## 1 Design

Once the reference runs, the start-up of `cicro_bias` holds START low and STARTB and IDLE at
their rails, so no start-up device is meant to conduct. What it still draws is the leakage of its
off transistors. The `startup` bench printed it as `istart_na`, the sum of the drain currents of
MS1 and of every start-up PMOS on VDD, while the bias was simulated from its schematic. It must
stay at a few nA. The extracted bias has no device names to sum by, so the bench now prints the
start-up's nodes instead (START and IDLE at VSS once the reference runs).

## 2 Failure

The first netlist used 0.15 um PMOS in the NAND, the inverter and MPR. At ff, 1.98 V and 125 C the
start-up drew 160 nA after the ramp. The inverter's PMOS MIP (0.84/0.15) gave 145 nA of it and MPR
(0.42/0.15) 15 nA, both off with their full VDD across them.

The off current of single kit devices at ff, 1.98 V and 125 C, with the gate at the source and
1.98 V from drain to source, is listed below per um of width.

| Device | L (um) | Off current per um |
|---|---|---|
| pfet_01v8 | 0.15 | 206 nA |
| pfet_01v8 | 0.35 | 1.8 pA |
| pfet_01v8 | 0.5 | 0.36 pA |
| pfet_01v8_hvt | 0.15 | 0.94 nA |
| pfet_01v8_lvt | 1 | 5.7 nA |
| nfet_01v8 | 0.15 | 0.20 nA |
| nfet_01v8 | 1 | 12 pA |

## 3 Fix

The four start-up PMOS (MPR, MGP1, MGP2, MIP) are 0.35 um long. The start-up current after the
ramp is then 0.10 nA at ff, 125 C and 0.002 nA at tt, 27 C.

## 4 Other devices on PBIAS

The same corner bears on every PMOS whose gate is PBIAS. The lvt devices at L = 1 um leak
5.7 nA/um when PBIAS is clamped to VDD. In a scratch simulation of an EN step, the PBIAS load (M5, M7 and
their FAST copies, 490 um of pfet_01v8_lvt with drains at VSS) drew 2.75 uA at ff, 1.98 V and
125 C in power-down, which exceeds the specification's 1 uA power-down limit by itself.
The reference's own mirror device MPB adds about 40 nA. A pfet_01v8 clamp of 0.15 um length on
PBIAS would also inject about 0.2 uA into PBIAS while the reference runs, so the testbenches
use 0.35 um for it.
