# Supply monitor layout

## 1 Design

`cicro_uvlo` is drawn by `layout/cicro_uvlo.tcl`, a Magic script that places the kit's device
generators and wires them by hand-placed stubs, tracks and columns. `make layout` runs it in
batch Magic and writes `build/layout/cicro_uvlo.gds`, which is never committed. The cell
measures 76 by 124 um, 9,466 um2 by the LVS check's area figure, and the resistor string takes
about half of it.

Every device is one finger. Gates leave their row upwards and drains, sources and guard-ring
ties downwards, each on a metal2 stub to a metal3 track in the channel beside the row. A net
that reaches more than one channel, and every port, runs up a metal2 column at the left edge.
The ports are labelled on their columns. The comparator outputs CO and CV are the exception.
Each stays on one track, the lowest in the channel under its pair row, and the mirror row's pins
on it rise into that channel, so that neither output reaches a column.

## 2 Floorplan

The rows of the cell are listed below from the top. Each PMOS row stands in one n-well at VDD.

| Row | Devices | Arrangement |
|---|---|---|
| VREF comparator pair | MV1, MV2, MT2, MPV, MRV | dummy, A B B A, dummy, then the tail, the pull-up and the reset switch |
| VREF comparator mirror | MV3, MV4, MI2N, MI2P | dummy, A B B A, dummy, then CV's inverter, its PMOS in a well of its own |
| Supply comparator pair | MU1, MU2, MT, MP, MR | dummy, A B B A, dummy, then the tail, the pull-up and the reset switch |
| Supply comparator mirror | MU3, MU4, MI1N, MI1P | dummy, A B B A, dummy, then CO's inverter, its PMOS in a well of its own |
| Output gate | MG1, MG1B, MG3, MG2, MG2B, MG4, MF | PMOS in one well, then the NMOS and the string's enable switch |
| String | RH, RT, RB, RV, MH | 28 units of res_high_po 1.41 by 51 um and two dummies in one array, MH at its top left |

## 3 Matching

Each input pair device (4 by 4 um) is two units of 2 by 4 um, and each mirror device (2 by 2 um)
is two units of 1 by 2 um, in A B B A order with a dummy of the same size at each end of the
row. Neighbouring units share their guard ring, and every unit has its drain on the left, so the
units of both devices are drawn alike. The pair dummies have their gate, drain and source on
the well, and the mirror dummies on VSS.

The string is one array of 30 units of 1.41 by 51 um, every unit with the kit's own head
contacts and a unit on each side. The end units are dummies with both heads on the guard ring.
From VDD the string runs through positions p0 to p8, jumps to p19 to p27, and returns through
p18 to p9, so that the 18 units above SNS and the 10 below it share one centroid and a linear
gradient across the array leaves the tap's ratio. Heads are joined in metal1 just beyond the
guard ring, top and bottom alternately, and the two jumps run in metal3. RH, the unit that MH
shorts, is p0, next to MH.

The schematic now holds the same 28 units in series (RH, RT1 to RT17, RB1 to RB5, RV1 to RV5),
so that the drawn and the schematic netlists match unit for unit. Each simulated unit now
carries its own heads. The nominal rising trip of `benches/uvlo_trip.sp` on the two schematics
is listed below (`signoff sim signoff/cicro_uvlo.toml uvlo_trip --samples 0 --schematic`, the
former schematic through a copy of the configuration). The change moves the trip up by 0.9 to
1.7 mV, and also removes the former 5 fF wire-load estimates.

| Corner | Four resistors (V) | 28 units (V) | Shift (mV) |
|---|---|---|---|
| tt | 1.4402 | 1.4414 | +1.2 |
| ss_cold | 1.4524 | 1.4533 | +0.9 |
| ss_hot | 1.4278 | 1.4292 | +1.4 |
| ff_hot | 1.4379 | 1.4396 | +1.7 |

## 4 Wiring

The wiring capacitance of the main nodes, summed over every capacitor of `signoff extract
signoff/cicro_uvlo.toml cicro_uvlo` (C only) that touches the node, is listed below for this
revision and for revision f2fdc6e, where CO and CV still ran up the columns and drove the output
gate directly.

| Node | Extracted (fF) | Of which to VSS (fF) | Of which to VDD (fF) | Revision f2fdc6e (fF) |
|---|---|---|---|---|
| SNS | 35.3 | 10.7 | 6.3 | 34.9 |
| TV | 24.7 | 7.6 | 5.7 | 24.2 |
| CO | 14.6 | 4.2 | 8.0 | 25.0 |
| CV | 14.3 | 4.2 | 7.7 | 28.4 |
| COB | 14.2 | 5.9 | 5.0 | |
| CVB | 17.8 | 6.4 | 4.9 | |
| GOOD | 6.8 | 3.3 | 2.7 | 16.1 |
| GOODB | 20.5 | 5.0 | 7.5 | |
| DM | 19.6 | 11.1 | 3.5 | 19.7 |
| DV | 18.9 | 10.8 | 3.2 | 19.1 |
| PBIAS | 31.1 | 4.2 | 9.5 | 30.7 |
| EN | 28.0 | 8.8 | 4.4 | 27.4 |

The extraction holds 393 fF of wiring in all. Most of it is coupling between the metal2 columns,
which run side by side for up to 120 um. EN couples 10 fF into PBIAS on adjacent columns. CO's
track still runs about 40 um, from MU4's drains to MR at the far end of the pair row, beside the
VDD track of the same channel, and that run holds most of its 8 fF to VDD.

## 5 Results

