# Power-down switches layout

## 1 Design

`cicro_pdsw` is drawn by `layout/cicro_pdsw.tcl`, a Magic script that places the kit's device
generators and wires them in three layers. `make layout` runs it in batch Magic and writes
`build/layout/cicro_pdsw.gds`, which is never committed. The cell measures 11,681 um2 by the
LVS check's area figure, about 95 by 122 um, and half of it is the PMOS capacitor MCB and the
PBIAS filter's resistors.

Every MOS generator is called with its gate contacts on top only. A gate therefore leaves its
device upward in metal1, and every source, drain, resistor head and guard ring leaves downward.
Each channel between two rows holds one metal2 track for each net of the row above and, below
those, one track for each net of the row below, so the metal1 stubs from the two rows never
meet. A net with tracks in more than one channel is joined by a metal3 column, placed on a
0.8 um grid at the free position nearest the middle of its pins. No general router is used,
and the script checks nothing beyond its own column search, so DRC and LVS are the checks of
the drawing.

## 2 Floorplan

The rows are listed below from the top.

| Row | Devices | Arrangement |
|---|---|---|
| 1 | MI1, MC1, MC5, MH1, MH3, MH5, MG1, MG2, MR2, MR3, MR5, MR8, MR10, XCH | small PMOS in one n-well, the hold's 8 um MIM at the right |
| 2 | MI2, MC2 to MC4, MD, MH2, MH4, MH6, MG3, MG4, MSP, MSN, MSG, MR1, MR4, MR6, MR9, MR7 | small NMOS, the reset's 8 by 8 um MR7 at the right |
| 3 | MNB, MCB (first half), MPB | 20 fingers of 24 um, 5 fingers of 25 by 10 um, 2 fingers of 18.18 um |
| 4 | MCB (second half), RF1 to RF4 | 5 fingers of 25 by 10 um, four rows of ten 0.35 um bars in one n-well |

Each device has the kit's own guard ring, tied to VDD for a PMOS or a resistor and to VSS for an
NMOS, so VSS is the one net that taps the substrate. A run of PMOS devices or resistors in a row
shares one painted n-well.

## 3 Device sizes

Every device keeps the schematic's W and L. The reset's long devices (MR1, MR4, MR5, and MR7 as
one 8 by 8 um gate) and the hold's MH5 and MH6 are drawn as single devices of the schematic's
sizes, so the reset's delay is set by the same gate area as before. No other device needs
matching.

The finger counts of three devices were changed in the schematic to the drawn ones, because
nothing depends on them and the extracted netlist simulates every finger as a device of its
own. They are listed below.

| Device | W / L (um) | Fingers before | Fingers drawn |
|---|---|---|---|
| MNB | 480 / 1 | 40 | 20 |
| MCB | 250 / 10 | 30 | 10, in two rings of 5 |
| MPB | 36.36 / 0.99 | 4 | 2 |

MCB's fingers are 25 um wide, because a wider finger leaves the middle of its diffusion more
than 15 um from the well tap (section 6.2).

The filter is 1 MOhm in four resistors RF1 to RF4 of res_high_po at 0.35 um. Each resistor is
ten straight bars of 21.94 um, joined in series by metal1 at alternate ends, and the schematic
holds the same 40 units (RF1A to RF4J) on the kit's 0.35 um model. The two netlists therefore
carry the same resistors. The 40 units give 1.0034 MOhm at tt with 10 mV on each unit (a
scratch ngspice deck of the units), against 1.0027 MOhm for the former four units of 257 um on
the generic res_high_po model.

## 4 Wiring capacitance

The wiring capacitance of the main nodes, summed over every coupling capacitor of `signoff
extract signoff/cicro_pdsw.toml cicro_pdsw` (C only), is listed below against the estimates
that the schematic carried before the layout. The extraction holds 1,002 fF of wiring in all.

