* ============================================================================
* cicro_core.spice   Analog core of the CICRO buffer
* ============================================================================
* Hand-written. VREF is the OTA's non-inverting gate, the divider closes the
* loop to INN, and the switches block holds every bias line in power-down.
* The supply monitor's GOOD goes to the sequencer, which qualifies READY.

.subckt cicro_core VDD VSS VREF VOUT EN FAST RST GOOD
xbias   VDD VSS EN PBIAS NBIAS                       cicro_bias
xota    VDD VSS VREF MID VOUT PGATE N1 CS            cicro_ota
xdiv    VOUT MID VSS                                 cicro_divider
xpdsw   VDD VSS EN FAST GOOD PBIAS PGATE NBIAS N1 VOUT RST cicro_pdsw
xuvlo   VDD VSS EN PBIAS VREF GOOD                   cicro_uvlo
.ends cicro_core
