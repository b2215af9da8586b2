# READY on a late reference

## 1 Design

READY rises 20 clock cycles (1 us at 20 MHz) after GOOD, and GOOD from `cicro_uvlo` needs VREF
above the tap TV, 0.18 VDD. Nothing in the macro knows the final value of VREF, so the datasheet
requires VREF to be final within the settling count of passing 0.18 VDD. A reference that is
still ramping then leaves the output following it up while READY is already high.

## 2 Record

The `late_vref` bench runs the macro with the routed sequencer on transistors and the OTA
extracted. PD falls at 0.5 us with VREF at 0 V, and VREF ramps from 0 to 0.5 V in 5 us, starting
5 us after PD falls. VREF counts as final once it is within 0.5 mV of 0.5 V. The runs `signoff
sim signoff/cicro.toml late_vref --corner tt` and `--corner ss_cold` on this branch, before any
change, gave the figures below, which are times after PD falls. Each run took about 9.5 minutes.

| Figure | tt | ss_cold |
|---|---|---|
| GOOD rises | 8.41 us | 8.15 us |
| READY rises | 9.44 us | 9.19 us |
| VREF final | 9.99 us | 9.99 us |
| READY ahead of VREF | 0.56 us | 0.81 us |
| Output from final when READY rises | 123.4 mV | 177.4 mV |

READY rose while the output was still 12 to 18 % below its final value. The output followed
twice VREF with a lag of 9.8 mV at tt and 14.4 mV at ss_cold (7.5 us after PD falls) and came
within 1 mV of its final value 0.10 us (tt) and 0.17 us (ss_cold) after the ramp ended.

A bandgap settles exponentially rather than on a linear ramp. GOOD rises when VREF is still 0.5
V less 0.18 VDD below its final value, whatever the time constant, and READY follows about 1.02
us later, so the output is about 2 (0.5 V - 0.18 VDD) exp(-1.02 us / tau) from final when READY
rises. For 1 mV this needs tau below about 0.17 us over the supply range. Two scratch runs of
the same deck at tt, with VREF rising as 0.5 V (1 - exp(-t / tau)) from 2 us after PD falls and
the record ended 4.5 us after PD falls, bear this out, as the table below shows.

| Figure | tau 0.15 us | tau 0.3 us |
|---|---|---|
| GOOD rises, after PD falls | 2.19 us | 2.37 us |
| READY rises, after PD falls | 3.24 us | 3.39 us |
| READY ahead of VREF final | no (0.20 us after) | 0.62 us |
| Output from final when READY rises | 0.39 mV | 11.5 mV |

## 3 Cause

The monitor compares levels, and a reference at 0.18 VDD looks the same whether it is final or
on its way up. The three conditions that the macro could test instead were worked through.

A slope detector, an RC copy of VREF compared with VREF, restarts the count while VREF moves. A
reference that settles as 0.5 V (1 - exp(-t/tau)) has a slope of its remaining error divided by
tau, so the output is still 2 S tau from final when the slope falls below the threshold S. For 1
mV at a tau of 5 us, S must be 0.1 mV/us, or 0.2 mV across an RC window of 2 us. The monitor's
comparators have an input offset sigma of about 6 mV (its rising trip sigma of 17 to 19 mV seen
through the 10 in 28 tap), so a threshold that clears their mismatch is about 100 times too
coarse. A window long enough to resolve it delays READY on every wake by several windows, far
past the 3 us of the wake-up.

An agreement test on the OTA's inputs sees only the loop's tracking lag. On the bench's ramp
this is about 5 mV at the inputs (half of the output lag above), and a ramp ten times slower
gives ten times less, against an OTA offset of 3 mV at 3 sigma and the comparator's own.

A sampled comparison, VREF now against VREF held on a capacitor one window earlier, needs an
auto-zeroed comparator with a resolution of a few tenths of a millivolt, more flip-flops, and
current from the sequencer's budget of about 10 uA. Even then, a reference whose time constant
exceeds the window passes it unsettled. A longer settling count only moves the rule, and every
normal wake-up pays for it.

## 4 Fix

No change was made to the design. Only the source of the reference knows when it is final, so
the rule stays in the datasheet and the chip must meet it: VREF must be within 0.5 mV of its
final value 1 us after it passes 0.18 VDD, or PD must be held high until it is. A reference that
settles exponentially meets the rule only with a time constant below about 0.17 us, so in
practice PD is held high until the reference is final. A later revision could take a reference-
good input from the bandgap into the sequencer. The `late_vref` bench stays as the record, and
no row holds it.
