# Supply monitor fall detection

## 1 Design

GOOD from `cicro_uvlo` must fall soon enough in a fast supply dip that READY drops while the
output is still within 1 mV of its final value. The supply comparator's output CO rises when
the sense tap SNS passes below VREF, and GOOD falls once CO crosses the threshold of the gate
that it drives. CO is a high-impedance node. Near the trip it carries only the difference of
the pair's and the mirror's currents, which grows with the overdrive of a falling supply, so
the time that CO takes to cross its threshold grows with its capacitance and its swing.

Each comparator output now drives one inverter of 0.42 by 0.5 um (lvt NMOS), drawn at the end
of its own mirror row. GOOD is the AND of the two inverted outputs COB and CVB, a NAND onto
GOODB followed by an output inverter. GOODB drives MH as before. The devices are listed below.

| Device | Type | W / L (um) | Connection |
|---|---|---|---|
| MI1N, MI2N | nfet_01v8_lvt | 0.42 / 0.5 | CO to COB, CV to CVB |
| MI1P, MI2P | pfet_01v8 | 0.42 / 0.5 | CO to COB, CV to CVB |
| MG1, MG1B | pfet_01v8 | 1 / 0.5 | NAND pull-up onto GOODB |
| MG2, MG2B | nfet_01v8 | 1 / 0.5 | NAND pull-down onto GOODB |
| MG3, MG4 | pfet_01v8, nfet_01v8 | 2 / 0.5, 1 / 0.5 | GOODB to GOOD |
| MT | pfet_01v8 | 3.12 / 1 | supply comparator tail, twice MT2 |

The inverter's lvt NMOS lowers its threshold, so CO needs to rise only about 0.45 V above VSS
at the trip, against about 0.75 V for the NOR gate that it replaces. Its gate is about a
quarter of the NOR's load on CO (MG1 alone was 2 by 0.5 um). The wider tail doubles the
supply comparator's current and raises the transconductance of its pair. In the layout CO and
CV stay on one track each in the channel under their pair row (layout note on the supply
monitor, section 1), so neither reaches the long metal2 columns at the cell's edge.

## 2 Failure

With the monitor extracted, the buffer's `brownout_ready_fall` row (output at most 1 mV from
its final value when READY falls in the dip from 1.8 V to 1.0 V in 1 us) failed with 5.0 mV
at tt and 29.8 mV at ss_cold, against 0.72 mV and 0.43 mV with the monitor on its schematic.
GOOD fell late in the dip.

## 3 Cause

A scratch testbench of the monitor alone on revision f2fdc6e (reference on its schematic,
supply 0 to 1.2 V in 2 us, to the corner supply at 10 us, then down to 1.0 V in 1 us from
20 us) measured the delay from the supply's pass through 1.4 V to GOOD's fall through 0.4 V.
The extracted capacitors were removed one node at a time. The figures are listed below.

| Case, revision f2fdc6e | Delay at tt (ns) | Delay at ss_cold (ns) |
|---|---|---|
| Schematic | 72.1 | 73.9 |
| Extracted | 139.8 | 172 |
| Extracted, without CO's capacitors | 85 | |
| Extracted, without every capacitor | 80.6 | |

No other node moved the delay by more than 8 ns, and a tail three times wider moved it by
under 16 ns. CO carried 25.0 fF of wiring (9.5 fF to VDD, 8.3 fF to VSS), because it ran from
the pair's channel through a metal2 column at the left edge, between three channels, to the
NOR gate in the output row. On the schematic, added capacitance on CO slows the trip by about
2.6 ns a femtofarad (a scratch deck of the same stimulus, 10 fF and 25 fF from CO to VSS).

## 4 Fix

Routing alone could not recover the delay, because the NOR gate's own input (about 10 fF) and
its high threshold were already a large part of the schematic's delay. The output path was
therefore changed as described in section 1, and CO and CV were drawn as local routes. The
rising trip row and the supply current budget are kept (section 5).

## 5 Results

The fall testbench `benches/uvlo_fall.sp` now gives the delay as the monitor's second row. Its
figures for revision f2fdc6e and for revision fde0bca are listed below (`signoff sim
signoff/cicro_uvlo.toml uvlo_fall --corner tt,ss_cold --samples 0`, with `--schematic` for the
schematic columns). Its stimulus differs from the scratch testbench, but it reads the same
72.07 and 139.82 ns at tt on revision f2fdc6e.

| Revision | Netlist | tt (ns) | ss_cold (ns) |
|---|---|---|---|
| f2fdc6e | schematic | 72.07 | |
| f2fdc6e | extracted | 139.82 | |
| fde0bca | schematic | 48.52 | 52.19 |
| fde0bca | extracted | 90.60 | 114.34 |

The buffer's `brownout` testbench on revision fde0bca (`make netlists layout seq`, then
`signoff sim signoff/cicro.toml brownout --corner tt,ss_cold -j 2`, every analog block
extracted) gave the figures below. The row `brownout_ready_fall` takes the worse of the two dips.

| Figure | tt | ss_cold |
|---|---|---|
| Output from final when READY falls, dip to 1.0 V (mV) | 0.108 | 0.317 |
| Same, dip to 0 V (mV) | 1.349 | 0.380 |
| `fall_err_mv` (at most 1 mV) | 1.349 | 0.380 |
| `ready_err_mv` (at most 1 mV) | 0.121 | 0.068 |
| `ready_outside_ns` | 111.2 | 139.8 |

The dip to 1.0 V, the case of section 2, is now met at both corners. The row is still missed at
tt, by 0.35 mV, on the dip to 0 V (1.8 V/us), which the schematic monitor of the previous
revision met at 0.565 mV. The monitor's own row, at most 80 ns, is missed at tt, ss_cold and
ss_hot (90.6, 114.3 and 115.7 ns) and met at ff_hot (60.8 ns), so the monitor's configuration
does not sign off. The rising trip row is met at every corner (layout note on the supply
monitor, section 5).

## 6 Open items

CO still carries 14.6 fF of wiring, 8.0 fF of it to VDD, mostly on a 40 um track that reaches
MP and MR at the far end of the pair row beside the VDD track of the same channel. Placing MP
and MR next to the pair's output units, and leaving an empty track between CO and VDD, is
the next step. On the schematic each femtofarad on CO costs about 3 ns, so the extracted delay
needs about 5 fF of wiring to come within a few ns of the schematic's.
