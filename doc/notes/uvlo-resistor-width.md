# Supply monitor resistor width

## 1 Failure

The supply monitor's tap string was drawn in res_high_po 1 um wide. The kit offers the poly
resistor only in the widths 0.35, 0.69, 1.41, 2.85 and 5.73 um, so the string could not have
been drawn as simulated.

## 2 Fix

The string is 1.41 um wide, and every unit is 51 um long in place of 36 um, which keeps the
resistance of a unit and the current of the string. The sense tap is still 10 of 28 units
from the bottom, so the trip is where it was. The same string now also carries the reference
tap TV, 5 units from the bottom, for the second comparator that holds GOOD low while VREF is
absent.

The `supply_monitor_trip` row was run again with 30 seeds at tt and ss_cold (`signoff sim
signoff/cicro.toml uvlo --corner CORNER --samples 30`, schematic). The figures are in the table
below, against 1.390 to 1.508 V for mean and 3 sigma before the change.

| Corner | Rising trip, 30 seeds | Mean minus and plus 3 sigma | Hysteresis |
|---|---|---|---|
| tt | 1.408 to 1.474 V | 1.391 to 1.490 V | 41.6 to 44.4 mV |
| ss_cold | 1.423 to 1.484 V | 1.408 to 1.498 V | 43.7 to 47.3 mV |
