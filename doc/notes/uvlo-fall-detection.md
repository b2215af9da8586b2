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
| MU1, MU2 | pfet_01v8_lvt | 8 / 2 | supply comparator pair, the area of MV1 and MV2 at four times the W/L |
| MP | pfet_01v8 | 0.42 / 4 | pull-up on CO, half the length of MPV |

The inverter's lvt NMOS lowers its threshold, so CO needs to rise only about 0.45 V above VSS
at the trip, against about 0.75 V for the NOR gate that it replaces. Its gate is about a
quarter of the NOR's load on CO (MG1 alone was 2 by 0.5 um). The wider tail doubles the
supply comparator's current and raises the transconductance of its pair.

In the fast fall of the extracted revision ea881ac at ss_cold, the pair of 4 by 4 um needed
about 0.83 V from source to gate near 1.4 V of supply, which left the tail about 60 mV and put
it deep in triode. The pair is therefore 8 by 2 um, the
same gate area at four times the W/L, which lowers that drop and raises the pair's
transconductance. MP sets the trip through its offset current, which scales with that
transconductance, so it is half as long as before and carries twice the current. The nominal
extracted rising trip stays within 4 mV of the former one at every corner (layout note on the
supply monitor, section 5).

In the layout CO and CV stay on one track each in the channel under their pair row, and
MP and MR (MPV and MRV for CV) now stand at the left end of the pair row, over the mirror, so
the track runs only from the mirror to the inverter. The track above each output is left
empty, so no VDD wire runs beside it (layout note on the supply monitor, section 1).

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

The extracted delay still missed the row, so revision faae379 shortened CO's track, removed
the VDD track beside it, and widened the supply comparator's pair (section 1). Section 6 gives
the experiments behind these choices.

## 5 Results

The fall testbench `benches/uvlo_fall.sp` gives the delay as the monitor's second row. Its
figures for the earlier revisions are listed below (`signoff sim signoff/cicro_uvlo.toml
uvlo_fall --corner tt,ss_cold --samples 0`, with `--schematic` for the schematic rows). Its
stimulus differs from the scratch testbench, but it reads the same 72.07 and 139.82 ns at tt
on revision f2fdc6e.

| Revision | Netlist | tt (ns) | ss_cold (ns) |
|---|---|---|---|
| f2fdc6e | schematic | 72.07 | |
| f2fdc6e | extracted | 139.82 | |
| fde0bca | schematic | 48.52 | 52.19 |
| fde0bca | extracted | 90.60 | 114.34 |

The run `signoff run signoff/cicro_uvlo.toml -j 2` on revision faae379 (extracted monitor,
reference on its schematic) gave the nominal figures below against those of revision
fde0bca.

| Corner | Fall delay, fde0bca (ns) | Fall delay, faae379 (ns) | Limit (ns) |
|---|---|---|---|
| tt | 90.6 | 66.6 | 80 |
| ss_cold | 114.3 | 84.4 | 80 |
| ss_hot | 115.7 | 87.7 | 80 |
| ff_hot | 60.8 | 43.7 | 80 |

The row is met at tt and ff_hot and missed at ss_cold and ss_hot, so the monitor's
configuration still does not sign off. The rising trip row is met at every corner (layout
note on the supply monitor, section 5).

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

The same testbench on revision faae379 (`signoff sim signoff/cicro.toml brownout --corner
tt,ss_cold -j 2`, every analog block extracted, the sequencer and the kit buffer on their
schematics) gave the figures below. The row is now met at both corners.

| Figure | tt | ss_cold |
|---|---|---|
| Output from final when READY falls, dip to 1.0 V (mV) | 0.222 | 0.234 |
| Same, dip to 0 V (mV) | 0.842 | 0.529 |
| `fall_err_mv` (at most 1 mV) | 0.842 | 0.529 |
| `ready_err_mv` (at most 1 mV) | 0.121 | 0.086 |
| `ready_outside_ns` | 93.0 | 138.7 |

The supply current of the buffer on revision faae379, every analog block extracted, is
427.3 uA at tt with the trim at code 0 (`signoff sim signoff/cicro.toml supply --corner tt
--at code=0 -j 1`), within the limit of 520 uA.

## 6 Delay on the fast fall

The delay on the fast fall is set mostly by CO's own capacitance. Near the trip CO sits in the
high-gain region of the comparator, where it integrates the pair's differential current, and
that current grows only with the overdrive of the falling supply. The time to swing CO to the
inverter's threshold therefore grows roughly with the square root of its capacitance and its
swing, and falls with the pair's transconductance and the slope of SNS. The coupling of CO to
VDD matters less than its total capacitance. At the slope of the dip it carries a few nA
against tens of nA of differential current.

Edited copies of the extracted netlist of revision ea881ac at ss_cold, run on the fall
testbench's deck, gave the delays below.

| Change to the extracted netlist at ss_cold | Delay (ns) |
|---|---|
| None | 114.3 |
| Every capacitor on CO halved | 91.3 |
| Tail MT twice and four times as wide | 111.8, 109.6 |
| CO's inverter PMOS at 0.42 by 4 um | 133.8 |
| CO's inverter at 0.15 um length | 122.4 |
| CO's capacitors halved and 200 fF from VDD to SNS | 63.2 |

Two circuit changes were tried and dropped. With the supply comparator's inputs swapped, so
that CO falls when the supply falls, the delay at ss_cold on its extracted layout was
107.8 ns, because CO then rests near the tail node and swings as far to the inverter's
threshold. At power-up the
pair then sources CO before the mirror's diode node has charged, so GOOD pulsed high for about
30 ns at 1.2 V on the schematic at tt. A capacitor of about 0.2 pF from VDD to SNS made SNS
follow a fast fall (86.4 ns at ss_cold and 88.8 ns at ss_hot on the extracted layout with the
former pair), but SNS then starts at VDD after enable and settles slowly, and the rising trip
row failed at ff_hot, where its mean minus 3 sigma fell to 1.20 V, the supply at the end of the
bench's fast first ramp.

## 7 Open items

The fall delay row is missed at ss_cold and ss_hot by 4.4 and 7.7 ns. At ss_hot part of the
delay is the static falling trip itself, 1.391 V, so the supply must fall 9 mV below 1.4 V
before the comparator can trip. CO still carries 12.3 fF of wiring. Most of the rest of its
capacitance is the inverter's gate and the drain junctions of the pair and mirror units.
