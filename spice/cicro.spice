* ============================================================================
* cicro.spice   CICRO reference buffer macro
* ============================================================================
* Hand-written. The sequencer is its routed sky130_fd_sc_hd netlist and
* shares the analog supply.

.subckt cicro VDD VSS VREF VOUT PD CLK READY TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
xcore   VDD VSS VREF VOUT EN FAST RST GOOD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 cicro_core
xseq    CLK PD RST GOOD EN FAST READY VDD VSS        cicro_seq
.ends cicro
