# OTA layout

## 1 Design

`cicro_ota` is drawn by `layout/cicro_ota.tcl`, a Magic script that places the kit's device
generators and wires them. `make layout` runs it in batch Magic and writes
`build/layout/cicro_ota.gds`, which is never committed. The cell measures 204.5 by 85.7 um,
17,521 um2 by the LVS check's area figure, and about half of it is the MIM array. The
floorplan is shown in the figure `doc/cicro_ota_layout.png`, drawn by `make layout-png` from
the built GDS.

The rows of the cell are listed below from the top. The MIM array stands to the right of them
and Rc below the array.

| Row | Devices | Arrangement |
|---|---|---|
| Bias | M5, M7 | M5 (4 fingers) beside M7 (31 fingers), one well |
| Pair, upper | M1, M2 | dummy, A B B A, dummy |
| Pair, lower | M1, M2 | dummy, B A A B, dummy |
| Mirror and driver | M3, M4, M6 | A B B A units of one finger, then M6 (12 fingers) |
| Passives | Rc, Cc | res_high_po 5.73 by 7.52 um, 3 by 3 MIM units of 20.88 um |

## 2 Matching

Each pair device is four units of eight fingers, 9.99 by 2.75 um, placed across the two rows
so that both devices share one centroid. Every pair row ends in a two-finger dummy with its
gate, drain and source on the well. Neighbouring units share a guard ring. The mirror is two
units of one finger for each device in A B B A order. Each finger width equals the
schematic's W over its nf on a 10 nm grid. M6 and M7 are drawn at 8.71 and 7.87 um a finger,
which is 0.04 % and 0.05 % above the schematic's totals.

The schematic's Cc is nine cap_mim_m3_1 units of 20.88 um, the drawn array, which gives
7.99 pF at tt against 7.98 pF for the former single 63.01 um plate. The top plates are OUT,
as the kit's order of terminals requires, and the bottom plates are NC, the node between Cc
and Rc.

## 3 Wiring

Metal2 runs across the rows and metal3 up and down at both ends, with metal4 buses above and
below the MIM array. The wiring capacitance of the main nodes, summed over every coupling
capacitor of `signoff extract signoff/cicro_ota.toml cicro_ota` (C only), is listed below
against the estimates that the schematic carried before the layout.

| Node | Extracted (fF) | Former estimate (fF) |
|---|---|---|
| N1 | 140 | 20 |
| OUT | 447 | 60 |
| CS | 122 | 15 |
| N2 | 95 | 10 |

Of the capacitance on OUT, 362 fF couples to NC across the edges of the MIM array, so it adds
about 4.5 % to Cc. The extraction holds 1,376 fF of wiring in all.

## 4 Results

The buffer's rows with the extracted OTA are listed below. They come from `signoff sim
signoff/cicro.toml noise` and `loop` at each corner with `-j 1`, and the OTA's own row from
`signoff sim signoff/cicro_ota.toml ota_noise`. Every figure is from the extracted OTA with
the other blocks on their schematics.

| Corner | Output noise at 100 kHz (nV/rtHz) | Phase margin, 2 pF (deg) | Phase margin, 10 pF (deg) | OTA input noise (nV/rtHz) |
|---|---|---|---|---|
| tt | 34.23 | 88.09 | 83.93 | 15.37 |
| ss_cold | 32.95 | 88.03 | 84.26 | 14.99 |
| ss_hot | 42.20 | 86.83 | 83.19 | 18.97 |
| ff_hot | 36.72 | 86.70 | 81.54 | 16.36 |

The limits are 45 nV/rtHz, 55 deg and 18 nV/rtHz. The OTA's input noise misses its row at
ss_hot, on the schematic OTA as well, which the note on the OTA's input noise at ss_hot
explains.
