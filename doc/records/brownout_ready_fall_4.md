# brownout_ready_fall, attempt 4: supply rejection of the output stage

Design: the level monitor of attempt 1, with the output's supply rejection raised instead. MCB,
a 250/10 um PMOS capacitor, bypasses PBIAS to VDD in `cicro_bias`, and `cicro_pdsw` adds four
units of the PBIAS branch while HOLD is high so that the wake-up keeps its rows. The least
rejection from 10 Hz to 10 MHz rose from 7 to 8 dB to 27.1 to 29.7 dB over the corners.

Run: `signoff sim signoff/cicro.toml brownout --corner tt` and `--corner ss_cold`, OTA
extracted, routed sequencer on transistors.

| Figure | tt | ss_cold |
|---|---|---|
| Output from final when READY falls, dip to 1.0 V | 2.45 mV | 5.00 mV |
| Same, dip to 0 V | 7.13 mV | 15.1 mV |
| Time READY stood high with the output outside 1 mV | 681 ns | 531 ns |

Result: missed. From the saved waveforms, the output now leaves its 1 mV band 121 and 78 ns (tt)
and 92 and 47 ns (ss_cold) after each fall begins, at 1.54 to 1.70 V of supply, instead of within
about 20 ns, and READY falls 170 to 470 ns later, when the level monitor trips at 1.27 to 1.34 V.
A supply that falls at 0.8 to 1.8 V/us still moves the output by more than 1 mV at the rejection
now reached. Kept in the product for its supply rejection.
