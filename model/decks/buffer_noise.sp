* CICRO model reference: output noise of the whole buffer
* ============================================================================
* buffer_noise.sp   Output noise spectrum of the buffer on transistors
* ============================================================================
* The same circuit as the output noise bench, from 10 Hz to 1 MHz. Written
* into the run folder by model/run_model.py.

.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/cicro_core.spice

vdd       VDD 0 {vdd}
vss       VSS 0 0
vref      REF 0 dc 0.5 ac 1
rsource   REF VREF 1k
xinv_en   VSS VSS VSS VDD VDD EN   sky130_fd_sc_hd__inv_1
xinv_fast VSS VSS VSS VDD VDD FAST sky130_fd_sc_hd__inv_1
* fuses unblown, trim at code 0
xdut      VDD VSS VREF VOUT EN FAST RST GOOD VSS VSS VSS VSS VSS VSS VSS cicro_core
rload     VOUT VSS 50k
cload     VOUT VSS 10p

* reference current
* The extracted bias numbers its devices anew, so the current of R1's
* branch is read by a replica of R1 across R1's voltage. The replica's own
* mismatch draw sits in the figure.
bsense   SENSE_IN 0 V=v(xdut.xbias.rtop)
vsense   SENSE_IN SENSE 0
xrsense  VSS SENSE VSS sky130_fd_pr__res_high_po W=1.41 L=32.3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
op
let i_ref_ua    = 1e6*i(vsense)
let vout_err_mv = 1e3*(v(vout) - 1.0)
print i_ref_ua vout_err_mv
echo "i_ref_ua $&i_ref_ua" > op_buffer.txt
echo "vout_err_mv $&vout_err_mv" >> op_buffer.txt

* ten points a decade, so 100 kHz is a point
noise v(VOUT) vref dec 10 10 1meg 1
setplot previous
wrdata noise_buffer.txt onoise_spectrum
.endc
.end
