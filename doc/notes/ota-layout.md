# OTA layout

## 1 Design

`cicro_ota` is drawn by `layout/cicro_ota.tcl`, a Magic script that places the kit's device
generators and wires them. `make layout` runs it in batch Magic and writes
`build/layout/cicro_ota.gds`, which is never committed. The cell measures 23,873 um2 by the
LVS check's area figure, and about a third of it is the MIM array. The
floorplan is shown, beside the other drawn blocks, in the figure `doc/cicro_layout_83f5642.png`, drawn by `make layout-png` from
the built GDS.

The rows of the cell are listed below from the top. The MIM array stands to the right of them
and Rc below the array.

| Row | Devices | Arrangement |
|---|---|---|
| Well filter | R2, M8 | snake of four 0.35 um legs beside the NMOS capacitor (8 fingers) |
| Bias | M5, M7 | M5 (4 fingers) beside M7 (25 fingers), one well |
| Pair, upper | M1, M2 | dummy, A B B A, dummy |
| Pair, lower | M1, M2 | dummy, B A A B, dummy |
| Mirror and driver | M3, M4, M6 | A B B A units of two fingers, then M6 (20 fingers) |
| Passives | Rc, Cc | res_high_po 5.73 by 7.70 um, 3 by 3 MIM units of 26.69 um |

The mirror and driver row is the widest, so the N1 and OUT columns stand to the right of M6.
The pair's well is apart from the well of M5 and M7, and its rings are tied to NW, which runs
up a metal3 column at the left edge to R2 and the gate of M8 (design note on the OTA input pair
on a filtered well). A VSS column beside it ties M8 and the rings of M8 and R2 to the VSS track
of the mirror row.

## 2 Matching

Each pair device is four units of eight fingers, 9.31 by 2.13 um, placed across the two rows
so that both devices share one centroid. Every pair row ends in a two-finger dummy with its
gate, drain and source on the well. Neighbouring units share a guard ring. The mirror is two
units of two fingers for each device in A B B A order. With an even finger count the outer
columns of a unit are the common source (CS in the pair, VSS in the mirror), which keeps N1 and
N2 on the inner columns. Each finger width equals the schematic's W over its nf on a 10 nm
grid, within 0.04 % of the schematic's total (M3 and M4 at 23.32 against 23.33 um).

The schematic's Cc is nine cap_mim_m3_1 units of 26.69 um, the drawn array, which gives
12.97 pF at tt, within 0.1 % of the sizing tool's single 80.36 um plate. The top plates are OUT,
as the kit's order of terminals requires, and the bottom plates are NC, the node between Cc
and Rc.

## 3 Wiring

Metal2 runs across the rows and metal3 up and down at both ends, with metal4 buses above and
below the MIM array. The wiring capacitance of the main nodes, summed over every coupling
capacitor of `signoff extract signoff/cicro_ota.toml cicro_ota` (C only), is listed below
against the estimates that the schematic carried before the layout.

| Node | Extracted (fF) | Extracted at de48200 (fF) | Former estimate (fF) |
|---|---|---|---|
| N1 | 165 | 144 | 20 |
| OUT | 674 | 534 | 60 |
| CS | 125 | 139 | 15 |
| N2 | 94 | 97 | 10 |
| NW | 427 | | |

Most of the capacitance on OUT couples to NC across the edges of the MIM array, so it adds a
few percent to Cc. Most of NW's capacitance is its well's junction to the substrate (320 fF to
VSS). The extraction holds 1,608 fF of wiring in all.

## 4 Results

The layout was first drawn for the 40 uA tail (17,521 um2), redrawn for the 50 uA tail (20,605
um2, design note on the OTA input noise), and redrawn again for the longer mirror and driver
(design note on the OTA mirror flicker), and then given the pair's filtered well and its
filter (23,873 um2). The figures below are from the filtered well's revision with the OTA
extracted and the other blocks on their schematics: `signoff sim signoff/cicro.toml noise` and
`loop` at each corner, and `signoff run signoff/cicro_ota.toml` for the OTA's own row, which
ended SIGNOFF PASS with DRC, LVS and the planted gate-via fault caught.

| Corner | Output noise at 100 kHz (nV/rtHz) | Phase margin, 2 pF (deg) | Phase margin, 10 pF (deg) | OTA input noise (nV/rtHz) |
|---|---|---|---|---|
| tt | 30.79 | 82.3 | 78.8 | 13.43 |
| ss_cold | 30.57 | 83.2 | 80.1 | 13.67 |
| ss_hot | 38.00 | 82.8 | 79.6 | 16.60 |
| ff_hot | 32.24 | 79.7 | 75.3 | 13.79 |

The limits are 45 nV/rtHz, 55 deg and 18 nV/rtHz, and every row is met.
