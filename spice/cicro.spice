* ============================================================================
* cicro.spice   CICRO reference buffer macro
* ============================================================================
* Hand-written. The sequencer is the sky130_fd_sc_hd mapping of its RTL and
* shares the analog supply.

.subckt cicro VDD VSS VREF VOUT PD CLK READY
xcore   VDD VSS VREF VOUT EN FAST RST                cicro_core
xseq    CLK PD RST EN FAST READY VDD VSS             cicro_seq
.ends cicro
