# brownout_ready_fall, attempt 1: level monitor

Design: `cicro_uvlo` compares a res_high_po tap of VDD with VREF, and GOOD low clears the
sequencer's good_seen flop, which drops READY at once.

Run: `signoff sim signoff/cicro.toml brownout --corner tt` and `--corner ss_cold`, 17 us bench
(1 us supply falls, 0.5 us holds), OTA extracted, routed sequencer on transistors.

| Figure | tt | ss_cold |
|---|---|---|
| Output from final when READY falls, dip to 1.0 V | 3.68 mV | 8.20 mV |
| Same, dip to 0 V | 13.1 mV | 65.1 mV |
| Time READY stood high with the output outside 1 mV | 868 ns | 659 ns |

Result: missed. A level monitor cannot see the excursion that the supply's slope makes at the
output, and a falling trip high enough for the steady error leaves no room in the rising trip's
1.30 to 1.55 V range. Kept in the product.
