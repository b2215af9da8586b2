* CICRO OTA input noise bench
* ============================================================================
* ota_noise.sp   Input-referred noise of the OTA at 100 kHz
* ============================================================================
* The OTA runs at the buffer's operating point with the loop opened for AC
* only: the divider tap reaches INN through 1 GOhm, and 1 F holds INN, so
* the loop has closed below 1 nHz. The source and the DC path are made
* noiseless (noisy=0), so the figure is the OTA's own.

vdd      VDD 0 {vdd}
vss      VSS 0 0
vref     REF 0 0.5 ac 1
rsource  REF INP 1k noisy=0
xinv_en   VSS VSS VSS VDD VDD EN   sky130_fd_sc_hd__inv_1
* FAST high clears the output hold in cicro_pdsw, so the operating point is
* the released state that follows every wake-up, not whichever state the
* hold latch happens to take in .op.
xinv_fast VSS VSS VSS VDD VDD FAST sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* OTA with its bias, switches and divider
* ----------------------------------------------------------------------------
xbias   VDD VSS EN PBIAS NBIAS                       cicro_bias
xota    VDD VSS INP INN OUT PGATE N1 CS              cicro_ota
xdiv    OUT MID VSS                                  cicro_divider
* There is no supply monitor here, so EN stands in for GOOD.
xpdsw   VDD VSS EN FAST EN PBIAS PGATE NBIAS N1 OUT RST cicro_pdsw

* DC path only
rservo  MID INN 1g noisy=0
chold   INN VSS 1

* The blocks around the OTA are not drawn, so their schematics are included.
.include ../build/netlist/cicro_bias.spice
.include ../build/netlist/cicro_divider.spice
.include ../build/netlist/cicro_pdsw.spice

* ----------------------------------------------------------------------------
* Load
* ----------------------------------------------------------------------------
rload   OUT VSS 50k
cload   OUT VSS 10p

.control
set num_threads=1
op
let i_ref_ua = 1e6*@m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
print v(out) v(inn) v(n1) v(cs) v(pbias) i_ref_ua

* ten points a decade from 1 kHz, so the last point is 100 kHz
noise v(OUT) vref dec 10 1k 100k 1
setplot noise1
let n = length(inoise_spectrum)
let ota_vn_100k_nv = 1e9*inoise_spectrum[n-1]
let ota_gain_100k_db = 20*log10(onoise_spectrum[n-1]/inoise_spectrum[n-1])
print ota_vn_100k_nv ota_gain_100k_db
.endc
.end
