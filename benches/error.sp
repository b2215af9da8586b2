* CICRO output error bench
* ============================================================================
* error.sp   Output error from 1.000 V before trim
* ============================================================================
* One mismatch sample a run. The operating point alone sets the error, so
* the run is short enough for 30 seeds at four corners.

vdd      VDD 0 {vdd}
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
let vout_err_mv = 1e3*(v(vout) - 1.0)
let mid_mv = 1e3*v(xdut.mid)
print i_ref_ua mid_mv vout_err_mv
.endc
.end
