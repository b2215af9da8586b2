# Reference layout

## 1 Design

`cicro_bias` is drawn by `layout/cicro_bias.tcl`, a Magic script that places the kit's device
generators and wires them. `make layout` runs it in batch Magic and writes
`build/layout/cicro_bias.gds`, which is never committed. The cell measures 7,158 um2 by the
LVS check's area figure. Every device keeps the schematic's size and finger count, so the
extracted netlist holds 25 devices after parallel fingers are merged, as the schematic does.

Each device leaves its guard ring in metal1 stubs, gates upwards and drains and sources
downwards, and each stub ends in a via1 on a metal2 bus that carries one net across the channel
between two rows. Metal3 columns at both sides join the buses of a net, so no two wires of one
layer cross. The devices of the outer rows have no bottom gate contacts, which leaves their
source and drain columns free to leave downwards.

## 2 Floorplan

The rows of the cell are listed below from the top. R1 stands to the right of the column
channel, and XCE beyond it at the height of the array's upper rows.

| Row | Devices | Arrangement |
|---|---|---|
| PMOS | MPA, MPB, MPO, MPR, MPE, MGP1, MGP2, MIP | dummy, MPA, MPB, dummy with shared rings, then the others on one diffusion baseline in one n-well |
| Array, dummies | | eight-finger units of 2 um fingers, with two-finger corners |
| Array, upper | MN2A, MN2B, MN2C | two-finger dummy, three units, two-finger dummy |
| Array, centre | MN2D, MN1, MN2E | two-finger dummy, three units, two-finger dummy |
| Array, lower | MN2F, MN2G, MN2H | two-finger dummy, three units, two-finger dummy |
| Array, dummies | | as above the array |
| NMOS | MNO, MNE, MS1, MGN1, MGN2, MIN | one diffusion top line |
| Passives | R1, XCE | res_high_po 1.41 by 32.3 um in one straight unit, one 8 by 8 um MIM |

PREF and NBIAS run in metal3 at the left edge. RTOP, VSS, PBIAS, IDLE, STARTB, START and EN
run between the rows and R1. XCE's top plate is IDLE, reached in metal4 over R1, and its
bottom plate is strapped in metal3 to the VDD bus under the PMOS row.

## 3 Matching

MN1 and each MN2 unit are 96/1 um in eight fingers of 12 um, drawn as one unit cell. The nine
units form a 3 by 3 array with MN1 at the centre, so MN1 and the eight MN2 units share one
centroid and a linear gradient in any direction cancels in K = 8. Every row ends in a
two-finger dummy, and a row of short dummies of the same finger pitch and length lies above
and below the array, so every unit has poly, gate contacts and a shared ring at the same
distance on all four sides. Every dummy has its drain, source and gate on the ring, at VSS.
The sources are the outer five columns of each unit (VSS in MN1, RTOP in MN2), as the
schematic's junction areas assume.

MPA and MPB have one finger each, which the schematic keeps, so they cannot share a centroid.
They stand side by side between two dummies of the same size, drawn the same way round with
their sources on the right, so both see the same surroundings and their centroids are one
ring pitch (2.43 um) apart. The dummies are tied to the well.

R1 is one straight unit at the kit's 1.41 um width, so the schematic keeps its single
res_high_po of 32.3 um, and the extraction reports l = 32.3 um.

## 4 Wiring

The wiring capacitance of the main nodes, summed over every coupling capacitor of
`signoff extract signoff/cicro_bias.toml cicro_bias` (C only, revision f3f7995), is listed
below against the estimates that the schematic carried before the layout.

| Node | Extracted (fF) | Former estimate (fF) |
|---|---|---|
| NBIAS | 192 | 20 |
| RTOP | 129 | 10 |
| PREF | 126 | 10 |
| PBIAS | 48 | 20 |
| IDLE | 46 | 5 |
| STARTB | 43 | 3 |
| START | 25 | 5 |
| NAND_MID | 7 | 1 |

NBIAS carries the gate tracks of the three array rows and the gate buses of both outer rows,
and it is loaded by about 1 pF of gates in the buffer, so its wiring changes little. The
extraction holds 488 fF of wiring in all.

