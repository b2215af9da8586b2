# Transistor-level flops miscount at coarse time steps

## 1 Failure

The first `wake` run at tt never raised READY. The sequencer's counter, simulated as the mapped
sky130_fd_sc_hd netlist, went from 9 to 1 instead of entering the FAST phase, and with a 5 ns
maximum step it counted erratically from the start. The same netlist counted correctly in Icarus
and in a deck with a 0.2 ns step.

## 2 Cause

The deck ran `tran 1n 5.5u`, which lets ngspice take steps of up to 110 ns between clock edges.
Trials of the first 1.5 us gave a wrong count with `tran 1n 1.5u 0 1n` and with
`tran 1n 1.5u 0 2n`, and the right one with `tran 0.5n 1.5u`.

## 3 Fix

Every bench with the sequencer on transistors (`wake`, `supply`, `powerdown`, `powerup` and
`powerup_slow`) runs `tran 0.5n`. The wake run at tt then raised READY 2.19 us after PD fell, at
clock edge 44 as the RTL bench predicts.
