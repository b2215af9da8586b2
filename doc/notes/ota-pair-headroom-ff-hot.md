# Input pair in triode at ff, 1.98 V, 125 C

## 1 Failure

The input pair sits 0.5 V below its tail, so at the fast hot corner there is little room between
the pair's source and the mirror's gate. Two first cuts of `cicro_ota` lost most of their loop
gain there. Both were run with `signoff sim signoff/cicro.toml loop --corner ff_hot`.

| Trial | CS (V) | N2 (V) | VDS of M1 (V) | Vdsat of M1 (V) | Loop gain at 10 Hz (dB) |
|---|---|---|---|---|---|
| M3 and M4 nfet_01v8, pair 120/2, bodies at CS | 0.838 | 0.686 | 0.152 | 0.173 | 27.1 |
| M3 and M4 nfet_01v8_lvt, pair 400/1, bodies at CS | 0.725 | 0.633 | 0.092 | 0.102 | 22.8 |

The lvt pair's gate-source voltage falls to about 0.22 V at ff and 125 C, where the reference
also runs 1.48 times its typical current, so the tail carries 65 uA. The mirror's diode needs
about 0.63 V, which leaves the pair in triode.

## 2 Fix

M3, M4 and M6 became nfet_01v8_lvt, and the pair's bodies were moved from the common source to
VDD. The body effect then grows with VDD less CS, which is largest exactly at the fast hot
corner and smallest at ss, 1.62 V, -40 C, where the tail needs the headroom. With the 400/1
pair the same bench gave CS of 0.917 V at ff_hot and 1.217 V at ss_cold, and 45.9 dB and
46.3 dB of loop gain. The sizing tool carries the pair's saturation at ff_hot as a constraint.
