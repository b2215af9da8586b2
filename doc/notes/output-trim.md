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
and a rung one. Each leg is driven by a CMOS pair, a 40 um PMOS with its source and well on the
output and a 1 um NMOS to VSS, so the leg's level is exactly VOUT or 0 V and the PMOS has no body
effect. TRIM6 is the sign bit, so its leg is driven through an inverter and the unblown fuses
(all zeros) give the untrimmed output.

The other places were rejected for these reasons.

| Place | Reason against |
|---|---|
| Tap switch on the divider | 0.34 mV steps at the divider's 100 uA need 1.7 Ohm units, and a string of kit-sized units across a short segment puts kilo-ohms in series with the OTA's input |
| OTA offset current | its step scales with 1/gm of the pair, so a trimmed part drifts with temperature, and its sources add flicker noise at the mirror |
| Conductance from the tap to VOUT or VSS | a step of 0.34 mV needs 15 MOhm in the least bit |

## 2 Failure of the ladder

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

## 3 Failures of the switches

The leg PMOS was first 8 um wide. Its gate drive is the output's 1 V alone, so at -40 C on the
slow process it had 5.7 kOhm against the NMOS's 1 kOhm, and the step from code -1 to 0, where
every leg switches, fell to 0.087 mV at ss_cold over 30 seeds. A review of the plan found it
negative at the kit's sf corner at -40 C, 1.98 V and low resistors. A width of 24 um raised the
least step at ss_cold to 0.24 mV but left the largest at tt at 0.43 mV. At 40 um (20 fingers) the
`trim` runs of revision 515c632 gave 0.268 to 0.438 mV over the four corners and 0.215 to
0.444 mV at the crossings, sf_cold_rclow and fs_cold_rclow included.

The sign inverter was first drawn at L = 0.15 um. With TRIM6 high its PMOS leaked 0.21 uA in
power-down at ff_hot, and the macro drew 0.41 uA against 0.20 uA at code 0. At L = 1 um the
`powerdown` run at ff_hot gave 0.204 uA at codes -64, 0 and +63.

## 4 Port width

Six fuse bits cannot meet both the step and the range. At most 0.5 mV a step, 63 steps span
31.5 mV, short of the 40 mV from -20 to +20 mV. The port is therefore TRIM[6:0], seven bits,
128 codes of about 0.34 mV over -21.4 to +22.1 mV.

## 5 Brown-out excursion

With the ladder in place, the `brownout` runs of the signoff run of revision 024df21 gave the
output outside its 1 mV band with READY high for 111 ns at ss_cold (up to 1.23 mV) and 12.5 ns
at tt (1.005 mV), at the start of the 1.6 V/us fall to 0 V, against 93 ns and none on revision
b23a2b2 before the trim. `brownout_ready_fall`, which judges the output when READY falls, stays
met (0.72 mV at tt, 0.43 mV at ss_cold). No run has separated the cause, whether the ladder's
current from the output or its capacitance on the tap, so the excursion stays listed as open.
