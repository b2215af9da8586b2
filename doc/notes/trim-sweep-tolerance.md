# Trim sweep tolerance

## 1 Failure

In the sign-off run of revision d24bc15, with the reference redrawn in fewer devices, the rows
`trim_step` and `trim_monotonic` failed on 3 of their 30 seeds at tt: single codes stood up to
0.9 mV above their neighbours, so one step read +1.29 mV and the next -0.62 mV (seed 23, from code
+48 to +49 and on to +50), where every other step was 0.28 to 0.39 mV. The outliers sat at unrelated codes
(seed 4 at +15, +30 and +49, seed 23 at -21, +12 and +49) rather than at the ladder's carries,
as a mismatch of the ladder would put them.

## 2 Cause

The trim bench ran ngspice's DC sweep at the default relative tolerance of 1e-3, which lets a
point stop 1 mV from its solution on the 1 V output, more than three code steps. The earlier runs
had converged tighter by chance. Rerunning seed 23 from its run folder with the default
tolerance gave the same -0.62 and +1.29 mV steps.

## 3 Fix

The bench sets `reltol=1e-5`. Seeds 4 and 23 then gave least and largest steps of 0.299 and
0.385 mV and 0.292 and 0.393 mV, and seed 23's run took 41 s against 63 s, because fewer points
needed a second pass of Newton iterations.
