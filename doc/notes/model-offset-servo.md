# OTA offset for the model's output error

## 1 Design

The model predicts the buffer's output error from three block figures: the OTA's input offset
at 1.000 V of output, the divider's ratio and the OTA's loaded DC gain (the model's own
description has the formula). Over mismatch it draws the offset and the ratio from the block
samples of `make model-sweeps` and compares the result with 30 seeds of the `error` bench.

## 2 Failure

In the model bench at tt, `vout_err_model_mv` equalled the buffer's `vout_err_ngspice_mv` to
seven digits. The block deck closed the OTA's loop at DC through the divider and 1 GOhm, so the
OTA stood at the buffer's own operating point, and the offset read back from it was the
buffer's output error divided by the noise gain. The comparison was circular, and no row
used it.

## 3 Fix

The divider stays on the OTA's output as its load, with its tap open, and a servo of bench
equipment in the block deck sets INN so that the output stands at 1.000 V. The offset is then
the OTA's alone. The first servo, a linear source of gain 1000, let 10 of 60 mismatch samples
at tt settle with the output near 0 V and INN near -950 V. On the nominal run at ss_cold it also
gave an offset 2.2 uV away from the one on which the bounded servo and the buffer agree, most
likely because its gain carried the solver's residual at the output into INN.
The servo now has a gain of 100 and a swing bounded to 0.3 to 0.7 V by a tanh, and the runner
refuses a run whose output is more than 0.1 mV from 1.000 V.

With the servo, `make model-sweeps` (100 block samples a corner, 30 seeds of `error`, this
branch, extracted OTA) gave at tt a model mean of 0.11 mV and sigma of 2.13 mV against 0.05 mV
and 1.92 mV from the error bench. The figures of the other corners are in the model's own
description. Both model rows stayed met at every corner, at most 0.54 % on noise and 0.0042 deg
on the phase margin.