| Node | Extracted (fF) | Of it to VSS (fF) | Of it to VDD (fF) | Former estimate (fF) |
|---|---|---|---|---|
| PGATE | 127 | 20 | 85 | 20 to VDD, 5 to VSS |
| PBIAS | 47 | 9 | 16 | |
| NBIAS | 67 | 38 | 0 | |
| HOLD | 14 | 9 | 3 | 5 |
| HOLDB | 33 | 12 | 11 | 3 |
| SHORT | 15 | 7 | 4 | 5 |
| ENB | 10 | 7 | 1 | 5 |
| RST | 16 | 4 | 3 | 5 |
| PBD | 19 | 5 | 5 | 5 |
| PBN | 67 | 36 | 0 | 5 |
| GX | 2 | 1 | 0 | 1 |

PBN and NBIAS couple 29 fF to each other, most of it inside MNB between its drain columns and
its gate fingers. PGATE carries 20 fF to VSS, four times the former estimate, because its
tracks and column are not drawn over VDD as the schematic's note on the filter asks
(section 5).

## 5 Results

The block's own row was judged by `signoff run signoff/cicro_pdsw.toml -j 2`, which ended
SIGNOFF PASS in 7 s with no DRC error in either deck and the LVS match. Its figure and the
bench at the other corners (`signoff sim signoff/cicro_pdsw.toml pdsw_leakage`, extracted) are
listed below.

| Corner | Power-down VDD current (uA) | Limit (uA) |
|---|---|---|
| tt | 0.00009 | |
| ss_cold | 0.00005 | |
| ss_hot | 0.0061 | |
| ff_hot | 0.0101 | at most 0.2 |

The same bench on the schematic gives 0.0100 uA at ff_hot. The clamped nodes take less than
0.1 pA each from their loads, which carry only gates and the output's 50 kOhm.

The buffer's benches were run at tt with the switches extracted (`signoff sim
signoff/cicro.toml BENCH --corner tt`) and with the switches on their new schematic and the
OTA still extracted (the same configuration without the switches' layout entry). The wake
runs were limited to trim code 0 (`--at code=0`). The figures are listed below.

| Bench, figure | Switches extracted | Switches on schematic |
|---|---|---|
| noise, output noise at 100 kHz (nV/rtHz) | 30.01 | 30.01 |
| psrr, supply rejection at 100 kHz (dB) | 60.80 | 59.63 |
| psrr_wide, least rejection 10 Hz to 10 MHz (dB) | 33.38 at 6.7 MHz | 34.74 at 6.3 MHz |
| wake, code 0, wake-up time (us) | 0.935 | 0.931 |
| wake, code 0, output error at READY (mV) | 0.0012 | 0.0017 |
| wake, code 0, overshoot (mV) | 0.021 | 0.021 |
| wake, code 0, run time (min) | 6.2 | 5.8 |
| powerdown, core's power-down current, code 0 (nA) | 0.684 | 0.659 |
| powerdown, whole macro's power-down current, code 0 (nA) | 1.497 | 1.472 |

The least supply rejection falls by 1.4 dB with the drawn switches and still meets its row of
26 dB.

## 6 Layout failures

### 6.1 Metal2 notches at vias

The first drawing had metal2 tracks 0.3 um wide. The kit's via1 and via2 pads are 0.36 and
0.38 um high, so two vias on one track a few nanometres apart left notches under 0.14 um
(met2.2 in Magic, m2.2 in KLayout). Tracks and columns are now 0.4 um wide, wider than every
pad.

### 6.2 Well tap distance in MCB

MCB was first drawn as five fingers of 50 um in one ring. The middle of its two inner drain
columns stood more than 15 um from any n-tap (LU.3 in Magic). It is now two rings of five
fingers of 25 um.

### 6.3 Snake resistors in an n-well

The resistors were first drawn as the kit's snakes of eight legs with an n-well guard ring, as
the schematic puts their body on VDD. The kit's snake leaves its lower bends closer than
0.525 um to its own n-tap (rpm.3 with nsd.5a in Magic), at every leg count and length tried,
while its straight bars pass. They are now straight bars joined by metal1.

### 6.4 Resistor length in LVS

With the bars drawn, LVS reported RF1 as 896.76 um in the schematic against 877.6 um in the
layout, because the match merges series resistors and compares their summed length. Four units
of equal resistance would have been 219.4 um each and 2 % low, since each bar carries its own
head resistance. The schematic now holds the ten drawn units of each resistor.
