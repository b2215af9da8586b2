# brownout_ready_fall, attempt 3: matched slope detector and PBIAS bypass

Design: the detector of attempt 2 with long devices and a 0.5 uA threshold (trip 0.23 to
0.45 V/us over eight seeds), and sixteen 10/10 um PMOS capacitors from PBIAS to VDD in
`cicro_bias` (commit 635f12f).

Run: `signoff sim signoff/cicro.toml brownout --corner tt` and `--corner ss_cold`, OTA
extracted, routed sequencer on transistors.

| Figure | tt | ss_cold |
|---|---|---|
| Output from final when READY falls, dip to 1.0 V | 0.59 mV | 0.87 mV |
| Same, dip to 0 V | 1.01 mV | 1.42 mV |
| Time READY stood high with the output outside 1 mV | 0.26 ns | 7.2 ns |

Result: missed on the falls to 0 V (1.6 to 1.8 V/us), and not kept, because one of 30 seeds of
`uvlo` at ss_cold dropped GOOD on a 7.5 mV/us droop, which would report a lost reference on a
slow supply change.
