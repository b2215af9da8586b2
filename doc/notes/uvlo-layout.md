# Supply monitor layout

## 1 Design

`cicro_uvlo` is drawn by `layout/cicro_uvlo.tcl`, a Magic script that places the kit's device
generators and wires them by hand-placed stubs, tracks and columns. `make layout` runs it in
batch Magic and writes `build/layout/cicro_uvlo.gds`, which is never committed. The cell
measures 76 by 127 um, 9,655 um2 by the LVS check's area figure, and the resistor string takes
about half of it.

Every device is one finger. Gates leave their row upwards and drains, sources and guard-ring
ties downwards, each on a metal2 stub to a metal3 track in the channel beside the row. A net
that reaches more than one channel, and every port, runs up a metal2 column at the left edge.
The ports are labelled on their columns. The comparator outputs CO and CV are the exception.
Each stays on one track, the lowest in the channel under its pair row, and the mirror row's pins
on it rise into that channel, so that neither output reaches a column. The pull-up and the reset
switch on each output stand at the left end of the pair row, above the mirror, so the track runs
only from the mirror to the inverter. The track above it is left empty, so the nearest VDD
track is two pitches away.

## 2 Floorplan

The rows of the cell are listed below from the top. Each PMOS row stands in one n-well at VDD.

| Row | Devices | Arrangement |
|---|---|---|
| VREF comparator pair | MPV, MRV, MV1, MV2, MT2 | the pull-up and the reset switch, then dummy, A B B A, dummy, then the tail |
| VREF comparator mirror | MV3, MV4, MI2N, MI2P | dummy, A B B A, dummy, then CV's inverter, its PMOS in a well of its own |
| Supply comparator pair | MP, MR, MU1, MU2, MT | the pull-up and the reset switch, then dummy, A B B A, dummy, then the tail |
| Supply comparator mirror | MU3, MU4, MI1N, MI1P | dummy, A B B A, dummy, then CO's inverter, its PMOS in a well of its own |
| Output gate | MG1, MG1B, MG3, MG2, MG2B, MG4, MF | PMOS in one well, then the NMOS and the string's enable switch |
| String | RH, RT, RB, RV, MH | 28 units of res_high_po 1.41 by 51 um and two dummies in one array, MH at its top left |

## 3 Matching

Each input pair device of the VREF comparator (4 by 4 um) is two units of 2 by 4 um, each of the
supply comparator (8 by 2 um) two units of 4 by 2 um, and each mirror device (2 by 2 um)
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

The wiring capacitance of the main nodes, summed over every capacitor of the extraction (C only)
that touches the node, is listed below. The figures for revision faae379 come from the
extraction of `signoff run signoff/cicro_uvlo.toml` and those for revision fde0bca from
`signoff extract signoff/cicro_uvlo.toml cicro_uvlo`. On revision f2fdc6e CO and CV still ran
up the columns and drove the output gate directly.

| Node | faae379 (fF) | Of which to VSS (fF) | Of which to VDD (fF) | fde0bca (fF) | f2fdc6e (fF) |
|---|---|---|---|---|---|
| SNS | 34.2 | 10.9 | 6.2 | 35.3 | 34.9 |
| TV | 28.9 | 8.3 | 5.6 | 24.7 | 24.2 |
| CO | 12.3 | 3.7 | 3.9 | 14.6 | 25.0 |
| CV | 11.2 | 4.1 | 3.1 | 14.3 | 28.4 |
| COB | 14.2 | 5.9 | 5.0 | 14.2 | |
| CVB | 17.9 | 6.5 | 4.9 | 17.8 | |
| GOOD | 6.8 | 3.3 | 2.7 | 6.8 | 16.1 |
| GOODB | 20.5 | 5.0 | 7.5 | 20.5 | |
| DM | 22.0 | 11.1 | 5.2 | 19.6 | 19.7 |
| DV | 22.1 | 11.1 | 5.6 | 18.9 | 19.1 |
| PBIAS | 24.0 | 4.0 | 9.9 | 31.1 | 30.7 |
| EN | 18.5 | 4.0 | 2.8 | 28.0 | 27.4 |

The extraction holds 370 fF of wiring in all, against 393 fF on revision fde0bca. Most of it is
coupling between the metal2 columns, which run side by side for up to 120 um. CO's coupling to
VDD fell from 8.0 to 3.9 fF once its track no longer ran 40 um beside the VDD track to MR at the
far end of the pair row. DM and DV gained about 3 fF each, because the pull-up and reset stubs
of the outputs now cross the mirror's diode track.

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

The run `signoff run signoff/cicro_uvlo.toml -j 2` on revision faae379 (extracted monitor)
ended SIGNOFF FAIL, with zero DRC errors in both decks, an LVS match and the
rising trip met, but the fall delay missed at ss_cold and ss_hot. Its rising trip spans are
listed below beside those of revision fde0bca. The wider supply pair narrows the spread, from a
sigma of about 18 mV to about 12 mV at tt.

| Corner | faae379, mean minus 3 sigma (V) | faae379, mean plus 3 sigma (V) | fde0bca (V) |
|---|---|---|---|
| tt | 1.409 | 1.480 | 1.392 to 1.498 |
| ss_cold | 1.414 | 1.483 | 1.408 to 1.501 |
| ss_hot | 1.402 | 1.473 | 1.383 to 1.490 |
| ff_hot | 1.413 | 1.485 | 1.391 to 1.505 |

The fall testbench of the same run gave the nominal figures below. The trips are taken on ramps
at the slope of the buffer's 100 us ramp, and the delay on the fast fall.

| Corner | Rising trip (V) | Falling trip (V) | Hysteresis (mV) | Fall delay (ns) | Limit (ns) |
|---|---|---|---|---|---|
| tt | 1.4420 | 1.3991 | 42.9 | 66.6 | 80 |
| ss_cold | 1.4460 | 1.4001 | 46.0 | 84.4 | 80 |
| ss_hot | 1.4347 | 1.3913 | 43.4 | 87.7 | 80 |
| ff_hot | 1.4465 | 1.4054 | 41.1 | 43.7 | 80 |

On revision fde0bca the same run gave fall delays of 90.6, 114.3, 115.7 and 60.8 ns at these
corners, with rising trips of 1.4396, 1.4497, 1.4307 and 1.4425 V.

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
