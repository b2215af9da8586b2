# brownout_ready_fall, attempt 2: supply-slope detector

Design: a third input to GOOD's NOR in `cicro_uvlo`. Two MIM capacitors (3.6 pF) couple VDD into
the sources of four common-gate NMOS biased at 12.6 uA from PBIAS, and a falling supply's
C dV/dt, mirrored against a 0.7 uA threshold, pulls GOOD low. About 28 uA at tt.

Run: `signoff sim signoff/cicro.toml brownout --corner tt` and `--corner ss_cold`, OTA
extracted, routed sequencer on transistors.

| Figure | tt | ss_cold |
|---|---|---|
| Output from final when READY falls, dip to 1.0 V | 1.75 mV | 2.64 mV |
| Same, dip to 0 V | 1.74 mV | 2.93 mV |
| Time READY stood high with the output outside 1 mV | 7.7 ns | 18 ns |

Result: missed, and not kept. In the `uvlo` mismatch run at tt (30 seeds) eight samples lost
GOOD above 1.5 V on a 7.5 mV/us fall and one never raised it, because the threshold current was
of the order of the mirror's mismatch.
