# Power-on reset: leakage and threshold

## 1 Design

The power-on reset in `cicro_pdsw` draws no current once the supply is up. MR1, an NMOS
follower from VDD, lifts node B to VDD less its threshold. MR3 and MR4 form an inverter skewed
to trip high, and MR2 latches B to VDD once it has tripped. MR5, a 0.42/8 um PMOS, then charges
the MOS capacitor MR7 (8/8 um) and MR8 with MR9 release RST when that node passes their
threshold, while MR10 latches it. Every branch has one device off at the end.

## 2 Failure

A first trial (a scratch deck of the reset alone, 5 us and 100 us ramps) had 0.15 um devices
in the inverters and the discharge switch. At ff, 1.98 V, 125 C it drew 0.80 uA after power-up,
almost all through the 4/0.15 um PMOS of the first inverter, which fought the 0.42/4 um NMOS and
left X1 at 26 mV.

## 3 Fix

Every device of the reset that sits off with the supply across it is 0.5 um long or more. The
same scratch deck then gave 10 to 97 pA at the five corners tried. The threshold is set by
device thresholds, so it spreads with process and temperature. In the same deck the reset
released at 1.23 to 1.42 V of supply on a 5 us ramp and at 0.82 to 1.09 V on a 100 us ramp, where
the 1 us delay stretches to 11 to 25 us. The 100 us case on the whole macro is the
`powerup_slow` run of the design review.
