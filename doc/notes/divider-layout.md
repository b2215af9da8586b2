# Divider and trim layout

## 1 Design

`cicro_divider` is drawn by `layout/cicro_divider.tcl` and `cicro_trim` by
`layout/cicro_trim.tcl`, two Magic scripts that place the kit's resistor and MOS generators and
wire them on metal2 and metal3. `make layout` writes both GDS files under `build/layout/`. Both
cells are checked in `signoff/cicro_divider.toml`, which also holds the divider's own row, and
both are simulated as extracted (C only) in every bench of the buffer.

The areas below are the LVS check's figures of `signoff run signoff/cicro_divider.toml` on
revision 6132f6a.

| Cell | Area (um2) | Contents |
|---|---|---|
| `cicro_divider` | 2281 | ten res_high_po units of 5.73 by 20.8 um in one generator array |
| `cicro_trim` | 13517 | 24 snakes of two 117 um legs of 0.69 um, eight leg switches, the sign inverter |

## 2 Divider

The ten units stand side by side in one call of the generator, so every unit has the same
heads, the same guard ring and a unit on each side. The arms interleave as D F G G F F G G F D,
where F is Rf (TOP to MID), G is Rg (MID to BOT) and D an end dummy with both heads on BOT. Both
arms then share one centroid at the middle of the row, and a gradient along the row moves them
equally. The script refuses an order whose arms do not share the centroid.

Each arm runs through its units in row order, so its inner nets alternate between the upper and
the lower heads. Every head goes up or down a metal2 stub to a metal3 track of its net, and
nets that overlap along the row take tracks of their own. The guard ring is the units' body,
which the schematic puts on BOT, and a metal2 column at the left edge joins it to both BOT
tracks.

## 3 Trim

Each ladder unit of 234 um is drawn as a snake of two 117 um legs, so that both of its heads
sit at its lower end and the ladder is wired from one side. Magic extracts the snake with its
bend as 234.99 um, and the schematic now carries that length for every unit, which keeps the
ladder's ratios and raises its 108 kOhm by 0.4 %. The 22 units stand in ladder order (the
termination's leg, then each leg with the rung that follows it), with a dummy at each end, and
neighbours share their guard ring.

Each leg's PMOS and NMOS stand under the leg's switched head, so the leg's output runs straight
down a metal3 column to both drains, and the gate pair is joined by metal1 and taken down a
metal3 column beside it to its TRIM pin. The leg PMOS are one finger of 40 um each (twenty
fingers before), because their gates are static and every extracted finger is a device that
each bench simulates. All eight sit in one n-well on TOP, and the sign inverter's PMOS has a
well of its own on VDD.

## 4 Wiring

The wiring capacitance of the main nodes, summed over every coupling capacitor of `signoff
extract signoff/cicro_divider.toml` (C only) on revision 6132f6a, is listed below against the
estimates that the schematics carried before the layout.

| Cell | Node | Extracted (fF) | Former estimate (fF) |
|---|---|---|---|
| divider | MID | 9.6 | 10 |
| divider | TOP | 2.7 | 20 |
| trim | TOP | 428.5 | 20 |
| trim | MID | 2.8 | 10 |

The trim's TOP carries the n-well of the eight leg PMOS, and 315.8 fF of its 428.5 fF is to VSS,
most of it that well's junction to the substrate. Another 13.6 fF couples to each leg's output.
It adds to the 10 pF load on VOUT.

## 5 Results

`signoff run signoff/cicro_divider.toml` on revision 6132f6a ended SIGNOFF PASS: zero DRC errors
in both decks on both cells, LVS matched on both, and the planted fault `divider_arms_joined`
(the inner nets of both arms named after Rf) was caught by LVS. The divider's ratio error over
30 seeds is listed below as mean minus and plus 3 sigma, against the 0.6 % that the output error
budget gives the divider.

| Corner | Ratio error, mean - 3 sigma (%) | Ratio error, mean + 3 sigma (%) |
|---|---|---|
| tt | -0.175 | +0.185 |
| ss_cold | -0.177 | +0.186 |
| ss_hot | -0.171 | +0.181 |
| ff_hot | -0.173 | +0.183 |

The first DRC run of the trim had 16 metal1 areas under the 0.083 um2 minimum (m1.6 in KLayout,
met1.6 in Magic). They were the gate contacts that each one-finger leg device has at its other
end, which the generator draws at 0.29 by 0.23 um and which nothing else joined. Each is now
grown to 0.4 by 0.24 um, and the next run was clean.
