* noise_shares case: a noise run with an extracted-style OTA
.include cells.spice
vdd      VDD 0 1.8
xdut     VDD VSS VREF VOUT EN FAST RST GOOD cicro_core
.end