The monitor has two rows. The first holds its rising trip, mean and 3 sigma over 30 fixed seeds,
to 1.30 to 1.55 V at every corner. Its bench, `benches/uvlo_trip.sp`, runs the monitor with the
reference (`cicro_bias`) on its schematic, because a row on a cell with no layout fails. The
reference's netlist is therefore included as a model file in `signoff/cicro_uvlo.toml`, and the
monitor alone is extracted. VREF is 0.5 V through 1 kOhm, EN follows a kit inverter from a reset
that falls at 1.0 V of supply, and GOOD drives a kit buffer. The supply reaches 1.2 V in 2 us and
then rises at the slope of the buffer's 100 us ramp. The second row holds the delay of GOOD in a
fall of the supply to 1.0 V in 1 us, on `benches/uvlo_fall.sp` (design note on the supply
monitor's fall detection).

The run `signoff run signoff/cicro_uvlo.toml -j 2` on this revision (extracted monitor) ended
SIGNOFF FAIL in 89 s of wall time, with zero DRC errors in both decks, an LVS match and the
rising trip met, but the fall delay missed at three corners. Its rising trip spans are listed
below.

| Corner | Mean minus 3 sigma (V) | Mean plus 3 sigma (V) |
|---|---|---|
| tt | 1.392 | 1.498 |
| ss_cold | 1.408 | 1.501 |
| ss_hot | 1.383 | 1.490 |
| ff_hot | 1.391 | 1.505 |

The fall testbench of the same run gave the nominal figures below. The trips are taken on ramps
at the slope of the buffer's 100 us ramp, and the delay on the fast fall.

| Corner | Rising trip (V) | Falling trip (V) | Hysteresis (mV) | Fall delay (ns) | Limit (ns) |
|---|---|---|---|---|---|
| tt | 1.4396 | 1.3959 | 43.6 | 90.6 | 80 |
| ss_cold | 1.4497 | 1.4032 | 46.5 | 114.3 | 80 |
| ss_hot | 1.4307 | 1.3865 | 44.2 | 115.7 | 80 |
| ff_hot | 1.4425 | 1.4006 | 41.8 | 60.8 | 80 |

The figures below and to the end of this section come from revision f2fdc6e, before the output
path was changed.

The same bench on the schematic (`signoff sim signoff/cicro_uvlo.toml uvlo_trip --schematic`)
gave the spans below over the same 30 seeds. The extracted sigma is 16.0 mV at tt against
14.2 mV on the schematic, where each pair and mirror device is one transistor with one draw.

| Corner | Schematic, mean minus 3 sigma (V) | Schematic, mean plus 3 sigma (V) |
|---|---|---|
| tt | 1.392 | 1.478 |
| ss_cold | 1.410 | 1.487 |
| ss_hot | 1.381 | 1.465 |
| ff_hot | 1.389 | 1.477 |

The nominal extracted trip is 1.4 to 5.7 mV above the schematic's. At tt, 3.3 mV of the 4.3 mV comes
from the wiring capacitance, which slows the comparators on the rising supply (the same
extracted netlist without its capacitors gives 1.4426 V).

The slope of the supply sets the trip through the comparators' delay. At tt the nominal
extracted trip is 1.4500, 1.4457 and 1.4431 V for ramps of 50, 100 and 200 us
(`signoff sim signoff/cicro_uvlo.toml uvlo_trip --corner tt --samples 0 --at ramp=50u,100u,200u`).
An earlier form of the bench, which ramped from 0 V with no step to 1.2 V, gave 1.4457 V on a
100 us ramp and 1.4603 V on a 20 us ramp (the same command with `--at ramp=20u,100u`). A short
ramp thus reads 15 mV high, so the bench keeps the buffer's slope and shortens only the part
below 1.2 V, which does not move the trip.

With the monitor extracted in `signoff/cicro.toml` (every other block but the OTA on its
schematic), the buffer's own benches at tt gave the figures below against the same benches with
the monitor on its schematic (`signoff sim signoff/cicro.toml BENCH --corner tt --samples 0`).

| Bench | Figure | Monitor extracted | Monitor on schematic |
|---|---|---|---|
| uvlo | rising trip (V) | 1.4458 | 1.4416 |
| uvlo | falling trip (V) | 1.3988 | 1.4002 |
| uvlo | hysteresis (mV) | 46.96 | 41.44 |
| psrr | rejection at 100 kHz (dB) | 59.94 | 59.80 |
| loop | phase margin, 2 pF and 10 pF (deg) | 81.9, 78.4 | 81.9, 78.4 |
| noise | output noise at 100 kHz (nV/rtHz) | 30.01 | 30.01 |
| noise | integrated, 10 Hz to 100 kHz (uVrms) | 13.88 | 13.88 |

The buffer's own monitor row, the rising trip of `benches/uvlo.sp` over 30 seeds at tt and
ss_cold, was run with the monitor extracted (`signoff sim signoff/cicro.toml uvlo`, the OTA
extracted and the other blocks on their schematics, 8 minutes on two cores). It is met with the
spans below, against 1.38 to 1.51 V on the schematic monitor in the datasheet's run.

| Corner | Mean minus 3 sigma (V) | Mean plus 3 sigma (V) | Limit (V) |
|---|---|---|---|
| tt | 1.381 | 1.512 | 1.30 to 1.55 |
| ss_cold | 1.402 | 1.519 | 1.30 to 1.55 |

## 6 Layout failures

The first drawn revision passed DRC in both decks and matched in LVS, so no layout failure was
met. The resistor units extract at l = 51 um, the schematic's length.

When the mirror rows' pins on CO and CV were first sent up into the pair row's channel, each
stub was drawn from the pair row's height instead of its own row's, which shorted MP's and MR's
drains to VDD and left MU4 open in LVS. Every pin now keeps the band of its own row for its
height, and the match was restored.
