* CICRO supply rejection bench
* ============================================================================
* psrr.sp   VDD to VOUT rejection at 100 kHz
* ============================================================================

vdd      VDD 0 {vdd} ac 1
vss      VSS 0 0
vref     REF 0 0.5
rsource  REF VREF 1k
xinv_en   VSS VSS VSS VDD VDD EN   sky130_fd_sc_hd__inv_1
* FAST high clears the output hold in cicro_pdsw, so the operating point is
* the released state that follows every wake-up, not whichever state the
* hold latch happens to take in .op.
xinv_fast VSS VSS VSS VDD VDD FAST sky130_fd_sc_hd__inv_1
* fuses unblown, trim at code 0
xdut     VDD VSS VREF VOUT EN FAST RST GOOD VSS VSS VSS VSS VSS VSS VSS cicro_core
rload    VOUT VSS 50k
cload    VOUT VSS 10p

.include ../spice/cicro_core.spice

* reference current
* The extracted bias numbers its devices anew, so the current of R1's
* branch is read by a replica of R1 across R1's voltage. The replica's own
* mismatch draw sits in the figure.
bsense   SENSE_IN 0 V=v(xdut.xbias.rtop)
vsense   SENSE_IN SENSE 0
xrsense  VSS SENSE VSS sky130_fd_pr__res_high_po W=1.41 L=32.3

.control
set num_threads=1
op
let i_ref_ua = 1e6*i(vsense)
print v(vout) i_ref_ua

* ten points a decade from 10 Hz, so the last point is 100 kHz
ac dec 10 10 100k
let n = length(frequency)
let psrr_100k_db = -db(v(vout)[n-1])
let psrr_dc_db = -db(v(vout)[0])
print psrr_dc_db psrr_100k_db
wrdata psrr.txt v(vout)
.endc
.end
