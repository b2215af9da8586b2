# Output trim

## 1 Design

The trim is an R-2R ladder, `cicro_trim`, whose legs switch between the output and VSS and
whose output node is the divider's tap MID. Its Thevenin source is VOUT (64 - s)/128 behind one
ladder resistance, where s is the signed code from -64 to +63 on TRIM6 to TRIM0 in two's
complement. The loop holds MID at VREF, so code 0 injects nothing, and each code moves the
output by VOUT/128 times Rf over the ladder's resistance. Every quantity in that law is a ratio
of res_high_po resistors or of the output itself, so a part trimmed at one temperature and
supply keeps its trim at the others.

The ladder's unit is 108 kOhm of res_high_po, 0.69 um wide and 234 um long. A leg is two units
and a rung one. Each leg is driven by a CMOS pair with the PMOS source and well on the output
and the NMOS source on VSS, so the leg's level is exactly VOUT or 0 V and the PMOS has no body
effect. TRIM6 is the sign bit, so its leg is driven through an inverter and the unblown fuses
(all zeros) give the untrimmed output.

The other places were rejected for these reasons.

| Place | Reason against |
|---|---|
| Tap switch on the divider | 0.34 mV steps at the divider's 100 uA need 1.7 Ohm units, and a string of kit-sized units across a short segment puts kilo-ohms in series with the OTA's input |
| OTA offset current | its step scales with 1/gm of the pair, so a trimmed part drifts with temperature, and its sources add flicker noise at the mirror |
| Conductance from the tap to VOUT or VSS | a step of 0.34 mV needs 15 MOhm in the least bit |

## 2 Failure met

The first ladder had 54 kOhm units 1.41 um wide and one more unit between the ladder and MID.
A code sweep at tt gave steps of 0.25 to 0.41 mV (mean 0.34 mV) in a pattern that followed the
number of legs that switched, not their weights. The buffer's output moved 0.11 mV for 10 uA
of extra load (about 11 Ohm in closed loop at DC), and each leg that switched changed the
ladder's current from the output by about 6 uA whatever its weight. The ladder was also
0.25 % short in its most significant leg, from the switches' resistance that the rungs lack.

The unit was doubled to 108 kOhm and the series unit removed, which keeps the ladder's source
resistance and so the step, halves the current that a leg switches, and halves the switches'
share. The sweep then gave 0.30 to 0.38 mV at tt with no mismatch. Over 30 seeds at tt
(`signoff sim signoff/cicro.toml trim --corner tt --samples 30`, revision 04f5bd9, schematic)
the steps were 0.225 to 0.385 mV, within the 0 to 0.5 mV of the rows.

## 3 Port width

Six fuse bits cannot meet both the step and the range. At most 0.5 mV a step, 63 steps span
31.5 mV, short of the 40 mV from -20 to +20 mV. The port is therefore TRIM[6:0], seven bits,
128 codes of about 0.34 mV over -21.4 to +22.1 mV.
