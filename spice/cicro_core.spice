* ============================================================================
* cicro_core.spice   Analog core of the CICRO buffer
* ============================================================================
* Hand-written. VREF is the OTA's non-inverting gate, the divider closes the
* loop to INN, and the switches block holds every bias line in power-down.
* The supply monitor's GOOD goes to the sequencer, which qualifies READY.
* The trim ladder injects into the tap from the output, and code 0 leaves
* the output untrimmed.

.subckt cicro_core VDD VSS VREF VOUT EN FAST RST GOOD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
xbias   VDD VSS EN PBIAS NBIAS                       cicro_bias
xota    VDD VSS VREF MID VOUT PGATE N1 CS            cicro_ota
xdiv    VOUT MID VSS                                 cicro_divider
xpdsw   VDD VSS EN FAST GOOD PBIAS PGATE NBIAS N1 VOUT RST cicro_pdsw
xuvlo   VDD VSS EN PBIAS VREF GOOD                   cicro_uvlo
xtrim   VDD VSS VOUT MID TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 cicro_trim
.ends cicro_core
