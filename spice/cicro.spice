* ============================================================================
* cicro.spice   CICRO reference buffer macro
* ============================================================================
* Hand-written. The sequencer is the sky130_fd_sc_hd mapping of its RTL and
* shares the analog supply.

.subckt cicro VDD VSS VREF VOUT PD CLK READY
xcore   VDD VSS VREF VOUT EN FAST RST RDYIN READY    cicro_core
xseq    CLK PD RST EN FAST RDYIN VDD VSS             cicro_seq
.ends cicro
