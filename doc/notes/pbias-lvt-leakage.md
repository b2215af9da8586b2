# Power-down leakage of lvt PBIAS devices

## 1 Failure

The plan put M5, M7 and their FAST copies on pfet_01v8_lvt to share the reference's lvt mirror.
In power-down PBIAS is clamped to VDD and VOUT is held at 0 V, so each of these devices has the
full supply across it with no gate drive. A DC run of a 217/1 um pfet_01v8_lvt at ff, 1.98 V,
125 C leaked 1.23 uA, against 0.26 nA for the same pfet_01v8. The 490 um of lvt PBIAS load
leaked 2.75 uA in the bias block's own trial bench, nearly three times the 1 uA power-down row.

## 2 Fix

M5, M7 and the FAST copies are pfet_01v8. The reference keeps its lvt core for headroom at
ss, 1.62 V, -40 C, and drives PBIAS through a separate branch: MNO, a copy of the NMOS diode,
sinks one 10 uA unit from MPO, a pfet_01v8 diode of the OTA's unit size. At ss, 1.62 V, -40 C
PBIAS sits at 0.35 V, so MNO keeps its saturation with margin.
