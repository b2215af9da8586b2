# Transistor-level flops miscount in ngspice

## 1 Failure

The first `wake` run at tt never raised READY. The sequencer's counter, simulated as the mapped
sky130_fd_sc_hd netlist, went from 9 to 1 instead of entering the FAST phase, and with a 5 ns
maximum step it counted erratically from the start. The same netlist counted correctly in Icarus
and in a deck with a 0.2 ns step.

Later the `powerup_slow` run at tt (trapezoidal integration, 0.5 ns steps) restarted the
sequencer 84 us into its 100 us supply ramp, long after READY had risen. A shorter scratch deck
of the same macro (VDD held at 1.45 V, PD released, then VDD ramped to 1.8 V over 20 us)
repeated it: in the READY state, where the counter only holds, bit 3 fell at 1.49 V of supply,
the state became an unused one and the sequencer went back to its start.

## 2 Cause

Numerical, not the circuit. The first deck ran `tran 1n 5.5u`, which allows steps of up to
110 ns between clock edges. Trials of the first 1.5 us gave a wrong count with
`tran 1n 1.5u 0 1n` and with `tran 1n 1.5u 0 2n`, and the right one with `tran 0.5n 1.5u`. The
scratch ramp deck held its count to 7 us both with `tran 0.2n` and with 0.5 ns steps under
`.option method=gear reltol=1e-4`, and lost it with trapezoidal 0.5 ns steps.

## 3 Fix

Every bench with the sequencer on transistors (`wake`, `supply`, `powerdown`, `powerup` and
`powerup_slow`) runs `tran 0.5n` with Gear integration and reltol 1e-4. That doubles their run
time against trapezoidal steps. The wake run at tt raises READY 2.19 us after PD falls, at clock
edge 44, as the RTL bench predicts.

A charge tolerance of 1e-13 in place of ngspice's 1e-14, tried to shorten these runs, also let the
flops miscount: READY rose six clock edges late at ss_cold in `wake` and 0.35 us early after the
5 us ramp at ff_hot in `powerup` (design note on the sign-off run time).
