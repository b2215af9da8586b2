# Reference layout

## 1 Design

`cicro_bias` is drawn by `layout/cicro_bias.tcl`, a Magic script that places the kit's device
generators and wires them. `make layout` runs it in batch Magic and writes
`build/layout/cicro_bias.gds`, which is never committed. The cell measures 7,242 um2 by the
LVS check's area figure (`signoff run signoff/cicro_bias.toml -j 2`, revision 681d22f). Every
device keeps the schematic's size and finger count, so the extracted netlist holds the
schematic's 25 devices after parallel fingers are merged and shorted dummies are dropped.

Each device leaves its guard ring in metal1 stubs, gates upwards and drains and sources
downwards, and each stub ends in a via1 on a metal2 bus that carries one net across the channel
between two rows. Metal3 columns at both sides join the buses of a net, so no two wires of one
layer cross. The devices of the outer rows have no bottom gate contacts, which leaves their
source and drain columns free to leave downwards.

## 2 Floorplan

The rows of the cell are listed below from the top. R1 stands to the right of the column
channel, and XCE beyond it at the height of the array.

| Row | Devices | Arrangement |
|---|---|---|
| PMOS | MPA, MPB, MPO, MPR, MPE, MGP1, MGP2, MIP | dummy, MPA, MPB, dummy with shared rings, then the others on one diffusion baseline in one n-well |
| Array | MN2A to MN2D, MN1, MN2E to MN2H | one dummy finger, nine units of two 48 um fingers, one dummy finger, 38.3 by 49.6 um |
| Array, right | MNO | five fingers of 24 um, 1 um beside the array, its diffusion topped with the array's |
| NMOS | MNE, MS1, MGN1, MGN2, MIN | one diffusion top line |
| Passives | R1, XCE | res_high_po 1.41 by 32.3 um in one straight unit, one 8 by 8 um MIM |

PREF and NBIAS run in metal3 at the left edge. RTOP, VSS, PBIAS, IDLE, STARTB, START and EN
run between the rows and R1. The array's four metal2 tracks (PREF, NBIAS, RTOP and VSS) cross
its middle, and its gate bus runs along the top gate contacts, where MNO's gate contacts also
sit. MNO's sources drop to the array's VSS track and its drains to a PBIAS track below it.
XCE's top plate is IDLE, reached in metal4 over R1, and its bottom plate is strapped in metal3
to the VDD bus under the PMOS row.

## 3 Matching

MN1 and each MN2 unit are 96/1 um in two fingers of 48 um, drawn as one unit cell with its
drain in the middle column and its sources in the outer two (VSS in MN1, RTOP in MN2), as the
schematic's junction areas assume. The nine units stand in one row in the order MN2A, MN2B,
MN2C, MN2D, MN1, MN2E, MN2F, MN2G, MN2H, so MN1 and the eight MN2 units share one centroid, a
linear gradient along the row cancels in K = 8, and a gradient across the row moves every unit
alike. Two fingers a unit make the row about as wide as it is tall (38.3 by 49.6 um). Four
fingers of 24 um would make one row 2.4 times as wide as it is tall, or a 3 by 3 array three
times as tall as it is wide, with twice the fingers. A dummy finger of the same width and length ends the row at each side, so every
unit has poly and a shared ring at the same distance on both sides. The dummies have drain,
source and gate on the ring, at VSS. No dummies lie above or below the row, because every unit
meets the same ring and gate contacts along its top and bottom edges.

The kit scales the mismatch of every instance with 1/sqrt(w l), so a unit of two 48 um fingers
draws the same threshold spread as one of eight 12 um fingers.

MPA and MPB have one finger each, which the schematic keeps, so they cannot share a centroid.
They stand side by side between two dummies of the same size, drawn the same way round with
their sources on the right, so both see the same surroundings and their centroids are one
ring pitch (2.43 um) apart. The dummies are tied to the well.

MNO, 1.25 units of MN1, sets the PBIAS branch and needs no matching beyond its ratio, so it
stands beside the array without dummies. R1 is one straight unit at the kit's 1.41 um width,
so the schematic keeps its single res_high_po of 32.3 um, and the extraction reports
l = 32.3 um.

## 4 Device count