## 5 Results

The row `bias_reference_current` holds the current of R1 between 6 and 18 uA at every corner.
The bench `bias_iref` ramps the supply in 100 us with EN low, raises EN in 2 ns through
200 Ohm at 105 us and reads the current at 135 us, with 3 pF on PBIAS and 1 pF on NBIAS for
the gates of the buffer. The current is read through a replica of R1 that a behavioural source
drives from V(xdut.rtop), because the extracted netlist renumbers its devices.

The figures are given below for the extracted reference (`signoff run
signoff/cicro_bias.toml -j 2`, revision f3f7995, SIGNOFF PASS in 8 s) and for the schematic
(`signoff sim signoff/cicro_bias.toml bias_iref_devices --schematic` at each corner, same
revision). The check bench probes the eight MN2 units, which carry R1's current, and MN1.

| Corner | Replica, extracted (uA) | Replica, schematic (uA) | MN2 sum, schematic (uA) | MN1, schematic (uA) |
|---|---|---|---|---|
| tt | 9.678 | 9.678 | 9.678 | 10.316 |
| ss_cold | 6.843 | 6.843 | 6.845 | 7.051 |
| ss_hot | 10.224 | 10.224 | 10.227 | 10.746 |
| ff_hot | 14.173 | 14.171 | 14.175 | 15.460 |

The replica reads R1's current within 0.04 % at every corner. MN1 carries 3 to 9 % more than
R1, because MPB works at a larger drain-source voltage than the diode MPA, so the row's figure
is the lower of the two branch currents. The current at ss_cold is 0.71 of typical, as the
architecture's budget takes it. In a mismatch run the replica draws a mismatch of its own,
which then sits in the figure.

The buffer simulates the extracted reference once `signoff/cicro.toml` lists its layout. The
wake-up at tt is compared below with the reference extracted (`signoff sim signoff/cicro.toml
wake --corner tt`) and on its schematic (the same configuration without the reference's
layout), the OTA extracted in both, at revision f3f7995 with this note's configuration entry.

| Figure at tt, trim code 0 | Reference extracted | Reference on schematic |
|---|---|---|
| Wake-up time (us) | 0.942 | 0.942 |
| Overshoot (mV) | 0.016 | 0.015 |
| Output error (mV) | -0.116 | -0.114 |
| Output error at READY (mV) | 0.0003 | 0.0006 |
| READY time (us) | 2.186 | 2.186 |

The supply monitor's bench (`signoff sim signoff/cicro.toml uvlo --corner tt`, 30 mismatch
samples) is compared in the same way below, as the least and greatest of the samples.

| Figure at tt, 30 samples | Reference extracted | Reference on schematic |
|---|---|---|
| Supply for GOOD (V) | 1.406 to 1.467 | 1.407 to 1.481 |
| Supply where GOOD falls (V) | 1.364 to 1.423 | 1.365 to 1.437 |
| Hysteresis (mV) | 41.3 to 44.4 | 41.4 to 44.8 |
| Output at GOOD (V) | 0.9958 to 1.0035 | 0.9967 to 1.0021 |
| Row supply_monitor_trip, mean and 3 sigma (V) | 1.394 to 1.481 | 1.383 to 1.507 |

The extracted reference simulates one device a finger, and each finger draws its own mismatch,
so its samples are not the schematic's and their spread differs. Both meet the row's 1.3 to
1.55 V.

## 6 Layout failure

The first run had one error in each DRC deck, a metal1 contact's local interconnect square
under the 0.0561 um2 minimum area (li.6) at (34.38, -2.4) (`signoff run
signoff/cicro_bias.toml --only drc,lvs,pex`). The script's array width counted one end dummy
where the row has two, so the ring tie meant for the ring beside the right-hand end dummy
landed in the middle of MN2E, on poly between two columns, where no local interconnect of the
ring lay under its contact. LVS still matched, because the other ties held the rings at VSS.
With both end dummies counted the tie lands on the ring, and the next run had no DRC error.