The extracted netlist simulates one device a finger, dummies included, and the cost of a
mismatch run grows with the number of instances. The counts below are `grep -c '^X'` on
`build/extracted/cicro_bias.spice` after `signoff extract signoff/cicro_bias.toml cicro_bias`,
for the layout of revision f2fdc6e and for this one (revision 681d22f).

| Devices | Revision f2fdc6e | Revision 681d22f |
|---|---|---|
| MN1 and MN2 fingers | 72 | 18 |
| Array dummies | 68 | 2 |
| MNO fingers | 10 | 5 |
| MPA and MPB dummies | 2 | 2 |
| Other devices, R1 and XCE | 16 | 16 |
| Total | 168 | 43 |

The former array drew each unit in eight fingers of 12 um, with a two-finger dummy at each end
of its three rows and a row of short dummies above and below it. MNE keeps its two fingers of
12 um, because 24 um would double the height of the lower row for one device less.

## 5 Wiring

The wiring capacitance of the main nodes, summed over every coupling capacitor of
`signoff extract signoff/cicro_bias.toml cicro_bias` (C only), is listed below for both
layouts.

| Node | Revision f2fdc6e (fF) | Revision 681d22f (fF) |
|---|---|---|
| NBIAS | 192 | 150 |
| RTOP | 129 | 159 |
| PREF | 126 | 111 |
| PBIAS | 48 | 38 |
| IDLE | 46 | 48 |
| STARTB | 43 | 46 |
| START | 25 | 28 |
| NAND_MID | 7 | 6 |
| All wiring | 488 | 481 |

NBIAS loses the gate tracks of two array rows. RTOP gains, because the two outer columns of 48 um
in each unit are longer than the former five of 12 um. NBIAS is loaded by about 1 pF of gates in
the buffer, so neither change matters there.

## 6 Results

### 6.1 Reference alone

The row `bias_reference_current` holds the current of R1 between 6 and 18 uA at every corner.
The bench `bias_iref` ramps the supply in 100 us with EN low, raises EN in 2 ns through
200 Ohm at 105 us and reads the current at 135 us, with 3 pF on PBIAS and 1 pF on NBIAS for
the gates of the buffer. The current is read through a replica of R1 that a behavioural source
drives from V(xdut.rtop), because the extracted netlist renumbers its devices.

The figures of the extracted reference are given below from `signoff run
signoff/cicro_bias.toml -j 2` on both revisions. Both runs ended SIGNOFF PASS with zero DRC
errors in both decks and an LVS match, in 7.2 s (f2fdc6e) and 5.2 s (681d22f) of wall time.

| Corner | Revision f2fdc6e (uA) | Revision 681d22f (uA) |
|---|---|---|
| tt | 9.678 | 9.677 |
| ss_cold | 6.843 | 6.842 |
| ss_hot | 10.224 | 10.222 |
| ff_hot | 14.173 | 14.171 |

The schematic was checked with `signoff sim signoff/cicro_bias.toml bias_iref_devices
--schematic --corner tt,ss_cold,ss_hot,ff_hot -j 2` on revision 681d22f, which probes the eight
MN2 units, which carry R1's current, and MN1.

| Corner | Replica (uA) | MN2 sum (uA) | MN1 (uA) |
|---|---|---|---|
| tt | 9.677 | 9.676 | 10.315 |
| ss_cold | 6.843 | 6.842 | 7.050 |
| ss_hot | 10.221 | 10.229 | 10.748 |
| ff_hot | 14.171 | 14.178 | 15.464 |

The replica reads R1's current within 0.08 % at every corner. MN1 carries 3 to 9 % more than
R1, because MPB works at a larger drain-source voltage than the diode MPA, so the row's figure
is the lower of the two branch currents. The current at ss_cold is 0.71 of typical, as the
architecture's budget takes it. In a mismatch run the replica draws a mismatch of its own,
which then sits in the figure.

### 6.2 Buffer

`signoff/cicro.toml` simulates every drawn block as extracted, so the buffer's benches were run
with the reference of each revision and the other blocks of revision f2fdc6e. The start-up
bench was run by `signoff sim signoff/cicro.toml startup --corner ss_cold --samples 30 -j 2`,
with the figures and times below. Other work shared the machine during both runs.

| Start-up at ss_cold | Revision f2fdc6e | Revision 681d22f |
|---|---|---|
| Reference current, nominal (uA) | 6.844 | 6.842 |
| Reference current, 30 samples (uA) | 6.441 to 7.270 | 6.276 to 7.269 |
| Sigma of the samples (uA) | 0.180 | 0.228 |
| Output, nominal (V) | 0.9994 | 0.9994 |
| Output, 30 samples (V) | 0.9961 to 1.0028 | 0.9957 to 1.0024 |
| Wall time, two cores (s) | 88.1 | 62.9 |
| CPU time (s) | 158.1 | 111.1 |

The rows `bias_startup` and `bias_startup_mismatch` (at least 1 uA) are met in both. The
samples of the two revisions are different draws, since the netlist has fewer instances. A
ratio of 1.6 between the variances of two sets of 30 samples lies within the 95 % band of
about 2.1, and the kit's scaling with 1/sqrt(w l) gives both layouts the same spread.

The small-signal and error benches at tt were run by `signoff sim signoff/cicro.toml noise
psrr_wide loop error --corner tt -j 2`, in 28.9 s (f2fdc6e) and 25.2 s (681d22f) of wall time.

| Figure at tt | Revision f2fdc6e | Revision 681d22f |
|---|---|---|
| Output noise at 100 kHz (nV/rtHz) | 30.04 | 30.08 |
| Integrated noise (uVrms) | 13.885 | 13.889 |
| Output noise at trim codes -64 and +63 (nV/rtHz) | 29.40, 30.71 | 29.43, 30.74 |
| Least supply rejection, 10 Hz to 10 MHz (dB) | 33.24 | 33.24 |
| Supply rejection at DC (dB) | 64.87 | 64.84 |
| Phase margin, 2 pF and 10 pF (deg) | 81.76, 78.23 | 81.76, 78.24 |
| Crossover, 10 pF (MHz) | 2.113 | 2.105 |
| OTA current (uA) | 252.2 | 250.7 |
| Output error, mean and 3 sigma of 30 samples (mV) | -5.65 to 5.31 | -5.83 to 5.21 |

Every row of these benches is met in both. The OTA's current falls by 0.6 %, which is put
down to the fingers of MN1 (48 um) and MNO (24 um), whose currents no longer scale exactly
with their widths as they did with fingers of 12 um in both.

The supply monitor's bench was run in the same way by `signoff sim signoff/cicro.toml uvlo
--corner tt -j 2` (30 mismatch samples), with the least and greatest of the samples below.

| Figure at tt, 30 samples | Revision f2fdc6e | Revision 681d22f |
|---|---|---|
| Supply for GOOD (V) | 1.415 to 1.485 | 1.407 to 1.479 |
| Supply where GOOD falls (V) | 1.368 to 1.436 | 1.362 to 1.431 |
| Hysteresis (mV) | 46.3 to 49.5 | 45.5 to 48.8 |
| Output at GOOD (V) | 0.9967 to 1.0031 | 0.9961 to 1.0027 |
| Row supply_monitor_trip, mean and 3 sigma (V) | 1.397 to 1.500 | 1.389 to 1.503 |
| Wall time, two cores (s) | 381.9 | 274.3 |
| CPU time (s) | 744.3 | 534.7 |

Both meet the row's 1.3 to 1.55 V. The wake-up bench was not run, because it needs the
sequencer's routed netlist from the stock flow.

## 7 Layout failures

The first run of the row layout, with MNO and MNE drawn in fingers of 24 um in the lower row,
had zero DRC errors, an LVS match and 42 devices, but the cell grew to 8,170 um2 (`signoff run
signoff/cicro_bias.toml -j 2`). The cell's width is set by the PMOS row, and MNO's 24 um
fingers made the lower row 12 um taller. MNO was moved beside the array, into the width that
the narrower array leaves under the PMOS row, and MNE was given back its two fingers of 12 um,
which brought the cell to 7,242 um2 with 43 devices.

The former layout's first run had one error in each DRC deck, a metal1 contact's local
interconnect square under the 0.0561 um2 minimum area (li.6). The script's array width counted
one end dummy where the row has two, so a ring tie landed on poly in the middle of a unit.
The width of the row layout counts both end fingers for the same reason.
